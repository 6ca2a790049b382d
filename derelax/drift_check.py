"""Signed DC drift against signed transient drift, sample by sample."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError

# The box figure has no sign, so samples on either side of zero would fold onto each other.
# The check takes the regression slope, which keeps it.
FIGURE = "drift_slope_ppm_per_c"


def sample_figure(path, name=FIGURE):
    """The figure that a post script printed under name into one sample's post.log."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} figures named {name}, 1 wanted")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: unreadable figure {name} = {found[0]!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: figure {name} = {value}")
    return value


def compare(transient, dc):
    """Sigma of each method, and the spread of their difference over the same samples."""
    transient = np.asarray(transient, float)
    dc = np.asarray(dc, float)
    if transient.shape != dc.shape or transient.size < 3:
        raise MeasureError("the comparison needs three or more samples of each method")
    difference = transient - dc
    return {
        "sigma_transient": transient.std(ddof=1),
        "sigma_dc": dc.std(ddof=1),
        "mean_difference": difference.mean(),
        "sigma_difference": difference.std(ddof=1),
        "correlation": np.corrcoef(transient, dc)[0, 1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim drift drift_dc")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    try:
        rows = []
        for sample in range(1, options.samples + 1):
            run = f"{options.corner}_sample_{sample}"
            print(f"drift_check: reading sample {sample}", file=sys.stderr)
            rows.append((sample,
                         sample_figure(options.folder / "spec" / "drift" / run / "post.log"),
                         sample_figure(options.folder / "spec" / "drift_dc" / run / "post.log")))
        table = np.array(rows)
        result = compare(table[:, 1], table[:, 2])
    except MeasureError as error:
        print(f"drift_check: {error}", file=sys.stderr)
        return 1

    # print the table of signed slopes
    print("| sample | transient slope (ppm/C) | DC slope (ppm/C) | difference (ppm/C) |")
    print("|---|---|---|---|")
    for sample, transient, dc in rows:
        print(f"| {sample} | {transient:+.1f} | {dc:+.1f} | {transient - dc:+.1f} |")
    print(f"sigma: transient {result['sigma_transient']:.1f}, DC {result['sigma_dc']:.1f} ppm/C; "
          f"difference {result['mean_difference']:+.1f} +- {result['sigma_difference']:.1f} ppm/C; "
          f"correlation {result['correlation']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
