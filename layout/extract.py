#!/usr/bin/env python3
# mvib_core extracted netlist

import argparse
import json
import math
import os
import re
import subprocess
import sys
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lvs import read_subckt  # noqa: E402

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
LOOP = ["XA", "XB", "EA", "EB", "OUTP", "OUTN", "CA", "CB"]
PLATES = ["PA", "PB"]

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {top}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {top}.spice
puts "SCRIPT FINISHED"
quit -noprompt
"""


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    value = float(match[1])
    return value * scale.get(match[2][:1].lower(), 1.0) if match[2] else value


# The kit deck's extracted netlist, on the schematic's net names
def read_extracted(path, names):
    lines = []
    for raw in open(path):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    terminals = {"D": 3, "C": 2, "Q": 4, "M": 4}
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] not in terminals:
            continue
        count = terminals[words[0][0]]
        nets = [names[word.replace("\\", "")] for word in words[1:1 + count]]
        values = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in words[2 + count:])}
        found.append((words[1 + count].lower(), nets, values))
    return found


# Devices of the kit deck, named and sized as the schematic's units
def devices(lvsdb, extracted, schematic, cell):
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair())
    if len(pairs) != 1 or pairs[0].status() != db.NetlistCrossReference.Match:
        raise SystemExit(f"{lvsdb} holds no matching compare of {cell}; run the LVS first")
    names = {pair.first().expanded_name(): pair.second().expanded_name() for pair in xref.each_net_pair(pairs[0])}

    # schematic units by model and nets
    ports, elements = read_subckt(schematic, cell)
    units = defaultdict(list)
    for instance, nodes, model, parameters in elements:
        if model != "cparasitic":
            units[(model, tuple(nodes) if not model.startswith("sg13_") else (nodes[1], nodes[3], *sorted((nodes[0], nodes[2]))))].append(
                (instance, nodes, parameters))

    lines, count = [], 0
    for model, nets, values in read_extracted(extracted, names):
        if model == "npn13g2":
            key, copies = (model, tuple(nets)), round(values["m"])
        elif model.startswith("sg13_"):
            key, copies = (model, (nets[1], nets[3], *sorted((nets[0], nets[2])))), 1
        elif model in ("cap_cmim", "isolbox"):
            key, copies = (model, tuple(nets)), 1
        else:
            raise SystemExit(f"extract.py cannot write a {model}")
        found = units.pop(key, [])
        if len(found) != copies:
            raise SystemExit(f"the layout's {model} on {' '.join(key[1])} is {copies} units, the schematic's {len(found)}")
        for instance, nodes, parameters in found:
            drawn = dict(parameters)
            if model == "npn13g2":
                drawn["nx"] = f"{values['nx']:g}"
            elif model.startswith("sg13_"):
                drawn |= {name: f"{values[name]:.6g}" for name in ("w", "l", "as", "ad", "ps", "pd")}
            elif model == "cap_cmim":
                drawn |= {name: f"{values[name]:.6g}" for name in ("w", "l")}
            else:
                half = values["p"] / 4
                side = math.sqrt(max(half * half - values["a"], 0.0))
                drawn |= {"w": f"{half + side:.6g}", "l": f"{half - side:.6g}"}
            text = " ".join(f"{key}={value}" for key, value in drawn.items())
            lines.append(f"{instance} {' '.join(nodes)} {key[0] if model != 'npn13g2' else 'npn13G2'} {text}")
            count += 1
    if units:
        raise SystemExit(f"the layout lacks {sum(map(len, units.values()))} schematic devices")
    return ports, lines, count


# Magic's capacitance of one GDS, with a label from the layout script on every net
def magic(gds, top, labels, folder):
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    cell.flatten(True)
    for layer in layout.layer_indexes():
        cell.shapes(layer).clear(db.Shapes.STexts)
    for label in labels:
        index = layout.layer(label["layer"][0], 25)
        cell.shapes(index).insert(db.DText(label["net"], label["x"], label["y"]))
    flat = os.path.join(folder, f"{top}.gds")
    layout.write(flat)
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.basename(flat), top=top))
    with open(os.path.join(folder, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT)
    if "SCRIPT FINISHED" not in open(os.path.join(folder, "magic.log")).read():
        raise SystemExit(f"Magic stopped early; see {folder}/magic.log")

    # check that no net holds two labels
    text = open(os.path.join(folder, f"{top}.ext")).read()
    wanted = {label["net"] for label in labels}
    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', text, re.M):
        if first in wanted and second in wanted and first != second:
            raise SystemExit(f"Magic joins the nets {first} and {second}")

    capacitors = []
    for line in open(os.path.join(folder, f"{top}.spice")):
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4 and words[1] != words[2]:
            capacitors.append((words[1], words[2], number(words[3])))
    if not capacitors:
        raise SystemExit(f"Magic wrote no capacitance; see {folder}/magic.log")
    return capacitors


def main():
    parser = argparse.ArgumentParser(description="Write the extracted netlist of the drawn core")
    parser.add_argument("--gds", default="build/layout/mvib_core.gds")
    parser.add_argument("--lvsdb", default="build/lvs/mvib_core.lvsdb")
    parser.add_argument("--schematic", default="netlist/mvib_core.sp")
    parser.add_argument("--cell", default="mvib_core")
    parser.add_argument("--out", default="build/extracted/mvib_core.spice")
    parser.add_argument("--folder", default="build/extracted/magic")
    args = parser.parse_args()

    # Devices from the kit deck's extraction
    print(f"reading the devices of {args.lvsdb}")
    extracted = os.path.join(os.path.dirname(args.lvsdb), f"{args.cell}_extracted.cir")
    ports, lines, count = devices(args.lvsdb, extracted, args.schematic, args.cell)

    # Wiring capacitance from Magic
    print(f"extracting the capacitance of {args.gds} with Magic")
    labels = json.load(open(os.path.splitext(args.gds)[0] + ".nets.json"))
    capacitors = magic(os.path.abspath(args.gds), args.cell, labels, os.path.abspath(args.folder))
    known = {label["net"] for label in labels} | set(ports)
    unnamed = defaultdict(float)
    for first, second, farads in capacitors:
        for node in (first, second):
            if node not in known:
                unnamed[node] += farads
    if unnamed:
        worst = max(unnamed, key=unnamed.get)
        raise SystemExit(f"Magic found {len(unnamed)} nets with no name, {worst} with {unnamed[worst] * 1e15:.2f} fF")

    # Write the netlist
    total = defaultdict(float)
    for first, second, farads in capacitors:
        total[first] += farads
        total[second] += farads
    # Magic lists the capacitors, and the two nets of each, in no fixed order from one run to
    # the next. Both are sorted, so that the same drawing gives the same netlist: the order of
    # the elements changes the solver's pivots, and an operating point once converged in one
    # order and not in another.
    ordered = sorted((*sorted((first, second)), farads) for first, second, farads in capacitors)
    body = [f"Cw{number} {first} {second} {farads:.6g}" for number, (first, second, farads) in enumerate(ordered)]
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(f"* {args.cell} extracted: devices from the kit's KLayout LVS deck, wiring capacitance from Magic\n")
        handle.write(f".subckt {args.cell} {' '.join(ports)}\n")
        handle.write("\n".join(lines + body) + "\n")
        handle.write(f".ends {args.cell}\n")
    print(f"wrote {args.out}: {count} devices, {len(body)} capacitors, "
          f"{sum(farads for *_, farads in capacitors) * 1e15:.1f} fF of wiring")
    for net in LOOP + PLATES:
        print(f"  {net:5s} {total[net] * 1e15:6.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
