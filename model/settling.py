"""Whether vdrv has settled after the clocks start: the spread of its means over the last 16 UI."""

import numpy as np

from model.measure import MeasurementError

UI = 400e-12

# vdrv has settled when the means of the four 4-UI parts of the last 16 UI lie within BAND_V of
# each other. The 1 % band of the driver bias bench let a run stop on the slow corner's long
# recovery, which still rises by about 0.3 mV a UI at 80 UI and ends 4 mV above that run's mean.
# A tail that falls by a quarter every 4 UI, as the slow one does, and spreads 1 mV over the
# window leaves about 1 mV between the window's mean and the value vdrv tends to.
WINDOW_UIS = 16
PARTS = 4
BAND_V = 1e-3


def mean(t, v, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def part_means(t, v, end):
    """Means of v over the four parts of the WINDOW_UIS that end at end, earliest first."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasurementError("the vdrv waveform has no usable samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the vdrv waveform holds a value that is not finite")
    start = end - WINDOW_UIS * UI
    if t[0] > start or t[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"the vdrv waveform covers {t[0]:.4g} to {t[-1]:.4g} s, "
                               f"not the window {start:.4g} to {end:.4g} s")
    length = WINDOW_UIS * UI / PARTS
    return [mean(t, v, start + part * length, start + (part + 1) * length) for part in range(PARTS)]


def spread(t, v, end):
    """Largest difference between the part means of the window that ends at end."""
    means = part_means(t, v, end)
    return max(means) - min(means)


def control_lines(vector, end, result="vdrv_spread"):
    """ngspice control lines that set result to spread() of vector over the window that ends at
    the time held in the control variable end, on the run so far."""
    length = WINDOW_UIS * UI / PARTS
    lines = [f"let {result}_parts = vector({PARTS})"]
    for part in range(PARTS):
        lines += [f"let {result}_from = {end} - {(PARTS - part) * length:.6e}",
                  f"let {result}_to = {end} - {(PARTS - part - 1) * length:.6e}",
                  f"meas tran {result}_part avg {vector} from=$&{result}_from to=$&{result}_to",
                  f"let {result}_parts[{part}] = {result}_part"]
    lines.append(f"let {result} = vecmax({result}_parts) - vecmin({result}_parts)")
    return lines
