#!/usr/bin/env python3
"""Write netlist/trim_dac.sp from the unit plan below."""

import sys
from pathlib import Path

UNIT = "w=0.55u l=7.5u"
CASCODE = "w=2u l=1u"
SWITCH = "w=1u l=0.5u"

lines = ["* derelax trim DAC", "* Written by scripts/trim_dac.py from its unit plan. Edit the script, not this file.", "",
         ".subckt trim_dac VDDA VSS PB PC IM D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6", ""]


def parallel_units(prefix, node, count, note_first=None):
    out = []
    base = node.split("_")[0]
    for index in range(1, count + 1):
        mid = f"{base}_mid{index:02d}"
        first = f"X{prefix}{index:02d}A {mid} PB VDDA VDDA sg13_hv_pmos {UNIT}"
        if index == 1 and note_first:
            first += f"   ; {note_first}"
        out.append(first)
        out.append(f"X{prefix}{index:02d}B {node} PB {mid} VDDA sg13_hv_pmos {UNIT}")
    return out


def series_units(prefix, node, count):
    out = []
    top = "VDDA"
    devices = 2 * count
    for index in range(1, devices + 1):
        bottom = node if index == devices else f"{prefix.lower()}_mid{index:02d}"
        out.append(f"X{prefix}S{index:02d} {bottom} PB {top} VDDA sg13_hv_pmos {UNIT}")
        top = bottom
    return out


# fixed part
lines.append("* source the fixed 176 LSB")
lines.append("* Every unit is two stacked devices because L stops at 10 um and the pair needs 8 um2 for matching.")
lines += parallel_units("FIXED", "fixed_cascode", 22, "8.25 um2 a unit, Vov 0.5 V, 8 LSB")
lines.append(f"XFIXEDC IM PC fixed_cascode VDDA sg13_hv_pmos {CASCODE} m=22   ; current density of the reference cascode")
lines.append("")

# binary bits
weights = {6: 8, 5: 4, 4: 2, 3: 1}
for bit in (6, 5, 4, 3):
    count = weights[bit]
    lines.append(f"* steer bit {bit} ({2 ** bit} LSB)")
    lines += parallel_units(f"BIT{bit}U", f"bit{bit}_cascode", count)
    mult = f" m={count}" if count > 1 else ""
    lines.append(f"XBIT{bit}C bit{bit}_steer PC bit{bit}_cascode VDDA sg13_hv_pmos {CASCODE}{mult}")
    note = ""
    lines.append(f"XBIT{bit}OUT IM DB{bit} bit{bit}_steer VDDA sg13_hv_pmos {SWITCH}{note}")
    lines.append(f"XBIT{bit}DUMP VSS D{bit} bit{bit}_steer VDDA sg13_hv_pmos {SWITCH}")
    lines.append("")

series = {2: 2, 1: 4, 0: 8}
for bit in (2, 1, 0):
    count = series[bit]
    lines.append(f"* steer bit {bit} ({2 ** bit} LSB)")
    if bit == 2:
        lines.append("* Units in series divide the unit current, so the low bits keep the unit geometry.")
    lines += series_units(f"BIT{bit}", f"bit{bit}_cascode", count)
    lines.append(f"XBIT{bit}C bit{bit}_steer PC bit{bit}_cascode VDDA sg13_hv_pmos {CASCODE}")
    lines.append(f"XBIT{bit}OUT IM DB{bit} bit{bit}_steer VDDA sg13_hv_pmos {SWITCH}")
    lines.append(f"XBIT{bit}DUMP VSS D{bit} bit{bit}_steer VDDA sg13_hv_pmos {SWITCH}")
    lines.append("")

lines.append("* load the output wire")
lines.append("XWIM IM VSS cparasitic c=20f")
lines.append("")
lines.append(".ends trim_dac")

default = Path(__file__).resolve().parent.parent / "netlist" / "trim_dac.sp"
target = Path(sys.argv[1]) if len(sys.argv) > 1 else default
target.write_text("\n".join(lines) + "\n")
print(f"wrote {target},", sum(1 for l in lines if l.startswith("X")), "instances")
