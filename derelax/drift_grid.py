"""Drift over a fine temperature grid, gathered from the runs of its chunks."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, post

BENCH_TEMPERATURES = (-40, -15, 10, 35, 60, 85)


def grid_points(folders, first=-40.0, last=85.0, step=5.0):
    """Every grid temperature with its frequency, each found in exactly one run folder."""
    wanted = np.round(np.arange(first, last + step / 2, step), 6)
    found = {}
    for folder in folders:
        print(f"drift_grid: reading {folder}", file=sys.stderr)
        celsius, frequencies = post.drift_points(folder)
        for temperature, frequency in zip(np.round(celsius, 6), frequencies):
            if temperature in found:
                raise measure.MeasureError(f"{temperature:g} C appears in two runs")
            found[temperature] = frequency
    missing = [f"{temperature:g}" for temperature in wanted if temperature not in found]
    if missing:
        raise measure.MeasureError(f"no value at {', '.join(missing)} C")
    extra = sorted(set(found) - set(wanted))
    if extra:
        raise measure.MeasureError(f"{', '.join(f'{value:g}' for value in extra)} C lie off the grid")
    return wanted, np.array([found[temperature] for temperature in wanted])


def figures(temperatures, frequencies, subset=BENCH_TEMPERATURES):
    """Box and slope figures of the whole grid and of the bench's own temperatures."""
    chosen = np.isin(temperatures, subset)
    if np.count_nonzero(chosen) != len(subset):
        raise measure.MeasureError("the grid does not hold the bench's own temperatures")
    return {
        "grid_box": measure.box_drift(temperatures, frequencies),
        "grid_slope": measure.drift_slope(temperatures, frequencies),
        "bench_box": measure.box_drift(temperatures[chosen], frequencies[chosen]),
        "bench_slope": measure.drift_slope(temperatures[chosen], frequencies[chosen]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim drift over the chunks")
    parser.add_argument("--corner", action="append", required=True, help="a corner; may be given more than once")
    parser.add_argument("--step", type=float, default=5.0)
    options = parser.parse_args(argv)
    try:
        rows = []
        for corner in options.corner:
            folders = sorted(path for path in (options.folder / "spec" / "drift").glob(f"{corner}_*")
                             if path.is_dir())
            if not folders:
                raise measure.MeasureError(f"no drift runs of corner {corner} under {options.folder}")
            temperatures, frequencies = grid_points(folders, step=options.step)
            rows.append((corner, temperatures, frequencies, figures(temperatures, frequencies)))
    except measure.MeasureError as error:
        print(f"drift_grid: {error}", file=sys.stderr)
        return 1

    # print each corner's frequencies and the figures of both grids
    for corner, temperatures, frequencies, result in rows:
        print(f"drift_grid: {corner}, {temperatures.size} temperatures")
        for temperature, frequency in zip(temperatures, frequencies):
            print(f"  {temperature:6g} C  {frequency / 1e6:.6f} MHz")
    print(f"| corner | box, {options.step:g} C grid (ppm/C) | box, six at 25 C steps (ppm/C) "
          f"| slope, {options.step:g} C grid (ppm/C) | slope, six at 25 C steps (ppm/C) |")
    print("|---|---|---|---|---|")
    for corner, _, _, result in rows:
        print(f"| {corner} | {result['grid_box']:.2f} | {result['bench_box']:.2f} "
              f"| {result['grid_slope']:+.2f} | {result['bench_slope']:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
