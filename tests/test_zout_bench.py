"""Impedance figures of the zout bench, and its impedance deck."""

import numpy as np
import pytest

from benches.zout import impedance_table
from model import calibration
from model.zout import ImpedanceError

RECEIVER = 100.0
STEP = 100e-6
VDD = 1.2


def probe_rise(z_p, z_n):
    """Rises of out_p and out_n for STEP into out_n of two outputs and the receiver."""
    conductance = np.array([[1 / z_p + 1 / RECEIVER, -1 / RECEIVER],
                            [-1 / RECEIVER, 1 / z_n + 1 / RECEIVER]])
    return np.linalg.solve(conductance, [0.0, STEP])


def probes(z_p, z_n):
    rises = np.empty(z_p.shape + (2,))
    for index in np.ndindex(z_p.shape):
        rises[index] = probe_rise(z_p[index], z_n[index])
    levels = np.stack([np.full(z_p.shape, 0.8), np.full(z_p.shape, 1.0)], axis=-1)
    return levels, rises


def test_good_outputs_give_their_impedance():
    z_p = np.linspace(44, 56, 26).reshape(2, 13)
    z_n = np.linspace(58, 42, 26).reshape(2, 13)
    table, fault = impedance_table(VDD, *probes(z_p, z_n), STEP, RECEIVER)
    assert fault is None
    assert table.z_p == pytest.approx(z_p, rel=1e-9)
    assert table.z_n == pytest.approx(z_n, rel=1e-9)
    assert table.extremes(1) == pytest.approx((42.0, 56.0), rel=1e-9)


def test_a_bad_output_prints_its_figure():
    z_p = np.full((2, 13), 50.0)
    z_n = np.full((2, 13), 50.0)
    levels, rises = probes(z_p, z_n)
    # the wrong point of ss, -40 C: the probe lowered out_p of level 0 at code 1 by 36 mV
    rises[1, 0, 0] = -36e-3
    table, fault = impedance_table(VDD, levels, rises, STEP, RECEIVER)
    assert "code 1 level 0" in fault
    through = (rises[1, 0, 1] + 36e-3) / RECEIVER
    assert table.z_p[1, 0] == pytest.approx(-36e-3 / through, rel=1e-9)
    assert table.z_n[1, 0] == pytest.approx(rises[1, 0, 1] / (STEP - through), rel=1e-9)
    assert table.extremes(1)[0] < 0
    assert table.extremes(0) == pytest.approx((50.0, 50.0), rel=1e-9)


def test_a_probe_with_no_current_through_the_receiver_reads_open():
    levels, rises = probes(np.full((1, 13), 50.0), np.full((1, 13), 50.0))
    rises[0, 5] = [2e-3, 2e-3]
    table, fault = impedance_table(VDD, levels, rises, STEP, RECEIVER)
    assert fault and table.z_p[0, 5] == np.inf
    assert table.extremes(0)[1] == np.inf


@pytest.mark.parametrize("side", [0, 1])
def test_unreadable_probes_stop_the_bench(side):
    levels, rises = probes(np.full((2, 13), 50.0), np.full((2, 13), 50.0))
    rises[1, 4, side] = np.nan
    with pytest.raises(ImpedanceError, match="code 1 level 4"):
        impedance_table(VDD, levels, rises, STEP, RECEIVER)
    levels, rises = probes(np.full((2, 13), 50.0), np.full((2, 13), 50.0))
    levels[0, 2, side] = np.inf
    with pytest.raises(ImpedanceError, match="level"):
        impedance_table(VDD, levels, rises, STEP, RECEIVER)


def source_lines(text, names):
    return [line for line in text.splitlines() if line.split()[:1] and line.split()[0] in names]


@pytest.mark.parametrize("impedance", [True, False])
def test_dc_sweeps_depend_on_no_time(impedance):
    names = [f"vcode{bit}" for bit in range(5)] + ["vselect", "vcal_clk"]
    text = calibration.deck("header.spice", "cells.spice", VDD, impedance, vdrv=0.86)
    assert "pwl(" not in text.lower() and "pulse(" not in text.lower()
    assert all(line.split()[3:] == ["0"] for line in source_lines(text, names))
    assert len(source_lines(text, names)) == len(names)
    # the calibration's transient still steps its registers and clocks the comparator
    tran = calibration.deck("header.spice", "cells.spice", VDD, False, vdrv=0.86, checks=[(0, 0), (3, 1)])
    assert all("pwl(" in line or "pulse(" in line for line in source_lines(tran, names))
