"""Tables of the crossing runs for doc/crossings.md, from build/crossings/*.txt of `make crossings`."""

import re
import sys
from pathlib import Path

LOOPS = [("dm_pm_deg", "DM PM (deg)"), ("cm1_pm_deg", "CM1 PM (deg)"), ("cm2_pm_deg", "CM2 PM (deg)"),
         ("servo_pm_deg", "servo PM (deg)"), ("cm2_gain_db", "CM2 gain (dB)"), ("ol_gain_db", "open-loop gain (dB)")]
FUNCTION = [("error_mv", "error (mV)"), ("vocm_err_mv", "output CM (mV)"), ("track_vod_mv", "track vod (mV)"),
            ("track_vx_mv", "track vx (mV)"), ("cm_track_mv", "CM in track (mV)"), ("ota_in_min_mv", "lowest OTA input (mV)")]
FIGURES = re.compile(r"^(loops|function) (\S+) (?:fast=(\S+) )?slow=(\S+): (.*)$")
# (fast, slow) of each range
RANGES = {"10 MS/s": (1.0, 0.0), "5 MS/s": (0.0, 0.0), "1.25 MS/s": (0.0, 1.0)}
ROW = re.compile(r"^row (\S+), (.*)$")


def read(folder):
    figures, rows = {}, []
    files = sorted(folder.glob("*.txt"))
    if not files:
        sys.exit(f"{folder} holds no run of make crossings")
    for path in files:
        found = False
        for line in path.read_text().splitlines():
            match = FIGURES.match(line)
            if match:
                bench, corner, fast, slow, text = match.groups()
                # a run whose post failed prints its reason in place of figures
                items = [item.split("=", 1) for item in text.split(", ")]
                values = dict(items) if all(len(item) == 2 for item in items) else {}
                figures[bench, corner, (float(fast or 0), float(slow))] = values
                found = True
            elif ROW.match(line):
                rows.append(line)
        if not found:
            sys.exit(f"{path} printed no figures:\n{path.read_text()}")
    return figures, rows


def table(figures, bench, columns, range_):
    corners = sorted({corner for (name, corner, run), _ in figures.items() if name == bench and run == range_})
    lines = ["| Corner | " + " | ".join(title for _, title in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for corner in corners:
        values = figures[bench, corner, range_]
        cells = [f"{float(values[key]):.2f}" if key in values else "not printed" for key, _ in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    figures, rows = read(folder)
    tables = [("loops", LOOPS, name) for name in ("5 MS/s", "1.25 MS/s", "10 MS/s")]
    tables += [("function", FUNCTION, name) for name in ("5 MS/s", "10 MS/s")]
    # make crossings runs every range, and a partial run may hold only some of them
    tables = [(bench, columns, name) for bench, columns, name in tables
              if any(key[0] == bench and key[2] == RANGES[name] for key in figures)]
    for index, (bench, columns, name) in enumerate(tables):
        print(("\n" if index else "") + f"#### {bench}, {name}\n")
        print(table(figures, bench, columns, RANGES[name]))
    missed = [line for line in rows if ", met " not in line]
    print(f"\n{len(rows)} row judgements, {len(missed)} not met.")
    for line in missed:
        print(f"- {line}")


if __name__ == "__main__":
    main()
