"""Digest of the sources that the model's parameters are simulated from"""

import argparse
import hashlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Every file that the model bench simulates, as patterns under the project's root
SOURCES = (
    "netlist/*.sp",
    "layout/*.py",
    "bench/model_*.sp",
    "bench/dac.sp",
    "bench/fold.inc",
    "bench/code.inc",
    "bench/stimulus.inc",
    "bench/load.inc",
)

# The line that a parameter file carries its digest on. It is a comment to the model.
LINE = "# sources sha256 {}"
PATTERN = re.compile(r"^# sources sha256 ([0-9a-f]{64})\s*$", re.MULTILINE)

REGENERATE = "run the model bench on this tree, then `make model-params MODEL_RUN=<its run folder>`"


class DigestError(RuntimeError):
    """Sources that cannot be read, or a parameter file that does not match them."""


def source_files(root=ROOT, patterns=SOURCES):
    root = Path(root)
    files = set()
    for pattern in patterns:
        matches = [path for path in root.glob(pattern) if path.is_file()]
        if not matches:
            raise DigestError(f"no file matches {pattern} under {root}")
        files.update(matches)
    return sorted(files, key=lambda path: path.relative_to(root).as_posix())


def digest(root=ROOT, patterns=SOURCES):
    """sha256 over each file's path, length and bytes, in the order of the sorted paths."""
    root = Path(root)
    hasher = hashlib.sha256()
    for path in source_files(root, patterns):
        data = path.read_bytes()
        hasher.update(f"{path.relative_to(root).as_posix()}\0{len(data)}\0".encode())
        hasher.update(data)
    return hasher.hexdigest()


def recorded(path):
    """The digest that a parameter file names."""
    path = Path(path)
    if not path.is_file():
        raise DigestError(f"{path}: no such parameter file; {REGENERATE}")
    found = PATTERN.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise DigestError(f"{path}: {len(found)} lines '# sources sha256 ...', one wanted; {REGENERATE}")
    return found[0]


def check(paths, root=ROOT):
    """Fail unless every parameter file names the digest of the tree."""
    tree = digest(root)
    stale = []
    for path in paths:
        named = recorded(path)
        if named != tree:
            stale.append(f"{path} was simulated from sources {named[:12]}")
    if stale:
        raise DigestError("the model's parameters do not belong to this tree (sources "
                          f"{tree[:12]}): " + "; ".join(stale) + f". {REGENERATE}")
    return tree


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", nargs="+", metavar="PARAMS",
                        help="parameter files that must name the tree's digest")
    options = parser.parse_args(argv)
    try:
        if options.check:
            tree = check(options.check)
            print(f"digest: {len(options.check)} parameter files match the sources ({tree[:12]})")
        else:
            print(digest())
    except (DigestError, OSError) as failure:
        print(f"digest: error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
