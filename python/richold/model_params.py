"""The model's parameters from the block runs: the loop's two poles, the switch and gain tables, the slew."""

import math

import numpy as np
from scipy import optimize

from richold import MeasurementError
from richold.waveform import checked_trace, crossings, value_at

# Ron is read this long before the switch opens, where the test current is flat.
RON_LEAD = 1e-9

# Output levels closer to zero than this give no static gain, since vod / vid is 0 / 0 there.
STATIC_GAIN_FLOOR = 0.05


def two_pole_fit(dc_gain, unity_hz, margin_deg):
    """Poles f1 < f2 of T0 / ((1 + s/w1)(1 + s/w2)) with |T| = 1 at unity_hz and the given margin."""
    if not dc_gain > 1:
        raise MeasurementError(f"a loop gain of {dc_gain} at dc has no unity-gain frequency")
    if not 0 < margin_deg < 90:
        raise MeasurementError(f"a phase margin of {margin_deg} deg has no two-pole loop")
    if not unity_hz > 0:
        raise MeasurementError(f"unity-gain frequency {unity_hz} Hz is not positive")

    # The pole angles at the unity-gain frequency add up to 180 deg less the margin, and the
    # dominant pole has the larger one. Their product of cosines peaks where they are equal.
    total = math.radians(180 - margin_deg)

    def magnitude_miss(first):
        return dc_gain * math.cos(first) * math.cos(total - first) - 1

    if magnitude_miss(total / 2) <= 0:
        raise MeasurementError(f"no two-pole loop has a dc gain of {dc_gain:.4g} and {margin_deg:.2f} deg")
    first = optimize.brentq(magnitude_miss, total / 2, math.pi / 2 - 1e-12, xtol=1e-15)
    return unity_hz / math.tan(first), unity_hz / math.tan(total - first)


def loop_fit(frequency, gain, dc_gain, unity_hz, margin_deg):
    """Poles f1 < f2 of a two-pole loop with the given dc gain, fitted to a measured loop gain T.

    The fit matches the error transfer 1/(1 + T), which sets the small-signal settling, in
    magnitude and phase from a decade below the unity-gain frequency to three times above it.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    band = (frequency >= unity_hz / 10) & (frequency <= 3 * unity_hz)
    if np.count_nonzero(band) < 4:
        raise MeasurementError("the loop gain has under four points around its unity-gain frequency")
    if not np.all(np.isfinite(gain[band])) or np.any(gain[band] == 0):
        raise MeasurementError("the loop gain is not finite and non-zero around its unity-gain frequency")

    def misfit(logs):
        first, second = np.exp(logs)
        s = 1j * frequency[band]
        model = dc_gain / ((1 + s / first) * (1 + s / second))
        ratio = np.log((1 + gain[band]) / (1 + model))
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log(two_pole_fit(dc_gain, unity_hz, margin_deg))
    result = optimize.least_squares(misfit, start)
    if not result.success:
        raise MeasurementError(f"two-pole fit of the loop gain failed: {result.message}")
    first, second = sorted(np.exp(result.x))
    return float(first), float(second)


def ron_table(t, clock, vin, vout, current, threshold):
    """Input level and on-resistance at the end of each track, from the switch's test current."""
    if not current > 0:
        raise MeasurementError(f"test current {current} A is not positive")
    t, clock = checked_trace(t, clock)
    ends = crossings(t, clock, threshold, rising=False) - RON_LEAD
    ends = ends[ends > t[0]]
    if ends.size < 2:
        raise MeasurementError(f"the switch opens {ends.size} times in the record, two or more needed")
    levels = value_at(t, vin, ends)
    ohms = (levels - value_at(t, vout, ends)) / current
    if np.any(ohms <= 0):
        raise MeasurementError("the switch shows no positive resistance at some level")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("input levels do not rise from one track to the next")
    return levels, ohms


def gain_table(vod, vid):
    """Static open-loop gain over the output swing, from held outputs and OTA inputs at several levels.

    The OTA's offset is the input at zero output, so the static gain at each level is vod over the
    input less that offset. At the level nearest zero the gain is the slope between its neighbours.
    """
    vod = np.asarray(vod, dtype=float)
    vid = np.asarray(vid, dtype=float)
    if vod.shape != vid.shape or vod.ndim != 1 or vod.size < 3:
        raise MeasurementError("gain table needs three or more levels of vod and vid")
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    if np.any(np.diff(vod) <= 0) or not vod[0] < 0 < vod[-1]:
        raise MeasurementError("held outputs must be distinct and lie on both sides of zero")

    offset = float(np.interp(0.0, vod, vid))
    gains = np.empty_like(vod)
    for index, (output, input_) in enumerate(zip(vod, vid)):
        if abs(output) >= STATIC_GAIN_FLOOR:
            gains[index] = abs(output / (input_ - offset))
        else:
            low, high = max(index - 1, 0), min(index + 1, vod.size - 1)
            gains[index] = abs((vod[high] - vod[low]) / (vid[high] - vid[low]))
    if not np.all(np.isfinite(gains)) or np.any(gains <= 1):
        raise MeasurementError("the gain table has a level with no gain")
    return vod, gains, offset


def steepest_slope(t, v, start, window):
    """Largest |dv/dt| after start, over steps of the given window."""
    t, v = checked_trace(t, v)
    if not window > 0:
        raise MeasurementError(f"slope window {window} s is not positive")
    if not t[0] <= start < t[-1] - window:
        raise MeasurementError(f"start at {start} s leaves no window in the record")
    grid = np.arange(start, t[-1] - window, window / 4)
    rise = np.interp(grid + window, t, v) - np.interp(grid, t, v)
    return float(np.max(np.abs(rise)) / window)
