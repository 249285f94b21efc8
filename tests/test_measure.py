from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasurementError, energy_per_bit, measure_eye, read_wrdata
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
