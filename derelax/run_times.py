"""Wall time of each bench run in a sign-off folder, from the times of its files

signoff writes each run's deck or command line first and its log last, so the span between
the oldest and the newest file of a run folder is that run's wall time. Links are left out,
since a link to the co-simulated logic carries the time of the logic's build. The table shows,
longest first, how close each run came to signoff's 30-minute run limit.
"""

import argparse
import sys
from pathlib import Path

LIMIT_MINUTES = 30


def runs(folder):
    """(bench, corner, minutes) for each run folder under spec/."""
    found = []
    for run in sorted(Path(folder, "spec").glob("*/*")):
        if not run.is_dir():
            continue
        times = [path.stat().st_mtime for path in run.rglob("*")
                 if path.is_file() and not path.is_symlink()]
        if times:
            found.append((run.parent.name, run.name, (max(times) - min(times)) / 60))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="a sign-off folder, such as build/signoff/derelax")
    parser.add_argument("--show", type=int, default=12, help="longest runs to list")
    options = parser.parse_args(argv)
    found = runs(options.folder)
    if not found:
        print(f"run_times: no run folders under {options.folder}/spec", file=sys.stderr)
        return 1
    found.sort(key=lambda run: -run[2])
    print(f"run_times: {len(found)} runs, {sum(run[2] for run in found):.0f} run-minutes in all; "
          f"the longest, against the {LIMIT_MINUTES}-minute run limit:")
    for bench, corner, minutes in found[:options.show]:
        print(f"  {bench:10s} {corner:22s} {minutes:6.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
