"""De-emphasis read from a pattern of equal runs."""

import numpy as np
import pytest

from model.deemph import crossings, deemphasis
from model.measure import MeasurementError

UI = 400e-12
RUN = 6
T0 = 2e-9
EDGE = 30e-12


def runs_waveform(transition, steady, runs=8, run_bits=RUN, offset=0.0, points_per_ui=64):
    """Alternating runs: each starts at +-transition for one UI and holds +-steady."""
    bits = runs * run_bits + 4
    t = np.arange(int(bits * points_per_ui)) * UI / points_per_ui
    levels = []
    sign = -1.0
    for run in range(runs + 1):
        levels += [sign * transition] + [sign * steady] * (run_bits - 1)
        sign = -sign
    levels = np.array(levels)
    edges = T0 + np.arange(len(levels)) * UI
    v = np.full_like(t, -steady)
    for index, level in enumerate(levels):
        before = levels[index - 1] if index else -steady
        v += (level - before) * 0.5 * (1 + np.tanh((t - edges[index]) / EDGE))
    return t, v + offset


def test_known_ratio_in_db():
    t, v = runs_waveform(0.30, 0.20)
    result = deemphasis(t, v, T0 + 0.5 * UI, UI, RUN, 4)
    assert result.db == pytest.approx(20 * np.log10(1.5), abs=0.02)
    assert result.transition_v == pytest.approx(0.30, rel=0.01)
    assert result.steady_v == pytest.approx(0.20, rel=0.01)


def test_an_offset_cancels_over_both_polarities():
    t, v = runs_waveform(0.30, 0.10, offset=0.02)
    assert deemphasis(t, v, T0 + 0.5 * UI, UI, RUN, 4).db == pytest.approx(20 * np.log10(3), abs=0.05)


def test_a_boost_below_the_steady_level_reads_negative():
    t, v = runs_waveform(0.15, 0.20)
    assert deemphasis(t, v, T0 + 0.5 * UI, UI, RUN, 4).db == pytest.approx(20 * np.log10(0.75), abs=0.02)


def test_crossings_alternate_one_run_apart():
    t, v = runs_waveform(0.30, 0.20)
    times, directions = crossings(t, v, T0 + 0.5 * UI)
    assert np.diff(times) / UI == pytest.approx(np.full(times.size - 1, RUN), abs=0.01)
    assert directions[0] == 1 and np.all(directions[1:] == -directions[:-1])


def test_short_record_fails():
    t, v = runs_waveform(0.30, 0.20, runs=3)
    with pytest.raises(MeasurementError, match="zero crossings"):
        deemphasis(t, v, T0 + 0.5 * UI, UI, RUN, 4)


def test_wrong_run_length_fails():
    t, v = runs_waveform(0.30, 0.20, run_bits=5)
    with pytest.raises(MeasurementError, match="UI apart"):
        deemphasis(t, v, T0 + 0.5 * UI, UI, RUN, 4)


@pytest.mark.parametrize("runs", [1, 3])
def test_odd_run_counts_fail(runs):
    t, v = runs_waveform(0.30, 0.20)
    with pytest.raises(MeasurementError, match="even"):
        deemphasis(t, v, T0 + 0.5 * UI, UI, RUN, runs)


def test_garbled_waveform_fails():
    t, v = runs_waveform(0.30, 0.20)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        deemphasis(t, v, T0 + 0.5 * UI, UI, RUN, 4)
    t, v = runs_waveform(0.30, 0.20)
    with pytest.raises(MeasurementError, match="backwards"):
        deemphasis(t[::-1], v[::-1], T0, UI, RUN, 4)
