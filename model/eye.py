"""Peak-distortion and statistical eyes of the link, and what each impairment costs."""

from dataclasses import dataclass

import numpy as np

from model.link import PHASES, Link

NOISE_V = 0.002
JITTER_UI = 0.02
BER = 1e-12
FINE = 2                    # statistical eye phases per link sample
JITTER_SPAN = 8             # jitter taken to this many sigma


class EyeError(Exception):
    pass


def peak_distortion(cursors, main):
    """Inner eye height: the main cursor less every other cursor's magnitude."""
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or cursors.size == 0 or not np.all(np.isfinite(cursors)):
        raise EyeError("cursors must be a non-empty list of finite values")
    if not 0 <= main < cursors.size:
        raise EyeError(f"main cursor index {main} is outside the {cursors.size} cursors")
    return float(2 * cursors[main] - np.abs(cursors).sum())


def open_span(is_open, centre, steps):
    """Count of steps around centre, modulo steps, for which is_open holds without a break."""
    if not is_open[centre % steps]:
        return 0
    count = 1
    for direction in (1, -1):
        position = centre + direction
        while count < steps and is_open[position % steps]:
            count += 1
            position += direction
    return count


def contiguous_span(is_open, centre):
    """Count of entries around centre for which is_open holds without a break, no wrapping."""
    if not is_open[centre]:
        return 0
    low = centre
    while low > 0 and is_open[low - 1]:
        low -= 1
    high = centre
    while high < len(is_open) - 1 and is_open[high + 1]:
        high += 1
    return high - low + 1


def longest_run(flags):
    """Start and length of the longest unbroken run of true flags, the first of equal runs."""
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


@dataclass
class PeakDistortion:
    height_v: float
    width_ui: float
    phase_ui: float
    heights_v: np.ndarray


def peak_distortion_eye(link: Link, pre, post) -> PeakDistortion:
    """Worst eye over every pattern at each of the PHASES sampling phases of the UI.

    The main cursor is the one that the widest eye uses, held as the phase moves across the UI.
    """
    samples = link.allocation_pulse(pre, post).reshape(-1, PHASES).T
    main = np.argmax(samples, axis=1)
    heights = 2 * samples[np.arange(PHASES), main] - np.abs(samples).sum(axis=1)
    best = int(np.argmax(heights))
    centre = int(main[best])
    # the same bit, sampled at every phase from half a UI before to half a UI after the best one
    pulse = link.allocation_pulse(pre, post)
    shifts = np.arange(-PHASES // 2, PHASES // 2)
    positions = centre * PHASES + best + shifts
    cursor_rows = np.stack([pulse[position % PHASES::PHASES][:pulse.size // PHASES]
                            for position in positions])
    mains = positions // PHASES
    around = 2 * cursor_rows[np.arange(PHASES), mains] - np.abs(cursor_rows).sum(axis=1)
    width = open_span(around > 0, PHASES // 2, PHASES)
    return PeakDistortion(height_v=float(heights[best]), width_ui=width / PHASES,
                          phase_ui=(centre * PHASES + best) / PHASES, heights_v=around)


def noisy_isi_density(cursors, noise_v, step, points):
    """Density of sum(b_k h_k / 2) plus Gaussian noise, on a grid of the given step around 0.

    Taken from the product of the cursors' characteristic functions, which is real and even.
    The noise term makes that product vanish well before the grid's Nyquist frequency, so the
    density has no ringing.
    """
    omega = 2 * np.pi * np.fft.rfftfreq(points, step)
    cosines = np.cos(np.outer(np.asarray(cursors, dtype=float) / 2, omega))
    characteristic = np.exp(-0.5 * (noise_v * omega) ** 2) * np.prod(cosines, axis=0)
    density = np.fft.irfft(characteristic, points) / step
    return np.fft.fftshift(density), (np.arange(points) - points // 2) * step


@dataclass
class StatisticalEye:
    phases_ui: np.ndarray       # sampling phase relative to the best peak-distortion phase
    error_rate: np.ndarray
    width_ui: float             # span where the error rate is at most the target
    height_v: float             # opening in the middle of that span at the target error rate
    main_v: float
    phase_ui: float             # middle of that span, relative to the peak-distortion phase


def statistical_eye(link: Link, pre, post, noise_v=NOISE_V, jitter_ui=JITTER_UI, ber=BER,
                    offset_v=0.0) -> StatisticalEye:
    """Error rate across the UI with random data, Gaussian noise and Gaussian random jitter.

    Data bits are independent and equally likely. Jitter moves the sampling instant of every
    cursor together. offset_v is a fixed slicer offset, taken against the weaker side.
    """
    if not noise_v > 0 or jitter_ui < 0 or not 0 < ber < 0.5:
        raise EyeError(f"noise {noise_v}, jitter {jitter_ui} or error rate {ber} is out of range")
    pulse = link.allocation_pulse(pre, post)
    steps = PHASES * FINE
    fine = np.interp(np.arange(pulse.size * FINE) / FINE, np.arange(pulse.size), pulse)
    centre = int(round(peak_distortion_eye(link, pre, post).phase_ui * steps))

    # voltage grid wide enough for every pattern and the noise tail
    step = noise_v / 8
    reach = np.abs(fine[centre % steps::steps]).sum() + 2 * JITTER_SPAN * noise_v
    points = 1 << int(np.ceil(np.log2(2 * reach / step)))

    # P(y < threshold) for a 1, with y the main cursor's half plus ISI and noise
    sigma_steps = jitter_ui * steps
    spread = int(np.ceil(JITTER_SPAN * sigma_steps))
    offsets = np.arange(-steps // 2 - spread, steps // 2 + spread + 1)
    cumulative = np.empty((offsets.size, points))
    for index, offset in enumerate(offsets):
        position = centre + offset
        row = fine[position % steps::steps]
        main = position // steps
        others = np.delete(row, main)
        others = others[np.abs(others) > step / 100]
        density, grid = noisy_isi_density(others, noise_v, step, points)
        cumulative[index] = np.interp(np.arange(points) * step - reach, grid + row[main] / 2,
                                      np.cumsum(density) * step, left=0.0, right=1.0)
    thresholds = np.arange(points) * step - reach

    # jitter mixes nearby phases
    if sigma_steps > 0:
        kernel = np.exp(-0.5 * (np.arange(-spread, spread + 1) / sigma_steps) ** 2)
        kernel /= kernel.sum()
    else:
        kernel = np.ones(1)
    mixed = np.stack([kernel @ cumulative[index:index + kernel.size]
                      for index in range(offsets.size - kernel.size + 1)])
    phases = offsets[spread:offsets.size - spread]

    # a 0 is the mirror image of a 1, so a slicer offset helps one and hurts the other
    at_offset = np.array([np.interp(abs(offset_v), thresholds, row) for row in mixed])
    start, width = longest_run(at_offset <= ber)
    if width == 0:
        return StatisticalEye(phases_ui=phases / steps, error_rate=at_offset, width_ui=0.0,
                              height_v=0.0, main_v=float(fine[centre]), phase_ui=0.0)
    middle = start + width // 2

    # height at the middle of the open span: the largest threshold that keeps the rate
    passing = thresholds[mixed[middle] <= ber]
    height = 2 * max(0.0, float(passing.max()) - abs(offset_v)) if passing.size else 0.0
    return StatisticalEye(phases_ui=phases / steps, error_rate=at_offset, width_ui=width / steps,
                          height_v=height, main_v=float(fine[centre]), phase_ui=phases[middle] / steps)
