"""Held samples of the flip-around stage against the sampled input."""

from dataclasses import dataclass

import numpy as np

from richold import MeasurementError
from richold.waveform import crossings, value_at, worst_magnitude


@dataclass
class HeldSamples:
    sample_times: np.ndarray
    hold_times: np.ndarray
    inputs: np.ndarray
    outputs: np.ndarray
    common_modes: np.ndarray
    common_mode_reference: float

    def __len__(self):
        return self.hold_times.size

    @property
    def errors(self):
        return self.outputs - self.inputs

    @property
    def common_mode_errors(self):
        return self.common_modes - self.common_mode_reference

    @property
    def worst_error(self):
        return worst_magnitude(self.errors)

    @property
    def worst_common_mode_error(self):
        return worst_magnitude(self.common_mode_errors)

    def error_split(self):
        """Offset, gain error and the worst rest of a straight-line fit of outputs on inputs."""
        if len(self) < 3 or np.ptp(self.inputs) == 0:
            raise MeasurementError(f"{len(self)} samples over one input value give no gain")
        slope, offset = np.polyfit(self.inputs, self.outputs, 1)
        rest = self.outputs - (slope * self.inputs + offset)
        return offset, slope - 1, worst_magnitude(rest)

    def last(self, count):
        """The last count samples, failing if the record holds fewer."""
        if len(self) < count:
            raise MeasurementError(f"record holds {len(self)} complete samples, {count} needed")
        part = slice(len(self) - count, None)
        return HeldSamples(
            self.sample_times[part], self.hold_times[part], self.inputs[part],
            self.outputs[part], self.common_modes[part], self.common_mode_reference,
        )


def pair_edges(sample_edges, hold_edges):
    """Index of the last sample edge before each hold edge, -1 where none.

    Two hold edges on one sample edge mean a missing clock edge, so that fails.
    """
    sample_edges = np.asarray(sample_edges, dtype=float)
    hold_edges = np.asarray(hold_edges, dtype=float)
    index = np.searchsorted(sample_edges, hold_edges, side="left") - 1
    paired = index[index >= 0]
    if np.any(np.diff(paired) == 0):
        raise MeasurementError("two hold edges follow one sampling edge")
    return index


def held_samples(t, phi1e, hold, vid, vod, voc, threshold, common_mode_reference):
    """Pair every hold falling edge with the phi1e falling edge before it.

    The input vid is read where phi1e falls, and the outputs vod and voc where
    hold falls. A hold edge with no sampling edge before it is dropped.
    """
    sample_edges = crossings(t, phi1e, threshold, rising=False)
    hold_edges = crossings(t, hold, threshold, rising=False)
    index = pair_edges(sample_edges, hold_edges)
    complete = index >= 0
    if not np.any(complete):
        raise MeasurementError("no hold falling edge follows a phi1e falling edge")

    sample_times = sample_edges[index[complete]]
    hold_times = hold_edges[complete]
    return HeldSamples(
        sample_times=sample_times,
        hold_times=hold_times,
        inputs=value_at(t, vid, sample_times),
        outputs=value_at(t, vod, hold_times),
        common_modes=value_at(t, voc, hold_times),
        common_mode_reference=common_mode_reference,
    )


def hold_starts(t, phi2, threshold, samples):
    """The phi2 rising edge inside each sample, between its phi1e and hold edges."""
    rises = crossings(t, phi2, threshold, rising=True)
    index = np.searchsorted(rises, samples.hold_times, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("a held sample has no phi2 rising edge before it")
    starts = rises[index]
    if np.any(starts <= samples.sample_times):
        raise MeasurementError("a held sample has no phi2 rising edge after its phi1e edge")
    return starts


def hold_leads(t, phi2, threshold, samples):
    """Time from each hold falling edge, where the ADC samples, to the next phi2 falling edge."""
    falls = crossings(t, phi2, threshold, rising=False)
    index = np.searchsorted(falls, samples.hold_times, side="left")
    if np.any(index >= falls.size):
        raise MeasurementError("a held sample has no phi2 falling edge after its hold edge")
    return falls[index] - samples.hold_times
