"""CPU table for the README, from the run folders of a whole `signoff run`.

Each run counts from its netlist (run.sp) to the last file that it or its post
script wrote, so the span includes the post script. Every run is one ngspice
thread, so the spans add up to CPU time.
"""

import sys
from collections import defaultdict
from pathlib import Path


def spans(spec):
    runs = defaultdict(list)
    for netlist in sorted(spec.glob("*/*/run.sp")):
        folder = netlist.parent
        start = netlist.stat().st_mtime
        end = max(path.stat().st_mtime for path in folder.iterdir())
        runs[folder.parent.name].append(end - start)
    if not runs:
        sys.exit(f"{spec} holds no run folder with a run.sp")
    return runs


def main():
    folders = [Path(name) for name in sys.argv[1:]] or [Path("build/signoff/sampler/spec")]
    print("| Configuration | Bench | Runs | Total CPU | Longest run |")
    print("|---|---|---|---|---|")
    grand = 0.0
    count = 0
    for spec in folders:
        configuration = spec.parent.name
        for bench, times in sorted(spans(spec).items()):
            print(f"| {configuration} | {bench} | {len(times)} | {sum(times) / 60:.1f} min | {max(times) / 60:.1f} min |")
            grand += sum(times)
            count += len(times)
    print(f"| all | | {count} | {grand / 60:.1f} min | |")


if __name__ == "__main__":
    main()
