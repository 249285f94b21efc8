"""Eye, error and energy measurements on simulated lane waveforms."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


# sample times may pass the ends of the data by this fraction of a UI, for rounding
ROUNDING = 1e-6


class MeasurementError(Exception):
    """A waveform or its file cannot give the measurement asked for."""


@dataclass
class EyeResult:
    latency_ui: int
    bits: int
    errors: int
    eye_height: float
    eye_width_ui: float
    best_phase: int
    openings: np.ndarray


def read_wrdata(path, names: list[str]) -> dict[str, np.ndarray]:
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    rows = [(number, line.split())
            for number, line in enumerate(text.splitlines(), start=1)
            if line.strip()]
    if not rows:
        raise MeasurementError(f"{path} is empty")

    # header
    header = rows[0][1]
    if header[0] != "time":
        raise MeasurementError(f"{path}: first column is {header[0]!r}, not 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column for {', '.join(missing)}")

    # data rows
    body = rows[1:]
    if len(body) < 2:
        raise MeasurementError(f"{path}: {len(body)} data rows, at least 2 needed")
    values = np.empty((len(body), len(header)))
    for row, (number, fields) in enumerate(body):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error
        if not np.all(np.isfinite(values[row])):
            raise MeasurementError(f"{path} line {number}: value is not finite")

    # ngspice repeats a time point at a breakpoint, so only a step back is an error
    time = values[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        number = body[backwards[0] + 1][0]
        raise MeasurementError(f"{path} line {number}: time goes backwards")

    data = {"time": time}
    for name in names:
        data[name] = values[:, header.index(name)]
    return data


def measure_eye(t, v, sent, t0, ui, first_bit, n_bits,
                latency_range=(0, 127), phases=64) -> EyeResult:
    """Find the latency of v against the bits sent and measure its eye.

    Bit i leaves at t0 + i*ui and is sampled at t0 + (i + L)*ui + j*ui/phases.
    The latency L has the largest correlation magnitude at its best phase, so
    an inverted waveform keeps its true latency and reads as errors. The
    width walks from the best phase across UI boundaries in both directions.
    """
    t, v = _waveform(t, v)
    _check_timing(t0, ui, phases, n_bits)
    low, high = latency_range
    if high <= low:
        raise MeasurementError(f"latency range {latency_range} is empty")

    ones = _compared_ones(sent, first_bit, n_bits)
    signs = np.where(ones, 1.0, -1.0)
    sample = _sampler(t, v, t0, ui, first_bit, n_bits, phases)

    # latency by correlation
    latencies = np.arange(low, high)
    steps = (latencies[:, None] * phases + np.arange(phases)).ravel()
    samples = sample(steps).reshape(latencies.size, phases, n_bits)
    correlation = np.abs(samples @ signs / n_bits).max(axis=1)
    chosen = int(np.argmax(correlation))
    latency = int(latencies[chosen])
    at_latency = samples[chosen]

    # inner opening per phase
    openings = at_latency[:, ones].min(axis=1) - at_latency[:, ~ones].max(axis=1)
    best_phase = int(np.argmax(openings))
    best = at_latency[best_phase]
    errors = int(np.count_nonzero(np.where(ones, best <= 0, best >= 0)))

    open_steps = _open_steps(sample, ones, latency * phases + best_phase, phases, 0.0)

    return EyeResult(
        latency_ui=latency,
        bits=n_bits,
        errors=errors,
        eye_height=float(openings[best_phase]),
        eye_width_ui=open_steps / phases,
        best_phase=best_phase,
        openings=openings,
    )


def margin_width(t, v, sent, t0, ui, first_bit, n_bits, eye: EyeResult, margin,
                 phases=64) -> float:
    """Eye width in UI where every 1 lies above +margin and every 0 below -margin.

    The span is walked from the eye's best phase at its latency, as measure_eye walks the
    width at the zero line, so a margin of 0 gives the eye's own width.
    """
    t, v = _waveform(t, v)
    _check_timing(t0, ui, phases, n_bits)
    _require_finite(margin=margin)
    if margin < 0:
        raise MeasurementError(f"margin must not be negative, not {margin}")
    if not 0 <= eye.best_phase < phases:
        raise MeasurementError(f"best phase {eye.best_phase} is not one of {phases} phases")
    ones = _compared_ones(sent, first_bit, n_bits)
    sample = _sampler(t, v, t0, ui, first_bit, n_bits, phases)
    centre = eye.latency_ui * phases + eye.best_phase
    return _open_steps(sample, ones, centre, phases, margin) / phases


@dataclass
class RunDips:
    runs: int
    largest: float
    smallest: float
    floor: float
    dips: np.ndarray


def run_dips(t, v, sent, t0, ui, first_bit, n_bits, eye: EyeResult, phases=64,
             shortest=3) -> RunDips:
    """How far the level falls within a UI on runs of at least shortest equal bits.

    Bit k is centred at t0 + (k + latency) ui + best_phase ui / phases. Inside a run, each UI
    from one bit's centre to the next one's is searched, and its dip is how far the level
    falls toward zero below the lower of the two centre levels. A run's dip is its deepest
    UI, so the first centre lies half a UI after the transition into the run and the last
    half a UI before the one out of it. The floor is the least level toward zero reached
    inside any run.
    """
    t, v = _waveform(t, v)
    _check_timing(t0, ui, phases, n_bits)
    if shortest < 2:
        raise MeasurementError(f"a run needs at least 2 bits, not {shortest}")
    if not 0 <= eye.best_phase < phases:
        raise MeasurementError(f"best phase {eye.best_phase} is not one of {phases} phases")
    ones = _compared_ones(sent, first_bit, n_bits)

    # runs of the compared bits, as index ranges
    edges = np.flatnonzero(np.diff(ones.astype(np.int8))) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [n_bits]))
    runs = [(a, b) for a, b in zip(starts, stops) if b - a >= shortest]
    if not runs:
        raise MeasurementError(f"the compared bits hold no run of {shortest} equal bits")

    offset = t0 + eye.latency_ui * ui + eye.best_phase * ui / phases
    slack = ROUNDING * ui
    dips, floors = [], []
    for a, b in runs:
        sign = 1.0 if ones[a] else -1.0
        centres = offset + (first_bit + np.arange(a, b)) * ui
        if centres[0] < t[0] - slack or centres[-1] > t[-1] + slack:
            raise MeasurementError(
                f"a run from {centres[0]:.4g} to {centres[-1]:.4g} s falls outside the "
                f"waveform, {t[0]:.4g} to {t[-1]:.4g} s")
        levels = sign * np.interp(centres, t, v)
        deepest, floor = 0.0, np.inf
        for left, right, level_left, level_right in zip(centres, centres[1:], levels, levels[1:]):
            inside = (t > left) & (t < right)
            lowest = min(level_left, level_right, *(sign * v[inside]))
            deepest = max(deepest, min(level_left, level_right) - lowest)
            floor = min(floor, lowest)
        dips.append(deepest)
        floors.append(floor)

    dips = np.array(dips)
    return RunDips(runs=len(runs), largest=float(dips.max()), smallest=float(dips.min()),
                   floor=float(min(floors)), dips=dips)


@dataclass
class SupplyRipple:
    peak_to_peak: float
    line_peak_to_peak: float


def supply_ripple(t, current, t_start, n_ui, ui, cutoff_harmonic=None,
                  points_per_ui=200) -> SupplyRipple:
    """Ripple of a supply current over n_ui whole UIs from t_start.

    The current is sampled evenly, points_per_ui to a UI, and transformed over exactly those
    UIs, so the UI rate falls on bin n_ui. The line is the peak to peak of that bin's cosine.
    The ripple is the peak to peak of the samples, after every bin above cutoff_harmonic times
    the UI rate is removed where a cutoff is given.
    """
    t, current = _waveform(t, current)
    _require_finite(t_start=t_start, ui=ui)
    if ui <= 0:
        raise MeasurementError(f"UI must be positive, not {ui}")
    if int(n_ui) != n_ui or n_ui < 2:
        raise MeasurementError(f"the ripple needs a whole number of at least 2 UI, not {n_ui}")
    if points_per_ui < 8:
        raise MeasurementError(f"{points_per_ui} points a UI cannot hold the UI rate's harmonics")
    if cutoff_harmonic is not None and not cutoff_harmonic >= 1:
        raise MeasurementError(f"a cutoff at {cutoff_harmonic} times the UI rate removes the line itself")
    n_ui = int(n_ui)
    _check_window(t, t_start, n_ui, ui)

    # even samples over the whole UIs, the last one left out
    count = n_ui * points_per_ui
    times = t_start + np.arange(count) * (ui / points_per_ui)
    samples = np.interp(times, t, current)

    spectrum = np.fft.rfft(samples)
    line = 4 * abs(spectrum[n_ui]) / count
    if cutoff_harmonic is not None:
        spectrum[np.arange(spectrum.size) > cutoff_harmonic * n_ui] = 0
        samples = np.fft.irfft(spectrum, count)
    return SupplyRipple(peak_to_peak=float(samples.max() - samples.min()), line_peak_to_peak=float(line))


def energy_per_bit(t, current, vdd, t_start, n_bits, ui) -> float:
    """Supply energy per bit in J over n_bits from t_start.

    The current is the one drawn from the supply, positive. Take the negative
    of an ngspice source current, which counts the other way.
    """
    t, current = _waveform(t, current)
    _require_finite(vdd=vdd, t_start=t_start, ui=ui)
    if n_bits < 1:
        raise MeasurementError(f"bit count must be at least 1, not {n_bits}")
    if ui <= 0:
        raise MeasurementError(f"UI must be positive, not {ui}")
    t_stop = _check_window(t, t_start, n_bits, ui)
    t_start = max(t_start, t[0])
    t_stop = min(t_stop, t[-1])

    charge = _integral_to(t, current, t_stop) - _integral_to(t, current, t_start)
    return vdd * charge / n_bits


def _check_window(t, t_start, n_ui, ui):
    """End of a window of n_ui UIs from t_start, which must lie on the waveform."""
    t_stop = t_start + n_ui * ui
    slack = ROUNDING * ui
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasurementError(
            f"window {t_start:.4g} to {t_stop:.4g} s falls outside the waveform, "
            f"{t[0]:.4g} to {t[-1]:.4g} s")
    return t_stop


def _check_timing(t0, ui, phases, n_bits):
    _require_finite(t0=t0, ui=ui)
    if ui <= 0:
        raise MeasurementError(f"UI must be positive, not {ui}")
    if phases < 1:
        raise MeasurementError(f"phase count must be at least 1, not {phases}")
    if n_bits < 1:
        raise MeasurementError(f"bit count must be at least 1, not {n_bits}")


def _compared_ones(sent, first_bit, n_bits):
    """The compared bits as a mask of ones, checked."""
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size == 0:
        raise MeasurementError("sent bits must be a non-empty list")
    if first_bit < 0 or first_bit + n_bits > sent.size:
        raise MeasurementError(
            f"bits {first_bit} to {first_bit + n_bits - 1} are not all in the "
            f"{sent.size} bits sent")
    if not np.all((sent == 0) | (sent == 1)):
        raise MeasurementError("sent bits must be 0 or 1")
    ones = sent[first_bit:first_bit + n_bits] == 1
    if ones.all() or not ones.any():
        raise MeasurementError("compared bits need both ones and zeros")
    return ones


def _sampler(t, v, t0, ui, first_bit, n_bits, phases):
    """Samples of the compared bits at steps of latency * phases + phase, one row a step."""
    slack = ROUNDING * ui
    bit_index = np.arange(first_bit, first_bit + n_bits)

    def sample(steps):
        latency, phase = np.divmod(np.asarray(steps), phases)
        times = (t0 + (bit_index[None, :] + latency[:, None]) * ui
                 + (phase * ui / phases)[:, None])
        if times.min() < t[0] - slack or times.max() > t[-1] + slack:
            raise MeasurementError(
                f"sample times {times.min():.4g} to {times.max():.4g} s fall "
                f"outside the waveform, {t[0]:.4g} to {t[-1]:.4g} s")
        return np.interp(times, t, v)

    return sample


def _open_steps(sample, ones, centre, phases, margin):
    """Phase steps around centre, modulo the UI, where every 1 lies above +margin and every 0
    below -margin."""
    def is_open(step):
        row = sample([step])[0]
        return bool(np.all(row[ones] > margin) and np.all(row[~ones] < -margin))

    if not is_open(centre):
        return 0
    steps = 1
    step = centre + 1
    while steps < phases and is_open(step):
        steps += 1
        step += 1
    step = centre - 1
    while steps < phases and is_open(step):
        steps += 1
        step -= 1
    return steps


def _waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1:
        raise MeasurementError("waveforms must be one-dimensional")
    if t.size == 0 or y.size == 0:
        raise MeasurementError("waveform is empty")
    if t.size != y.size:
        raise MeasurementError(f"{t.size} time points but {y.size} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time goes backwards")
    return t, y


def _require_finite(**values):
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")


def _integral_to(t, y, x):
    """Integral of the piecewise-linear y from t[0] to x.

    The segment is found from the right so that its length is never zero,
    even at a repeated time point (a step at a breakpoint) or at t[0].
    """
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    index = int(np.searchsorted(t, x, side="right")) - 1
    if index >= t.size - 1:
        return float(area[-1])
    fraction = (x - t[index]) / (t[index + 1] - t[index])
    y_x = y[index] + fraction * (y[index + 1] - y[index])
    return float(area[index] + (x - t[index]) * (y[index] + y_x) / 2)
