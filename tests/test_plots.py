import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "scripts"))

import plots
from richold import MeasurementError
from richold.loopgain import db, margin
from richold.settling import settling_time

VDD = 1.2


def write_columns(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" " + "  ".join(names) + "\n")
        for row in np.column_stack(columns):
            stream.write(" " + "".join(f"{value:.12e}  " for value in row) + "\n")


def write_run(directory, corner="tt", slow="0.0", extracted=True, figures=None):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\n.param slow={slow}\n.tran 1n 1u\n.param slow={slow}\n.end\n")
    core = "* ota, extracted by Magic\n" if extracted else "* ota\n"
    (directory / "cells.spice").write_text("* The cells of bench x\n" + core + ".subckt ota a b\n.ends\n")
    (directory / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in (figures or {}).items()))
    return directory


# run folders

def test_run_reads_corner_range_and_netlist(tmp_path):
    run = plots.Run(write_run(tmp_path / "a", corner="ss_cold", slow="1.0", extracted=False), "settle", "abc1234")
    assert (run.corner, run.slow, run.netlist) == ("ss_cold", 1, "schematic")
    assert run.sample_rate == pytest.approx(1.25e6)
    assert run.label == "settle, ss_cold, 1.25 MS/s, schematic, abc1234"

    run = plots.Run(write_run(tmp_path / "b"), "loops", "abc1234")
    assert (run.corner, run.slow, run.netlist) == ("tt", 0, "core extracted")
    assert run.sample_rate == pytest.approx(5e6)


@pytest.mark.parametrize("deck", [
    "* run somewhere\n.param slow=0.0\n",
    "* run at tt, 1.2 V, 27 C\n",
    "* run at tt, 1.2 V, 27 C\n.param slow=0.5\n",
    "* run at tt, 1.2 V, 27 C\n.param slow=0.0\n.param slow=1.0\n",
])
def test_run_refuses_a_garbled_deck(tmp_path, deck):
    write_run(tmp_path)
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(MeasurementError):
        plots.Run(tmp_path, "settle", "abc1234")


def test_run_refuses_a_missing_folder_or_file(tmp_path):
    with pytest.raises(MeasurementError):
        plots.Run(tmp_path / "none", "settle", "abc1234")
    write_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasurementError):
        plots.Run(tmp_path, "settle", "abc1234")


def test_check_against_post_log(tmp_path):
    run = plots.Run(write_run(tmp_path, figures={"settle_ns": 39.7278}), "settle", "abc1234")
    run.check("settle_ns", 39.72781)
    with pytest.raises(MeasurementError):
        run.check("settle_ns", 39.8)
    with pytest.raises(MeasurementError):
        run.check("sfdr_dbc", 80.0)
    (tmp_path / "post.log").write_text("settle_ns = 39.7278\nrichold.post settle: broken\n")
    with pytest.raises(MeasurementError):
        run.check("settle_ns", 39.7278)


# settling

def settle_run(directory, start=100e-9, tau=5e-9, final=-0.6):
    t = np.arange(0, start + 200e-9, 0.05e-9)
    phi2 = np.where(t >= start, VDD, 0.0)
    vod = np.where(t >= start, final * (1 - np.exp(-(t - start) / tau)), 0.0)
    write_run(directory, figures={})
    write_columns(directory / "settle.dat", ["time", "phi2", "vod"], [t, phi2, vod])
    settle = settling_time(t, vod, start=t[np.argmax(phi2 > VDD / 2)] - 0.025e-9, final=vod[-1])
    (directory / "post.log").write_text(f"settle_ns = {1e9 * settle:.6g}\n")
    return tau * np.log(1 / 5e-4)


def test_settle_step_starts_at_the_phi2_rise(tmp_path):
    expected = settle_run(tmp_path)
    time, vod, final, settle = plots.settle_step(plots.Run(tmp_path, "settle", "abc1234"))
    assert settle == pytest.approx(expected, rel=0.01)
    assert final == pytest.approx(-0.6, rel=1e-6)
    assert time[np.argmax(vod < -0.3)] == pytest.approx(5e-9 * np.log(2), abs=0.1e-9)


def model_run(directory, start=20e-9, tau=6e-9):
    folder = directory / "model_step"
    folder.mkdir(parents=True)
    t = np.arange(0, 200e-9, 0.1e-9)
    phi2 = np.where(t >= start, 1.2, 0.0)
    vod = np.where(t >= start, -0.6 * (1 - np.exp(-(t - start) / tau)), 0.0)
    rows = "\n".join(f"{a:.6e} {b:.6e} {c:.9e}" for a, b, c in zip(t, phi2, vod))
    (folder / "settle.dat").write_text("time phi2 vod\n" + rows + "\n")


def test_settle_plot_with_the_model_step(tmp_path):
    settle_run(tmp_path / "run")
    model_run(tmp_path / "model")
    code = plots.main(["--run", "abc1234", "--settle", str(tmp_path / "run"), "--model", str(tmp_path / "model"), "--out", str(tmp_path)])
    assert code == 0
    assert (tmp_path / "plot_settle.png").stat().st_size > 10000


def test_model_step_is_timed_from_its_hold(tmp_path):
    model_run(tmp_path, start=20e-9, tau=6e-9)
    time, vod = plots.model_step(tmp_path, 1.2)
    assert time[np.argmax(vod < -0.3)] == pytest.approx(6e-9 * np.log(2), abs=0.15e-9)


@pytest.mark.parametrize("text", ["time phi2 vod\n0 0 oops\n", "time vod\n0 0.1\n1e-9 0.2\n", "time phi2 vod\n0 0 0\n1e-9 0 0.1\n"])
def test_model_step_refuses_garbled_files(tmp_path, text):
    (tmp_path / "model_step").mkdir()
    (tmp_path / "model_step" / "settle.dat").write_text(text)
    with pytest.raises(MeasurementError):
        plots.model_step(tmp_path, 1.2)


def test_model_step_missing(tmp_path):
    with pytest.raises(MeasurementError):
        plots.model_step(tmp_path, 1.2)


# spectrum

def test_dbfs_of_full_and_half_scale():
    n = np.arange(64)
    level = plots.dbfs(0.6 * np.sin(2 * np.pi * 11 * n / 64 + 0.3) + 0.3 * np.sin(2 * np.pi * 3 * n / 64))
    assert level[11] == pytest.approx(0.0, abs=1e-9)
    assert level[3] == pytest.approx(-6.0206, abs=1e-3)


def sfdr_run(directory, edges=70, fbin=11):
    period = 200e-9
    fall = 187.5e-9 + period * np.arange(edges)
    n = np.arange(edges) - (edges - 64)
    samples = 0.6 * np.sin(2 * np.pi * fbin * n / 64 + 0.2) + 0.6e-3 * np.sin(2 * np.pi * 3 * fbin * n / 64)
    samples[: edges - 64] += 0.3
    t = np.union1d(np.arange(0, edges * period, 1e-9), np.concatenate([fall - 0.05e-9, fall + 0.05e-9]))
    phase = np.mod(t, period)
    hold = np.where((phase > 100e-9) & (phase < 187.5e-9), VDD, 0.0)
    # each sample holds from 190 ns before its HOLD fall to 10 ns after it
    index = np.clip(np.floor((t - fall[0] + 190e-9) / period).astype(int), 0, edges - 1)
    vod = samples[index]
    write_run(directory, figures={"sfdr_dbc": 60.0})
    write_columns(directory / "sfdr.dat", ["time", "hold", "vod"], [t, hold, vod])
    (directory / "run.log").write_text(f"fbin = {fbin}\n")


def test_held_record_takes_the_last_64_hold_falls(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FBIN", raising=False)
    sfdr_run(tmp_path)
    record = plots.held_record(plots.Run(tmp_path, "sfdr", "abc1234"))
    assert record.size == 64
    level = plots.dbfs(record)
    assert level[11] == pytest.approx(0.0, abs=0.01)
    # the third harmonic of bin 11 folds to bin 31
    assert level[64 - 3 * 11] == pytest.approx(-60.0, abs=0.05)
    assert plots.main(["--run", "abc1234", "--sfdr", str(tmp_path), "--out", str(tmp_path)]) == 0


def test_held_record_needs_64_edges(tmp_path):
    sfdr_run(tmp_path)
    text = (tmp_path / "sfdr.dat").read_text().splitlines()
    (tmp_path / "sfdr.dat").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        plots.held_record(plots.Run(tmp_path, "sfdr", "abc1234"))


def test_spectrum_plot_fails_against_another_printed_sfdr(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FBIN", raising=False)
    sfdr_run(tmp_path)
    (tmp_path / "post.log").write_text("sfdr_dbc = 70\n")
    assert plots.main(["--run", "abc1234", "--sfdr", str(tmp_path), "--out", str(tmp_path)]) == 1


# SFDR against input frequency

SWEEP = """sfdr at bins 3,11 of 64, 5 MS/s (fast = 0) and 10 MS/s (fast = 1), schematic, tree 8c42ec1
sfdr tt fast=0.0 fbin=3.0 slow=0.0: fbin=3, sfdr_dbc=99.837, sndr_db=93.374
sfdr tt fast=0.0 fbin=11.0 slow=0.0: fbin=11, sfdr_dbc=91.676, sndr_db=86.584
sfdr tt fast=1.0 fbin=3.0 slow=0.0: fbin=3, sfdr_dbc=82.31, sndr_db=82.024
sfdr tt fast=1.0 fbin=11.0 slow=0.0: fbin=11, sfdr_dbc=82.021, sndr_db=79.334
row sfdr, met on the schematic: 82.021 dBc (at least 62) at tt fast=1.0 fbin=11.0 slow=0.0; 4 values from 82.021 to 99.837
Not a sign-off. Schematic of load; runs in build/sfdr_sweep/tt/spec
sfdr ss_cold fast=0.0 fbin=11.0 slow=0.0: fbin=11, sfdr_dbc=86.339, sndr_db=82.219
sfdr ss_cold fast=0.0 fbin=3.0 slow=0.0: fbin=3, sfdr_dbc=85.741, sndr_db=85.539
"""


def test_sweep_known_answer(tmp_path):
    path = tmp_path / "sweep.log"
    path.write_text(SWEEP)
    info, curves = plots.read_sweep(path)
    assert info == {"length": 64, "rates_ms": {0: 5.0, 1: 10.0}, "netlist": "schematic", "tree": "8c42ec1"}
    assert curves == {("tt", 5.0): [(3, 99.837), (11, 91.676)], ("tt", 10.0): [(3, 82.31), (11, 82.021)],
                      ("ss_cold", 5.0): [(3, 85.741), (11, 86.339)]}
    assert plots.main(["--run", "unused", "--sweep", str(path), "--out", str(tmp_path)]) == 0


@pytest.mark.parametrize("change", [
    ("sfdr_dbc=91.676", "sfdr_dbc=9l.676"),
    ("sfdr_dbc=91.676", "sndr=91.676"),
    ("fbin=11, sfdr", "fbin=13, sfdr"),
    ("sfdr ss_cold fast=0.0 fbin=3.0 slow=0.0: fbin=3, sfdr_dbc=85.741, sndr_db=85.539\n", ""),
    ("Not a sign-off.", "ngspice stopped."),
    ("sfdr at bins", "sfdr on bins"),
    ("(fast = 1)", "(fast = 2)"),
    ("sfdr tt fast=1.0 fbin=3.0", "sfdr tt fast=1.0 fbin=5.0"),
])
def test_sweep_refuses_a_garbled_log(tmp_path, change):
    path = tmp_path / "sweep.log"
    path.write_text(SWEEP.replace(*change))
    with pytest.raises(MeasurementError):
        plots.read_sweep(path)


def test_sweep_missing_or_empty(tmp_path):
    with pytest.raises(MeasurementError):
        plots.read_sweep(tmp_path / "none.log")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(MeasurementError):
        plots.read_sweep(tmp_path / "empty.log")


# loop gains

FREQUENCY = np.logspace(4, 10, 121)
LOOP_GAINS = {"dm": (300.0, 1e5, 5e7), "cm1": (30.0, 3e5, 2e8), "cm2": (20.0, 1e6, 3e8)}


def two_poles(dc, first, second):
    s = 1j * FREQUENCY
    return dc / ((1 + s / first) * (1 + s / second))


def write_ac(path, values):
    names = [name for name in values for _ in range(2)]
    columns = [FREQUENCY]
    for value in values.values():
        value = np.broadcast_to(np.asarray(value, dtype=complex), FREQUENCY.shape)
        columns += [value.real, value.imag]
    write_columns(path, ["frequency", *names], columns)


CLOSED_NAMES = {
    "inp": "v(xdut.ota_inp)", "inn": "v(xdut.ota_inn)", "outp": "v(outp)", "outn": "v(outn)",
    "x1": "v(xdut.xota.x1)", "x2": "v(xdut.xota.x2)", "ctrl1": "v(xdut.xota.ctrl1)", "ctrl2": "v(xdut.xota.ctrl2)",
    "d1": "v(xdut.xbias.d1)", "d2": "v(xdut.xbias.d2)", "vb1": "v(xdut.vb1)", "vb2": "v(xdut.vb2)",
}


def loops_run(directory):
    """Closed runs with k = -0.5 at the broken node, forced runs with a = -2 T, so T is known.
    The servo loops, which the plot leaves out, get flat values."""
    write_run(directory)
    (directory / "run.log").write_text("frozen_vod_mv = 0.01\nfrozen_voc_mv = -0.02\n")
    names = CLOSED_NAMES
    k = -0.5
    closed = {key: np.full(FREQUENCY.shape, 0.1 + 0.01 * index, dtype=complex) for index, key in enumerate(names)}
    for servo in ("servo1", "servo2"):
        write_ac(directory / f"loops_closed_{servo}.dat", {names[key]: closed[key] for key in names})
    write_ac(directory / "loops_servo1.dat", {names["d1"]: 0.3, names["vb1"]: 1.0})
    write_ac(directory / "loops_servo2.dat", {names["d2"]: 0.4, names["vb2"]: 1.0})
    for loop in LOOP_GAINS:
        values = dict(closed)
        if loop == "dm":
            values.update(inp=1.0, inn=-1.0, outp=k, outn=-k)
        elif loop == "cm1":
            values.update(x1=0.8, x2=1.2, ctrl1=k)
        else:
            values.update(outp=0.5, outn=1.5, ctrl2=k)
        write_ac(directory / f"loops_closed_{loop}.dat", {names[key]: values[key] for key in names})

    ahead = {loop: -two_poles(*LOOP_GAINS[loop]) / k for loop in LOOP_GAINS}
    write_ac(directory / "loops_dm.dat", {names["inp"]: ahead["dm"] / 2, names["inn"]: -ahead["dm"] / 2, names["outp"]: 0.5, names["outn"]: -0.5})
    write_ac(directory / "loops_cm1.dat", {names["x1"]: ahead["cm1"], names["x2"]: ahead["cm1"], names["ctrl1"]: 1.0})
    write_ac(directory / "loops_cm2.dat", {names["outp"]: ahead["cm2"], names["outn"]: ahead["cm2"], names["ctrl2"]: 1.0})


def test_loop_gains_known_answer(tmp_path):
    loops_run(tmp_path)
    frequency, gains, _ = plots.post.loop_gains(tmp_path)
    assert np.allclose(frequency, FREQUENCY, rtol=1e-10)
    for loop, poles in LOOP_GAINS.items():
        expected = two_poles(*poles)
        assert np.allclose(gains[loop], expected, rtol=1e-9), loop
        assert db(gains[loop][0]) == pytest.approx(db(poles[0]), abs=0.1)
        assert margin(frequency, gains[loop])[1] == pytest.approx(margin(FREQUENCY, expected)[1], abs=1e-6)


def test_loops_plot_checks_the_printed_margins(tmp_path):
    loops_run(tmp_path)
    printed = {f"{loop}_pm_deg": margin(FREQUENCY, two_poles(*poles))[1] for loop, poles in LOOP_GAINS.items()}
    (tmp_path / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in printed.items()))
    assert plots.main(["--run", "abc1234", "--loops", str(tmp_path), "--out", str(tmp_path)]) == 0

    # cm1 and cm2 swapped in the printed figures
    printed["cm1_pm_deg"], printed["cm2_pm_deg"] = printed["cm2_pm_deg"], printed["cm1_pm_deg"]
    (tmp_path / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in printed.items()))
    assert plots.main(["--run", "abc1234", "--loops", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_loop_gains_refuse_a_missing_or_mismatched_file(tmp_path):
    loops_run(tmp_path)
    (tmp_path / "loops_cm2.dat").unlink()
    with pytest.raises(MeasurementError):
        plots.post.loop_gains(tmp_path)

    loops_run(tmp_path)
    text = (tmp_path / "loops_cm1.dat").read_text().splitlines()
    (tmp_path / "loops_cm1.dat").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        plots.post.loop_gains(tmp_path)
