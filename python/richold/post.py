"""Figures that a bench prints after its deck, from the files of one run."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from richold import MeasurementError
from richold.loopgain import db, margin, read_ac, return_ratio
from richold.netlist import transistors
from richold.noise import (
    CORE_BLOCKS,
    core_block,
    device_noise,
    floating_charge_noise,
    is_leakage,
    kelvin,
    ktc_noise,
    leakage_current,
    noise_blocks,
    read_noise_spectra,
    read_noise_summary,
    total_noise,
)
from richold.samples import held_samples, hold_leads, hold_starts
from richold.settling import settling_time
from richold.spectrum import sfdr_dbc, sndr_db
from richold.waveform import crossings, minimum_between, read_wrdata, value_at, worst_magnitude

RECORD_LENGTH = 64
FUNCTION_SAMPLES = 8
COMMON_MODE_REFERENCE = 0.6
OTA_INPUT_WINDOW = 10e-9

CORE_CELL = "ota"
CORE_PATH = "xdut.xota"
BIAS_PATH = "xdut.xbias"
BLOCK_ORDER = [block for block, gates in CORE_BLOCKS] + ["core_other", "core_passive", "switches", "bias", "passive", "bench", "other"]

# The frozen hold must sit on the transient's hold state, or its loop and
# noise figures belong to another operating point.
FROZEN_MISS_MV = 1.0

# The end of track is read this far ahead of the phi2 crossing, so the flip
# switches have not started to conduct yet but the gap after phi1 has begun.
TRACK_END_LEAD = 0.5e-9


def environment_number(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasurementError(f"${name} is not set")
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"${name} = {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"${name} = {text!r} is not finite")
    return value


def run_directory():
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasurementError("$SIGNOFF_DIR is not set")
    directory = Path(text)
    if not directory.is_dir():
        raise MeasurementError(f"$SIGNOFF_DIR {directory} is not a folder")
    return directory


def digital_threshold():
    vdd = environment_number("SIGNOFF_VDD")
    if vdd <= 0:
        raise MeasurementError(f"$SIGNOFF_VDD = {vdd} is not a supply")
    return vdd / 2


def log_number(text, name):
    """The number printed as "name = X" in a log, which must agree wherever it appears."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise MeasurementError(f"run.log has no line {name} = X")
    try:
        values = {float(item) for item in found}
    except ValueError as error:
        raise MeasurementError(f"run.log gives {name} as {found[-1]!r}, not a number") from error
    if len(values) > 1:
        raise MeasurementError(f"run.log gives {name} more than one value")
    value = values.pop()
    if not math.isfinite(value):
        raise MeasurementError(f"run.log gives {name} as {value}")
    return value


def signal_bin(directory):
    """The input bin that the deck printed, checked against a swept $SIGNOFF_FBIN."""
    value = log_number(read_log(directory), "fbin")
    if value != round(value) or round(value) % 2 != 1 or not 1 <= value < RECORD_LENGTH / 2:
        raise MeasurementError(f"fbin = {value:g} is no odd bin under {RECORD_LENGTH // 2}")
    if os.environ.get("SIGNOFF_FBIN") is not None and environment_number("SIGNOFF_FBIN") != value:
        raise MeasurementError(f"run.log gives fbin = {value:g} but $SIGNOFF_FBIN is {os.environ['SIGNOFF_FBIN']}")
    return int(round(value))


def sfdr_figures(directory):
    fbin = signal_bin(directory)
    t, hold, vod = read_wrdata(directory / "sfdr.dat", ["hold", "vod"])
    edges = crossings(t, hold, digital_threshold(), rising=False)
    if edges.size < RECORD_LENGTH:
        raise MeasurementError(f"sfdr.dat holds {edges.size} hold falling edges, {RECORD_LENGTH} needed")

    record = value_at(t, vod, edges[-RECORD_LENGTH:])
    return [
        ("sfdr_dbc", sfdr_dbc(record, fbin)),
        ("sndr_db", sndr_db(record, fbin)),
    ]


def function_figures(directory):
    names = ["phi1e", "phi2", "hold", "vid", "vod", "voc", "vina", "vinb", "vx"]
    t, phi1e, phi2, hold, vid, vod, voc, vina, vinb, vx = read_wrdata(directory / "function.dat", names)
    threshold = digital_threshold()

    samples = held_samples(t, phi1e, hold, vid, vod, voc, threshold, COMMON_MODE_REFERENCE)
    samples = samples.last(FUNCTION_SAMPLES)
    starts = hold_starts(t, phi2, threshold, samples)

    # output and stage-1 state at the end of track
    track_end = starts - TRACK_END_LEAD
    cm_track = worst_magnitude(value_at(t, voc, track_end) - COMMON_MODE_REFERENCE)
    track_vod = worst_magnitude(value_at(t, vod, track_end))
    track_vx = worst_magnitude(value_at(t, vx, track_end))

    # OTA inputs at the start of hold
    ota_input = np.minimum(vina, vinb)
    ota_in_min = min(minimum_between(t, ota_input, start, start + OTA_INPUT_WINDOW) for start in starts)

    # the flip switches must still be closed when the ADC samples
    hold_lead = float(np.min(hold_leads(t, phi2, threshold, samples)))

    offset, gain_error, rest = samples.error_split()

    return [
        ("error_mv", 1e3 * samples.worst_error),
        ("offset_mv", 1e3 * offset),
        ("gain_error_pct", 1e2 * gain_error),
        ("rest_mv", 1e3 * rest),
        ("vocm_err_mv", 1e3 * samples.worst_common_mode_error),
        ("cm_track_mv", 1e3 * cm_track),
        ("track_vod_mv", 1e3 * track_vod),
        ("track_vx_mv", 1e3 * track_vx),
        ("ota_in_min_mv", 1e3 * ota_in_min),
        ("hold_lead_ns", 1e9 * hold_lead),
    ]


def settle_figures(directory):
    t, phi2, vod = read_wrdata(directory / "settle.dat", ["phi2", "vod"])
    rises = crossings(t, phi2, digital_threshold(), rising=True)
    if rises.size == 0:
        raise MeasurementError("settle.dat has no phi2 rising edge")

    start = rises[-1]
    settle = settling_time(t, vod, start=start, final=vod[-1])

    # The last point stands in for the final value only if the record runs on
    # well past the settling instant. After twice the settling time an
    # exponential is within band^2 / step of its final value.
    if t[-1] - start < 2 * settle:
        raise MeasurementError(
            f"settle.dat ends {1e9 * (t[-1] - start):.1f} ns after the start, "
            f"under twice the {1e9 * settle:.1f} ns settling time, so its last point is no final value"
        )
    return [("settle_ns", 1e9 * settle)]


def block_order(block):
    return BLOCK_ORDER.index(block)


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error


def read_log(directory):
    return read_text(directory / "run.log")


def check_frozen_state(text):
    for name in ("frozen_vod_mv", "frozen_voc_mv"):
        value = log_number(text, name)
        if abs(value) > FROZEN_MISS_MV:
            raise MeasurementError(f"{name} = {value:.3f}: the frozen hold misses the transient by over {FROZEN_MISS_MV} mV")


def frozen_noise(directory):
    """The run log and the noise sources of a frozen-hold .noise run, checked against each other."""
    text = read_log(directory)
    check_frozen_state(text)
    onoise_uv = log_number(text, "onoise_uv")
    total, sources = read_noise_summary(directory / "noise_split.txt")
    if not np.isclose(1e6 * total, onoise_uv, rtol=1e-6):
        raise MeasurementError(f"noise_split.txt gives {1e6 * total:.6g} uV, run.log {onoise_uv:.6g} uV")
    return text, sources


def noise_figures(directory):
    text, sources = frozen_noise(directory)

    ch_ff = log_number(text, "ch_ff")
    cp_ff = log_number(text, "cp_ff")
    float_time = 1e-9 * log_number(text, "float_ns")
    temperature = kelvin(environment_number("SIGNOFF_TEMP"))
    if ch_ff <= 0:
        raise MeasurementError(f"run.log gives CH as {ch_ff} fF")

    frequency, spectra = read_noise_spectra(directory / "noise_leakage.dat")

    # leakage on the floating OTA inputs, as charge over the floating time
    leakage = [name for name in sources if is_leakage(name)]
    if not leakage:
        raise MeasurementError("noise_split.txt has no gate or junction leakage source")
    missing = [name for name in leakage if name not in spectra]
    if missing:
        raise MeasurementError(f"noise_leakage.dat lacks {missing[0]}")
    density = np.sqrt(sum(spectra[name] ** 2 for name in leakage))
    leak_band = math.sqrt(sum(sources[name] ** 2 for name in leakage))
    leak = floating_charge_noise(frequency, density, float_time)
    leak_current = leakage_current(frequency[0], density[0], 1e-15 * ch_ff)

    # split by block, leakage apart
    cells = read_text(directory / "cells.spice")
    core_devices = {device.path: core_block(device) for device in transistors(cells, CORE_CELL)}
    others = {name: value for name, value in sources.items() if name not in leakage}
    blocks = noise_blocks(others, core_devices, CORE_PATH, BIAS_PATH)

    circuit = math.sqrt(sum(value**2 for value in others.values()) + leak**2)
    ktc_uv = 1e6 * ktc_noise(temperature, 1e-15 * cp_ff, 1e-15 * ch_ff)
    figures = [(f"noise_{block}_uv", 1e6 * blocks[block]) for block in sorted(blocks, key=block_order)]
    figures += [
        ("noise_leak_band_uv", 1e6 * leak_band),
        ("noise_leak_uv", 1e6 * leak),
        # shot current a side, into each OTA input
        ("leak_pa", 1e12 * leak_current / 2),
        ("noise_ota_uv", 1e6 * circuit),
        ("ktc_uv", ktc_uv),
        ("noise_uv", total_noise(1e6 * circuit, ktc_uv)),
    ]
    return figures


def loop_gains(directory):
    """Frequency, the return ratio of each loop in the frozen hold, and the OTA's open-loop gain."""
    check_frozen_state(read_log(directory))

    names = ["v(xdut.ota_inp)", "v(xdut.ota_inn)", "v(outp)", "v(outn)", "v(xdut.xota.x1)", "v(xdut.xota.x2)",
             "v(xdut.xota.ctrl1)", "v(xdut.xota.ctrl2)", "v(xdut.xbias.d1)", "v(xdut.xbias.d2)", "v(xdut.vb1)", "v(xdut.vb2)"]
    frequency, closed = read_ac(directory / "loops_closed_dm.dat", names)

    def matching(file, wanted):
        other, values = read_ac(directory / file, wanted)
        if other.shape != frequency.shape or np.any(other != frequency):
            raise MeasurementError(f"{file} has other frequencies than loops_closed_dm.dat")
        return values

    # each loop's closed run has its own excitation
    inp, inn, outp, outn = closed[0:4]
    x1, x2, ctrl1 = matching("loops_closed_cm1.dat", names)[4:7]
    closed = matching("loops_closed_cm2.dat", names)
    cm_outp, cm_outn, ctrl2 = closed[2], closed[3], closed[7]
    closed = matching("loops_closed_servo1.dat", names)
    d1, vb1 = closed[8], closed[10]
    closed = matching("loops_closed_servo2.dat", names)
    d2, vb2 = closed[9], closed[11]

    dm_inp, dm_inn, dm_outp, dm_outn = matching("loops_dm.dat", names[0:4])
    cm1_x1, cm1_x2, cm1_ctrl = matching("loops_cm1.dat", names[4:6] + names[6:7])
    cm2_outp, cm2_outn, cm2_ctrl = matching("loops_cm2.dat", names[2:4] + names[7:8])
    servo1_d, servo1_b = matching("loops_servo1.dat", [names[8], names[10]])
    servo2_d, servo2_b = matching("loops_servo2.dat", [names[9], names[11]])

    loops = {
        "dm": return_ratio(outp - outn, inp - inn, dm_inp - dm_inn, dm_outp - dm_outn),
        "cm1": return_ratio(ctrl1, (x1 + x2) / 2, (cm1_x1 + cm1_x2) / 2, cm1_ctrl),
        "cm2": return_ratio(ctrl2, (cm_outp + cm_outn) / 2, (cm2_outp + cm2_outn) / 2, cm2_ctrl),
        "servo1": return_ratio(vb1, d1, servo1_d, servo1_b),
        "servo2": return_ratio(vb2, d2, servo2_d, servo2_b),
    }
    return frequency, loops, (outp - outn) / (inp - inn)


def loops_figures(directory):
    return loop_figures(*loop_gains(directory))


def loop_figures(frequency, loops, open_loop):
    """Margin, unity-gain frequency and dc gain of each loop, from loop_gains."""
    figures = []
    for name, gain in loops.items():
        unity, phase_margin = margin(frequency, gain)
        figures += [(f"{name}_pm_deg", phase_margin), (f"{name}_ugf_mhz", 1e-6 * unity), (f"{name}_gain_db", db(gain[0]))]
    figures.append(("servo_pm_deg", min(value for name, value in figures if name in ("servo1_pm_deg", "servo2_pm_deg"))))
    figures.append(("ol_gain_db", db(open_loop[0])))
    return figures


STARTUP_ERROR = 6e-3
STARTUP_COMMON_MODE = 20e-3
STARTUP_TAIL = 3


def first_good_sample(errors, common_mode_errors):
    """Number of samples up to the first one from which every later sample is good."""
    good = (np.abs(errors) <= STARTUP_ERROR) & (np.abs(common_mode_errors) <= STARTUP_COMMON_MODE)
    if good.size < STARTUP_TAIL or not np.all(good[-STARTUP_TAIL:]):
        raise MeasurementError(f"the last {STARTUP_TAIL} of {good.size} samples are not all good, so start-up never ended in the record")
    bad = np.flatnonzero(~good)
    return 1 if bad.size == 0 else int(bad[-1]) + 2


def startup_figures(directory):
    names = ["phi1e", "phi2", "hold", "vid", "vod", "voc"]
    t, phi1e, phi2, hold, vid, vod, voc = read_wrdata(directory / "startup.dat", names)
    samples = held_samples(t, phi1e, hold, vid, vod, voc, digital_threshold(), COMMON_MODE_REFERENCE)
    return [("periods", first_good_sample(samples.errors, samples.common_mode_errors)), ("samples", len(samples.errors))]


def diag_devices_figures(directory):
    """Noise of each device of the frozen hold, largest first, for the diagnostic bench."""
    _, sources = frozen_noise(directory)
    devices = device_noise(sources)
    figures = []
    for device in sorted(devices, key=lambda name: (-devices[name], name)):
        label = device[len(CORE_PATH) + 1:] if device.startswith(CORE_PATH + ".") else device
        figures.append((f"noise_{label.replace('.', '_')}_uv", 1e6 * devices[device]))
    return figures


KINDS = {
    "startup": startup_figures,
    "loops": loops_figures,
    "sfdr": sfdr_figures,
    "function": function_figures,
    "settle": settle_figures,
    "noise": noise_figures,
    "diag_devices": diag_devices_figures,
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m richold.post",
        description="Print the figures of one bench run from the files in $SIGNOFF_DIR.",
    )
    parser.add_argument("kind", choices=sorted(KINDS))
    arguments = parser.parse_args(argv)

    # Every figure is computed before any is printed, so a failure prints none.
    try:
        figures = KINDS[arguments.kind](run_directory())
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"richold.post {arguments.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
