#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from one sign-off run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from derelax import measure, post  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

# Where each row's figure comes from
CIRCUIT = "whole circuit, extracted core, other blocks schematic"
SOURCES = {
    "drift_sigma": "DC sweeps of the whole bias chain and the extracted core",
    "dac_monotonic": "DAC and its bias, schematic",
    "dac_monotonic_mismatch": "DAC and its bias, schematic",
    "dac_span_low": "DAC and its bias, schematic",
    "dac_span_high": "DAC and its bias, schematic",
    "idd_powerdown": CIRCUIT,
    "model_agreement": "model against whole-circuit transients (extracted core)",
    "logic_code_error": "trim_ctrl around the model, Icarus",
    "logic_cases": "trim_ctrl around the model, Icarus",
    "logic_reset": "trim_ctrl, Icarus",
    "flow_slack_slow": "trim_ctrl through the OpenROAD flow",
    "flow_slack_fast": "trim_ctrl through the OpenROAD flow",
    "flow_violations": "trim_ctrl through the OpenROAD flow",
}

# Names for rows that the limits give no words for
LABELS = {
    "idd_enabled": "enabled analog-rail current",
    "main_typical": "frequency after one full search at typical",
    "sink_saturation": "emitter-sink margin above the replica's knee",
    "logic_code_error": "largest distance of the search's code from the best code, over the model's cases",
    "logic_cases": "cases of the logic bench",
    "logic_reset": "unknown outputs after reset and through the first search",
    "flow_slack_slow": "worst setup or hold slack at the slow corner, 5% derate",
    "flow_slack_fast": "worst setup or hold slack at the fast corner, 5% derate",
    "flow_violations": "routing DRC, slew, capacitance and fanout violations",
    "drift_stretch": "fixed mid-code drift at typical (stretch goal)",
    "supply_sensitivity": "supply sensitivity of the frequency at typical (stretch goal)",
}
NO_CORNER = {"logic_code_error", "logic_cases", "logic_reset", "flow_slack_slow", "flow_slack_fast",
             "flow_violations"}
UNITS = {"temp": "C", "vdd": "V"}

# Switching delay of the running core at tt, from the model bench's block runs
DELAY_TABLE = """\
The switching delay t_d is what the two ramps between the DC switching thresholds leave of the
period, a quarter of it for each of the four regenerations of a period. It grows far less than C,
so its share of the period falls from about 3.8% in range 1 to 1.6% in range 2, and the offsets
of the V_HI cells follow the range. In range 2 the gates' resistance R is taken out of t_d
separately.

| tt | -40 C | 27 C | 85 C |
|---|---|---|---|
| t_d, range 1, code 0 (ns) | 9.53 | 13.43 | 16.98 |
| t_d, range 1, code 64 (ns) | 6.63 | 9.56 | 12.22 |
| t_d, range 1, code 127 (ns) | 4.97 | 7.29 | 9.39 |
| t_d, range 2, code 0, gates included (ns) | 15.87 | 22.22 | 28.13 |
| t_d, range 2, code 64, gates taken out (ns) | 10.48 | 16.14 | 21.48 |
| t_d, range 2, code 127, gates included (ns) | 5.43 | 9.12 | 12.51 |
| R of the C2 gates at 3.3 V (Ohm) | 293 | 386 | 478 |

The mid-code figures come from the model bench's run of the running core at tt (`signoff sim
signoff/derelax.toml model` on commit 7b530f3, 2026-12-22), and the others from runs of the same
running-core deck at codes 0 and 127 on the same circuit. With the gates included, range 2's
mid-code delay is 8.82, 13.96 and 18.78 ns. The design notes, section "Second range", explain why
range 2's delay exceeds range 1's.
"""

INTRODUCTION = """\
derelax is a 1 MHz relaxation oscillator for IHP SG13G2. It is the sleep clock of a duty-cycled
radio while the crystal is off. At every wake-up it trims itself against the 32 MHz crystal, and
between wake-ups it holds its frequency over temperature by the current-ratio principle.

The core is an emitter-coupled multivibrator of npn13G2 devices. A floating cap_cmim timing
capacitor C is charged alternately from the two emitters by the current I0, and translinear
cells on the collectors fix the current ratio at regeneration at 0.8089, so the capacitor
switches at the 500 mV hysteresis reference VREFH - VREFL instead of at a V_BE. The period is

    T = 2 C (V_H - V_L) / I0 + 4 t_d

where V_H and V_L are the two switching thresholds and t_d the switching delay. A 7-bit
current-steering DAC sets I0 over 0.73 to 1.26 times its mid-code value, and the trim logic
searches its code against the crystal.
"""

BLOCK_DIAGRAM = """\
```
 IREF ◄─ bias_bank ──PB/PC──► trim_dac ──IM──► core_bias ══ sinks, sources ══► mvib_core ──OUTP/OUTN──► out_stage ──► CLK (1.2 V)
          (PMOS bank)          ▲ D[6:0] 3.3 V   (NMOS diode,                   (npn13G2 arrays,                          │
                               │                 replica biases)               cells, C, cascodes)                       ▼
 EN ─► level_up ─► pd_switch ──┴── clamps every bias line                                                          trim_ctrl (SV)
                   level_up ◄── CODE[6:0] (1.2 V) ◄──────────────────────────── XTAL, CAL, RST_N ────────────────────────┘
```
"""

PINS = """\
| Pin | Level | Direction | Use |
|---|---|---|---|
| VDDA | 3.0 to 3.6 V | supply | analog rail |
| VDDD | 1.08 to 1.32 V | supply | logic rail (output stage, level shifter inputs, trim logic) |
| VSS | 0 V | ground | the one ground and substrate tie |
| IREF | about 0.4 V | current out | 10 uA drawn out by the system's bias generator |
| VREFH | 1.10 V | in | top of the hysteresis reference, base currents that step at each regeneration, decoupled with 10 pF |
| VREFL | 0.60 V | in | bottom of the hysteresis reference, sinks I0 (about 5 uA), so it must be buffered and decoupled with 10 pF |
| EN | VDDD | in | high runs the oscillator, low is power-down; low during power-up |
| RANGE | VDDD | in | low selects range 1 (1 MHz), high range 2 (250 kHz); acts with the crystal off |
| CAL | VDDD | in | a rising edge starts one search of the selected range, with the crystal running |
| XTAL | VDDD | in | 32 MHz crystal clock |
| RST_N | VDDD | in | logic reset, the held code goes to 64 |
| CLK | VDDD | out | 1 MHz or 250 kHz clock, low in power-down |
| DONE | VDDD | out | the selected range's done bit: falls within four XTAL cycles of CAL rising, rises when a search of that range completes |
| CODE[6:0] | VDDD | out | the held trim code of the selected range |
"""

OPERATION = """\
### Enable and power-down

Raise EN to run the oscillator. The bias chain and the core start together, and the first
period lies within 1% of the settled period within the start-up time in the table below. With EN
low every bias line is clamped by the power-down switches, CLK is held low and the analog rail
draws only leakage. The power-down current in the table is taken with IREF, VREFH and VREFL
connected.

Hold EN low while VDDA and VDDD come up, with VDDD before or together with VDDA, and raise EN
once both rails are within their ranges. With EN high during a supply ramp of about 1 us, or
with VDDA up while VDDD is off, the core's followers and clamps exceed 1.2 V of
collector-emitter voltage.

### Ranges

RANGE low runs the oscillator at 1 MHz, RANGE high at 250 kHz. RANGE reaches the analog side
through its own level shifter, so it switches the range with the crystal off and with EN low.
In range 2 a second capacitor of about three times the timing capacitor is connected across it,
and one unit more in each V_HI cell and two more in the V_LO stack change the delay
compensation to suit the longer period. The hold and connect switches break before they make,
and after a RANGE edge the period is within 1% of the new range's settled period within the
time in the table below.

trim_ctrl keeps a code and a done bit for each range (64 and 0 after RST_N). The DAC takes the
selected range's code, and DONE shows the selected range's done bit, both straight from RANGE,
so a RANGE change between wake-ups switches the capacitor and the code together. Trim each
range once with its own search. Both codes are kept while the other range is trimmed.

### Trimming

Keep the crystal running and raise CAL. trim_ctrl trims the range selected when its settle wait
ends. In range 1 it waits 8 oscillator periods, then decides the code bit by bit from bit 6 down
to bit 0. For each bit it drives the trial code, waits 2 periods and counts XTAL cycles over the
next 16 periods. In range 2 the waits are 2 and 1 periods and the count runs over 4 periods, so
every count window is 16 us and the search takes about as long in either range. A count of 511
or more keeps the bit (510.5 on average for trial codes below 28, where a step is wider), which
centres the result on the target within about half a step. A RANGE change after the settle wait
aborts the search at once: both codes stay as they were, and the done bit of that range stays
low. DONE falls
within four XTAL cycles of CAL and rises after the seventh step, about 140 us after CAL, when the
result becomes the held code on CODE[6:0]. DONE is a level, so wait for its next rising edge
after CAL before you stop the crystal. A second CAL during a search restarts it.

At a wake-up you can raise CAL before EN, together with it, or after it. A CAL that rises while
EN is low, or that is high when EN and RST_N are both high again, is kept, and the search starts
within three XTAL cycles after EN and RST_N are both high. RST_N low clears a kept CAL. The
sequence is:

1. Start the crystal, then raise CAL and EN in either order.
2. Wait for DONE to rise, about 140 us after the later of the two.
3. Lower CAL, then stop the crystal.

CAL is taken on its rising edge, so a CAL still high when a search ends or is aborted starts no
second search. A CAL held high while EN falls and rises again starts a search at that wake-up.

### Watchdog and reset

A watchdog clocked by CLK aborts a search when no XTAL edge arrives within two oscillator
periods, for example when the crystal is switched off early. An aborted search (crystal stopped,
EN low or RST_N low) restores the last good code and leaves DONE low. RST_N sets the held code to
64 and clears DONE.
"""


def read_values(path):
    rows = {}
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            rows.setdefault(record["row"], []).append(record)
    if not rows:
        raise SystemExit(f"{path} holds no figures")
    return rows


def read_statuses(path):
    """Each row's status as the sign-off table gives it, keyed by its first column."""
    statuses = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            statuses[cells[0]] = cells[7]
    return statuses


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def conditions(spec):
    if spec["name"] in NO_CORNER:
        return "one run, no analog corner"
    where = "tt" if "samples" in spec else ", ".join(spec.get("corners", CORNERS))
    # range 2 by name; fmin and tstep only size the run
    settings = spec.get("at", {})
    points = [f"{value:g} {UNITS.get(key, key)}" for key, value in settings.items() if key not in ("range2", "fmin", "tstep")]
    if settings.get("range2"):
        points.insert(0, "range 2")
    extra = [f"at {' and '.join(points)}"] if points else []
    if "samples" in spec:
        extra.append(f"{spec['samples']} mismatch samples, {spec.get('statistic', 'every sample')}")
    return where + (f" ({', '.join(extra)})" if extra else "")


def results_table(limits, values, statuses):
    lines = ["| Parameter | Conditions | Limit | Least | Greatest | Unit | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        name = spec["name"]
        records = values.get(name, [])
        numbers = [float(record["value"]) for record in records if record["value"] not in ("", None)]
        least = f"{min(numbers):.5g}" if numbers else ""
        greatest = f"{max(numbers):.5g}" if numbers else ""
        status = statuses.get(spec.get("about", name), "not in the run")
        source = SOURCES.get(name, CIRCUIT)
        label = LABELS.get(name, spec.get("about", name))
        lines.append(f"| {label} | {conditions(spec)} | {limit_text(spec)} | {least} | {greatest} "
                     f"| {spec.get('unit', '')} | {source} | {status} |")
    return "\n".join(lines)


def corner_table(limits):
    lines = ["| Corner | Process | VDDA (V) | VDDD (V) | Temperature (C) | Resistors, capacitors, HBT |",
             "|---|---|---|---|---|---|"]
    for corner in limits["corner"]:
        spread = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['params']['vddd']:g} | {corner['temp']:g} | {spread} |")
    return "\n".join(lines)


def range2_drift_folder(spec):
    folders = sorted((spec / "drift").glob("tt_*range2_1*"))
    if len(folders) != 1:
        raise SystemExit(f"{len(folders)} range-2 drift runs at tt in {spec / 'drift'}, one wanted")
    return folders[0]


def plot_drift(spec, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    runs = [(corner, spec / "drift" / corner, "o-") for corner in CORNERS]
    runs.append(("tt", range2_drift_folder(spec), "s--"))
    for corner, folder, style in runs:
        celsius, frequency = post.drift_points(folder)
        change = (frequency / frequency.mean() - 1) * 1e6
        frequency_text = f"{frequency.mean() / 1e6:.4f} MHz" if frequency.mean() > 5e5 else f"{frequency.mean() / 1e3:.2f} kHz"
        axes.plot(celsius, change, style, color=COLOURS[corner], label=f"{corner} ({frequency_text})")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f against its mean (ppm)")
    axes.set_title("Mid-code frequency over temperature", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def read_csv(path):
    with open(path, newline="") as table:
        return list(csv.DictReader(table))


def plot_code(spec, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.4))
    for corner in CORNERS:
        folder = spec / "model" / corner
        codes = read_csv(folder / "model_codes.csv")
        left.plot([int(row["code"]) for row in codes], [float(row["frequency_hz"]) / 1e6 for row in codes],
                  color=COLOURS[corner], label=f"model, {corner}")
        points = read_csv(folder / "model_points.csv")
        labels = [f"range {row['range']}: {row['code']}, {float(row['celsius']):g} C, {float(row['vdda']):g} V"
                  for row in points]
        errors = [float(row["error_pct"]) for row in points]
        # the left panel holds range 1 only, where the model line is drawn
        first = [row for row in points if row["range"] == "1"]
        left.plot([int(row["code"]) for row in first], [float(row["transistors_hz"]) / 1e6 for row in first],
                  "x", color=COLOURS[corner])
        right.plot(range(len(points)), errors, "o", color=COLOURS[corner], label=corner)
    right.set_xticks(range(len(labels)), labels, rotation=35, ha="right", fontsize=7)
    right.axhline(1, color="grey", lw=0.8, ls="--")
    right.axhline(-1, color="grey", lw=0.8, ls="--")
    right.set_ylabel("model against transistors (%)")
    right.grid(alpha=0.3)
    right.legend(fontsize=8)
    left.set_xlabel("code")
    left.set_ylabel("f (MHz)")
    left.set_title("Frequency over code", fontsize=10)
    left.grid(alpha=0.3)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_startup(spec, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for offset, corner in enumerate(CORNERS):
        # wrdata gives the time before each vector: CLK, then EN
        data = measure.table(spec / "startup" / corner / "startup.dat", 4)
        enable = measure.rising_edges(data[:, 2], data[:, 3], 0.5 * data[:, 3].max())[0]
        axes.plot((data[:, 0] - enable) * 1e6, data[:, 1] + 1.6 * offset, color=COLOURS[corner], lw=0.8, label=corner)
    axes.set_xlim(-1, 8)
    axes.set_xlabel("time from the EN edge (us)")
    axes.set_ylabel("CLK, offset by corner (V)")
    axes.set_title("Start-up from power-down", fontsize=10)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def model_records(spec):
    lines = ["| Corner | f at code 0 (MHz) | f at code 64 (MHz) | f at code 127 (MHz) | largest DNL (LSB) | largest INL (LSB) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        codes = read_csv(spec / "model" / corner / "model_codes.csv")
        frequency = [float(row["frequency_hz"]) / 1e6 for row in codes]
        dnl = max(abs(float(row["dnl_lsb"])) for row in codes)
        inl = max(abs(float(row["inl_lsb"])) for row in codes)
        lines.append(f"| {corner} | {frequency[0]:.4f} | {frequency[64]:.4f} | {frequency[127]:.4f} | {dnl:.3f} | {inl:.3f} |")
    return "\n".join(lines)


def model_points(spec):
    tables = {corner: read_csv(spec / "model" / corner / "model_points.csv") for corner in CORNERS}
    for corner, table in tables.items():
        if table and "range" not in table[0]:
            raise SystemExit(f"the model points of {corner} have no range column; rerun the model bench")
    lines = ["| Range | Code | Temperature (C) | VDDA (V) | "
             + " | ".join(f"{corner}: transistors (MHz), model error (%)" for corner in CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for index, row in enumerate(tables["tt"]):
        where = (row["range"], row["code"], row["celsius"], row["vdda"])
        cells = []
        for corner in CORNERS:
            point = tables[corner][index] if index < len(tables[corner]) else {}
            if (point.get("range"), point.get("code"), point.get("celsius"), point.get("vdda")) != where:
                raise SystemExit(f"the model points of {corner} differ from those of tt")
            cells.append(f"{float(point['transistors_hz']) / 1e6:.5f}, {float(point['error_pct']):+.3f}")
        lines.append("| " + " | ".join(where) + " | " + " | ".join(cells) + " |")
    if any(len(table) != len(tables["tt"]) for table in tables.values()):
        raise SystemExit("the corners hold different numbers of model points")
    return "\n".join(lines)


def unmet_rows(limits, values, statuses):
    missed = []
    for spec in limits["spec"]:
        status = statuses.get(spec.get("about", spec["name"]), "not in the run")
        if not status.startswith("met"):
            numbers = ", ".join(f"{float(record['value']):.5g} at {record['where']}"
                                for record in values.get(spec["name"], []) if record["value"])
            missed.append(f"- {LABELS.get(spec['name'], spec.get('about', spec['name']))}: {status}"
                          + (f" ({numbers} {spec.get('unit', '')})" if numbers else ""))
    if not missed:
        return "Every row of the table above was met in that run."
    return "These rows were not met in that run:\n\n" + "\n".join(missed)


def unmet(pending):
    rows = []
    for line in pending.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        rows.append(f"| `{key}` | {reason.strip()} |")
    return "\n".join(["| Item | Reason |", "|---|---|"] + rows) if rows else "Nothing stands on the pending list."


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", type=Path, help="the sign-off run's folder, for example build/signoff/derelax")
    parser.add_argument("--run", required=True, help="words that name the run, for the datasheet's text")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)

    spec = options.signoff / "spec"
    limits = tomllib.loads((ROOT / "signoff" / "derelax.limits.toml").read_text())
    configuration = tomllib.loads((ROOT / "signoff" / "derelax.toml").read_text())
    limits["spec"] += configuration.get("spec", [])
    values = read_values(spec / "values.csv")
    statuses = read_statuses(spec / "table.md")
    plots = options.out / "plots"
    plots.mkdir(parents=True, exist_ok=True)

    print("datasheet: plotting frequency over temperature")
    plot_drift(spec, plots / "frequency_temperature.png")
    print("datasheet: plotting frequency over code")
    plot_code(spec, plots / "frequency_code.png")
    print("datasheet: plotting the start-up")
    plot_startup(spec, plots / "startup.png")

    text = f"""<!-- Generated by scripts/datasheet.py from {options.run}. Edit the generator, not this file. -->

# derelax datasheet

{INTRODUCTION}
{BLOCK_DIAGRAM}
## Pins

{PINS}
## Operation

{OPERATION}
## Characteristics

Every figure below comes from one run, {options.run}.
Each row must hold at every corner it names. The corners are:

{corner_table(limits)}

{results_table(limits, values, statuses)}

"Met on the schematic" is the sign-off tool's wording while any block of a bench is a schematic.
In every oscillating bench the multivibrator core is its drawn and extracted netlist and the other
blocks are schematics with estimated wire loads.

### Frequency over temperature

![Frequency over temperature](plots/frequency_temperature.png)

The `drift` bench holds mid-code at each corner and measures the settled frequency at six
temperatures from -40 to 85 C in range 1 (solid lines) and at four in range 2 at tt (dashed).
The table gives the box-method drift.

### Frequency over code

![Frequency over code](plots/frequency_code.png)

The lines are the real-number model over all 128 codes in range 1 at each corner's own
temperature and supply, with its parameters taken from block simulations of the same run. The
crosses are whole-circuit transients in range 1 at other codes, temperatures and supplies, and
the right-hand panel gives the model's error against the transients of both ranges.

{model_points(spec)}

{model_records(spec)}

DNL and INL are in steps of the end-point straight line through codes 0 and 127.

### Switching delay

{DELAY_TABLE}

### Start-up

![Start-up from power-down](plots/startup.png)

The `startup` bench powers the circuit down from its running state, holds EN low for 1.05 ms, so
that every line settles at its power-down level, and then raises EN. The start-up time is taken
from that EN edge to the first period within 1% of the settled period.

### Test conditions

The benches supply IREF from a 10 uA sink with 10 MOhm and 1 pF in parallel, and VREFH and VREFL
each through 1 kOhm with 10 pF of decoupling at the pin. The cells draw base-current steps of up
to 2 uA from VREFH at each regeneration, and behind 1 kOhm alone the pin dips by about 2 mV at each
one. The logic inputs are driven through 1 kOhm with 1 ns edges, and CLK drives
a logic input and 50 fF.

The crystal clock reaches the logic in the `trim` bench as an ideal 32 MHz digital clock, not
through a real source impedance as the specification asks. An analog crystal node behind 1 kOhm
and a logic input's 3 fF took 2.2 to 3 times the time points of the search, which would put one
search at 45 minutes to an hour of one core, beyond the sign-off tool's 30-minute run limit. The
trimmed code depends only on the count of crystal edges, and this deviation stands on the
pending list.

### Layout

![Layout of the multivibrator core](mvib_core_layout.png)

## Limitations

Thermal gradients across the die lie outside what the extraction shows. The extracted netlist
carries every device at one temperature, so a gradient between the V_HI cells, the V_LO stack and
the pair adds drift that no figure here includes.

No noise or jitter figure is given. The ngspice transient is noiseless, and no `.noise` estimate
was made.

{unmet_rows(limits, values, statuses)}

The items below stand on the pending list `signoff/pending`, with their reasons:

{unmet(ROOT / "signoff" / "pending")}
"""
    (options.out / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {options.out / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
