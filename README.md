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

RESULTS_TABLE

## Use

You need ngspice 45 with the XSPICE d_cosim model and its Icarus shim, Icarus Verilog 13, GNU
make, Python 3 with numpy, scipy, pytest and matplotlib, the IHP SG13G2 PDK under `$PDK_ROOT`,
and the `signoff` command. `signoff` is the project's sign-off tool. It judges every row of the
specification at the typical, slow and fast corners, and only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures, every one of them on
the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the co-simulated trim logic that the `trim` bench loads |
| `make trim` | runs one whole search at the typical corner (`CORNER=slow` or `fast` for the others) and prints the final code and the trimmed frequency |
| `make test` | runs the measurement tests, the logic testbench, prints the pending list and runs `signoff run` on every configuration in `signoff/` |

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
| `netlist/` | one hand-written ngspice subcircuit a block, and `derelax.sp`, the analog top level |
| `rtl/` | `trim_ctrl.sv`, the search logic, and its d_cosim wrapper |
| `bench/` | the ngspice benches that `signoff` runs |
| `derelax/` | the Python measurements that the benches' post scripts use |
| `tests/` | measurement tests, the logic testbench, and test inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |

## Sign-off time

CI_TIME
