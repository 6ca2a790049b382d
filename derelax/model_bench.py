"""The real-number model against the transistors, and its parameters from block simulations

In CI the bench takes the committed parameters of its corner (model/params), refuses them
unless they name the digest of the sources they would be simulated from, and compares the
model with whole-circuit transients. With --characterise it first simulates the blocks and
writes the parameters afresh, which `make model-run` does before `make model-params`.
"""

import argparse
import fcntl
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import digest, measure, post

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (-40.0, 27.0, 85.0)
ROOM = 27.0
KELVIN = 273.15
SUPPLY_ENDS = (3.0, 3.6)
CODES = 128
MID_CODE = 64

# Whole-circuit points, as code, temperature, supply and range. In range 1 each code end meets
# each temperature end at one supply end, and mid-code meets 27 C at the high supply. In range 2
# the code ends meet the temperature and supply ends where the delay and the switch resistance
# are largest and smallest. Codes 32 and 96 lie between the temperatures and supplies that the
# parameters are taken at, where the model interpolates.
POINTS = ((0, -40.0, 3.0, 1), (127, -40.0, 3.6, 1), (64, 27.0, 3.6, 1), (0, 85.0, 3.6, 1),
          (127, 85.0, 3.0, 1), (32, -5.0, 3.45, 1), (96, 55.0, 3.15, 1),
          (0, 85.0, 3.0, 2), (127, -40.0, 3.6, 2), (32, -5.0, 3.45, 2), (96, 55.0, 3.15, 2))
RANGES = (1, 2)

# The window of four periods opens 6 us after the enable edge at 0.4 us. The run ends five
# and a half periods later at the lowest frequency that the corner, range and code can give,
# the lower limit of each range's untrimmed row.
WINDOW_START = 6e-6
LOWEST_MID_FREQUENCY = {1: 0.85e6, 2: 0.2125e6}

# The running core in range 2 settles within its second period, and its period repeats to
# a ppm, so two periods after the window opens are enough there.
CORE_PERIODS = {1: 4, 2: 2}

# The period repeats to a few ppm once the bias has settled, so two periods suffice against
# the 1% that the model must meet.
POINT_PERIODS = {1: 2, 2: 2}

# Rough seconds on one core, only to queue the longest runs first. A simulated microsecond
# of range 1 costs about twice one of range 2, for its four times as many regenerations, and
# a fold sweep in the cold needs several times the Newton steps of a warm one.
TRANSIENT_EFFORT = {1: 10e6, 2: 4.5e6}
FOLD_EFFORT = {True: 300.0, False: 100.0}
DAC_EFFORT = 50.0


# Simulations that may run on the machine at once, the bench's own and signoff's together:
# past five at once the machine did less work, not more (design notes, "Run limit on a slower
# machine"). Its three corners wait on one lock.
MACHINE_RUNS = int(os.environ.get("DERELAX_MACHINE_RUNS", "5"))
LOCK = Path(tempfile.gettempdir()) / "derelax_model_bench.lock"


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


def running_simulations():
    """ngspice processes on the machine."""
    count = 0
    for name in Path("/proc").glob("[0-9]*/comm"):
        try:
            count += name.read_text().strip() == "ngspice"
        except OSError:
            pass
    return count


def start_when_free(command, **options):
    """Start a simulation once fewer than MACHINE_RUNS run, one starter at a time."""
    with open(LOCK, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        while running_simulations() >= MACHINE_RUNS:
            time.sleep(2)
        process = subprocess.Popen(command, **options)
        # let the new process show before the next starter counts
        time.sleep(1)
    return process


def simulate(corner, top, run):
    folder = write_deck(corner, top, run)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        process = start_when_free(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment)
        started = time.monotonic()
        returncode = process.wait()
    text = (folder / "run.log").read_text(errors="replace")
    if returncode != 0 or "failed!" in text or "\nError" in text or "error:" in text.lower():
        raise ModelError(f"{run.name}: ngspice failed (exit {returncode}), see {folder / 'run.log'}")
    print(f"model: {run.name} done in {time.monotonic() - started:.0f} s", flush=True)
    return folder


def stop_time(code, number=1, periods=4):
    ratio = (0.733 + code / 240) / (0.733 + MID_CODE / 240)
    return WINDOW_START + (periods + 1.5) / (LOWEST_MID_FREQUENCY[number] * ratio)


def suffix(number):
    return "_range2" if number == 2 else ""


def point_name(code, celsius, vdda, number):
    return f"point_{code}_{celsius:g}_{vdda:g}{suffix(number)}"


def core_name(celsius, vdda, number):
    return f"core_{celsius:g}" if number == 1 else f"core_{celsius:g}_{vdda:g}{suffix(number)}"


def fold_name(celsius, vdda, number):
    return f"fold_{celsius:g}_{vdda:g}{suffix(number)}"


def effort(run):
    if run.deck == "dac.sp":
        return DAC_EFFORT
    if run.deck == "model_fold.sp":
        return FOLD_EFFORT[run.celsius < 0]
    return run.params["stop"] * TRANSIENT_EFFORT[run.params["range2"] + 1]


def point_runs():
    """The whole-circuit transients that the model is compared with."""
    return [Run(point_name(code, celsius, vdda, number), "model_point.sp", celsius, vdda,
                {"code": code, "range2": number - 1, "periods": POINT_PERIODS[number],
                 "stop": stop_time(code, number, POINT_PERIODS[number])})
            for code, celsius, vdda, number in POINTS]


def longest_first(runs):
    """One run a name, queued longest first, because the last runs set the bench's time."""
    unique = {}
    for run in sorted(runs, key=lambda run: -effort(run)):
        unique.setdefault(run.name, run)
    return list(unique.values())


def plan(corner, characterise=True):
    """Every simulation of one corner: the whole-circuit points, and to characterise, the running
    core and the block sweeps."""
    runs = point_runs()
    if not characterise:
        return longest_first(runs)

    # Run the core over temperature, and in range 2 over supply too for the switch resistance
    for number in RANGES:
        conditions = [(celsius, corner.vdda) for celsius in TEMPERATURES]
        if number == 2:
            conditions += [(corner.celsius, vdda) for vdda in corner.supplies]
        periods = CORE_PERIODS[number]
        for celsius, vdda in conditions:
            runs.append(Run(core_name(celsius, vdda, number), "model_core.sp", celsius, vdda,
                            {"code": MID_CODE, "range2": number - 1, "periods": periods,
                             "stop": stop_time(MID_CODE, number, periods)}))

    # Sweep the folds and the DAC
    conditions = [(celsius, corner.vdda) for celsius in TEMPERATURES]
    conditions += [(corner.celsius, vdda) for vdda in corner.supplies]
    for celsius, vdda in conditions:
        runs.append(Run(fold_name(celsius, vdda, 1), "model_fold.sp", celsius, vdda, {"code": MID_CODE, "range2": 0}))
        runs.append(Run(f"dac_{celsius:g}_{vdda:g}", "dac.sp", celsius, vdda))
    runs.append(Run(fold_name(ROOM, corner.vdda, 2), "model_fold.sp", ROOM, corner.vdda,
                    {"code": MID_CODE, "range2": 1}))

    return longest_first(runs)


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


def switch_resistance(rate_up, rate_down, lag_up, lag_down, capacitance_2):
    """Series resistance of the C2 branch: the lag of its plates over the current that C2 takes."""
    lag = 0.5 * (lag_up - lag_down)
    if min(rate_up, rate_down, capacitance_2, lag) <= 0:
        raise ModelError("the running core in range 2 gave a ramp rate, C2 or plate lag that is not positive")
    return lag / (capacitance_2 * 0.5 * (rate_up + rate_down))


def switch_shortening(resistance, capacitance, capacitance_2):
    """What the lag of the C2 branch takes off a period: 2 R C2^2 / C_eff at each reversal."""
    return 4 * resistance * capacitance_2 ** 2 / (capacitance + capacitance_2)


def range2_figures(period, current, rate_up, rate_down, lag_up, lag_down, swing, capacitance,
                   capacitance_2):
    """The switch resistance and what the ramps and the switch leave of a range-2 period as delay."""
    resistance = switch_resistance(rate_up, rate_down, lag_up, lag_down, capacitance_2)
    shortening = switch_shortening(resistance, capacitance, capacitance_2)
    return resistance, core_delay(period + shortening, current, capacitance + capacitance_2, swing)


def threshold_shift(thresholds, room, room_2, celsius):
    """Range-2 thresholds at a temperature from range 1's and the step that range 2 adds at room."""
    scale = (celsius + KELVIN) / (ROOM + KELVIN)
    return np.asarray(thresholds) + (np.asarray(room_2) - np.asarray(room)) * scale


def core_point(folders, name, tag="core_point"):
    core = measure.tagged(folders[name] / "run.log", tag, 4 if tag == "core_point" else 2)
    if len(core) != 1:
        raise ModelError(f"{name} printed {len(core)} lines of {tag}, one wanted")
    return core[0]


def parameters(corner, folders, sources):
    """The model's parameter file, from the folds, the DAC sweeps and the running core."""
    def fold(celsius, vdda, number=1):
        folder = folders[fold_name(celsius, vdda, number)]
        return post.fold_figures(folder / "fold_falling", folder / "fold_rising")

    def dac(celsius, vdda):
        return dac_ratios(folders[f"dac_{celsius:g}_{vdda:g}"])

    by_temperature = np.array([fold(celsius, corner.vdda) for celsius in TEMPERATURES])
    by_supply = np.array([fold(corner.celsius, vdda) for vdda in corner.supplies])
    high_ref, low_ref, current_ref = fold(corner.celsius, corner.vdda)

    # Take the capacitance at the reference temperature and the delay at each temperature
    cores = [core_point(folders, core_name(celsius, corner.vdda, 1)) for celsius in TEMPERATURES]
    reference = TEMPERATURES.index(corner.celsius)
    capacitance, delay_ref = core_figures(*cores[reference], high_ref - low_ref)
    delays = [core_delay(period, current, capacitance, high - low)
              for (period, current, _, _), (high, low, _) in zip(cores, by_temperature)]

    # Move range 1's thresholds by what the switched units add at room temperature, in
    # proportion to absolute temperature like a V_T ln(ratio) step. At tt this came within
    # 0.16 mV of range-2 folds at -40 and 85 C on each threshold, and it saves the cold fold,
    # the longest run of the bench.
    room = fold(ROOM, corner.vdda)
    room_2 = fold(ROOM, corner.vdda, 2)
    by_temperature_2 = np.array([threshold_shift(by_temperature[index, :2], room[:2], room_2[:2], celsius)
                                 for index, celsius in enumerate(TEMPERATURES)])
    swing_2 = dict(zip(TEMPERATURES, by_temperature_2[:, 0] - by_temperature_2[:, 1]))

    # Take C2 as what range 2 adds to the ramp's capacitance at the reference point
    period, current, rate_up, rate_down = core_point(folders, core_name(corner.celsius, corner.vdda, 2))
    capacitance_2 = current / (0.5 * (rate_up + rate_down)) - capacitance
    if not capacitance_2 > 0:
        raise ModelError("range 2 adds no capacitance to the running core")

    # Split each range-2 period into ramps, switch and delay
    def range2(celsius, vdda):
        name = core_name(celsius, vdda, 2)
        return range2_figures(*core_point(folders, name), *core_point(folders, name, "core_lag"),
                              swing_2[celsius], capacitance, capacitance_2)

    by_temperature_r2 = np.array([range2(celsius, corner.vdda) for celsius in TEMPERATURES])
    by_supply_r2 = np.array([range2(corner.celsius, vdda) for vdda in corner.supplies])
    resistance_ref, delay_2_ref = range2(corner.celsius, corner.vdda)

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
        f"capacitance_2 {capacitance_2:.9e}",
        f"high_2 {values(by_temperature_2[:, 0])}",
        f"low_2 {values(by_temperature_2[:, 1])}",
        f"delay_2 {values(by_temperature_r2[:, 1])}",
        f"resistance_2 {values(by_temperature_r2[:, 0])}",
        f"delay_2_supply {values(by_supply_r2[:, 1])}",
        f"resistance_2_supply {values(by_supply_r2[:, 0])}",
    ]
    for celsius in TEMPERATURES:
        lines.append(f"dac_T {celsius:g} {values(dac(celsius, corner.vdda))}")
    for vdda in corner.supplies:
        lines.append(f"dac_supply {vdda:g} {values(dac(corner.celsius, vdda))}")
    path = corner.folder / "derelax_model.params"
    path.write_text("\n".join(lines) + "\n")
    print(f"model: C {capacitance * 1e12:.4f} pF, delay {delay_ref * 1e9:.3f} ns, swing "
          f"{(high_ref - low_ref) * 1e3:.2f} mV and I0 {current_ref * 1e6:.4f} uA at the reference point")
    print(f"model: range 2 adds C2 {capacitance_2 * 1e12:.4f} pF behind {resistance_ref:.1f} Ohm, with delay "
          f"{delay_2_ref * 1e9:.3f} ns and swing {swing_2[corner.celsius] * 1e3:.2f} mV at the reference point")
    return path


def run_model(corner, params):
    """Run the model at the whole-circuit points and over every code."""
    points = corner.folder / "model_points.txt"
    points.write_text("".join(f"{code} {celsius:g} {vdda:g} {number}\n" for code, celsius, vdda, number in POINTS))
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
    return measure.tagged(log, "model_point", 5), measure.tagged(log, "model_code", 4)


def compare(corner, folders, model_points):
    """The model's error at every whole-circuit point, and the largest of each range."""
    rows = []
    for code, celsius, vdda, number in POINTS:
        name = point_name(code, celsius, vdda, number)
        transistors = measure.tagged(folders[name] / "run.log", "point_frequency", 1)
        if len(transistors) != 1:
            raise ModelError(f"{name}: {len(transistors)} frequencies in its log, one wanted")
        match = [row for row in model_points
                 if int(row[0]) == code and abs(row[1] - celsius) < 1e-6 and abs(row[2] - vdda) < 1e-6
                 and int(row[3]) == number]
        if len(match) != 1:
            raise ModelError(f"the model gave {len(match)} frequencies at code {code}, {celsius:g} C and "
                             f"{vdda:g} V in range {number}")
        rows.append((code, celsius, vdda, number, transistors[0, 0], match[0][4]))
    rows = np.array(rows)
    errors = 100 * (rows[:, 5] / rows[:, 4] - 1)
    print(f"model: {corner.name}, model against the whole circuit (extracted core)")
    print("  range  code  temp (C)  VDDA (V)  transistors (MHz)  model (MHz)  error (%)")
    for (code, celsius, vdda, number, transistors, model), error in zip(rows, errors):
        print(f"  {int(number):5d}  {int(code):4d}  {celsius:8g}  {vdda:8g}  {transistors / 1e6:17.5f}  "
              f"{model / 1e6:11.5f}  {error:+9.3f}")
    with open(corner.folder / "model_points.csv", "w") as table:
        table.write("code,celsius,vdda,range,transistors_hz,model_hz,error_pct\n")
        for (code, celsius, vdda, number, transistors, model), error in zip(rows, errors):
            table.write(f"{int(code)},{celsius:g},{vdda:g},{int(number)},{transistors:.9e},{model:.9e},{error:.5f}\n")
    return {number: float(np.max(np.abs(errors[rows[:, 3] == number]))) for number in RANGES}


def records(corner, model_codes):
    if len(model_codes) != CODES:
        raise ModelError(f"the model gave {len(model_codes)} codes, {CODES} wanted")
    with open(corner.folder / "model_codes.csv", "w") as table:
        table.write("code,frequency_hz,dnl_lsb,inl_lsb\n")
        for code, frequency, dnl, inl in model_codes:
            table.write(f"{int(code)},{frequency:.9e},{dnl:.6f},{inl:.6f}\n")
    return float(np.max(np.abs(model_codes[:, 2]))), float(np.max(np.abs(model_codes[:, 3])))


def committed(corner, folder):
    """The committed parameter file of the corner, if it names the digest of this tree."""
    path = Path(folder) / f"{corner.name}.params"
    tree = digest.check([path])
    print(f"model: parameters {path}, simulated from sources {tree[:12]}", flush=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3,
                        help="simulations of the corner run at once, one thread each, within MACHINE_RUNS")
    parser.add_argument("--characterise", action="store_true",
                        help="simulate the blocks and write the parameters afresh")
    parser.add_argument("--params", default=str(ROOT / "model" / "params"),
                        help="folder of the committed parameters, one file a corner")
    options = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        sources = digest.digest()
        print(f"model: sources {sources[:12]}", flush=True)
        if not options.characterise:
            params = committed(corner, options.params)
        top = top_level(corner)
        runs = plan(corner, options.characterise)
        print(f"model: {corner.name}, {len(runs)} simulations, {options.jobs} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            folders = dict(zip((run.name for run in runs),
                               pool.map(lambda run: simulate(corner, top, run), runs)))

        # Refuse a tree that changed while the simulations ran
        if digest.digest() != sources:
            raise ModelError("the simulated sources changed during the run, so the figures "
                             "belong to no one tree")
        if options.characterise:
            params = parameters(corner, folders, sources)
        model_points, model_codes = run_model(corner, params)
        errors = compare(corner, folders, model_points)
        dnl, inl = records(corner, model_codes)
    except (ModelError, measure.MeasureError, digest.DigestError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    for number in RANGES:
        print(f"err_range{number}_pct = {errors[number]:.6g}")
    print(f"err_pct = {max(errors.values()):.6g}")
    print(f"dnl_max_lsb = {dnl:.6g}")
    print(f"inl_max_lsb = {inl:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
