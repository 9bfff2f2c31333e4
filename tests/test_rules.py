import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def draw(path, shapes):
    """shapes: (layer, x0, y0, x1, y1) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def n_plus(x, y):
    return (ACTIV, x, y, x + 2, y + 2)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def lines(layer, width, space, run, x=0.0):
    """A wide line with a thin one beside it, at the given space over the given run."""
    return [(layer, x, 0, x + width, run), (layer, x + width + space, 0, x + width + space + 0.2, run)]


# clean layout

def test_clean_case_passes(tmp_path):
    shapes = [n_plus(0, 0)] + tie(5, 0)
    shapes += lines(METAL1, 1.0, 0.25, 5.0)
    shapes += lines(METAL2, 1.0, 0.3, 5.0)
    code, output = run(draw(tmp_path / "clean.gds", shapes))
    assert code == 0, output
    assert "0 violations" in output


# LU.b

def test_tie_just_inside_reach_passes(tmp_path):
    # the far side of the N+ box lies 19.5 um from the tie
    code, output = run(draw(tmp_path / "near.gds", [n_plus(0, 0)] + tie(19.5, 0)))
    assert code == 0, output


def test_tie_beyond_reach_is_found(tmp_path):
    # 21 um apart: a rule at 10 or 40 um, or no rule at all, would answer otherwise
    code, output = run(draw(tmp_path / "far.gds", [n_plus(0, 0)] + tie(23, 0)))
    assert code == 1
    assert "LU.b" in output and "(1.000, 1.000)" in output


def test_far_end_of_long_n_plus_is_found(tmp_path):
    # the tie ends at x = -1, so the part from 19 to 30 um fails
    shapes = [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0)
    code, output = run(draw(tmp_path / "long.gds", shapes))
    assert code == 1
    assert "LU.b" in output and "(24.500, 0.500)" in output


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = [n_plus(0, 0)] + tie(5, 0) + [(NWELL, 4, -1, 7, 2)]
    code, output = run(draw(tmp_path / "welltie.gds", shapes))
    assert code == 1
    assert "LU.b" in output


def test_n_plus_in_nwell_is_not_checked(tmp_path):
    shapes = [n_plus(0, 0), (NWELL, -1, -1, 3, 3)] + tie(40, 0)
    code, output = run(draw(tmp_path / "ntap.gds", shapes))
    assert code == 0, output


# wide-line spacing

def test_metal1_beside_wide_line(tmp_path):
    code, output = run(draw(tmp_path / "m1.gds", lines(METAL1, 0.5, 0.2, 2.0)))
    assert code == 1
    assert "M1.e" in output and "0.200" in output


def test_metal1_short_run_passes(tmp_path):
    code, output = run(draw(tmp_path / "m1run.gds", lines(METAL1, 0.5, 0.2, 0.9)))
    assert code == 0, output


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path):
    code, output = run(draw(tmp_path / "m1narrow.gds", lines(METAL1, 0.3, 0.2, 2.0)))
    assert code == 0, output


def test_metal2_beside_wide_line(tmp_path):
    # 0.22 um is enough on Metal1 but not on Metal2, and 0.4 um is wide on Metal2
    code, output = run(draw(tmp_path / "m2.gds", lines(METAL2, 0.4, 0.22, 2.0)))
    assert code == 1
    assert "M2.e" in output and "0.220" in output


def test_metal2_below_width_passes(tmp_path):
    code, output = run(draw(tmp_path / "m2narrow.gds", lines(METAL2, 0.38, 0.22, 2.0)))
    assert code == 0, output


def test_metal3_ten_micron_rule(tmp_path):
    code, output = run(draw(tmp_path / "m3.gds", lines(METAL3, 11.0, 0.5, 11.0)))
    assert code == 1
    assert "M3.f" in output and "M3.e" not in output


def test_metal3_ten_micron_rule_needs_the_run(tmp_path):
    code, output = run(draw(tmp_path / "m3run.gds", lines(METAL3, 11.0, 0.5, 9.0)))
    assert code == 0, output


def test_topmetal2_rule(tmp_path):
    shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 0, 13, 60)]
    code, output = run(draw(tmp_path / "tm2.gds", shapes))
    assert code == 1
    assert "TM2.bR" in output and "4.000" in output


def test_both_orders_found(tmp_path):
    # the wide line on either side of the thin one
    shapes = [(METAL1, 0, 0, 0.2, 3), (METAL1, 0.4, 0, 1.4, 3)]
    code, output = run(draw(tmp_path / "order.gds", shapes))
    assert code == 1
    assert "M1.e" in output


# bad input

def test_missing_gds_fails(tmp_path):
    code, output = run(tmp_path / "missing.gds")
    assert code == 2
    assert "can't read" in output


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    code, output = run(path)
    assert code == 2


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(path))
    code, output = run(path)
    assert code == 2
