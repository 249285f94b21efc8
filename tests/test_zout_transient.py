"""Impedance from the current step of the running transient."""

import numpy as np
import pytest

from benches.zout_transient import (AFTER, BEFORE, END, STEP_AMPS, STEP_OFF, STEP_ON, collect, deck,
                                    step_impedance, window_mean)
from model.calibration import RUN_START, UI
from model.measure import MeasurementError
from model.ngspice import BenchError

RECEIVER = 100.0


def outputs(z_p, z_n, amps=STEP_AMPS, ripple=0.02, drift=0.0):
    """out_p and out_n for a current step into out_n, with a 4-UI ripple and a steady drift."""
    t = np.linspace(0, RUN_START + END * UI, 40001)
    conductance = np.array([[1 / z_p + 1 / RECEIVER, -1 / RECEIVER],
                            [-1 / RECEIVER, 1 / z_n + 1 / RECEIVER]])
    rise_p, rise_n = np.linalg.solve(conductance, [0.0, amps])
    on = (t >= RUN_START + STEP_ON * UI) & (t < RUN_START + STEP_OFF * UI)
    shape = ripple * np.sin(2 * np.pi * t / (4 * UI)) + drift * t / t[-1]
    return t, 1.07 + rise_p * on + shape, 0.83 + rise_n * on + shape


def test_known_network_comes_back():
    t, out_p, out_n = outputs(56.0, 43.0)
    z_p, z_n = step_impedance(t, out_p, out_n)
    assert z_p == pytest.approx(56.0, abs=0.05)
    assert z_n == pytest.approx(43.0, abs=0.05)


def test_drift_is_taken_out():
    t, out_p, out_n = outputs(56.0, 43.0, drift=0.03)
    z_p, z_n = step_impedance(t, out_p, out_n)
    assert z_p == pytest.approx(56.0, abs=0.05)
    assert z_n == pytest.approx(43.0, abs=0.05)


def test_sides_and_step_size_are_not_confused():
    t, out_p, out_n = outputs(43.0, 56.0)
    z_p, z_n = step_impedance(t, out_p, out_n)
    assert z_p == pytest.approx(43.0, abs=0.05)
    assert z_n == pytest.approx(56.0, abs=0.05)
    # a step twice as large as the one assumed reads about twice the impedance
    t, out_p, out_n = outputs(56.0, 43.0, amps=2 * STEP_AMPS)
    assert step_impedance(t, out_p, out_n)[1] > 80
    # the step into the wrong output gives no impedance
    with pytest.raises(MeasurementError, match="no impedance"):
        step_impedance(t, out_n, out_p)


def test_window_mean_of_known_shapes():
    t = np.linspace(0, 10, 1001)
    assert window_mean(t, 2 * t, 2, 4) == pytest.approx(6.0)
    assert window_mean(t, np.sin(2 * np.pi * t), 1.25, 3.25) == pytest.approx(0.0, abs=1e-4)


def test_bad_waveforms_fail():
    t, out_p, out_n = outputs(56.0, 43.0)
    short = t < RUN_START + (AFTER + 4) * UI
    with pytest.raises(MeasurementError, match="outside the run"):
        step_impedance(t[short], out_p[short], out_n[short])
    out_n = out_n.copy()
    out_n[1000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        step_impedance(t, out_p, out_n)
    with pytest.raises(MeasurementError, match="does not increase"):
        window_mean(t[::-1], out_p, RUN_START + BEFORE * UI, RUN_START + STEP_ON * UI)


def test_deck_holds_the_level_and_code():
    text = deck("header.spice", "cells.spice", 1.2, 5, level=12)
    assert "rcode0 code[0] vdd" in text and "rcode1 code[1] 0" in text and "rcode2 code[2] vdd" in text
    assert "xgen0 high0 low0 ph0 ph1" in text and "xgen47 high3 low3 ph3 ph0" in text
    text = deck("header.spice", "cells.spice", 1.2, 0, level=6)
    assert "xgen23 high3 low3" in text and "xgen24 low0 high0" in text
    with pytest.raises(BenchError):
        deck("header.spice", "cells.spice", 1.2, 0, level=13)
    with pytest.raises(BenchError):
        deck("header.spice", "cells.spice", 1.2, 32)


def test_collect_needs_every_corner(tmp_path):
    figures = {"pu_code": 0, "level": 12, "step_ma": 0.5, "low_side_ohm": 51.9, "low_side_quasi_ohm": 52.2,
               "low_side_difference_ohm": -0.3, "high_side_ohm": 56.3, "high_side_quasi_ohm": 56.4,
               "high_side_difference_ohm": -0.1, "low_level_v": 0.81, "low_level_quasi_v": 0.80,
               "high_level_v": 1.02, "high_level_quasi_v": 1.02, "vdrv_transient_v": 0.93,
               "vdrv_running_v": 0.93}
    for corner, difference in (("slow", -0.3), ("fast", -2.5)):
        (tmp_path / corner).mkdir()
        text = "".join(f"{name} = {value}\n" for name, value in {**figures,
                                                               "low_side_difference_ohm": difference}.items())
        (tmp_path / corner / "command.log").write_text(text)
    lines, worst = collect(tmp_path, tmp_path / "table.csv")
    assert worst == pytest.approx(2.5)
    assert lines[2].startswith("slow,0,12,low,") and lines[2].endswith(",yes")
    assert lines[4].startswith("fast,0,12,low,") and lines[4].endswith(",no")
    (tmp_path / "fast" / "command.log").unlink()
    with pytest.raises(BenchError, match="cannot read"):
        collect(tmp_path, tmp_path / "table.csv")
