import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from richold import MeasurementError
from richold.post import main
from richold.samples import held_samples, hold_starts, pair_edges

from signals import EDGE, PERIOD, VDD, pulse_knots

STEP = 0.25e-9
SAMPLE_FALL = 75e-9
HOLD_RISE = 100e-9
HOLD_FALL = 187.5e-9
PHI2_FALL = HOLD_FALL + 10e-9
TRACK_END = HOLD_RISE - 0.5e-9
CM = 0.6


def input_wave(t):
    return 0.6 * np.sin(2 * np.pi * (3 / 16) * (1 / PERIOD) * t + 0.4)


def sampler_record(errors, cm_hold, cm_track=None, dips=()):
    """Clocks and node voltages of len(errors) sample periods with known answers."""
    periods = len(errors)
    phi1e_knots, phi1e_levels = pulse_knots(0.0, SAMPLE_FALL, periods)
    hold_knots, hold_levels = pulse_knots(HOLD_RISE, HOLD_FALL, periods)
    phi2_knots, phi2_levels = pulse_knots(HOLD_RISE, PHI2_FALL, periods)
    sample_times = SAMPLE_FALL + PERIOD * np.arange(periods)
    hold_times = HOLD_FALL + PERIOD * np.arange(periods)
    track_times = TRACK_END + PERIOD * np.arange(periods)
    dip_knots = [time + offset for _, time, _ in dips for offset in (-1e-9, 0.0, 1e-9)]

    t = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    t = np.union1d(t, np.concatenate([phi1e_knots, hold_knots, phi2_knots, hold_times, track_times, dip_knots]))
    t = np.unique(np.round(t[(t >= 0) & (t <= periods * PERIOD)], 13))

    phi1e = np.interp(t, phi1e_knots, phi1e_levels)
    hold = np.interp(t, hold_knots, hold_levels)
    vid = input_wave(t)
    vod = np.interp(t, hold_times, input_wave(sample_times) + np.asarray(errors))
    if cm_track is None:
        voc = np.interp(t, hold_times, CM + np.asarray(cm_hold))
    else:
        cm_knots = np.concatenate([track_times, hold_times])
        cm_values = np.concatenate([CM + np.asarray(cm_track), CM + np.asarray(cm_hold)])
        order = np.argsort(cm_knots)
        voc = np.interp(t, cm_knots[order], cm_values[order])

    vina = np.full_like(t, 0.3)
    vinb = np.full_like(t, 0.3)
    for node, time, level in dips:
        wave = vina if node == "a" else vinb
        wave -= np.interp(t, [time - 1e-9, time, time + 1e-9], [0.0, 0.3 - level, 0.0])
    return dict(t=t, phi1e=phi1e, phi2=np.interp(t, phi2_knots, phi2_levels), hold=hold, vid=vid, vod=vod, voc=voc, vina=vina, vinb=vinb)


ERRORS = [1e-3, -3e-3, 2e-3, 0.5e-3]
CM_HOLD = [2e-3, -1e-3, -5e-3, 4e-3]


def measure(record):
    return held_samples(
        record["t"], record["phi1e"], record["hold"], record["vid"], record["vod"], record["voc"], VDD / 2, CM
    )


# edge pairing

def test_pairing_takes_the_last_sample_edge_before():
    index = pair_edges([75e-9, 275e-9, 475e-9], [-12.5e-9, 187.5e-9, 387.5e-9, 587.5e-9])
    assert list(index) == [-1, 0, 1, 2]


def test_two_holds_on_one_sample_edge_fail():
    with pytest.raises(MeasurementError, match="two hold edges"):
        pair_edges([75e-9, 475e-9], [187.5e-9, 387.5e-9, 587.5e-9])


# known errors

@pytest.mark.parametrize("errors, cm_hold", [(ERRORS, CM_HOLD), (ERRORS[::-1], CM_HOLD[::-1])])
def test_errors_and_worst_values_in_both_orders(errors, cm_hold):
    samples = measure(sampler_record(errors, cm_hold))
    assert len(samples) == 4
    assert samples.sample_times == pytest.approx(SAMPLE_FALL + PERIOD * np.arange(4), abs=1e-15)
    assert samples.hold_times == pytest.approx(HOLD_FALL + PERIOD * np.arange(4), abs=1e-15)
    assert samples.errors == pytest.approx(errors, abs=1e-9)
    assert samples.worst_error == pytest.approx(3e-3, abs=1e-9)
    assert samples.worst_common_mode_error == pytest.approx(5e-3, abs=1e-9)


def test_inverted_sampling_phase_changes_the_answer():
    record = sampler_record(ERRORS, CM_HOLD)
    record["phi1e"] = VDD - record["phi1e"]
    samples = measure(record)
    assert np.max(np.abs(samples.errors[-3:] - ERRORS[-3:])) > 50e-3


def test_inverted_hold_changes_the_answer():
    record = sampler_record(ERRORS, CM_HOLD)
    record["hold"] = VDD - record["hold"]
    samples = measure(record)
    assert np.max(np.abs(samples.errors[:3] - ERRORS[:3])) > 50e-3


def test_swapped_phases_fail_or_change_the_answer():
    record = sampler_record(ERRORS, CM_HOLD)
    record["phi1e"], record["hold"] = record["hold"], record["phi1e"]
    samples = measure(record)
    assert np.max(np.abs(samples.errors - ERRORS[1:])) > 50e-3


def test_last_takes_the_latest_samples():
    samples = measure(sampler_record([20e-3, 1e-3, -2e-3], [0.0, 0.0, 0.0])).last(2)
    assert samples.worst_error == pytest.approx(2e-3, abs=1e-9)
    with pytest.raises(MeasurementError, match="2 complete samples"):
        samples.last(3)


def test_hold_starts_lie_inside_each_sample():
    record = sampler_record(ERRORS, CM_HOLD)
    samples = measure(record)
    starts = hold_starts(record["t"], record["phi2"], VDD / 2, samples)
    assert starts == pytest.approx(HOLD_RISE + PERIOD * np.arange(4), abs=1e-15)

    record["phi2"] = np.zeros_like(record["t"])
    with pytest.raises(MeasurementError):
        hold_starts(record["t"], record["phi2"], VDD / 2, samples)


def test_no_complete_sample_fails():
    record = sampler_record(ERRORS, CM_HOLD)
    record["phi1e"] = np.full_like(record["t"], VDD)
    with pytest.raises(MeasurementError):
        measure(record)


# offset, gain error and the rest

def sample_inputs(periods):
    return input_wave(SAMPLE_FALL + PERIOD * np.arange(periods))


@pytest.mark.parametrize("offset, gain_error", [(2e-3, 0.01), (-5e-3, -0.002)])
def test_error_split_gives_back_a_straight_line(offset, gain_error):
    errors = offset + gain_error * sample_inputs(8)
    fit_offset, fit_gain_error, rest = measure(sampler_record(errors, [0.0] * 8)).error_split()
    assert fit_offset == pytest.approx(offset, abs=1e-7)
    assert fit_gain_error == pytest.approx(gain_error, abs=1e-6)
    assert rest == pytest.approx(0.0, abs=1e-7)


def test_error_split_leaves_a_bump_in_the_rest():
    inputs = sample_inputs(8)
    errors = 1e-3 + 0.005 * inputs
    errors[3] += 4e-3
    offset, gain_error, rest = measure(sampler_record(errors, [0.0] * 8)).error_split()
    assert 1e-3 < rest < 4e-3
    assert abs(offset - 1e-3) < 4e-3


def test_error_split_needs_three_samples():
    samples = measure(sampler_record([1e-3, 2e-3], [0.0, 0.0]))
    with pytest.raises(MeasurementError, match="no gain"):
        samples.error_split()


# function bench figures

FUNCTION_NAMES = ["phi1e", "phi2", "hold", "vid", "vod", "voc", "vina", "vinb"]
FUNCTION_KEYS = ["phi1e", "phi2", "hold", "vid", "vod", "voc", "vina", "vinb"]


def write_wrdata(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in ["time", *names]) + "\n")
        for row in np.column_stack(columns):
            stream.write(" " + "".join(f"{value:.8e}  " for value in row) + "\n")


def run_function(tmp_path, monkeypatch, capsys, record):
    write_wrdata(tmp_path / "function.dat", FUNCTION_NAMES, [record["t"]] + [record[key] for key in FUNCTION_KEYS])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = main(["function"])
    output = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in output.splitlines())


@pytest.mark.parametrize("low_a, low_b", [(0.25, 0.22), (0.22, 0.25)])
def test_function_figures(tmp_path, monkeypatch, capsys, low_a, low_b):
    # The first two samples are far off and sit outside the last eight.
    errors = [30e-3, -30e-3, 1e-3, -2e-3, 0.5e-3, -4e-3, 3e-3, 1.5e-3, -1e-3, 2e-3]
    cm_hold = [25e-3, -25e-3, 3e-3, -1e-3, 2e-3, -6e-3, 1e-3, 0.0, 4e-3, -2e-3]
    cm_track = [-40e-3, 40e-3, -2e-3, 1e-3, 7e-3, -3e-3, 0.0, -1e-3, 2e-3, 5e-3]
    dips = [
        ("b", 1 * PERIOD + 104e-9, 0.05),
        ("a", 5 * PERIOD + 103e-9, low_a),
        ("b", 7 * PERIOD + 106e-9, low_b),
        ("a", 8 * PERIOD + 150e-9, 0.10),
    ]
    code, figures = run_function(tmp_path, monkeypatch, capsys, sampler_record(errors, cm_hold, cm_track, dips))
    assert code == 0
    assert float(figures["error_mv"]) == pytest.approx(4.0, abs=1e-3)
    assert float(figures["vocm_err_mv"]) == pytest.approx(6.0, abs=1e-3)
    assert float(figures["cm_track_mv"]) == pytest.approx(7.0, abs=1e-3)
    assert float(figures["ota_in_min_mv"]) == pytest.approx(220.0, abs=1e-3)
    assert float(figures["hold_lead_ns"]) == pytest.approx(10.0, abs=1e-3)
    for name in ("offset_mv", "gain_error_pct", "rest_mv"):
        assert np.isfinite(float(figures[name]))


def test_hold_lead_fails_when_phi2_falls_first(tmp_path, monkeypatch, capsys):
    record = sampler_record([1e-3] * 9, [0.0] * 9)
    record["phi2"], record["hold"] = record["hold"], record["phi2"]
    code, figures = run_function(tmp_path, monkeypatch, capsys, record)
    # the last hold edge then has no phi2 falling edge after it
    assert code == 1
    assert figures == {}


def test_function_with_too_few_samples_fails(tmp_path, monkeypatch, capsys):
    record = sampler_record([1e-3] * 7, [0.0] * 7)
    code, figures = run_function(tmp_path, monkeypatch, capsys, record)
    assert code == 1
    assert figures == {}
