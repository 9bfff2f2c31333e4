"""SFDR of one sfdr run at the sampling instant, before the flip and at the output.

    PYTHONPATH=python python3 sweeps/sfdr_split.py build/runs/NAME/spec/sfdr/CORNER_fbin_27.0_slow_0
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from richold.spectrum import sfdr_dbc
from richold.waveform import crossings, read_wrdata, value_at

RECORD_LENGTH = 64

# read the capacitor voltage once the top-plate switch is fully off
AFTER_SAMPLING = 1e-9
BEFORE_FLIP = 1e-9

NAMES = ["p1e", "p2", "hold", "vin", "vch", "vod"]
SAVES = ("save v(inp) v(inn) v(outp) v(outn) v(hold_adc) v(xdut.p1e) v(xdut.p2) "
         "v(xdut.botp) v(xdut.botn) v(xdut.ota_inp) v(xdut.ota_inn)")
WRITE = ("let p1e = v(xdut.p1e)\nlet p2 = v(xdut.p2)\nlet vin = v(inp) - v(inn)\n"
         "let vch = v(xdut.botp) - v(xdut.ota_inn) - v(xdut.botn) + v(xdut.ota_inp)\n"
         "wrdata split.dat p1e p2 hold vin vch vod")


def rerun(source):
    target = source.with_name(source.name + "_split")
    if target.exists():
        shutil.rmtree(target)
    target.mkdir()
    for item in source.iterdir():
        if item.name in ("cells.spice", "run.sp") or item.is_symlink():
            destination = target / item.name
            if item.is_symlink():
                destination.symlink_to(os.readlink(item))
            else:
                shutil.copy(item, destination)

    deck = (target / "run.sp").read_text()
    deck, saves = re.subn(r"^save .*$", SAVES, deck, count=1, flags=re.MULTILINE)
    deck, writes = re.subn(r"^wrdata sfdr\.dat .*$", WRITE, deck, count=1, flags=re.MULTILINE)
    if saves != 1 or writes != 1:
        sys.exit(f"{source}/run.sp has no save or wrdata line to extend")
    (target / "run.sp").write_text(deck)

    # one thread and the start-up file of the signoff run, which loads the kit's models
    startup = source.resolve().parents[2] / "spice"
    if not (startup / ".spiceinit").exists():
        sys.exit(f"{startup} holds no .spiceinit")
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(startup)}
    with open(target / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0 or not (target / "split.dat").exists():
        sys.exit(f"ngspice failed in {target}, see run.log")
    return target, deck


def main(argv):
    if len(argv) != 1:
        sys.exit(__doc__)
    source = Path(argv[0])
    target, deck = rerun(source)

    vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.MULTILINE).group(1))
    fbin = int(round(float(re.search(r"^\.param fbin=(\S+)", deck, re.MULTILINE).group(1))))
    t, p1e, p2, hold, vin, vch, vod = read_wrdata(target / "split.dat", NAMES)

    # the last 64 samples, each with its own phi1e fall and phi2 rise
    hold_falls = crossings(t, hold, vdd / 2, rising=False)[-RECORD_LENGTH:]
    p1e_falls = crossings(t, p1e, vdd / 2, rising=False)
    p2_rises = crossings(t, p2, vdd / 2, rising=True)
    sampled = np.array([p1e_falls[p1e_falls < edge][-1] for edge in hold_falls])
    flipped = np.array([p2_rises[p2_rises < edge][-1] for edge in hold_falls])
    if hold_falls.size < RECORD_LENGTH:
        sys.exit(f"{target}: {hold_falls.size} hold falling edges, {RECORD_LENGTH} needed")

    records = [
        ("input at the phi1e fall", value_at(t, vin, sampled)),
        ("hold capacitors 1 ns after the phi1e fall", value_at(t, vch, sampled + AFTER_SAMPLING)),
        ("hold capacitors 1 ns before the phi2 rise", value_at(t, vch, flipped - BEFORE_FLIP)),
        ("held output at the hold fall", value_at(t, vod, hold_falls)),
    ]
    print(f"{source} fbin {fbin}")
    for name, record in records:
        print(f"  {name:44s} sfdr {sfdr_dbc(record, fbin):6.1f} dBc")


if __name__ == "__main__":
    main(sys.argv[1:])
