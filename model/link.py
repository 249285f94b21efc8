"""Far-end response of the lane from one segment's near-end edges and the channel."""

import numpy as np
from scipy.signal import fftconvolve

from model import channel, characterisation

SEGMENTS = 12
PHASES = 64                 # samples per UI
RECORD_UI = 256             # far-end edge records, long enough for the channel's tail
SETTLED_UI = 4
CURSORS_BEFORE = 8
CURSORS_AFTER = 100


class LinkError(Exception):
    pass


def check_allocation(pre, post):
    for name, value in (("pre", pre), ("post", post)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise LinkError(f"{name} must be a whole number of segments, not {value!r}")
    if pre < 0 or post < 0 or pre + post > SEGMENTS - 1:
        raise LinkError(f"allocation pre {pre} post {post} leaves no main segment")
    return int(pre), int(post), SEGMENTS - int(pre) - int(post)


def fold(trace):
    """Mean of the last SETTLED_UI of a trace over those UI, one UI of PHASES samples."""
    return trace[-SETTLED_UI * PHASES:].reshape(SETTLED_UI, PHASES).mean(axis=0)


def resample(trace, dt, ui):
    """A trace on a grid of PHASES samples per UI, continued past its end by its settled ripple.

    The segment's level ripples at the UI rate, so the last UI are folded into one and repeated.
    The trace starts at a window edge, so sample n of the record is at phase n mod PHASES.
    """
    step = ui / PHASES
    times = np.arange(trace.size) * dt
    measured = np.interp(np.arange(int(np.floor(times[-1] / step)) + 1) * step, times, trace)
    measured = measured[:measured.size // PHASES * PHASES]
    if measured.size < SETTLED_UI * PHASES:
        raise LinkError("an edge trace is shorter than its settling window")
    record = np.resize(fold(measured), RECORD_UI * PHASES)
    record[:measured.size] = measured
    return record


def symmetric_edges(rise, fall):
    """Rising and falling edges that settle to equal and opposite levels and ripple.

    An edge pair whose settled parts differ would walk the superposed waveform away over a long
    pattern. The settled part of their sum is taken away in proportion to the step's progress,
    a UI average of the step, so the early part of each edge is kept as it was measured.
    """
    step = (rise - fall) / 2
    common = (rise + fall) / 2
    progress = np.convolve(step, np.ones(PHASES) / PHASES)[:step.size] / fold(step).mean()
    common = common - np.resize(fold(common), common.size) * progress
    return step + common, common - step


class Link:
    def __init__(self, data: characterisation.Characterisation, length_scale=1.0):
        self.characterisation = data
        self.length_scale = float(length_scale)
        self.ui = data.ui_s
        self.dt = data.ui_s / PHASES

        rise = resample(data.rise_v, data.dt_s, data.ui_s)
        fall = resample(data.fall_v, data.dt_s, data.ui_s)
        self.near_rise, self.near_fall = symmetric_edges(rise, fall)
        try:
            self.far_rise = self.far_edge(self.near_rise)
            self.far_fall = self.far_edge(self.near_fall)
        except channel.ChannelError as error:
            raise LinkError(str(error)) from error

        # one segment's far-end step, its settled ripple over one UI, and the pulse of a single bit
        self.step = (self.far_rise - self.far_fall) / 2
        self.settled = fold(self.step)
        self.step_settled = float(self.settled.mean())
        self.pulse = self.step - np.concatenate([np.zeros(PHASES), self.step[:-PHASES]])
        if self.step_settled <= 0 or self.pulse.max() <= 0:
            raise LinkError("the far-end pulse of a segment is not positive")

    def far_edge(self, near):
        """Far-end edge of a near-end edge record, which ends in its settled ripple.

        The edge is filtered as a pulse: the same edge taken away again one record later, where
        the ripple of the two cancels. The far end is exact until the flight time after that.
        """
        size = near.size
        ripple = fold(near)
        later = np.concatenate([near, np.resize(ripple, size)])
        pulse = later - np.concatenate([np.zeros(size), near])
        return channel.filter_to_far_end(pulse, self.dt, self.length_scale)[:size]

    @classmethod
    def from_characterisation(cls, path, length_scale=1.0):
        try:
            return cls(characterisation.read(path), length_scale)
        except characterisation.CharacterisationError as error:
            raise LinkError(str(error)) from error

    @property
    def flight_ui(self):
        """UI from a window's opening to the peak of its far-end pulse."""
        return int(np.argmax(self.pulse)) / PHASES

    def allocation_pulse(self, pre, post):
        """Far-end response to a single 1 among 0s, less the all-zero level, PHASES per UI."""
        pre, post, main = check_allocation(pre, post)
        zeros = np.zeros(PHASES)
        earlier = np.concatenate([self.pulse[PHASES:], zeros])
        later = np.concatenate([zeros, self.pulse[:-PHASES]])
        return main * self.pulse - pre * earlier - post * later

    def _best(self, pre, post):
        """Samples of the allocation pulse by phase, the phase of the highest peak-distortion
        eye and the UI of its main cursor."""
        samples = self.allocation_pulse(pre, post).reshape(-1, PHASES).T
        main = np.argmax(samples, axis=1)
        heights = 2 * samples[np.arange(PHASES), main] - np.abs(samples).sum(axis=1)
        phase = int(np.argmax(heights))
        return samples, phase, int(main[phase])

    def cursors(self, pre, post):
        """Far-end cursors in volts at the phase of the highest peak-distortion eye."""
        samples, phase, centre = self._best(pre, post)
        row = samples[phase]
        start = max(0, centre - CURSORS_BEFORE)
        stop = min(row.size, centre + CURSORS_AFTER + 1)
        return row[start:stop].copy(), centre - start

    def best_phase(self, pre, post):
        """Sampling instant of the main cursor in UI after its window opens."""
        _, phase, centre = self._best(pre, post)
        return (centre * PHASES + phase) / PHASES

    def predict(self, bits, pre, post):
        """Far-end differential waveform of these bits, t = 0 where the first bit's window opens.

        Bits before the first and after the last are taken to repeat them.
        """
        pre, post, main = check_allocation(pre, post)
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
            raise LinkError("bits must be a list of at least two values of 0 or 1")
        bits = bits.astype(int)

        # what each group sends in window k
        ahead = np.concatenate([bits[1:], bits[-1:]])
        behind = np.concatenate([bits[:1], bits[:-1]])
        groups = [(main, bits), (pre, 1 - ahead), (post, 1 - behind)]

        # Each edge is its settled step, which is the staircase of what the group sends,
        # plus a transient that dies out inside the edge record.
        length = (bits.size + int(np.ceil(self.flight_ui)) + 8) * PHASES
        settled = np.resize(self.settled, length)
        rise_transient = self.far_rise - np.resize(self.settled, self.far_rise.size)
        fall_transient = self.far_fall + np.resize(self.settled, self.far_fall.size)
        wave = np.zeros(length)
        for count, sent in groups:
            if count == 0:
                continue
            staircase = np.repeat(sent - 0.5, PHASES)
            wave += count * settled * np.pad(staircase, (0, length - staircase.size), mode="edge")
            change = np.diff(sent)
            rises = np.zeros(bits.size * PHASES)
            falls = np.zeros(bits.size * PHASES)
            rises[(np.flatnonzero(change > 0) + 1) * PHASES] = 1
            falls[(np.flatnonzero(change < 0) + 1) * PHASES] = 1
            wave += count * (fftconvolve(rises, rise_transient)[:length]
                             + fftconvolve(falls, fall_transient)[:length])
        return np.arange(length) * self.dt, wave

    def segment_cursors(self, phase_ui, before, after):
        """One segment's pulse at phase_ui + k UI after its window opens, k = -before .. after.

        The pulse is zero before its window opens.
        """
        times = phase_ui + np.arange(-before, after + 1)
        return np.interp(times * PHASES, np.arange(self.pulse.size), self.pulse, left=0.0, right=0.0)
