import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from richold import MeasurementError, model_bench
from richold.loopgain import margin
from richold.model_params import gain_table, loop_fit, ron_table, steepest_slope, two_pole_fit
from richold.settling import settling_time
from richold.spectrum import harmonic_bins, sndr_parts
from richold.waveform import crossings, read_wrdata

VDD = 1.2


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


# loop gain and poles

def test_single_pole_gives_back_its_unity_gain_frequency():
    frequency = np.logspace(4, 10, 241)
    gain = 300 / (1 + 1j * frequency / 100e3)
    unity, phase_margin = margin(frequency, gain)
    assert unity == pytest.approx(30e6, rel=0.02)
    assert phase_margin == pytest.approx(90, abs=0.5)


def test_two_pole_fit_meets_the_margin_and_unity_gain():
    first, second = two_pole_fit(300, 30e6, 65)
    gain = two_pole(np.array([30e6]), 300, first, second)[0]
    assert abs(gain) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(65, abs=1e-6)
    assert first < second


@pytest.mark.parametrize("margin_deg", [0, 90, 120])
def test_two_pole_fit_refuses_a_margin_no_two_pole_loop_has(margin_deg):
    with pytest.raises(MeasurementError):
        two_pole_fit(300, 30e6, margin_deg)


def test_loop_fit_gives_back_both_poles():
    frequency = np.logspace(4, 10, 121)
    gain = two_pole(frequency, 320, 110e3, 85e6)
    unity, phase_margin = margin(frequency, gain)
    first, second = loop_fit(frequency, gain, 320, unity, phase_margin)
    assert first == pytest.approx(110e3, rel=0.01)
    assert second == pytest.approx(85e6, rel=0.01)


def test_loop_fit_refuses_a_loop_gain_with_no_points_near_unity():
    frequency = np.logspace(4, 5, 5)
    with pytest.raises(MeasurementError):
        loop_fit(frequency, two_pole(frequency, 320, 110e3, 85e6), 320, 30e6, 65)


# slew

def slewing_step(rate, tau=3e-9, final=0.6, start=10e-9, step=0.05e-9):
    """A step that slews at rate until it is within rate * tau of final, then settles with tau."""
    t = np.arange(0, 200e-9, step)
    knee = start + (final - rate * tau) / rate
    v = np.where(t < start, 0.0, rate * (t - start))
    tail = t >= knee
    v[tail] = final - rate * tau * np.exp(-(t[tail] - knee) / tau)
    return t, v


@pytest.mark.parametrize("rate", [15e6, 30e6])
def test_steepest_slope_gives_back_the_slew_rate(rate):
    t, v = slewing_step(rate)
    assert steepest_slope(t, v, 10e-9, 1e-9) == pytest.approx(rate, rel=0.02)


def test_steepest_slope_of_a_falling_step_is_positive():
    t, v = slewing_step(30e6)
    assert steepest_slope(t, -v, 10e-9, 1e-9) == pytest.approx(30e6, rel=0.02)


def test_steepest_slope_needs_a_window_inside_the_record():
    t, v = slewing_step(30e6)
    with pytest.raises(MeasurementError):
        steepest_slope(t, v, t[-1], 1e-9)


# switch and gain tables

def switch_record(levels, ohms, current=50e-6, period=200e-9, track=87.5e-9):
    t = np.arange(0, len(levels) * period + 50e-9, 0.1e-9)
    index = np.minimum((t // period).astype(int), len(levels) - 1)
    clock = np.where((t % period) >= period - track, VDD, 0.0)
    vin = np.asarray(levels)[index]
    vout = vin - current * np.asarray(ohms)[index]
    return t, clock, vin, vout


def test_ron_table_gives_back_each_level_and_resistance():
    levels, ohms = [0.3, 0.5, 0.7, 0.9], [37.0, 39.0, 41.0, 44.0]
    found_levels, found_ohms = ron_table(*switch_record(levels, ohms), 50e-6, VDD / 2)
    assert found_levels == pytest.approx(levels, abs=1e-9)
    assert found_ohms == pytest.approx(ohms, rel=1e-6)


def test_ron_table_refuses_a_negative_resistance():
    t, clock, vin, vout = switch_record([0.3, 0.6, 0.9], [40.0, 40.0, 40.0])
    with pytest.raises(MeasurementError):
        ron_table(t, clock, vout, vin, 50e-6, VDD / 2)


def test_ron_table_refuses_levels_out_of_order():
    with pytest.raises(MeasurementError):
        ron_table(*switch_record([0.9, 0.6, 0.3], [40.0, 40.0, 40.0]), 50e-6, VDD / 2)


def test_gain_table_gives_back_a_gain_that_falls_at_the_swing_ends():
    vod = np.array([-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6])
    gain = 440 - 60 * vod**2
    offset = 1.5e-3
    vid = offset - vod / gain
    # given in another order, as a worst-first search would not
    order = [3, 0, 6, 1, 5, 2, 4]
    swings, gains, found_offset = gain_table(vod[order], vid[order])
    assert swings == pytest.approx(vod)
    assert found_offset == pytest.approx(offset, abs=1e-9)
    assert gains[[0, 1, 2, 4, 5, 6]] == pytest.approx(gain[[0, 1, 2, 4, 5, 6]], rel=1e-6)
    assert gains[3] == pytest.approx(440, rel=0.01)


def test_gain_table_refuses_outputs_on_one_side_of_zero():
    with pytest.raises(MeasurementError):
        gain_table([0.1, 0.2, 0.3], [1e-4, 2e-4, 3e-4])


# spectrum parts

def test_harmonics_fold_into_the_first_nyquist_zone():
    assert harmonic_bins(11, 64, 5) == [22, 31, 20, 9]


def test_sndr_parts_split_noise_from_distortion():
    count, signal_bin = 4096, 703
    n = np.arange(count)
    rng = np.random.default_rng(1)
    carrier = 0.6 * np.sin(2 * np.pi * signal_bin * n / count)
    third = 0.6e-4 * np.sin(2 * np.pi * 3 * signal_bin * n / count)
    noise = 300e-6 * rng.standard_normal(count)
    sndr, snr, sdr = sndr_parts(carrier + third + noise, signal_bin)
    assert sdr == pytest.approx(80.0, abs=0.1)
    assert snr == pytest.approx(10 * np.log10(0.18 / 300e-6**2), abs=0.3)
    assert sndr < min(snr, sdr)


# the model in Icarus

def model_params(tmp_path, **changes):
    values = {
        "step_ns": 0.05, "temp_c": 27, "seed": 1, "ch": 0.5e-12, "cp": 60e-15, "cp_hold": 125e-15,
        "a0": 1e5, "gbw_hz": 40e6, "p2_hz": 1e13, "slew": 1e12, "ota_noise": 200e-6,
        "vcm": 0.6, "vcm1": 0.4, "cm1_gain": 30, "cm1_ugf_hz": 8e6, "cm1_gap": -0.1,
        "cm2_gain": 20, "cm2_ugf_hz": 18e6, "cm2_gap": 0.1,
    }
    values.update(changes)
    lines = [f"{name} {value}" for name, value in values.items() if value is not None]
    lines += ["ron 0.3 40", "ron 0.9 40", "gain -0.6 1e5", "gain 0.6 1e5"]
    path = tmp_path / "model.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_with_one_pole_settles_in_log_of_the_band_taus(tmp_path):
    params = model_params(tmp_path)
    step = model_bench.model_step(tmp_path, params, slow=False, vdd=VDD)
    t, phi2, vod = read_wrdata(step / "settle.dat", ["phi2", "vod"])
    start = crossings(t, phi2, VDD / 2, rising=True)[-1]

    # one pole: the loop's time constant is 1 / (2 pi GBW beta)
    beta = 0.5 / (0.5 + 0.125)
    tau = 1 / (2 * np.pi * 40e6 * beta)
    assert settling_time(t, vod, start, vod[-1]) == pytest.approx(math.log(1 / 5e-4) * tau, rel=0.03)


@pytest.mark.parametrize("changes", [{"a0": None}, {"gbw_hz": "fast"}])
def test_model_stops_on_a_missing_or_garbled_parameter(tmp_path, changes):
    params = model_params(tmp_path, **changes)
    with pytest.raises(MeasurementError):
        model_bench.model_step(tmp_path, params, slow=False, vdd=VDD)


def test_model_stops_on_a_missing_parameter_file(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.model_step(tmp_path, tmp_path / "none.params", slow=False, vdd=VDD)


# block-run files

def test_missing_switch_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.switch_table(tmp_path)


def test_garbled_swing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "swing.dat").write_text("time hold vod vid\n0 0 0.1 x\n")
    with pytest.raises(MeasurementError):
        model_bench.swing_table(tmp_path)


def test_step_run_with_no_hold_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    rows = "\n".join(f"{k * 1e-9} 0 {0.01 * k}" for k in range(100))
    (tmp_path / "settle.dat").write_text("time phi2 vod\n" + rows + "\n")
    with pytest.raises(MeasurementError):
        model_bench.step_slew(tmp_path)


def test_deck_takes_the_core_from_the_netlist_and_the_rest_from_the_project(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt ota VDD VSS\n.ends ota\n")
    deck = model_bench.assemble("benches/settle.sp", header, netlist, slow=0)
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    assert not any(path.endswith("circuit/ota.spice") for path in includes)
    assert any(path.endswith("circuit/bias.spice") for path in includes)
    assert ".param slow=0" in deck
    assert "$ROOT" not in deck


def test_model_slews_at_its_slew_rate_and_settles_after(tmp_path):
    params = model_params(tmp_path, slew=10e6)
    step = model_bench.model_step(tmp_path, params, slow=False, vdd=VDD)
    t, phi2, vod = read_wrdata(step / "settle.dat", ["phi2", "vod"])
    start = crossings(t, phi2, VDD / 2, rising=True)[-1]
    assert steepest_slope(t, vod, start, 1e-9) == pytest.approx(10e6, rel=0.02)

    # 0.6 V at 10 V/us takes 60 ns, and the linear tail a few loop time constants more
    settle = settling_time(t, vod, start, vod[-1])
    assert 60e-9 < settle < 60e-9 + 6 * 5e-9
