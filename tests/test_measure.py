from pathlib import Path

import numpy as np
import pytest

from model.measure import (EyeResult, MeasurementError, energy_per_bit, margin_width, measure_eye,
                           read_wrdata, run_dips, supply_ripple)
from model.prbs import prbs7

CASES = Path(__file__).parent / "cases"

UI = 400e-12
T0 = 1e-9
PHASES = 64
FIRST_BIT = 16
N_BITS = 127
AMPLITUDE = 0.2
TAU = 0.9 * UI


class SinglePoleLane:
    """PRBS7 NRZ of +-AMPLITUDE through one pole, written in closed form.

    The edges are placed so that the middle of the open interval, found from
    the exact zero crossings, falls on phase centre_phase of the latency.
    """

    def __init__(self, latency, centre_phase, n_sent=400):
        self.bits = prbs7(n_sent)
        self.levels = np.where(self.bits == 1, AMPLITUDE, -AMPLITUDE)

        # value at each bit's own edge
        decay = np.exp(-UI / TAU)
        self.start = np.empty(n_sent)
        value = -AMPLITUDE
        for index, level in enumerate(self.levels):
            self.start[index] = value
            value = level + (value - level) * decay

        # zero crossing after each edge that changes the sign
        crossing = np.full(n_sent, np.nan)
        flips = np.sign(self.start) != np.sign(self.levels)
        crossing[flips] = TAU * np.log(1 - self.start[flips] / self.levels[flips])
        assert np.nanmax(crossing) < UI

        # a compared bit reads right from the crossing at its edge to the one at the next
        last = FIRST_BIT + N_BITS
        opens = np.nanmax(crossing[FIRST_BIT:last])
        closes = UI + np.nanmin(crossing[FIRST_BIT + 1:last + 1])
        self.width_ui = (closes - opens) / UI
        self.first_edge = T0 + latency * UI + centre_phase * UI / PHASES - (opens + closes) / 2

    def __call__(self, times):
        index = np.floor((times - self.first_edge) / UI).astype(int)
        bit = np.clip(index, 0, self.bits.size - 1)
        since = times - (self.first_edge + bit * UI)
        value = self.levels[bit] + (self.start[bit] - self.levels[bit]) * np.exp(-since / TAU)
        return np.where(index < 0, -AMPLITUDE, value)

    def waveform(self):
        # edges are time points too, as breakpoints are in ngspice
        grid = np.arange(0.0, T0 + 420 * UI, UI / 40)
        edges = self.first_edge + np.arange(self.bits.size) * UI
        t = np.union1d(grid, edges[edges > 0])
        return t, self(t)


def staircase(first_values, last_values, start):
    """Slot k runs linearly from first_values[k] to last_values[k], with a step between slots."""
    edges = start + np.arange(len(first_values) + 1) * UI
    t = np.column_stack((edges[:-1], edges[1:])).ravel()
    v = np.column_stack((first_values, last_values)).ravel()
    return t, v


def flat_eye(sent, latency, levels=None):
    """Bit i held at +-AMPLITUDE over slot i + latency, slots shifted half a phase early."""
    if levels is None:
        levels = np.where(sent == 1, AMPLITUDE, -AMPLITUDE)
    slots = np.concatenate((np.zeros(latency), levels, np.zeros(20)))
    return staircase(slots, slots, T0 - UI / (2 * PHASES))


# synthetic lane

@pytest.mark.parametrize("centre_phase", [2, 56])
def test_lane_eye_wraps_around_the_ui(centre_phase):
    lane = SinglePoleLane(latency=30, centre_phase=centre_phase)
    t, v = lane.waveform()

    result = measure_eye(t, v, lane.bits, T0, UI, FIRST_BIT, N_BITS)

    assert result.latency_ui == 30
    assert result.bits == N_BITS
    assert result.errors == 0
    # a span that stopped at the UI boundary would read well short of this
    assert 0.6 < lane.width_ui < 0.7
    assert abs(result.eye_width_ui - lane.width_ui) <= 1 / PHASES

    compared = np.arange(FIRST_BIT, FIRST_BIT + N_BITS)
    times = T0 + (compared + 30) * UI + np.arange(PHASES)[:, None] * UI / PHASES
    exact = lane(times)
    ones = lane.bits[compared] == 1
    openings = exact[:, ones].min(axis=1) - exact[:, ~ones].max(axis=1)
    assert np.allclose(result.openings, openings, atol=2e-4)
    assert result.eye_height == pytest.approx(openings.max(), abs=2e-4)
    assert result.openings[result.best_phase] == result.eye_height
    assert 0.12 < result.eye_height < 0.15


def test_inverted_lane_reads_as_errors():
    lane = SinglePoleLane(latency=30, centre_phase=2)
    t, v = lane.waveform()

    result = measure_eye(t, -v, lane.bits, T0, UI, FIRST_BIT, N_BITS)

    assert result.latency_ui == 30
    assert result.errors == N_BITS
    assert result.eye_width_ui == 0
    assert result.eye_height < -0.3


# latency and best phase

@pytest.mark.parametrize("main_latency, echo_latency", [(5, 9), (9, 5)])
def test_latency_follows_the_stronger_copy(main_latency, echo_latency):
    sent = prbs7(300)
    signs = np.where(sent == 1, 1.0, -1.0)
    slots = np.zeros(sent.size + 30)
    slots[main_latency:main_latency + sent.size] += 0.2 * signs
    slots[echo_latency:echo_latency + sent.size] += 0.08 * signs
    t, v = staircase(slots, slots, T0 - UI / (2 * PHASES))

    result = measure_eye(t, v, sent, T0, UI, 10, N_BITS, latency_range=(0, 20))

    assert result.latency_ui == main_latency
    assert result.errors == 0
    assert result.eye_height == pytest.approx(2 * (0.2 - 0.08))


@pytest.mark.parametrize("rising", [True, False])
def test_best_phase_is_the_widest_opening(rising):
    sent = prbs7(300)
    latency = 3
    inner, outer = 0.1, 0.3
    first, last = (inner, outer) if rising else (outer, inner)
    signs = np.concatenate((np.zeros(latency), np.where(sent == 1, 1.0, -1.0), np.zeros(20)))
    t, v = staircase(first * signs, last * signs, T0 - UI / (2 * PHASES))

    result = measure_eye(t, v, sent, T0, UI, FIRST_BIT, N_BITS, latency_range=(0, 8))

    fraction = (np.arange(PHASES) + 0.5) / PHASES
    expected = 2 * (first + (last - first) * fraction)
    assert result.latency_ui == latency
    assert np.allclose(result.openings, expected)
    assert result.best_phase == (PHASES - 1 if rising else 0)
    assert result.eye_height == pytest.approx(expected.max())
    assert result.eye_width_ui == 1.0


# worst bit sets the opening

@pytest.mark.parametrize("position", ["first", "last"])
@pytest.mark.parametrize("bit, level, height", [(1, 0.07, 0.27), (0, -0.03, 0.23)])
def test_one_weak_bit_sets_the_opening(position, bit, level, height):
    sent = prbs7(300)
    candidates = np.flatnonzero(sent[FIRST_BIT:FIRST_BIT + N_BITS] == bit) + FIRST_BIT
    weak = candidates[0] if position == "first" else candidates[-1]
    levels = np.where(sent == 1, AMPLITUDE, -AMPLITUDE)
    levels[weak] = level
    t, v = flat_eye(sent, 3, levels)

    result = measure_eye(t, v, sent, T0, UI, FIRST_BIT, N_BITS, latency_range=(0, 8))

    assert result.latency_ui == 3
    assert result.errors == 0
    assert result.eye_height == pytest.approx(height)
    assert np.allclose(result.openings, height)


def test_wrong_bits_are_counted():
    sent = prbs7(300)
    levels = np.where(sent == 1, AMPLITUDE, -AMPLITUDE)
    wrong = [FIRST_BIT, FIRST_BIT + 60, FIRST_BIT + N_BITS - 1]
    levels[wrong] *= -1
    levels[FIRST_BIT - 1] *= -1
    levels[FIRST_BIT + N_BITS] *= -1
    t, v = flat_eye(sent, 3, levels)

    result = measure_eye(t, v, sent, T0, UI, FIRST_BIT, N_BITS, latency_range=(0, 8))

    assert result.latency_ui == 3
    assert result.errors == 3
    assert result.eye_width_ui == 0
    assert result.eye_height == pytest.approx(-2 * AMPLITUDE)


def test_a_bit_at_zero_volts_is_an_error():
    sent = prbs7(300)
    levels = np.where(sent == 1, AMPLITUDE, -AMPLITUDE)
    levels[FIRST_BIT + np.argmax(sent[FIRST_BIT:] == 1)] = 0.0
    t, v = flat_eye(sent, 3, levels)

    result = measure_eye(t, v, sent, T0, UI, FIRST_BIT, N_BITS, latency_range=(0, 8))

    assert result.errors == 1
    assert result.eye_width_ui == 0
    assert result.eye_height == pytest.approx(AMPLITUDE)


# bad input

def test_latency_beyond_the_waveform_fails():
    sent = prbs7(300)
    t, v = flat_eye(sent, 3)
    with pytest.raises(MeasurementError, match="outside"):
        measure_eye(t, v, sent, T0, UI, FIRST_BIT, N_BITS, latency_range=(0, 200))


def test_bad_eye_inputs_fail():
    sent = prbs7(300)
    t, v = flat_eye(sent, 3)
    good = dict(t=t, v=v, sent=sent, t0=T0, ui=UI, first_bit=FIRST_BIT, n_bits=N_BITS,
                latency_range=(0, 8))
    measure_eye(**good)

    v_nan = v.copy()
    v_nan[100] = np.nan
    bad_cases = [
        dict(t=[], v=[]),
        dict(v=v[:-1]),
        dict(v=v_nan),
        dict(n_bits=0),
        dict(sent=[]),
        dict(sent=sent[:FIRST_BIT + N_BITS - 1]),
        dict(sent=np.ones_like(sent)),
        dict(sent=2 * sent),
        dict(t=t[::-1]),
        dict(ui=0.0),
        dict(latency_range=(5, 5)),
    ]
    for change in bad_cases:
        with pytest.raises(MeasurementError):
            measure_eye(**{**good, **change})


# energy, compared in pJ because pytest.approx has an absolute floor of 1e-12

def test_energy_of_a_constant_current():
    t = np.linspace(0.0, 50e-9, 77)
    current = np.full(t.size, 10e-3)
    assert energy_per_bit(t, current, 1.2, 3.3e-9, 100, 400e-12) * 1e12 == pytest.approx(4.8)
    assert energy_per_bit(t, current, 1.2, 0.0, 125, 400e-12) * 1e12 == pytest.approx(4.8)
    assert energy_per_bit(t, current, 1.0, 0.0, 25, 400e-12) * 1e12 == pytest.approx(4.0)


def test_energy_outside_the_window_does_not_count():
    start = 2e-9
    stop = start + 100 * 400e-12
    t = np.array([0.0, 1e-9, start, start, 20e-9, stop, stop, 50e-9])
    inside = np.array([0, 0, 0, 10e-3, 10e-3, 10e-3, 0, 0])
    around = np.array([50e-3, 50e-3, 50e-3, 10e-3, 10e-3, 10e-3, 50e-3, 50e-3])

    def picojoules(current):
        return energy_per_bit(t, current, 1.2, start, 100, 400e-12) * 1e12

    assert picojoules(inside) == pytest.approx(4.8)
    assert picojoules(around) == pytest.approx(4.8)
    assert picojoules(around - inside) == pytest.approx(0.0)

    # whole record: 0.1 nC before, 0.4 nC inside and 0.4 nC after, over 125 bits
    whole = energy_per_bit(t, around, 1.2, 0.0, 125, 400e-12) * 1e12
    assert whole == pytest.approx(1.2 * 0.9e-9 / 125 * 1e12)


def test_energy_window_edges_are_interpolated():
    t = np.array([0.0, 1e-9, 4e-9, 9e-9, 10e-9])
    slope = 1e6
    current = slope * t
    start, n_bits, ui = 0.7e-9, 20, 0.4e-9
    stop = start + n_bits * ui
    charge = slope * (stop**2 - start**2) / 2
    energy = energy_per_bit(t, current, 1.2, start, n_bits, ui)
    assert energy / (1.2 * charge / n_bits) == pytest.approx(1.0)

    whole = energy_per_bit(t, current, 1.2, 0.0, 25, ui)
    assert whole / (1.2 * slope * t[-1] ** 2 / 2 / 25) == pytest.approx(1.0)


def test_bad_energy_inputs_fail():
    t = np.linspace(0.0, 50e-9, 11)
    current = np.full(t.size, 10e-3)
    good = dict(t=t, current=current, vdd=1.2, t_start=1e-9, n_bits=100, ui=400e-12)
    energy_per_bit(**good)

    current_nan = current.copy()
    current_nan[3] = np.nan
    bad_cases = [
        dict(t_start=-1e-9),
        dict(t_start=20e-9),
        dict(n_bits=0),
        dict(current=current_nan),
        dict(current=current[:-1]),
        dict(t=[], current=[]),
        dict(t_start=np.nan),
    ]
    for change in bad_cases:
        with pytest.raises(MeasurementError):
            energy_per_bit(**{**good, **change})


# wrdata files

def test_read_wrdata():
    data = read_wrdata(CASES / "measure_good.txt", ["v(out_p)", "i(vdd)"])
    assert set(data) == {"time", "v(out_p)", "i(vdd)"}
    assert np.array_equal(data["time"], [0.0, 1e-11, 2e-11, 2e-11, 3.5e-11])
    assert np.array_equal(data["v(out_p)"], [0.6, 0.75, 0.9, 0.9, 0.8])
    assert np.array_equal(data["i(vdd)"], [-12e-3, -12.5e-3, -13e-3, -13e-3, -11e-3])


@pytest.mark.parametrize("name, message", [
    ("measure_missing_column.txt", "no column for v\\(out_n\\)"),
    ("measure_garbled.txt", "line 3"),
    ("measure_short_row.txt", "line 3: 3 fields"),
    ("measure_time_backwards.txt", "line 4: time goes backwards"),
    ("measure_one_row.txt", "1 data rows"),
    ("measure_nan.txt", "line 3"),
    ("measure_absent.txt", "cannot read"),
])
def test_bad_wrdata_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name, ["v(out_p)", "v(out_n)"])


def test_wrdata_name_not_in_header_fails():
    with pytest.raises(MeasurementError, match="v\\(nothing\\)"):
        read_wrdata(CASES / "measure_good.txt", ["v(out_p)", "v(nothing)"])


# width at a margin

def trapezoid_eye(sent, latency, one, zero, rise_ui):
    """Bit i at one or zero over slot i + latency, with a linear edge of rise_ui centred on each
    slot boundary that changes the level. Boundaries fall half a phase before a sample."""
    levels = np.concatenate((np.full(latency, zero), np.where(sent == 1, one, zero), np.full(20, zero)))
    boundaries = T0 - UI / (2 * PHASES) + np.arange(levels.size) * UI
    half = rise_ui * UI / 2
    t, v = [0.0], [levels[0]]
    for boundary, before, after in zip(boundaries[1:], levels, levels[1:]):
        if before != after:
            t += [boundary - half, boundary + half]
            v += [before, after]
    t.append(boundaries[-1] + UI)
    v.append(levels[-1])
    return np.array(t), np.array(v)


def eye_at(latency, best_phase):
    return EyeResult(latency_ui=latency, bits=N_BITS, errors=0, eye_height=0.0, eye_width_ui=0.0,
                     best_phase=best_phase, openings=np.zeros(PHASES))


def test_width_at_a_margin_of_a_symmetric_trapezoid():
    # Edges of 0.5 UI between +-100 mV cross +-25 mV 0.0625 UI from the boundary, so the eye
    # is open for 1 - 2 * 0.0625 = 0.875 UI. Half or twice the margin gives 0.9375 or 0.75.
    sent = prbs7(300)
    t, v = trapezoid_eye(sent, 3, 0.1, -0.1, 0.5)
    eye = measure_eye(t, v, sent, T0, UI, FIRST_BIT, N_BITS, latency_range=(0, 8))
    assert eye.latency_ui == 3
    assert eye.eye_width_ui == 1.0

    width = margin_width(t, v, sent, T0, UI, FIRST_BIT, N_BITS, eye, 0.025)
    assert width == pytest.approx(0.875)
    assert margin_width(t, v, sent, T0, UI, FIRST_BIT, N_BITS, eye, 0.0) == eye.eye_width_ui
    assert margin_width(t, v, sent, T0, UI, FIRST_BIT, N_BITS, eye, 0.1) == 0.0


@pytest.mark.parametrize("one, zero", [(0.15, -0.05), (0.05, -0.15)])
def test_width_at_a_margin_is_set_by_the_nearer_level(one, zero):
    # The level 50 mV from zero crosses its 25 mV margin 0.375 UI into a 0.5 UI edge spanning
    # 200 mV, 0.1875 UI after the boundary, at both ends: 1 - 2 * 0.1875 = 0.625 UI.
    sent = prbs7(300)
    t, v = trapezoid_eye(sent, 3, one, zero, 0.5)
    eye = measure_eye(t, v, sent, T0, UI, FIRST_BIT, N_BITS, latency_range=(0, 8))

    assert margin_width(t, v, sent, T0, UI, FIRST_BIT, N_BITS, eye, 0.025) == pytest.approx(0.625)


def test_width_at_a_margin_of_an_inverted_eye_is_zero():
    sent = prbs7(300)
    t, v = trapezoid_eye(sent, 3, 0.1, -0.1, 0.5)
    eye = measure_eye(t, v, sent, T0, UI, FIRST_BIT, N_BITS, latency_range=(0, 8))
    assert margin_width(t, -v, sent, T0, UI, FIRST_BIT, N_BITS, eye, 0.025) == 0.0


def test_bad_margin_inputs_fail():
    sent = prbs7(300)
    t, v = trapezoid_eye(sent, 3, 0.1, -0.1, 0.5)
    eye = measure_eye(t, v, sent, T0, UI, FIRST_BIT, N_BITS, latency_range=(0, 8))
    good = dict(t=t, v=v, sent=sent, t0=T0, ui=UI, first_bit=FIRST_BIT, n_bits=N_BITS, eye=eye,
                margin=0.025)
    margin_width(**good)

    v_nan = v.copy()
    v_nan[10] = np.nan
    bad_cases = [
        dict(v=v_nan),
        dict(v=v[:-1]),
        dict(margin=-0.01),
        dict(margin=np.nan),
        dict(eye=eye_at(3, PHASES)),
        dict(eye=eye_at(200, 0)),
        dict(sent=sent[:FIRST_BIT + 10]),
        dict(ui=-UI),
    ]
    for change in bad_cases:
        with pytest.raises(MeasurementError):
            margin_width(**{**good, **change})


# dips on runs of equal bits

RUN_LATENCY = 3


def runs_of(sent, shortest):
    """Compared bit ranges (first, stop) of the runs of at least shortest equal bits."""
    ones = sent[FIRST_BIT:FIRST_BIT + N_BITS]
    edges = np.flatnonzero(np.diff(ones)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [N_BITS]))
    return [(a, b) for a, b in zip(starts, stops) if b - a >= shortest]


def dipped_levels(sent, one, zero, depth):
    """Levels held per slot with 40 ps edges, and a triangular dip toward zero of depth(k),
    80 ps wide, centred on every boundary between compared bits k - 1 and k that are equal."""
    levels = np.concatenate((np.full(RUN_LATENCY, zero), np.where(sent == 1, one, zero), np.full(20, zero)))
    boundaries = T0 - UI / (2 * PHASES) + np.arange(levels.size) * UI
    t, v = [0.0], [levels[0]]
    for slot in range(1, levels.size):
        before, after, boundary = levels[slot - 1], levels[slot], boundaries[slot]
        bit = slot - RUN_LATENCY - FIRST_BIT
        if before != after:
            t += [boundary - 20e-12, boundary + 20e-12]
            v += [before, after]
        elif 0 < bit < N_BITS and depth(bit):
            t += [boundary - 40e-12, boundary, boundary + 40e-12]
            v += [before, before - np.sign(before) * depth(bit), before]
    t.append(boundaries[-1] + UI)
    v.append(levels[-1])
    return np.array(t), np.array(v)


@pytest.mark.parametrize("deep_run", [0, -1])
def test_run_dips_pick_the_deepest_and_the_shallowest_run(deep_run):
    sent = prbs7(300)
    runs = runs_of(sent, 3)
    deep, shallow = runs[deep_run], runs[-1 - deep_run]
    assert deep != shallow

    def depth(bit):
        for run, value in ((deep, 0.05), (shallow, 0.01)):
            if run[0] < bit < run[1]:
                return value
        return 0.02

    t, v = dipped_levels(sent, 0.08, -0.07, depth)
    result = run_dips(t, v, sent, T0, UI, FIRST_BIT, N_BITS, eye_at(RUN_LATENCY, 32))

    assert result.runs == len(runs) > 10
    assert result.largest == pytest.approx(0.05, abs=1e-9)
    assert result.smallest == pytest.approx(0.01, abs=1e-9)
    level = 0.08 if sent[FIRST_BIT + deep[0]] == 1 else 0.07
    assert result.floor == pytest.approx(level - 0.05, abs=1e-9)
    assert result.dips[deep_run] == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("bit", [1, 0])
def test_a_dip_is_toward_zero_on_ones_and_on_zeros(bit):
    sent = prbs7(300)
    target = next(run for run in runs_of(sent, 3) if sent[FIRST_BIT + run[0]] == bit)

    def depth(k):
        return 0.03 if target[0] < k < target[1] else 0.0

    t, v = dipped_levels(sent, 0.08, -0.08, depth)
    eye = eye_at(RUN_LATENCY, 32)
    assert run_dips(t, v, sent, T0, UI, FIRST_BIT, N_BITS, eye).largest == pytest.approx(0.03, abs=1e-9)

    # the same bumps away from zero are no dip
    t_bump, v_bump = dipped_levels(sent, 0.08, -0.08, lambda k: -depth(k))
    assert np.abs(v_bump).max() == pytest.approx(0.11)
    assert run_dips(t_bump, v_bump, sent, T0, UI, FIRST_BIT, N_BITS, eye).largest == pytest.approx(0.0, abs=1e-12)


def test_dips_on_runs_of_two_do_not_count():
    sent = prbs7(300)
    pairs = runs_of(sent, 2)
    pair_bits = {a + 1 for a, b in pairs if b - a == 2}

    t, v = dipped_levels(sent, 0.08, -0.08, lambda k: 0.07 if k in pair_bits else 0.02)
    result = run_dips(t, v, sent, T0, UI, FIRST_BIT, N_BITS, eye_at(RUN_LATENCY, 32))
    assert result.largest == pytest.approx(0.02, abs=1e-9)
    assert result.floor == pytest.approx(0.06, abs=1e-9)


def test_bad_run_inputs_fail():
    sent = prbs7(300)
    t, v = dipped_levels(sent, 0.08, -0.08, lambda k: 0.02)
    good = dict(t=t, v=v, sent=sent, t0=T0, ui=UI, first_bit=FIRST_BIT, n_bits=N_BITS,
                eye=eye_at(RUN_LATENCY, 32))
    run_dips(**good)

    v_nan = v.copy()
    v_nan[5] = np.nan
    alternating = np.tile([0, 1], 150)
    bad_cases = [
        dict(v=v_nan),
        dict(t=t[:-1]),
        dict(sent=alternating),
        dict(eye=eye_at(RUN_LATENCY, -1)),
        dict(eye=eye_at(400, 0)),
        dict(n_bits=0),
        dict(shortest=1),
    ]
    for change in bad_cases:
        with pytest.raises(MeasurementError):
            run_dips(**{**good, **change})


# supply current ripple

def ripple_current(t):
    """20 mA with a 6 mA UI-rate line, a 3 mA tone at 3 cycles in 127 UI and a 5 mA fifth
    harmonic."""
    return (20e-3 + 6e-3 * np.cos(2 * np.pi * t / UI + 0.7) + 3e-3 * np.cos(2 * np.pi * 3 * t / (127 * UI))
            + 5e-3 * np.cos(2 * np.pi * 5 * t / UI))


def test_supply_ripple_and_its_ui_line():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 60e-9], rng.uniform(0, 60e-9, 40000))))
    start = 3.3e-9
    dense = start + np.arange(127 * 400) * UI / 400

    result = supply_ripple(t, ripple_current(t), start, 127, UI)

    assert result.line_peak_to_peak == pytest.approx(12e-3, rel=0.01)
    everything = ripple_current(dense)
    assert result.peak_to_peak == pytest.approx(everything.max() - everything.min(), rel=0.01)

    # the fifth harmonic removed
    low = supply_ripple(t, ripple_current(t), start, 127, UI, cutoff_harmonic=1.5)
    kept = 6e-3 * np.cos(2 * np.pi * dense / UI + 0.7) + 3e-3 * np.cos(2 * np.pi * 3 * dense / (127 * UI))
    assert low.peak_to_peak == pytest.approx(kept.max() - kept.min(), rel=0.01)
    assert 16e-3 < low.peak_to_peak < 18.1e-3
    assert low.line_peak_to_peak == result.line_peak_to_peak


def test_supply_ripple_of_a_constant_current_is_zero():
    t = np.linspace(0, 60e-9, 5001)
    result = supply_ripple(t, np.full(t.size, 20e-3), 1e-9, 100, UI)
    assert result.peak_to_peak == pytest.approx(0.0, abs=1e-12)
    assert result.line_peak_to_peak == pytest.approx(0.0, abs=1e-12)


def test_bad_ripple_inputs_fail():
    t = np.linspace(0, 60e-9, 5001)
    current = ripple_current(t)
    good = dict(t=t, current=current, t_start=1e-9, n_ui=127, ui=UI)
    supply_ripple(**good)

    current_nan = current.copy()
    current_nan[7] = np.nan
    bad_cases = [
        dict(current=current_nan),
        dict(current=current[:-1]),
        dict(t_start=10e-9),
        dict(t_start=-1e-9),
        dict(n_ui=126.5),
        dict(n_ui=1),
        dict(ui=0.0),
        dict(cutoff_harmonic=0.5),
        dict(points_per_ui=4),
        dict(t=[], current=[]),
    ]
    for change in bad_cases:
        with pytest.raises(MeasurementError):
            supply_ripple(**{**good, **change})
