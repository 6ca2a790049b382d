#!/usr/bin/env python3
# mvib_core LVS with the kit deck

import argparse
import os
import re
import subprocess
import sys

import klayout.db as db

KIT_DECK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs")

# The deck reads CDL, as the kit's xschem symbols write it for LVS. The npn13G2 emitter is the PCell's.
CDL_LINES = {
    "npn13g2": "Q{name} {nodes} npn13G2 we=70n le=900n Nx={nx}",
    "sg13_hv_nmos": "M{name} {nodes} sg13_hv_nmos w={w} l={l} ng={ng} m={m}",
    "sg13_hv_pmos": "M{name} {nodes} sg13_hv_pmos w={w} l={l} ng={ng} m={m}",
    "cap_cmim": "C{name} {nodes} cap_cmim w={w} l={l} m={m}",
    "isolbox": "D{name} {nodes} isolbox l={l} w={w}",
}
DEFAULTS = {"nx": "1", "ng": "1", "m": "1"}

# The isolbox PCell covers its contacted ring with Recog/diode, which the deck's ntap derivation
# leaves out, and the deck joins the nBuLay tub to nothing else. The tub terminal then lands on a
# net of its own, whatever the ring is wired to. Tie the ring's n+ Activ to the tub.
TUB_TIE = """
  # tie each isolbox tub to its contacted ring
  isolbox_tie = nact_nwell.and(recog_diode).interacting(isolbox_recog)
  connect(isolbox_i, isolbox_tie)
  connect(isolbox_tie, cont_drw)
"""

# Dummies have every terminal on one net and carry no current, and the schematic does not list them.
# This runs after align, which flattens the rows, so that the dummies' nets are whole.
DROP_DUMMIES = """
  # drop dummies shorted on every terminal
  netlist.each_circuit do |circuit|
    shorted = circuit.each_device.select do |device|
      nets = device.device_class.terminal_definitions.map { |terminal| device.net_for_terminal(terminal.id) }
      nets.all? && nets.map(&:cluster_id).uniq.size == 1
    end
    logger.info("Dropped #{shorted.size} shorted dummies in #{circuit.name}") unless shorted.empty?
    shorted.each { |device| circuit.remove_device(device) }
  end
"""


def read_subckt(path, name):
    """Ports and (instance, nodes, model, parameters) of one subcircuit of a SPICE file."""
    lines = []
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0].lower() == "x":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            elements.append((words[0], positional[:-1], positional[-1].lower(), parameters))
        elif inside:
            raise SystemExit(f"{path}: cannot read '{line}'")
    if ports is None:
        raise SystemExit(f"{path}: no .subckt {name}")
    return ports, elements


def write_cdl(source, target, name):
    """The schematic in the deck's element letters, without the estimated wire loads."""
    ports, elements = read_subckt(source, name)
    lines = [f"* {name} for the kit LVS deck, from {source}", f".subckt {name} {' '.join(ports)}"]
    dropped = 0
    for instance, nodes, model, parameters in elements:
        if model == "cparasitic":
            dropped += 1
            continue
        if model not in CDL_LINES:
            raise SystemExit(f"{source}: {instance} uses {model}, which this runner cannot write for the deck")
        values = DEFAULTS | parameters
        lines.append(CDL_LINES[model].format(name=instance, nodes=" ".join(nodes), **values))
    lines += [f".ends {name}", ""]
    with open(target, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {target}: {len(elements) - dropped} devices, {dropped} wire loads left out")


def write_deck(target):
    """The kit deck with its rule files included by full path, the tub tie and the dummy drop."""
    text = open(KIT_DECK).read()
    rules = os.path.join(os.path.dirname(KIT_DECK), "rule_decks")
    text = text.replace("# %include rule_decks/", f"# %include {rules}/")
    anchor = f"  # %include {rules}/tap_extraction.lvs\n"
    if text.count(anchor) != 1 or text.count("\n  align\n") != 1:
        raise SystemExit(f"{KIT_DECK} has changed; the runner's two additions have no place")
    text = text.replace(anchor, anchor + TUB_TIE)
    text = text.replace("\n  align\n", "\n  align\n" + DROP_DUMMIES)
    with open(target, "w") as handle:
        handle.write(text)


def report(lvsdb):
    """Print what the compare left unmatched, and return whether the netlists match."""
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    reference, xref = lvs.reference, lvs.xref()
    if reference is None or not list(reference.each_circuit()):
        print("the deck read no circuit from the schematic")
        return False
    good = True
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        title = (layout or schematic).name
        status = pair.status()
        print(f"circuit {title}: {'match' if status == db.NetlistCrossReference.Match else status}")
        good &= status == db.NetlistCrossReference.Match
        for kind, pairs in (("net", xref.each_net_pair(pair)), ("device", xref.each_device_pair(pair)),
                            ("pin", xref.each_pin_pair(pair))):
            for item in pairs:
                if item.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                    ours = item.first().expanded_name() if item.first() else "-"
                    theirs = item.second().expanded_name() if item.second() else "-"
                    print(f"  {kind} layout {ours} schematic {theirs}: {item.status()}")
    return good


def main():
    parser = argparse.ArgumentParser(description="Run the kit's KLayout LVS deck on the drawn core")
    parser.add_argument("--gds", default="build/layout/mvib_core.gds")
    parser.add_argument("--schematic", default="netlist/mvib_core.sp")
    parser.add_argument("--cell", default="mvib_core")
    parser.add_argument("--folder", default="build/lvs")
    args = parser.parse_args()

    os.makedirs(args.folder, exist_ok=True)
    folder = os.path.abspath(args.folder)
    cdl = os.path.join(folder, f"{args.cell}.cdl")
    deck = os.path.join(folder, "sg13g2_core.lvs")
    lvsdb = os.path.join(folder, f"{args.cell}.lvsdb")
    stamp = os.path.join(folder, f"{args.cell}.match")
    for stale in (lvsdb, stamp, os.path.join(folder, f"{args.cell}_extracted.cir")):
        if os.path.exists(stale):
            os.remove(stale)

    # Write the schematic and the deck
    write_cdl(args.schematic, cdl, args.cell)
    write_deck(deck)

    # Run the deck
    print(f"running the kit LVS deck on {args.gds}")
    switches = {
        "input": os.path.abspath(args.gds), "topcell": args.cell, "schematic": cdl, "report": lvsdb,
        "log": os.path.join(folder, f"{args.cell}.log"), "target_netlist": os.path.join(folder, f"{args.cell}_extracted.cir"),
        "run_mode": "deep", "no_net_names": "false", "spice_comments": "false", "net_only": "false",
        "top_lvl_pins": "false", "no_simplify": "false", "no_series_res": "false", "no_parallel_res": "false",
        "combine_devices": "false", "purge": "false", "purge_nets": "false", "ignore_top_ports_mismatch": "false",
        "implicit_nets": "",
    }
    command = ["klayout", "-b", "-r", deck] + [part for key, value in switches.items() for part in ("-rd", f"{key}={value}")]
    with open(os.path.join(folder, "klayout.log"), "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0 or not os.path.exists(lvsdb):
        print(f"the deck failed (exit {run.returncode}); see {folder}/klayout.log")
        return 1

    # Judge the cross-reference
    if report(lvsdb):
        print(f"LVS {args.cell}: the layout matches the schematic")
        open(stamp, "w").close()
        return 0
    print(f"LVS {args.cell}: MISMATCH")
    return 1


if __name__ == "__main__":
    sys.exit(main())
