"""Operating point of the whole circuit over temperature"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/op_sweep.toml"
TEMPERATURES = list(range(-40, 90, 5))

STARTED = re.compile(r"Note: Starting (dynamic gmin|true gmin|source) stepping")
FAILED = re.compile(r"(dynamic gmin|true gmin|source) stepping failed", re.IGNORECASE)
TRANSIENT = re.compile(r"Transient op (started|failed|finished)")


def classify(notes, result):
    """Name the method that gave the operating point, or the failure."""
    if any(TRANSIENT.search(note) for note in notes):
        return "failed (transient fallback)"
    if result is None:
        return "failed"
    method = "direct"
    for note in notes:
        started = STARTED.search(note)
        if started:
            method = started.group(1) + " stepping"
        elif FAILED.search(note):
            method = "failed"
    return method


def parse(lines):
    """Group ngspice's messages by temperature and read each result line."""
    points = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "op_point_begin" and len(words) == 2:
            current = int(float(words[1]))
            points[current] = {"notes": [], "result": None}
        elif words[0] == "op_point_end":
            current = None
        elif words[0] == "op_point_result" and current is not None:
            try:
                values = [float(word) for word in words[2:]]
            except ValueError:
                values = []
            if len(values) == 5:
                points[current]["result"] = values
        elif current is not None:
            points[current]["notes"].append(line)
    return points


def table(corner, points):
    """Print one corner's table and return the number of failed or missing points."""
    print(f"\n{corner}\n")
    print("| Temperature (C) | Operating point | XA (V) | XB (V) | EA (V) | COMPARE (V) | VDDA current (uA) |")
    print("|---|---|---|---|---|---|---|")
    failures = 0
    for temperature in TEMPERATURES:
        point = points.get(temperature)
        method = classify(point["notes"], point["result"]) if point else "missing"
        if method == "missing" or method.startswith("failed"):
            failures += 1
            print(f"| {temperature} | {method} | | | | | |")
            continue
        xa, xb, ea, compare, current = point["result"]
        print(f"| {temperature} | {method} | {xa:.4f} | {xb:.4f} | {ea:.4f} | {compare:.4f} "
              f"| {-current * 1e6:.2f} |")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side")
    parser.add_argument("--out", default="build/opsweep")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    out = ROOT / arguments.out

    # run the sweep deck at every corner through signoff
    print(f"op_sweep: {len(TEMPERATURES)} operating points at {', '.join(corners)}, "
          "about 3 minutes of one core a corner", flush=True)
    command = ["signoff", "sim", CONFIG, "op_sweep", "--corner", ",".join(corners),
               "-j", str(arguments.jobs), "--out", str(out)]
    finished = subprocess.run(command, cwd=ROOT)
    if finished.returncode:
        print(f"op_sweep: signoff sim ended with {finished.returncode}")

    # read each corner's log
    failures = 0
    for corner in corners:
        logs = sorted(out.glob(f"spec/op_sweep/{corner}/run.log"))
        if len(logs) != 1:
            print(f"\nop_sweep: {corner}: no run log under {out}")
            failures += len(TEMPERATURES)
            continue
        print(f"op_sweep: {corner}: reading {logs[0].relative_to(ROOT)}", flush=True)
        failures += table(corner, parse(logs[0].read_text(errors="replace").splitlines()))

    if failures or finished.returncode:
        print(f"\nop_sweep: FAIL, {failures} operating points failed or are missing")
        return 1
    print("\nop_sweep: PASS, every operating point converged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
