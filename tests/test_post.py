import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from richold import MeasurementError
from richold.post import check_frozen_state, main

from noise_case import CELLS, CH, expected_leak, write_noise_run
from signals import EDGE, PERIOD, VDD, pulse_knots

HOLD_RISE = 100e-9
HOLD_FALL = 187.5e-9


def write_wrdata(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in ["time", *names]) + "\n")
        for row in np.column_stack(columns):
            stream.write(" " + "".join(f"{value:.8e}  " for value in row) + "\n")


def grid(stop, step, knots):
    t = np.union1d(np.arange(0, stop + step / 2, step), knots)
    return np.unique(np.round(t[(t >= 0) & (t <= stop)], 13))


def run(kind, monkeypatch, capsys, directory, **environment):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_FBIN"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    code = main([kind])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


# sfdr

def sfdr_record(directory, edges, fbin=11, logged="1.1000000000e+01"):
    # Six early samples carry a large offset, so only the last 64 give the known answer.
    n = np.arange(edges) - (edges - 64)
    phase = 2 * np.pi * fbin * n / 64 + 0.2
    samples = 0.6 * np.sin(phase) + 0.6 * 10 ** (-66 / 20) * np.sin(3 * phase) + 0.6 * 10 ** (-72 / 20) * np.sin(5 * phase)
    samples[: edges - 64] += 0.3

    knots, levels = pulse_knots(HOLD_RISE, HOLD_FALL, edges)
    hold_times = HOLD_FALL + PERIOD * np.arange(edges)
    t = grid(edges * PERIOD, 1e-9, np.concatenate([knots, hold_times]))
    hold = np.interp(t, knots, levels)
    vod = np.interp(t, hold_times, samples)
    write_wrdata(directory / "sfdr.dat", ["hold", "vod"], [t, hold, vod])
    (directory / "run.log").write_text(f"Circuit: sfdr\n\nfbin = {logged}\nNo. of Data Rows : 9999\n")


def test_sfdr_known_answer(tmp_path, monkeypatch, capsys):
    sfdr_record(tmp_path, 70)
    code, figures = run("sfdr", monkeypatch, capsys, tmp_path, SIGNOFF_VDD="1.2")
    assert code == 0
    assert figures["sfdr_dbc"] == pytest.approx(66.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-10 * np.log10(10 ** (-6.6) + 10 ** (-7.2)), abs=0.01)


@pytest.mark.parametrize("swept", [None, "31.0"])
def test_sfdr_at_another_bin(tmp_path, monkeypatch, capsys, swept):
    # Bin 31 folds its third harmonic to bin 29 and its fifth to bin 27.
    sfdr_record(tmp_path, 66, fbin=31, logged="3.1000000000e+01")
    environment = {"SIGNOFF_VDD": "1.2"} if swept is None else {"SIGNOFF_VDD": "1.2", "SIGNOFF_FBIN": swept}
    code, figures = run("sfdr", monkeypatch, capsys, tmp_path, **environment)
    assert code == 0
    assert figures["sfdr_dbc"] == pytest.approx(66.0, abs=0.01)


@pytest.mark.parametrize(
    "logged, swept",
    [
        ("1.1000000000e+01", "31.0"),
        ("1.2000000000e+01", None),
        ("3.3000000000e+01", None),
        ("11.5", None),
        ("eleven", None),
        (None, None),
    ],
)
def test_sfdr_with_wrong_bin_fails(tmp_path, monkeypatch, capsys, logged, swept):
    sfdr_record(tmp_path, 66, logged=logged)
    if logged is None:
        (tmp_path / "run.log").write_text("Circuit: sfdr\n")
    environment = {"SIGNOFF_VDD": "1.2"} if swept is None else {"SIGNOFF_VDD": "1.2", "SIGNOFF_FBIN": swept}
    code, figures = run("sfdr", monkeypatch, capsys, tmp_path, **environment)
    assert code == 1
    assert figures == {}


def test_sfdr_with_too_few_edges_fails(tmp_path, monkeypatch, capsys):
    sfdr_record(tmp_path, 64)
    with open(tmp_path / "sfdr.dat") as stream:
        lines = stream.readlines()
    (tmp_path / "sfdr.dat").write_text("".join(lines[: int(len(lines) * 0.98)]))
    code, figures = run("sfdr", monkeypatch, capsys, tmp_path, SIGNOFF_VDD="1.2")
    assert code == 1
    assert figures == {}


def test_sfdr_without_supply_fails(tmp_path, monkeypatch, capsys):
    sfdr_record(tmp_path, 64)
    code, figures = run("sfdr", monkeypatch, capsys, tmp_path)
    assert code == 1
    assert figures == {}


# settle

TAU = 6e-9


def settle_record(directory, stop=650e-9):
    # phi2 rises at 100, 300 and 500 ns and stays high, so the start is 500 ns.
    knots = np.array([99.95, 100.05, 187.45, 187.55, 299.95, 300.05, 387.45, 387.55, 499.95, 500.05]) * 1e-9
    levels = np.array([0, VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD])
    start = 500e-9
    t = grid(stop, 0.05e-9, knots)
    phi2 = np.interp(t, knots, levels)
    vod = np.where(t < 300e-9, 0.6, -0.6)
    after = t >= start
    vod[after] = 0.6 - 1.2 * np.exp(-(t[after] - start) / TAU)
    write_wrdata(directory / "settle.dat", ["phi2", "vod"], [t, phi2, vod])


def test_settle_known_answer(tmp_path, monkeypatch, capsys):
    settle_record(tmp_path)
    code, figures = run("settle", monkeypatch, capsys, tmp_path, SIGNOFF_VDD="1.2")
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(1e9 * TAU * np.log(1.2 / 3e-4), abs=0.01)


def test_settle_record_that_stops_early_fails(tmp_path, monkeypatch, capsys):
    settle_record(tmp_path, stop=530e-9)
    code, figures = run("settle", monkeypatch, capsys, tmp_path, SIGNOFF_VDD="1.2")
    assert code == 1
    assert figures == {}


# noise

def expected_ktc(temperature=300.0, cp=100e-15, ch=CH):
    return 1e6 * np.sqrt(2 * 1.380649e-23 * temperature * (ch + cp)) / ch


def test_noise_known_answer(tmp_path, monkeypatch, capsys):
    write_noise_run(tmp_path)
    code, figures = run("noise", monkeypatch, capsys, tmp_path, SIGNOFF_TEMP="26.85")
    assert code == 0

    # 0.5 pF and 100 fF at 300 K give 141.00 uV, twice the capacitance 99.7 uV
    assert figures["ktc_uv"] == pytest.approx(141.00, abs=0.01)
    assert figures["ktc_uv"] == pytest.approx(expected_ktc(), rel=1e-5)

    # leakage leaves the band and comes back as charge over the floating time
    leak = 1e6 * expected_leak()
    band = [100, 120, 50, 8, 20, 10, 5, 1, 5]
    assert figures["noise_leak_uv"] == pytest.approx(leak, rel=1e-5)
    assert figures["noise_leak_band_uv"] == pytest.approx(np.sqrt(30**2 + 40**2 + 1), rel=1e-5)
    assert figures["leak_pa"] == pytest.approx(50.0, rel=1e-5)
    ota = np.sqrt(sum(value**2 for value in band) + leak**2)
    assert figures["noise_ota_uv"] == pytest.approx(ota, rel=1e-5)
    assert figures["noise_uv"] == pytest.approx(np.hypot(ota, expected_ktc()), rel=1e-5)

    # the input pair keeps its channel and flicker noise, not its leakage
    assert figures["noise_input_pair_uv"] == pytest.approx(np.hypot(100, 5), rel=1e-5)
    assert figures["noise_load2_uv"] == pytest.approx(120, rel=1e-5)
    assert figures["noise_switches_uv"] == pytest.approx(20, rel=1e-5)


def test_noise_uses_the_corner_hold_capacitance(tmp_path, monkeypatch, capsys):
    write_noise_run(tmp_path)
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace("ch_ff = 5.0000000000e+02", "ch_ff = 4.5000000000e+02"))
    code, figures = run("noise", monkeypatch, capsys, tmp_path, SIGNOFF_TEMP="26.85")
    assert code == 0
    assert figures["ktc_uv"] == pytest.approx(150.00, abs=0.01)
    assert figures["ktc_uv"] == pytest.approx(expected_ktc(ch=450e-15), rel=1e-5)


@pytest.mark.parametrize(
    "change",
    [
        ("cp_ff = 1.0000000000e+02\n", ""),
        ("ch_ff = 5.0000000000e+02\n", ""),
        ("float_ns = 1.0000000000e+02\n", ""),
        ("onoise_uv = ", "onoise_uv = failed "),
        ("cp_ff = 1.0000000000e+02", "cp_ff = nan"),
        ("ch_ff = 5.0000000000e+02", "ch_ff = 0"),
        ("Circuit", "onoise_uv = 3.0e+02\nCircuit"),
        ("Circuit", "cp_ff = 9.0e+01\nCircuit"),
        ("frozen_voc_mv = -3.2e-03\n", ""),
        ("frozen_voc_mv = -3.2e-03", "frozen_voc_mv = -1.2"),
        ("frozen_voc_mv = -3.2e-03", "frozen_voc_mv = 1.2"),
        ("frozen_vod_mv = 4.5e-04", "frozen_vod_mv = -1.2"),
        ("frozen_vod_mv = 4.5e-04", "frozen_vod_mv = 1.2"),
    ],
)
def test_noise_with_bad_log_fails(tmp_path, monkeypatch, capsys, change):
    write_noise_run(tmp_path)
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace(*change))
    code, figures = run("noise", monkeypatch, capsys, tmp_path, SIGNOFF_TEMP="27")
    assert code == 1
    assert figures == {}


def test_noise_with_an_empty_log_fails(tmp_path, monkeypatch, capsys):
    write_noise_run(tmp_path)
    (tmp_path / "run.log").write_text("")
    code, figures = run("noise", monkeypatch, capsys, tmp_path, SIGNOFF_TEMP="27")
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("name", ["noise_split.txt", "noise_leakage.dat", "cells.spice", "run.log"])
def test_noise_without_a_file_fails(tmp_path, monkeypatch, capsys, name):
    write_noise_run(tmp_path)
    (tmp_path / name).unlink()
    code, figures = run("noise", monkeypatch, capsys, tmp_path, SIGNOFF_TEMP="27")
    assert code == 1
    assert figures == {}


def test_noise_with_white_leakage_fails(tmp_path, monkeypatch, capsys):
    # a flat leakage density is no charge on a floating node
    write_noise_run(tmp_path)
    path = tmp_path / "noise_leakage.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for column, name in enumerate(header):
        if name.endswith(("_igs", "_igd", "_ibd")):
            rows[1][column] = rows[0][column]
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    code, figures = run("noise", monkeypatch, capsys, tmp_path, SIGNOFF_TEMP="27")
    assert code == 1
    assert figures == {}


def test_noise_with_a_core_device_missing_from_the_netlist_fails(tmp_path, monkeypatch, capsys):
    write_noise_run(tmp_path, cells=CELLS.replace("XM7 OUTP ctrl2", "XM9 OUTP ctrl2"))
    code, figures = run("noise", monkeypatch, capsys, tmp_path, SIGNOFF_TEMP="27")
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("vod, voc", [("0.9", "-0.9"), ("-0.9", "0.9")])
def test_frozen_state_within_a_millivolt_passes(vod, voc):
    check_frozen_state(f"frozen_vod_mv = {vod}\nfrozen_voc_mv = {voc}\n")


@pytest.mark.parametrize("vod, voc", [("0.2", "-1.1"), ("-1.1", "0.2"), ("0.2", "1.1"), ("1.1", "0.2")])
def test_frozen_state_off_by_a_millivolt_fails(vod, voc):
    with pytest.raises(MeasurementError):
        check_frozen_state(f"frozen_vod_mv = {vod}\nfrozen_voc_mv = {voc}\n")


@pytest.mark.parametrize("temperature", [None, "", "warm", "-300"])
def test_noise_with_bad_temperature_fails(tmp_path, monkeypatch, capsys, temperature):
    write_noise_run(tmp_path)
    environment = {} if temperature is None else {"SIGNOFF_TEMP": temperature}
    code, figures = run("noise", monkeypatch, capsys, tmp_path, **environment)
    assert code == 1
    assert figures == {}


# command line

def command(kind, directory, **environment):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(PYTHONPATH=str(ROOT / "python"), **environment)

    # One BLAS thread a child, because importing numpy otherwise starts one on every core.
    env["OPENBLAS_NUM_THREADS"] = "1"
    if directory is not None:
        env["SIGNOFF_DIR"] = str(directory)
    return subprocess.run(
        [sys.executable, "-m", "richold.post", kind], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60
    )


def test_command_prints_figures(tmp_path):
    settle_record(tmp_path)
    result = command("settle", tmp_path, SIGNOFF_VDD="1.2")
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "settle_ns"
    assert float(value) == pytest.approx(1e9 * TAU * np.log(4000), abs=0.01)


@pytest.mark.parametrize("kind", ["sfdr", "function", "settle", "noise"])
def test_command_with_missing_file_fails(tmp_path, kind):
    result = command(kind, tmp_path, SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_command_with_other_header_fails(tmp_path):
    settle_record(tmp_path)
    path = tmp_path / "settle.dat"
    path.write_text(path.read_text().replace("phi2", "phi1", 1))
    result = command("settle", tmp_path, SIGNOFF_VDD="1.2")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_with_garbled_row_fails(tmp_path):
    settle_record(tmp_path)
    path = tmp_path / "settle.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = lines[100].split()[0] + "  0.5\n"
    path.write_text("".join(lines))
    result = command("settle", tmp_path, SIGNOFF_VDD="1.2")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_with_empty_file_fails(tmp_path):
    (tmp_path / "settle.dat").write_text("")
    result = command("settle", tmp_path, SIGNOFF_VDD="1.2")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_without_run_folder_fails():
    result = command("settle", None, SIGNOFF_VDD="1.2")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_with_unknown_kind_fails(tmp_path):
    result = command("power", tmp_path, SIGNOFF_VDD="1.2")
    assert result.returncode != 0
    assert result.stdout == ""


# device diagnostic

def test_diag_devices_lists_devices_largest_first(tmp_path, monkeypatch, capsys):
    total = write_noise_run(tmp_path)
    code, figures = run("diag_devices", monkeypatch, capsys, tmp_path)
    assert code == 0
    names = list(figures)
    assert names[0] == "noise_xm7_uv"
    assert figures["noise_xm7_uv"] == pytest.approx(120, rel=1e-5)
    assert figures["noise_xm1a_uv"] == pytest.approx(np.hypot(100, 5), rel=1e-5)
    assert names.index("noise_xm1a_uv") == 1
    assert figures["noise_xdut_xsfp_xmn_uv"] == pytest.approx(20, rel=1e-5)
    assert total > 0


@pytest.mark.parametrize(
    "change",
    [
        ("onoise_uv = ", "onoise_uv = 1"),
        ("frozen_vod_mv = 4.5e-04", "frozen_vod_mv = 1.2"),
        ("onoise_uv", "offset_uv"),
    ],
)
def test_diag_devices_with_bad_log_fails(tmp_path, monkeypatch, capsys, change):
    write_noise_run(tmp_path)
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace(*change))
    code, figures = run("diag_devices", monkeypatch, capsys, tmp_path)
    assert code == 1
    assert figures == {}
