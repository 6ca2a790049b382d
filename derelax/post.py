"""Figures from the files that a bench deck writes into its run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def drift_points(folder, edges=6, settled_ppm=20.0):
    """Temperatures and frequencies of one drift run, each window checked for settling."""
    plan = measure.tagged(folder / "run.log", "drift_plan", 2)
    points = measure.tagged(folder / "run.log", "drift_point", 2)
    bows = measure.tagged(folder / "run.log", "drift_edges", 1 + edges)
    if len(plan) != 1:
        raise measure.MeasureError(f"{len(plan)} drift_plan lines in run.log, 1 wanted")
    planned = int(plan[0, 0])
    if planned < 2 or len(points) != planned or len(bows) != planned:
        raise measure.MeasureError(f"{len(points)} drift points and {len(bows)} edge lines in run.log, "
                                   f"{planned} of each planned and at least 2 wanted")
    if np.any(points[:, 0] != bows[:, 0]):
        raise measure.MeasureError("the edge lines do not follow the drift points' temperatures")
    # the deck prints each frequency as its offset from the range's nominal frequency, and the edges in ps
    nominal = plan[0, 1]
    if nominal not in (1e6, 250e3):
        raise measure.MeasureError(f"nominal frequency {nominal:g} Hz in drift_plan, 1e6 or 250e3 wanted")
    celsius, frequencies = points[:, 0], nominal + points[:, 1]
    change = np.array([measure.window_change(bow * 1e-12, 1.0 / frequency)
                       for bow, frequency in zip(bows[:, 1:], frequencies)])
    worst = np.argmax(np.abs(change))
    print(f"drift: {len(celsius)} temperatures from {celsius.min():g} to {celsius.max():g} C, "
          f"period change across the window at most {change[worst]:+.1f} ppm ({celsius[worst]:g} C)")
    if abs(change[worst]) >= settled_ppm:
        raise measure.MeasureError(f"the window at {celsius[worst]:g} C has not settled: its period moves "
                                   f"{change[worst]:+.1f} ppm, under {settled_ppm:g} wanted")
    return celsius, frequencies


def drift(folder):
    celsius, frequencies = drift_points(folder)
    return {"drift_ppm_per_c": measure.box_drift(celsius, frequencies),
            "drift_slope_ppm_per_c": measure.drift_slope(celsius, frequencies)}


def fold_table(*paths, joined=True):
    """A fold sweep in rising order of the drive current, from one whole sweep or from two
    halves, the falling half first. Joined halves both start at zero drive current; halves
    that are not joined start on either side of it, the falling half below the rising one."""
    # wrdata gives the sweep variable before each vector
    tables = [measure.table(path, 8) for path in paths]
    if len(tables) == 1:
        return tables[0]
    if len(tables) != 2:
        raise measure.MeasureError(f"{len(tables)} fold sweeps given, one whole sweep or two halves wanted")
    falling, rising = tables
    if joined:
        if not np.isclose(falling[0, 1], rising[0, 1], rtol=0, atol=1e-12):
            raise measure.MeasureError(f"the halves of the fold sweep start at {falling[0, 1] * 1e6:.4f} and "
                                       f"{rising[0, 1] * 1e6:.4f} uA, one point wanted")
        return np.vstack([falling[::-1], rising[1:]])
    if not falling[0, 1] < 0 < rising[0, 1]:
        raise measure.MeasureError(f"the halves of the fold sweep start at {falling[0, 1] * 1e6:.4f} and "
                                   f"{rising[0, 1] * 1e6:.4f} uA, below and above zero wanted")
    return np.vstack([falling[::-1], rising])


def fold_figures(*paths, joined=True):
    """Both switching thresholds and the charging current from one fold sweep."""
    data = fold_table(*paths, joined=joined)
    amps, volts, sinks = data[:, 1], data[:, 3], np.abs(data[:, 5]) + np.abs(data[:, 7])
    upper = measure.fold(amps, volts)
    lower = -measure.fold(amps, -volts)
    # charging current at the two folds, the mean of both sinks
    current = 0.25 * (sinks[np.argmax(volts)] + sinks[np.argmin(volts)])
    return upper, lower, current


def drift_dc(folder, temperatures=(-40, 27, 85)):
    frequencies = []
    for celsius in temperatures:
        upper, lower, current = fold_figures(folder / f"fold_falling_{celsius}", folder / f"fold_rising_{celsius}",
                                             joined=False)
        print(f"drift_dc: {celsius} C thresholds {upper * 1e3:.2f} and {lower * 1e3:.2f} mV, sink current {current * 1e6:.4f} uA")
        frequencies.append(current / (upper - lower))
    return {"drift_ppm_per_c": measure.box_drift(temperatures, frequencies),
            "drift_slope_ppm_per_c": measure.drift_slope(temperatures, frequencies)}


def trim(folder):
    data = measure.table(folder / "trim.dat", 18)
    time, clock, done = data[:, 0], data[:, 1], data[:, 3]
    bits = data[:, 5::2]
    level = 0.5 * clock.max()
    result = measure.search_result(time, clock, done, bits, level)
    print(f"trim: DONE at {result['t_done_us']:.2f} us, code {result['code']}")
    return result


def startup(folder, level):
    # wrdata gives the time before each vector: CLK, then EN
    data = measure.table(folder / "startup.dat", 4)
    enables = measure.rising_edges(data[:, 2], data[:, 3], level)
    if enables.size != 1:
        raise measure.MeasureError(f"EN rises {enables.size} times in the run, once wanted")
    edges = measure.rising_edges(data[:, 0], data[:, 1], level)
    print(f"startup: EN rises at {enables[0] * 1e6:.3f} us, {len(edges)} rising edges of CLK")
    return {"t_settle_us": measure.settle_time(edges, enables[0]) * 1e6}


def range_edge(folder, level):
    # wrdata gives the time before each vector: CLK, then RANGE
    data = measure.table(folder / "range_edge.dat", 4)
    rises = measure.rising_edges(data[:, 2], data[:, 3], level)
    falls = measure.rising_edges(data[:, 2], -data[:, 3], -level)
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise measure.MeasureError(f"RANGE rises {rises.size} and falls {falls.size} times, "
                                   "once each and in that order wanted")
    edges = measure.rising_edges(data[:, 0], data[:, 1], level)
    print(f"range_edge: RANGE up at {rises[0] * 1e6:.3f} us and down at {falls[0] * 1e6:.3f} us, "
          f"{len(edges)} rising edges of CLK")
    to_range2 = measure.settle_time(edges[edges < falls[0]], rises[0])
    to_range1 = measure.settle_time(edges, falls[0])
    return {"t_to_range2_us": to_range2 * 1e6, "t_to_range1_us": to_range1 * 1e6,
            "t_range_edge_us": max(to_range2, to_range1) * 1e6}


def dac_currents(path, hold=0.5e-6, codes=128):
    data = measure.table(path, 2)
    # sample each code near the end of its hold time
    return measure.samples(data[:, 0], data[:, 1], (np.arange(codes) + 0.9) * hold)


def dac(folder):
    currents = dac_currents(folder / "dac.dat")
    codes = len(currents)
    print(f"dac: {codes} codes from {currents[0] * 1e6:.4f} to {currents[-1] * 1e6:.4f} uA")
    return measure.dac_figures(currents)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["drift", "drift_dc", "startup", "range_edge", "dac", "trim"])
    parser.add_argument("--level", type=float, default=0.6, help="edge level of CLK and EN in volts")
    options = parser.parse_args(argv)
    folder = run_folder()
    try:
        if options.bench == "drift":
            figures = drift(folder)
        elif options.bench == "drift_dc":
            figures = drift_dc(folder)
        elif options.bench == "trim":
            figures = trim(folder)
        elif options.bench == "startup":
            figures = startup(folder, options.level)
        elif options.bench == "range_edge":
            figures = range_edge(folder, options.level)
        else:
            figures = dac(folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
