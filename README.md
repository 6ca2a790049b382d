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
commit 5fd2072 on 2026-12-21, every figure on the schematic. Rows that say "not measured" stand
on the pending list `signoff/pending` with their reasons. The drift sigma is taken over all 20
samples.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mid-code frequency before trim | at least 0.85, at most 1.15 | 1.1055 | MHz | fast | 0.89955 | 1.1055 | met on the schematic |
| frequency after one full search at the corner's temperature, logic co-simulated | at least 0.99, at most 1.01 | 1.0011 | MHz | tt | 0.99894 | 1.0011 | met on the schematic |
| fixed mid-code, box method over -40 to 85 C | at most 150 | 31.551 | ppm/C | slow | 17.334 | 31.551 | met on the schematic |
| sigma of the drift over mismatch at typical, from DC sweeps of charging current and switching threshold | at most 40 | 36.67 | ppm/C | tt, sigma of 20 samples | 36.67 | 36.67 | met on the schematic |
| idd_enabled | at most 300 | 89.662 | uA | tt | 89.662 | 89.662 | met on the schematic |
| enable edge to the first period within 1% of the settled period | at most 5 | 3.4855 | us | slow | 3.0062 | 3.4855 | met on the schematic |
| analog-rail current in power-down | at most 100 | 21.958 | nA | fast temp=85 | 17.785 | 21.958 | met on the schematic |
| main_typical | at least 0.99, at most 1.01 | 1.0011 | MHz | tt | 1.0011 | 1.0011 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 over a period | at most 1.2 | 1.1661 | V | fast vdd=3.6 | 1.1358 | 1.1661 | met on the schematic |
| sink_saturation | at least 0 | 231.77 | mV | slow | 231.77 | 231.77 | met on the schematic |
| code steps whose charging current does not rise | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the same over mismatch at typical | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| code 0 against mid-code | at most -25 | -26.636 | % | fast | -26.649 | -26.636 | met on the schematic |
| code 127 against mid-code | at least 25 | 26.218 | % | fast | 26.218 | 26.241 | met on the schematic |
| largest frequency error of the model against the transistors over code, temperature and supply | at most 1 |  | % |  |  |  | not measured |
| logic_code_error | at most 1 |  | codes |  |  |  | not measured |
| logic_cases | at least 100 |  |  |  |  |  | not measured |
| logic_reset | at most 0 |  |  |  |  |  | not measured |
| flow_slack_slow | at least 0 |  | ns |  |  |  | not measured |
| flow_slack_fast | at least 0 |  | ns |  |  |  | not measured |
| flow_violations | at most 0 |  |  |  |  |  | not measured |
| drift_stretch | at most 60 | 18.605 | ppm/C | tt | 18.605 | 18.605 | met on the schematic (stretch) |
| supply_sensitivity | at most 0.3 | 0.23193 | %/V | tt | 0.23193 | 0.23193 | met on the schematic (stretch) |

In the same run the `trim` bench, one whole search from reset with the logic co-simulated and CAL
raised at 6 us, gave:

| Corner | Final code | DONE at | Trimmed frequency |
|---|---|---|---|
| tt | 66 | 136.6 us | 1.0011 MHz |
| slow | 91 | 142.7 us | 1.0008 MHz |
| fast | 41 | 137.5 us | 0.9989 MHz |

At the slow corner (ss, 3.0 V, -40 C) the `osc` bench of that run gives these headroom figures.
The clamps' least VCE is reached in the half period in which they are off and their collectors
float, so it does not show whether a clamp saturates while it conducts.

| Figure | Value |
|---|---|
| least VCE of the followers FA and FB | 0.359 V |
| least and largest VCE of the clamps T21 and T22 | -0.290 V and 0.384 V |
| emitter-sink margin above the replica's knee | 231.8 mV |
| stack-top margin (VDDA - LTOP) | 149.6 mV |

f_trimmed and drift bind on the extracted core, which is not drawn yet, so they stay open on the
pending list whatever the schematic gives. The sign-off run also notes that the operating point
of the `trim` bench at the fast corner converged only through ngspice's transient fallback, after
gmin and source stepping failed. That run still trims to 0.9989 MHz, and the cause is open.

## Use

You need ngspice 45 with the XSPICE d_cosim model and its Icarus shim, Icarus Verilog 13, GNU
make, Python 3 with numpy, scipy, pytest and matplotlib, KLayout with its Python module (named by
`$PYTHON_EXE`), Magic, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool. It judges every row of the
specification at the typical, slow and fast corners, and only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures, every one of them on
the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the co-simulated trim logic, draws the core (`build/layout/mvib_core.gds`), checks it with the kit's LVS deck and extracts it (`build/extracted/mvib_core.spice`) |
| `make lvs`, `make extract` | the LVS check and the extraction alone |
| `make trim` | runs one whole search at the typical corner (`CORNER=slow` or `fast` for the others) and prints the final code and the trimmed frequency |
| `make test` | runs the measurement tests, the logic testbench, prints the pending list and runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs each block's shortest bench at the four crossings of `bench/crossings.toml`, outside CI |
| `make opsweep` | solves the whole circuit's operating point every 5 C from -40 to 85 C at each corner, outside CI |
| `make drift-dc-check` | runs `drift` and `drift_dc` on the same eight mismatch samples and compares them, outside CI |

`.ci/run` installs the Python packages into `build/venv` and runs `make test`.

## Pins

| Pin | Level | Direction | Use |
|---|---|---|---|
| VDDA | 3.0 to 3.6 V | supply | analog rail |
| VDDD | 1.08 to 1.32 V | supply | logic rail (output stage, level shifter inputs, trim logic) |
| VSS | 0 V | ground | the one ground and substrate tie |
| IREF | about 0.4 V | current out | 10 uA drawn out by the system's bias generator |
| VREFH | 1.10 V | in | top of the hysteresis reference, base current only |
| VREFL | 0.60 V | in | bottom of the hysteresis reference, sinks I0 (about 5 uA), so it must be buffered |
| EN | VDDD | in | high runs the oscillator, low is power-down |
| CAL | VDDD | in | a rising edge starts one search, with the crystal running |
| XTAL | VDDD | in | 32 MHz crystal clock |
| RST_N | VDDD | in | logic reset, the held code goes to 64 |
| CLK | VDDD | out | 1 MHz clock, low in power-down |
| DONE | VDDD | out | falls within four XTAL cycles of CAL rising, rises when a search completes |
| CODE[6:0] | VDDD | out | the held trim code |

DONE is a level. After you raise CAL, wait for its next rising edge before you stop the crystal.
A search that is aborted (EN low, the crystal stopped, or RST_N) restores the last good code and
leaves DONE low.

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written ngspice subcircuit a block, with its unit subcircuits, and `derelax.sp`, the analog top level |
| `layout/` | the core's layout script, the LVS runner for the kit's deck and the extraction script |
| `rtl/` | `trim_ctrl.sv`, the search logic, and its d_cosim wrapper |
| `bench/` | the ngspice benches that `signoff` runs |
| `derelax/` | the Python measurements that the benches' post scripts use |
| `tests/` | measurement tests, the logic testbench, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the design notes, the crossings and a picture of the core's layout |

## Sign-off time

The run of `.ci/run` on a clean clone of commit 5fd2072 on 2026-12-21 took 28 minutes of wall
time on 8 cores, 27.5 of them in the spec check. The three `trim` runs set that time, at 24.6 to
27.4 minutes of one core each side by side. In the CI run of 2026-12-20 (commit 5702daa) the same
runs took 37 to 40 minutes, so `signoff/derelax.toml` still gives the bench a 150-minute limit.
The trim bench is the longest because the whole circuit needs 1,000 to 1,500 time points a
microsecond. The next longest are the `drift` runs at 10 to 12 minutes each.
