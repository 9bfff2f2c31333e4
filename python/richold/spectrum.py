"""SFDR and SNDR of a coherent record, with no window."""

import numpy as np
from scipy import fft

from richold import MeasurementError


def bin_powers(record):
    """One-sided mean-square power of every bin, DC first.

    Every bin but DC and the Nyquist bin of an even record is doubled, so a
    sine of amplitude A gives A^2 / 2 in its bin and a Nyquist tone of
    amplitude A gives A^2.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 4:
        raise MeasurementError("record must be 1-D with four samples or more")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds a value that is not finite")

    count = record.size
    power = np.abs(fft.rfft(record) / count) ** 2
    power[1:(count + 1) // 2] *= 2
    return power


def _carrier_and_rest(record, signal_bin):
    power = bin_powers(record)
    count = np.asarray(record).size
    if not 1 <= signal_bin < count / 2:
        raise MeasurementError(f"signal bin {signal_bin} must lie between DC and Nyquist")

    carrier = power[signal_bin]
    rest = np.delete(power[1:], signal_bin - 1)
    if carrier <= 0 or carrier < np.max(rest):
        raise MeasurementError(f"bin {signal_bin} is not the largest bin of the record")
    return carrier, rest


def sfdr_dbc(record, signal_bin):
    """Carrier power over the largest other bin, DC excluded."""
    carrier, rest = _carrier_and_rest(record, signal_bin)
    spur = np.max(rest)
    if spur <= 0:
        raise MeasurementError("record has no power outside the carrier")
    return float(10 * np.log10(carrier / spur))


def sndr_db(record, signal_bin):
    """Carrier power over the sum of every other bin, DC excluded."""
    carrier, rest = _carrier_and_rest(record, signal_bin)
    noise = np.sum(rest)
    if noise <= 0:
        raise MeasurementError("record has no power outside the carrier")
    return float(10 * np.log10(carrier / noise))


def harmonic_bins(signal_bin, count, highest=9):
    """Bins of harmonics 2 to highest of a coherent tone, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, highest + 1):
        folded = (order * signal_bin) % count
        folded = min(folded, count - folded)
        if folded not in (0, signal_bin) and folded not in bins:
            bins.append(folded)
    return bins


def sndr_parts(record, signal_bin, highest=9):
    """SNDR with its two parts, carrier over noise and carrier over harmonics 2 to highest, in dB."""
    carrier, _ = _carrier_and_rest(record, signal_bin)
    power = bin_powers(record)
    harmonics = harmonic_bins(signal_bin, np.asarray(record).size, highest)
    distortion = float(np.sum(power[harmonics]))
    noise = float(np.sum(power[1:])) - carrier - distortion
    if noise <= 0 or distortion <= 0:
        raise MeasurementError("record has no noise or no harmonic power beside the carrier")
    return (
        float(10 * np.log10(carrier / (noise + distortion))),
        float(10 * np.log10(carrier / noise)),
        float(10 * np.log10(carrier / distortion)),
    )
