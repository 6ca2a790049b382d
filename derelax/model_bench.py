"""Real-number model parameters from block simulations, and the model against the transistors"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import digest, measure, post

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (-40.0, 27.0, 85.0)
SUPPLY_ENDS = (3.0, 3.6)
CODES = 128
MID_CODE = 64

# Whole-circuit points, as code, temperature and supply. Each code end meets each temperature
# end at one supply end, and mid-code meets 27 C at the high supply. The last two lie between
# the temperatures and supplies that the parameters are taken at, where the model interpolates.
POINTS = ((0, -40.0, 3.0), (127, -40.0, 3.6), (64, 27.0, 3.6), (0, 85.0, 3.6), (127, 85.0, 3.0),
          (32, -5.0, 3.45), (96, 55.0, 3.15))

# The window of four periods opens 6 us after the enable edge at 0.4 us. The run ends five
# and a half periods later at the lowest frequency that the corner and code can give.
WINDOW_START = 6e-6
LOWEST_MID_FREQUENCY = 0.85e6


class ModelError(RuntimeError):
    """A simulation or a model run that cannot give its figures."""


@dataclass
class Corner:
    name: str
    celsius: float
    vdda: float
    vddd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDD",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set, so there is no corner to run")
        environment = os.environ
        return cls(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"]),
                   float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDDD"]),
                   Path(environment["SIGNOFF_HEADER"]).resolve(), Path(environment["SIGNOFF_NETLIST"]).resolve(),
                   Path(environment["SIGNOFF_DIR"]).resolve())

    @property
    def supplies(self):
        return tuple(sorted(set(SUPPLY_ENDS) | {self.vdda}))


@dataclass
class Run:
    name: str
    deck: str
    celsius: float
    vdda: float
    params: dict = field(default_factory=dict)


def top_level(corner):
    """The top-level subcircuits of the circuit, with its cells left to the sign-off netlist."""
    lines = (ROOT / "netlist" / "derelax.sp").read_text().splitlines()
    path = corner.folder / "derelax_top.sp"
    path.write_text("\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n")
    return path


def write_deck(corner, top, run):
    """Copy a bench deck into its own folder with the corner's models, cells and conditions."""
    folder = corner.folder / run.name
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for line in (ROOT / "bench" / run.deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        if words and words[0].lower() == ".include":
            if Path(words[1]).name == "derelax.sp":
                lines += [f".include {corner.header}", f".include {corner.netlist}", f".include {top}"]
            else:
                lines.append(f".include {(ROOT / 'bench' / words[1]).resolve()}")
            continue
        lines.append(line)

    # The point's conditions come last, so they replace the header's and the deck's defaults
    params = {"vdd": run.vdda, "vddd": corner.vddd, "celsius": run.celsius, **run.params}
    lines.append(f".temp {run.celsius:g}")
    lines.append(".param " + " ".join(f"{name}={value:g}" for name, value in params.items()))
    lines.append(".end")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def simulate(corner, top, run):
    folder = write_deck(corner, top, run)
    started = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "failed!" in text or "\nError" in text or "error:" in text.lower():
        raise ModelError(f"{run.name}: ngspice failed (exit {result.returncode}), see {folder / 'run.log'}")
    print(f"model: {run.name} done in {time.monotonic() - started:.0f} s", flush=True)
    return folder


def stop_time(code):
    ratio = (0.733 + code / 240) / (0.733 + MID_CODE / 240)
    return WINDOW_START + 5.5 / (LOWEST_MID_FREQUENCY * ratio)


def plan(corner):
    """Every simulation of one corner: the whole-circuit points, the running core and the block sweeps."""
    runs = {}

    def add(run):
        runs.setdefault(run.name, run)

    # Queue the transients first, the longest first, because they set the bench's time
    for code, celsius, vdda in sorted(POINTS, key=lambda point: -stop_time(point[0])):
        add(Run(f"point_{code}_{celsius:g}_{vdda:g}", "model_point.sp", celsius, vdda,
                {"code": code, "stop": stop_time(code)}))
    for celsius in TEMPERATURES:
        add(Run(f"core_{celsius:g}", "model_core.sp", celsius, corner.vdda, {"code": MID_CODE}))
    conditions = [(celsius, corner.vdda) for celsius in TEMPERATURES]
    conditions += [(corner.celsius, vdda) for vdda in corner.supplies]
    for celsius, vdda in conditions:
        add(Run(f"fold_{celsius:g}_{vdda:g}", "model_fold.sp", celsius, vdda, {"code": MID_CODE}))
        add(Run(f"dac_{celsius:g}_{vdda:g}", "dac.sp", celsius, vdda))
    return list(runs.values())


def dac_ratios(folder):
    currents = post.dac_currents(folder / "dac.dat")
    return currents / currents[MID_CODE]


def core_delay(period, current, capacitance, swing):
    """The switching delay: what the ramps between the DC thresholds leave of the period."""
    if min(period, current, capacitance, swing) <= 0:
        raise ModelError("the running core gave a period, current, capacitance or swing that is not positive")
    delay = (period - 2 * capacitance * swing / current) / 4
    if not 0 < delay < 0.1 * period:
        raise ModelError(f"the switching delay comes out at {delay * 1e9:.2f} ns of a "
                         f"{period * 1e9:.1f} ns period, which no running core gives")
    return delay


def core_figures(period, current, rate_up, rate_down, swing):
    """Capacitance from the ramp rate, and the switching delay at the same point."""
    if min(rate_up, rate_down) <= 0:
        raise ModelError("the running core gave a ramp rate that is not positive")
    capacitance = current / (0.5 * (rate_up + rate_down))
    return capacitance, core_delay(period, current, capacitance, swing)


def parameters(corner, folders, sources):
    """The model's parameter file, from the folds, the DAC sweeps and the running core."""
    def fold(celsius, vdda):
        folder = folders[f"fold_{celsius:g}_{vdda:g}"]
        return post.fold_figures(folder / "fold_falling", folder / "fold_rising")

    def dac(celsius, vdda):
        return dac_ratios(folders[f"dac_{celsius:g}_{vdda:g}"])

    by_temperature = np.array([fold(celsius, corner.vdda) for celsius in TEMPERATURES])
    by_supply = np.array([fold(corner.celsius, vdda) for vdda in corner.supplies])
    high_ref, low_ref, current_ref = fold(corner.celsius, corner.vdda)

    # Take the capacitance at the reference temperature and the delay at each temperature
    cores = []
    for celsius in TEMPERATURES:
        core = measure.tagged(folders[f"core_{celsius:g}"] / "run.log", "core_point", 4)
        if len(core) != 1:
            raise ModelError(f"the core run at {celsius:g} C printed {len(core)} lines of figures, one wanted")
        cores.append(core[0])
    reference = TEMPERATURES.index(corner.celsius)
    capacitance, delay_ref = core_figures(*cores[reference], high_ref - low_ref)
    delays = [core_delay(period, current, capacitance, high - low)
              for (period, current, _, _), (high, low, _) in zip(cores, by_temperature)]

    def values(numbers, form="{:.9e}"):
        return " ".join(form.format(number) for number in numbers)

    lines = [
        f"# derelax model parameters at the {corner.name} corner, written by derelax.model_bench",
        "# from block simulations of the same run and corner",
        digest.LINE.format(sources),
        f"corner {corner.name}",
        f"reference {corner.celsius:g} {corner.vdda:g}",
        f"capacitance {capacitance:.9e}",
        f"temperatures {values(TEMPERATURES, '{:g}')}",
        f"current {values(by_temperature[:, 2])}",
        f"high {values(by_temperature[:, 0])}",
        f"low {values(by_temperature[:, 1])}",
        f"delay {values(delays)}",
        f"supplies {values(corner.supplies, '{:g}')}",
        f"current_supply {values(by_supply[:, 2])}",
        f"high_supply {values(by_supply[:, 0])}",
        f"low_supply {values(by_supply[:, 1])}",
    ]
    for celsius in TEMPERATURES:
        lines.append(f"dac_T {celsius:g} {values(dac(celsius, corner.vdda))}")
    for vdda in corner.supplies:
        lines.append(f"dac_supply {vdda:g} {values(dac(corner.celsius, vdda))}")
    path = corner.folder / "derelax_model.params"
    path.write_text("\n".join(lines) + "\n")
    print(f"model: C {capacitance * 1e12:.4f} pF, delay {delay_ref * 1e9:.3f} ns, swing "
          f"{(high_ref - low_ref) * 1e3:.2f} mV and I0 {current_ref * 1e6:.4f} uA at the reference point")
    return path


def run_model(corner, params):
    """Run the model at the whole-circuit points and over every code."""
    points = corner.folder / "model_points.txt"
    points.write_text("".join(f"{code} {celsius:g} {vdda:g}\n" for code, celsius, vdda in POINTS))
    binary = corner.folder / "tb_model.vvp"
    compile_model = ["iverilog", "-g2012", "-s", "tb_model", "-o", str(binary),
                     str(ROOT / "model" / "derelax_model.sv"), str(ROOT / "model" / "tb_model.sv")]
    result = subprocess.run(compile_model, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+points={points}"],
                            capture_output=True, text=True, cwd=corner.folder)
    (corner.folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model run failed (exit {result.returncode}), see {corner.folder / 'model.log'}")
    log = corner.folder / "model.log"
    return measure.tagged(log, "model_point", 4), measure.tagged(log, "model_code", 4)


def compare(corner, folders, model_points):
    rows = []
    for code, celsius, vdda in POINTS:
        name = f"point_{code}_{celsius:g}_{vdda:g}"
        transistors = measure.tagged(folders[name] / "run.log", "point_frequency", 1)
        if len(transistors) != 1:
            raise ModelError(f"{name}: {len(transistors)} frequencies in its log, one wanted")
        match = [row for row in model_points
                 if int(row[0]) == code and abs(row[1] - celsius) < 1e-6 and abs(row[2] - vdda) < 1e-6]
        if len(match) != 1:
            raise ModelError(f"the model gave {len(match)} frequencies at code {code}, {celsius:g} C and {vdda:g} V")
        rows.append((code, celsius, vdda, transistors[0, 0], match[0][3]))
    rows = np.array(rows)
    errors = 100 * (rows[:, 4] / rows[:, 3] - 1)
    print(f"model: {corner.name}, model against the whole circuit (extracted core)")
    print("  code  temp (C)  VDDA (V)  transistors (MHz)  model (MHz)  error (%)")
    for (code, celsius, vdda, transistors, model), error in zip(rows, errors):
        print(f"  {int(code):4d}  {celsius:8g}  {vdda:8g}  {transistors / 1e6:17.5f}  {model / 1e6:11.5f}  {error:+9.3f}")
    with open(corner.folder / "model_points.csv", "w") as table:
        table.write("code,celsius,vdda,transistors_hz,model_hz,error_pct\n")
        for (code, celsius, vdda, transistors, model), error in zip(rows, errors):
            table.write(f"{int(code)},{celsius:g},{vdda:g},{transistors:.9e},{model:.9e},{error:.5f}\n")
    return float(np.max(np.abs(errors)))


def records(corner, model_codes):
    if len(model_codes) != CODES:
        raise ModelError(f"the model gave {len(model_codes)} codes, {CODES} wanted")
    with open(corner.folder / "model_codes.csv", "w") as table:
        table.write("code,frequency_hz,dnl_lsb,inl_lsb\n")
        for code, frequency, dnl, inl in model_codes:
            table.write(f"{int(code)},{frequency:.9e},{dnl:.6f},{inl:.6f}\n")
    return float(np.max(np.abs(model_codes[:, 2]))), float(np.max(np.abs(model_codes[:, 3])))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="simulations run at once, one thread each")
    options = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        sources = digest.digest()
        print(f"model: sources {sources[:12]}", flush=True)
        top = top_level(corner)
        runs = plan(corner)
        print(f"model: {corner.name}, {len(runs)} simulations, {options.jobs} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            folders = dict(zip((run.name for run in runs),
                               pool.map(lambda run: simulate(corner, top, run), runs)))

        # Refuse parameters from a tree that changed while the simulations ran
        if digest.digest() != sources:
            raise ModelError("the simulated sources changed during the run, so the parameters "
                             "belong to no one tree")
        params = parameters(corner, folders, sources)
        model_points, model_codes = run_model(corner, params)
        error = compare(corner, folders, model_points)
        dnl, inl = records(corner, model_codes)
    except (ModelError, measure.MeasureError, digest.DigestError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"err_pct = {error:.6g}")
    print(f"dnl_max_lsb = {dnl:.6g}")
    print(f"inl_max_lsb = {inl:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
