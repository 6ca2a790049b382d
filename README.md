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
RANGE = 1 switches a second capacitor C2 of about 3 C in parallel for 250 kHz, with the
delay compensation following the range, and the logic keeps a trim code for each range.

```
 IREF ◄─ bias_bank ──PB/PC──► trim_dac ──IM──► core_bias ══ sinks, sources ══► mvib_core ──OUTP/OUTN──► out_stage ──► CLK (1.2 V)
          (PMOS bank)          ▲ D[6:0] 3.3 V   (NMOS diode,                   (npn13G2 arrays,                          │
                               │                 replica biases)               cells, C, cascodes)                       ▼
 EN ─► level_up ─► pd_switch ──┴── clamps every bias line                                                          trim_ctrl (SV)
                   level_up ◄── CODE[6:0] (1.2 V) ◄──────────────────────────── XTAL, CAL, RST_N ────────────────────────┘
```

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 55d2610, started on
2026-12-23 with an empty HOME on a machine of 8 reported cores, each from its bench's own log in
that run. `signoff run signoff/derelax.toml` ended `SIGNOFF PASS`: all 30 rows were met at every
corner they name, and the four planted faults were caught. `signoff run
signoff/mvib_core.toml` ended `SIGNOFF OPEN`, with only its LVS item open (the `tool:` row of
the pending list). The multivibrator core is simulated from its drawn and extracted netlist in
every bench, and the other blocks from their schematics with estimated wire loads. A confirming
clean-clone run of commit e686219 (the same circuit and benches) gave the same verdicts and, in
every row compared (the trimmed frequencies, drift and its sigma, start-up, model error, supply
sensitivity, power-down VCE, range 2's search and the RANGE edge), the same figures to the last
digit. The datasheet, `doc/datasheet.md`, was generated from it.

In that run the `trim` bench, one whole search from reset with the logic co-simulated and CAL
raised at 6 us, gave:

| Corner | Final code | DONE at | Trimmed frequency |
|---|---|---|---|
| tt | 67 | 137.1 us | 1.00095 MHz |
| slow | 91 | 143.1 us | 1.00022 MHz |
| fast | 43 | 138.0 us | 1.00073 MHz |

The crystal clock reaches the logic in `trim` as an ideal digital clock, not through a real
source impedance as the specification asks. An analog crystal node behind 1 kOhm and a logic
input's 3 fF took 2.2 to 3 times the time points of the first 26 us of the search (scratch runs
of 2026-12-21), so one search would take about 40 to 60 minutes under CI load, beyond the
sign-off tool's 30-minute run limit. The deviation stands on the pending list. Each search took 18.0 to
19.5 minutes of that limit in this run, since the bias bank's copies and the DAC's parallel
units are drawn as the fingers of one pair (design notes, "Parallel units as fingers").

The `osc` bench of that run gives these headroom figures. The least VCE is taken while the device
carries at least half of its largest collector current, so a clamp's floating collector in its
off half period does not count.

| Figure | tt | slow (3.0 V, -40 C) | fast |
|---|---|---|---|
| least VCE of the followers FA and FB while conducting | 0.438 V | 0.360 V | 0.431 V |
| least VCE of the clamps T21 and T22 while conducting | 0.342 V | 0.143 V | 0.442 V |
| emitter-sink margin above the replica's knee | 169.8 mV | 213.7 mV | 129.3 mV |
| stack-top margin (VDDA - LTOP) | 774 mV | 162.9 mV | 1362 mV |

At mid-code `osc` gave 0.9885, 0.8986 and 1.0968 MHz at tt, slow and fast, 94.73 uA from the
analog rail at tt, and a largest VCE of 1.120 V at the fast corner's 3.6 V (1.154 V at ss, 3.6 V
and 85 C).

In power-down pd_switch grounds the cascode gate lines GQ and GP, and four small devices inside
the core ground the isolated-well cascode sources, so every line has a defined level and every
npn13G2 keeps its collector at or below its emitter. The `pd` bench prints the largest VCE at the
end of 20 ms of power-down, and `startup` enables after 1.05 ms of power-down. In the run above
the largest power-down VCE at 3.6 V was 13.2, 25.7 and 86.8 mV at tt, slow and fast (20.8 mV at
ss, 3.6 V and 85 C), the power-down current at 85 C 2.81, 1.97 and 7.95 nA, and the start-up
from 1.05 ms of power-down 2.50, 2.62 and 3.29 us. Before the clamps the followers reached
1.39 V of VCE in power-down at tt, 3.6 V and 85 C, and 1.76 V at slow. pd_switch also grounds the
tail line NT, ahead of GP, so that no tail goes on sinking from a collector whose cascode is
already cut (design notes, "Drift over a finer grid"). Runs before commit 7cb3a0d printed a
wrong largest power-down VCE, a sum of some of the values, since ngspice's compose read a
negative value as a subtraction (design notes, "Negative values in a compose list").

The drift left by the V_HI and V_LO offsets rises with temperature, by 10.2, 17.6 and 5.7 ppm/C
at tt, slow and fast in the run above (signed slopes +10.3, +17.6 and +5.8 ppm/C, at four
temperatures), and the window of every `drift` run moved by 16.4 ppm at most (fast, 85 C),
against the 20 ppm that its post script allows. Before the second range these figures were
8.87, 16.51 and 4.87 ppm/C (clean-clone run of commit dbd37ab). The off range-2 gates add about
2 ppm/C at tt (scratch runs of 2026-12-23), which stands on the pending list (design notes, "Range 1's drift with the range-2 gates").
`drift` runs at reltol 5e-5, since at the sign-off tolerance of 1e-4 single edges at the fast
corner's cold end hopped by up to 50 ps (design notes, "Period hops in the drift window"). Over
the 5 C grid of `make drift-grid` (reltol 2e-5; run of 2026-12-22 on commit 7cb3a0d) every
temperature gave a settled value, and the box figure was 8.96, 15.86 and 4.93 ppm/C (design notes, "Drift over a finer grid").
All 20 mismatch samples of `drift_dc` gave a value, with a sample sigma of 25.2 ppm/C. Earlier
device lists drew other samples, 20.2 ppm/C in the clean-clone run of commit 6ae3b9a and 37.2 in
that of dbd37ab: each change of the device list shifts every later device's mismatch draw
(design notes, "Mismatch draws after the tail-line clamp"). The
decoupled reference pins lower f by about 110 ppm at tt in every bench (design notes,
"Reference pins at the onset of a regeneration"). The supply sensitivity at tt was 0.0182 %/V.

In range 2 (RANGE = 1) `osc` gave 0.2495, 0.2268 and 0.2770 MHz at mid-code at tt, slow and
fast. At tt the search ended on code 64 with DONE at 145.7 us and 0.24948 MHz, the drift was
1.50 ppm/C at four temperatures (signed slope +1.47 ppm/C), the supply sensitivity 0.0961 %/V,
and the first period within 1% of the new range's settled period came 5.24 us after the RANGE
edge into range 2 and 1.37 us after the edge back. At slow and fast `make range2-corners` gave range-2 drifts of
7.98 and 2.24 ppm/C and searches ending on codes 88 and 41 (0.24974 and 0.25028 MHz), on the
netlists before the finger pairs, which are the same devices at nominal (design notes, "Range 2
at slow and fast" and "Parallel units as fingers").

The drawn core (`signoff/mvib_core.toml`, 62,331 um2 with C2 and its gates, the power-down
clamps and the V_LO stack about the pair) has no DRC error, and its own row, the frequency of the core with its bias
and output stage, holds at every corner on the extracted netlist. signoff's LVS cannot read the
core's isolated wells, so that item stays open with its reason on the pending list, and `make
lvs` runs the kit's KLayout deck in its place and reports a match. The crossings of the
specification's ranges are in `doc/crossings.rst`.

The real-number model's parameters come from block simulations at each corner (the DAC's
current over code, fold sweeps of both switching thresholds and the charging current, and the
running core's capacitance and switching delay at -40, 27 and 85 C, in range 2 over supply too),
which `make model-run` runs and `make model-params` copies into `model/params`. CI's `model`
bench refuses those files unless they name the digest of the tree's sources, and compares the
model with eleven whole-circuit transients. In range 1 five meet every code end with every
temperature end and both supply ends, and two lie between those temperatures and supplies (code
32 at -5 C and 3.45 V, code 96 at 55 C and 3.15 V); range 2 has four. In the run above its largest error was 0.343, 0.359 and 0.367% at
fast, tt and slow, with the model slowest against the transistors at code 127. The committed
parameters come from a model run of the same sources (`make model-run` on commit 8e5bc99, with
largest errors of 0.343, 0.359 and 0.367% at fast, tt and slow), and the logic bench's parameter files carry the digest of the sources that
the model bench simulated, so the logic bench stops while it differs from the tree's. The logic
bench gave 120 cases with a largest code error of 1, the reset test no unknown output or state,
and the logic unit testbench passes 64 checks, including CAL raised before EN and with it and
RANGE changed before EN, during a search and with the crystal stopped. The
flow closes trim_ctrl with 0.2971 and 0.0965 ns of slack at its slow and fast corners and no
violation.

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
| `make drift-grid` | runs `drift` over a 5 C grid from -40 to 85 C at each corner in chunks of its own (`GRID_CORNERS`, `GRID_CHUNKS`, `GRID_JOBS`), at the bench's tight tolerance unless `GRID_TIGHT=0`, outside CI, and prints the fine grid's drift beside the bench's |
| `make drift-crossings` | runs `drift` at ss with bcs passives and 3.0 V and at ff with 3.0 V, outside CI |
| `make range2-corners` | runs range 2's `drift` (four temperatures) and its whole search at the slow and fast corners, outside CI (`RANGE2_CORNERS`, `RANGE2_JOBS`) |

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

The run of `.ci/run` above took 4,894 s (82 minutes) of wall time for `make test` and used 336
core-minutes. Its machine reports 8 cores (an Intel Xeon at 2.00 GHz), but does no more than
about five simulations' work at once: one 3 us run of the whole circuit took 40 s alone, 48 s
each with five at once and 188 s with eight (design notes, "Run limit on a slower machine").
signoff therefore runs five benches at a time, and the model bench starts its simulations only
while fewer than five run. The longest runs, against signoff's 30-minute run limit, were the
three whole searches (18.0, 18.4 and 19.5 minutes at tt, slow and fast), the model bench (12.3
to 13.8 minutes a corner) and `drift` (9.5 to 11.7 minutes). The specification rows took
3,756 s and the four planted faults 1,071 s. The searches fit the limit since the bias bank's
copies and the DAC's parallel units are drawn as the fingers of one pair, which took about 45%
off a whole search (design notes, "Parallel units as fingers"). The whole run stays over the
30 minutes that CI aims at, and that figure stands on the pending list. `.ci/run` prints the
number of cores, the wall time, the core-minutes and the longest runs at its end. The confirming
run of e686219 took 5,478 s, with two or three scratch simulations beside it for part of its
length.

The clean-clone run of `.ci/run` on commit 6f7cbe2 (2026-12-23), which changed only the
datasheet's power-up order and one design-review row after 36a4656, took 2,682 s (45 minutes)
of wall time for `make test` and used 179 core-minutes, on a machine that reports 8 cores (an
AMD EPYC), with nothing else running. It ended with the same verdicts: derelax SIGNOFF PASS with
30 of 30 rows and 4 of 4 faults, and mvib_core SIGNOFF OPEN on its LVS item alone. Its longest
runs were the three searches (8.7 to 8.9 minutes) and the model bench (6.7 to 7.3 minutes a
corner); the specification rows took 1,994 s and the faults 643 s. Its figures were not compared
with the run of 55d2610, which the results above come from.
