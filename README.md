# derelax

derelax is a 1 MHz temperature-compensated relaxation oscillator for IHP SG13G2. It is the sleep
clock of a duty-cycled radio while the crystal is off. At every wake-up it trims itself against
the 32 MHz crystal, and between wake-ups it holds its frequency over temperature by the
current-ratio principle (Splithof, van Tuijl, Gierkink and Klumperink, Current-Ratio Temperature
Compensation in Bipolar Relaxation Oscillators, sections 2.2 and 3.2).

The core is an emitter-coupled multivibrator of npn13G2 unit devices. A floating cap_cmim timing
capacitor is charged alternately from the two emitters by the current I0, and translinear cells
on the collectors fix the current ratio at regeneration, so the capacitor switches at the
hysteresis reference VREFH - VREFL = 500 mV instead of at a V_BE. To first order
f = I0 / (4 C V_H). A 7-bit successive-approximation search sets I0 against the crystal.

```
 IREF ◄─ bias_bank ──PB/PC──► trim_dac ──IM──► core_bias ══ sinks, sources ══► mvib_core ──OUTP/OUTN──► out_stage ──► CLK (1.2 V)
          (PMOS bank)          ▲ D[6:0] 3.3 V   (NMOS diode,                   (npn13G2 arrays,                          │
                               │                 replica biases)               cells, C, cascodes)                       ▼
 EN ─► level_up ─► pd_switch ──┴── clamps every bias line                                                          trim_ctrl (SV)
                   level_up ◄── CODE[6:0] (1.2 V) ◄──────────────────────────── XTAL, CAL, RST_N ────────────────────────┘
```

## Results

The table below is `spec/table.md` of the sign-off run made by `.ci/run` on a clean clone of
commit ec0134a on 2026-12-21, which ended `SIGNOFF PASS` for derelax. The multivibrator core is
simulated from its drawn and extracted netlist in every bench, and the other blocks from their
schematics with estimated wire loads (signoff says "on the schematic" while any block of a bench
is a schematic). The model, logic and flow rows come from the real-number model, the logic's own
testbenches in Icarus and the OpenROAD flow of trim_ctrl. The drift sigma is taken over all 20
samples. The datasheet, `doc/datasheet.md`, is generated from the same run. The run of commit
dcb2274 gave the same figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mid-code frequency before trim | at least 0.85, at most 1.15 | 1.1012 | MHz | fast | 0.90169 | 1.1012 | met on the schematic |
| frequency after one full search at the corner's temperature, logic co-simulated | at least 0.99, at most 1.01 | 1.0037 | MHz | slow | 1.0001 | 1.0037 | met on the schematic |
| fixed mid-code, box method over -40 to 85 C | at most 150 | 18.099 | ppm/C | slow | 5.6311 | 18.099 | met on the schematic |
| sigma of the drift over mismatch at typical, from DC sweeps of charging current and switching threshold | at most 40 | 31.423 | ppm/C | tt, sigma of 20 samples | 31.423 | 31.423 | met on the schematic |
| idd_enabled | at most 300 | 94.726 | uA | tt | 94.726 | 94.726 | met on the schematic |
| enable edge to the first period within 1% of the settled period | at most 5 | 3.5829 | us | fast | 2.8396 | 3.5829 | met on the schematic |
| analog-rail current in power-down | at most 100 | 6.8355 | nA | fast temp=85 | 1.9606 | 6.8355 | met on the schematic |
| main_typical | at least 0.99, at most 1.01 | 1.0005 | MHz | tt | 1.0005 | 1.0005 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 over a period | at most 1.2 | 1.1226 | V | fast vdd=3.6 | 1.1123 | 1.1226 | met on the schematic |
| sink_saturation | at least 0 | 210.26 | mV | slow | 210.26 | 210.26 | met on the schematic |
| code steps whose charging current does not rise | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the same over mismatch at typical | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| code 0 against mid-code | at most -25 | -26.617 | % | fast | -26.637 | -26.617 | met on the schematic |
| code 127 against mid-code | at least 25 | 26.214 | % | fast | 26.214 | 26.235 | met on the schematic |
| largest frequency error of the model against the transistors over code, temperature and supply | at most 1 | 0.34935 | % | slow | 0.28733 | 0.34935 | met on the schematic |
| logic_code_error | at most 1 | 1 | codes | tt | 1 | 1 | met |
| logic_cases | at least 100 | 120 |  | tt | 120 | 120 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| flow_slack_slow | at least 0 | 0.3069 | ns | tt | 0.3069 | 0.3069 | met |
| flow_slack_fast | at least 0 | 0.0999 | ns | tt | 0.0999 | 0.0999 | met |
| flow_violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| drift_stretch | at most 60 | 9.8245 | ppm/C | tt | 9.8245 | 9.8245 | met on the schematic (stretch) |
| supply_sensitivity | at most 0.3 | 0.008741 | %/V | tt | 0.008741 | 0.008741 | met on the schematic (stretch) |
| largest collector-emitter voltage of any npn13G2 at ss, 3.6 V and 85 C | at most 1.2 | 1.1571 | V | slow temp=85 vdd=3.6 | 1.1571 | 1.1571 | met on the schematic |

In the same run the `trim` bench, one whole search from reset with the logic co-simulated and CAL
raised at 6 us, gave:

| Corner | Final code | DONE at | Trimmed frequency |
|---|---|---|---|
| tt | 66 | 136.0 us | 1.0005 MHz |
| slow | 91 | 143.1 us | 1.0037 MHz |
| fast | 42 | 137.3 us | 1.0001 MHz |

The `osc` bench of that run gives these headroom figures. The least VCE is taken while the device
carries at least half of its largest collector current, so a clamp's floating collector in its
off half period does not count.

| Figure | tt | slow (3.0 V, -40 C) | fast |
|---|---|---|---|
| least VCE of the followers FA and FB while conducting | 0.436 V | 0.356 V | 0.429 V |
| least VCE of the clamps T21 and T22 while conducting | 0.342 V | 0.144 V | 0.441 V |
| emitter-sink margin above the replica's knee | 166.3 mV | 210.3 mV | 125.5 mV |
| stack-top margin (VDDA - LTOP) | 774 mV | 163.8 mV | 1362 mV |

At the slow corner the clamps' base-collector junction is forward-biased by about 0.57 V against
0.76 V across the base-emitter junction (DC fold sweeps in a scratch run of 2026-12-21, before
the clamps got their second unit), so they do not saturate. The supply sensitivity at the
slow corner, which the specification does not bind, was 0.054 %/V in a scratch run of
2026-12-21, before the clamps got their second unit (0.0087 %/V at tt in the table).

The drawn core (`signoff/mvib_core.toml`, 43,804 um2) has no DRC error, and its own row, the
frequency of the core with its bias and output stage, holds at every corner on the extracted
netlist (0.932 to 1.152 MHz against 0.80 to 1.25 MHz).
signoff's LVS cannot read the core's isolated wells, so that item stays open with its reason on
the pending list, and `make lvs` runs the kit's KLayout deck in its place and reports a match.
The crossings of the specification's ranges are in `doc/crossings.rst`, every row met.

The `model` bench takes the real-number model's parameters from block simulations at each corner
(the DAC's current over code, fold sweeps of both switching thresholds and the charging current,
and the running core's capacitance and switching delay at -40, 27 and 85 C) and compares the
model with seven whole-circuit transients. Five meet every code end with every temperature end and
both supply ends, and two lie between those temperatures and supplies (code 32 at -5 C and 3.45 V,
code 96 at 55 C and 3.15 V). In the run above its largest error was 0.32, 0.35 and 0.29% at tt, slow and
fast, with the model slowest against the transistors at code 127. The logic bench ran 120 cases
around the model with no miss, the reset test found no unknown output, and the flow routed
trim_ctrl (316 cells) in 132 s with no violation. Its worst slack is the hold of the clk_osc
domain's probe, 0.100 ns at the fast corner, which the flow repairs to a 0.1 ns margin. Every
planted fault of `signoff/derelax.toml` and `signoff/mvib_core.toml` was caught.

The V_HI offset was re-centred on the extracted core: with one unit less in T13 and T18 the drift
left rises with temperature, by 9.8, 18.1 and 5.6 ppm/C at tt, slow and fast in the run above,
where it fell by 23.6, 15.3 and 28.2 ppm/C before (run of `.ci/run` of commit 4b87b2b).
The window of every `drift` run moved by 6.6 ppm at most in that run, against the 20 ppm that
its post script allows.

## Use

You need ngspice 45 with the XSPICE d_cosim model and its Icarus shim, Icarus Verilog 13, GNU
make, Python 3 with numpy, scipy, pytest and matplotlib, KLayout with its Python module (named by
`$PYTHON_EXE`), Magic, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts with its
OpenROAD and Yosys under `$FLOW_HOME` (platform ihp-sg13g2), jq, and the `signoff` command. `signoff` is the project's sign-off tool. It judges every row of the
specification at the typical, slow and fast corners, and only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures, every one of them on
the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the co-simulated trim logic, draws the core (`build/layout/mvib_core.gds`), checks it with the kit's LVS deck and extracts it (`build/extracted/mvib_core.spice`) |
| `make lvs`, `make extract` | the LVS check and the extraction alone |
| `make trim` | runs one whole search at the typical corner (`CORNER=slow` or `fast` for the others) and prints the final code and the trimmed frequency |
| `make test` | runs the measurement tests and the logic unit testbench, prints the pending list and runs `signoff run` on every configuration in `signoff/` |
| `make logic-search`, `make logic-reset` | the logic bench around the real-number model and the reset test, as `signoff` runs them |
| `make flow` | takes trim_ctrl through the stock OpenROAD flow into `build/flow/` and prints the slack at the slow and fast corners and the violation count |
| `make model-params` | copies the model's parameters of each corner from a sign-off run (`MODEL_RUN`, default `build/signoff/derelax`) into `model/params/` for the logic bench, and refuses a run of other sources; the logic bench fails while the parameters' source digest differs from the tree's |
| `make crossings` | runs each block's shortest bench at the four crossings of `bench/crossings.toml`, outside CI |
| `make opsweep` | solves the whole circuit's operating point every 5 C from -40 to 85 C at each corner, outside CI |
| `make drift-dc-check` | runs `drift` and `drift_dc` on the same eight mismatch samples and compares their signed slopes, outside CI |
| `make drift-grid` | runs `drift` over a 5 C grid from -40 to 85 C at each corner in chunks of its own (`GRID_CORNERS`, `GRID_CHUNKS`, `GRID_JOBS`), outside CI, and prints the fine grid's drift beside the bench's |
| `make drift-crossings` | runs `drift` at ss with bcs passives and 3.0 V and at ff with 3.0 V, outside CI |

`.ci/run` installs the Python packages into `build/venv` and runs `make test`.

## Pins

The pins, their levels and the enable, CAL and DONE sequence are given in the datasheet,
`doc/datasheet.md`, under "Pins" and "Operation".

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written ngspice subcircuit a block, with its unit subcircuits, and `derelax.sp`, the analog top level |
| `layout/` | the core's layout script, the LVS runner for the kit's deck and the extraction script |
| `rtl/` | `trim_ctrl.sv`, the search logic, and its d_cosim wrapper |
| `bench/` | the ngspice benches that `signoff` runs |
| `derelax/` | the Python measurements that the benches' post scripts use |
| `model/` | `derelax_model.sv`, the real-number model, its record testbench `tb_model.sv`, and the parameters of each corner in `params/` (generated by `make model-params`) |
| `flow/` | the OpenROAD flow configuration, constraints and script of trim_ctrl |
| `scripts/` | `datasheet.py`, which writes `doc/datasheet.md` and its plots from a sign-off run |
| `tests/` | measurement tests, the logic unit testbench, the logic bench around the model and the reset test (`tests/logic/bench.sh`), and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review, the design notes, the crossings and a picture of the core's layout |

## Sign-off time

The run of `.ci/run` on a clean clone of commit dcb2274 on 2026-12-21 took 26 minutes (1,534 s)
in `make test` on 8 cores, with every figure equal to those of the run of ec0134a above. signoff
starts the project's command benches after its deck benches, so the three `model` runs (three
simulations at a time, about 4 minutes each) began 21 minutes in, after the `trim` and `drift`
runs, and set the end. The run of ec0134a, with two model simulations at a time, took 2,119 s.
`trim` no longer carries a time limit of its own and stays inside the tool's 30 minutes (see the
design notes, "Trim runs past their time limit").
