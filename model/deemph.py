"""De-emphasis of the near-end waveform, from a pattern of equal runs."""

from dataclasses import dataclass

import numpy as np

from model.measure import MeasurementError


@dataclass
class DeemphasisResult:
    db: float
    transition_v: float     # mean level half a UI after each crossing, sign removed
    steady_v: float         # mean level half a UI before the next crossing
    runs: int
    crossings: np.ndarray


def crossings(t, v, t_from):
    """Interpolated zero crossings of v after t_from, with their direction (+1 rising)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and waveform must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time goes backwards")

    keep = t >= t_from
    t, v = t[keep], v[keep]
    sign = np.sign(v)
    index = np.flatnonzero((sign[:-1] < 0) & (sign[1:] >= 0) | (sign[:-1] > 0) & (sign[1:] <= 0))
    # a sample exactly at zero would count twice
    index = index[np.concatenate([[True], np.diff(index) > 1])] if index.size else index
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, np.where(v[index + 1] > v[index], 1, -1)


def deemphasis(t, v, t_from, ui, run_bits, runs):
    """20 log10 of the transition level over the steady level of a pattern of equal runs.

    The pattern alternates runs of run_bits equal bits. For each of the first runs
    crossings after t_from, the transition level is read half a UI after the crossing
    (the first bit of the run) and the steady level half a UI before the run ends (its
    last bit), both with the run's sign taken out. An even number of runs holds as many
    rising as falling runs, so a common offset cancels.
    """
    if not ui > 0:
        raise MeasurementError(f"UI must be positive, not {ui}")
    if run_bits < 3:
        raise MeasurementError(f"runs of {run_bits} bits have no steady bit to read")
    if runs < 2 or runs % 2:
        raise MeasurementError(f"{runs} runs: an even number is needed, so that an offset cancels")

    times, directions = crossings(t, v, t_from)
    if times.size < runs + 1:
        raise MeasurementError(f"{times.size} zero crossings after {t_from:.4e} s, "
                               f"{runs + 1} needed for {runs} runs")
    times, directions = times[:runs + 1], directions[:runs + 1]
    spacing = np.diff(times) / ui
    if np.any(np.abs(spacing - run_bits) > 0.25):
        raise MeasurementError(f"crossings are {np.round(spacing, 2).tolist()} UI apart, "
                               f"not {run_bits}")
    if np.any(directions[1:] == directions[:-1]):
        raise MeasurementError("crossings do not alternate in direction")

    start = times[:runs]
    signs = directions[:runs]
    transition = np.interp(start + 0.5 * ui, t, v) * signs
    steady = np.interp(start + (run_bits - 0.5) * ui, t, v) * signs
    if np.any(steady <= 0):
        raise MeasurementError("a steady bit has the sign of the bit before its run")
    if np.any(transition <= 0):
        raise MeasurementError("a transition bit has the wrong sign")
    transition_v = float(np.mean(transition))
    steady_v = float(np.mean(steady))
    return DeemphasisResult(20 * np.log10(transition_v / steady_v), transition_v, steady_v,
                            runs, times)
