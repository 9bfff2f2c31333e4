"""Table of the mismatch seeds of function for the design notes, from `make seeds` (build/seeds)."""

import re
import statistics
import sys
from pathlib import Path

COLUMNS = [("error_mv", "error (mV)"), ("offset_mv", "offset (mV)"), ("gain_error_pct", "gain error (%)"),
           ("rest_mv", "rest (mV)"), ("vocm_err_mv", "output CM (mV)")]
DIGITS = {"gain_error_pct": 3}
FOLDER = re.compile(r"^(\w+?)(_fast_1\.0)?_slow_0\.0_sample_(\d+)$")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def read(path):
    values = {}
    for line in path.read_text().splitlines():
        name, _, number = line.partition(" = ")
        if number:
            values[name] = float(number)
    missing = [key for key, _ in COLUMNS if key not in values]
    if missing:
        sys.exit(f"{path} lacks {', '.join(missing)}")
    return values


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/seeds/spec") / "function"
    runs = {}
    for folder in spec.iterdir():
        match = FOLDER.match(folder.name)
        if match:
            corner, fast, seed = match.groups()
            runs[(corner, bool(fast)), int(seed)] = read(folder / "post.log")
    if not runs:
        sys.exit(f"{spec} holds no mismatch sample")

    corners = sorted({corner for corner, _ in runs}, key=lambda corner: (corner[1], CORNERS.index(corner[0])))
    for corner in corners:
        seeds = sorted(seed for name, seed in runs if name == corner)
        print(f"\n#### {corner[0]}, {'10' if corner[1] else '5'} MS/s\n")
        print("| Seed | " + " | ".join(title for _, title in COLUMNS) + " |")
        print("|---|" + "---|" * len(COLUMNS))
        for seed in seeds:
            values = runs[corner, seed]
            print(f"| {seed} | " + " | ".join(f"{values[key]:.{DIGITS.get(key, 2)}f}" for key, _ in COLUMNS) + " |")
        for label, function in (("mean", statistics.mean), ("sigma", statistics.stdev)):
            cells = [f"{function([runs[corner, seed][key] for seed in seeds]):.{DIGITS.get(key, 2)}f}" for key, _ in COLUMNS]
            print(f"| {label} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
