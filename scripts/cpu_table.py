"""CPU table for the README, from the run folders of a whole `signoff run`.

Each run counts from its netlist (run.sp, or header.spice for a command bench) to
the last file that it, its post script or its command wrote, so the span includes
them. Every run is one thread at a time, so the spans add up to CPU time.
"""

import sys
from collections import defaultdict
from pathlib import Path


def spans(spec):
    runs = defaultdict(list)
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        netlist = folder / "run.sp" if (folder / "run.sp").exists() else folder / "header.spice"
        if not netlist.exists():
            continue
        start = netlist.stat().st_mtime
        # lstat, since a co-simulation run links to the build folder, which a later build touches
        end = max(path.lstat().st_mtime for path in folder.rglob("*"))
        runs[folder.parent.name].append(end - start)
    if not runs:
        sys.exit(f"{spec} holds no run folder with a run.sp or header.spice")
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
