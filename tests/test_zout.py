"""Output impedance from probe steps, and the worst over the swing."""

import numpy as np
import pytest

from model.zout import ImpedanceError, ImpedanceTable, far_side_impedance, side_impedance

RECEIVER = 100.0
STEP = 50e-6
VDD = 1.2


def probe_rise(z_p, z_n, side):
    """Node rises (out_p, out_n) for STEP into one side of two outputs and the receiver."""
    conductance = np.array([[1 / z_p + 1 / RECEIVER, -1 / RECEIVER],
                            [-1 / RECEIVER, 1 / z_n + 1 / RECEIVER]])
    current = np.array([STEP, 0.0]) if side == "p" else np.array([0.0, STEP])
    return np.linalg.solve(conductance, current)


def test_known_network_gives_each_side_back():
    rise_p, rise_n = probe_rise(55.0, 40.0, "n")
    assert side_impedance(rise_n, rise_p, STEP) == pytest.approx(40.0, rel=1e-9)
    rise_p, rise_n = probe_rise(55.0, 40.0, "p")
    assert side_impedance(rise_p, rise_n, STEP) == pytest.approx(55.0, rel=1e-9)


def test_one_probe_gives_the_far_side_too():
    rise_p, rise_n = probe_rise(55.0, 40.0, "n")
    assert far_side_impedance(rise_p, rise_n) == pytest.approx(55.0, rel=1e-9)
    rise_p, rise_n = probe_rise(40.0, 55.0, "n")
    assert far_side_impedance(rise_p, rise_n) == pytest.approx(40.0, rel=1e-9)
    with pytest.raises(ImpedanceError, match="receiver"):
        far_side_impedance(rise_n, rise_p)


def test_receiver_share_is_taken_out():
    rise_p, rise_n = probe_rise(55.0, 40.0, "n")
    # the node alone reads 40 in parallel with the receiver and the other side
    assert rise_n / STEP == pytest.approx(1 / (1 / 40 + 1 / 155), rel=1e-9)
    assert side_impedance(rise_p, rise_n, STEP) != pytest.approx(40.0, rel=0.05)


@pytest.mark.parametrize("values", [
    (float("nan"), 0.0, STEP), (1e-3, float("inf"), STEP), (1e-3, 0.0, 0.0), (-1e-3, 0.0, STEP),
])
def test_bad_probe_values_fail(values):
    with pytest.raises(ImpedanceError):
        side_impedance(*values)


def test_receiver_taking_the_whole_step_fails():
    with pytest.raises(ImpedanceError, match="receiver"):
        side_impedance(RECEIVER * STEP, 0.0, STEP)


def table_from(z_p, z_n):
    codes, levels = z_p.shape
    rises = np.empty((codes, levels, 2))
    for code in range(codes):
        for level in range(levels):
            rises[code, level] = probe_rise(z_p[code, level], z_n[code, level], "n")
    out_p = np.linspace(0.9, 1.05, levels)[None, :].repeat(codes, 0)
    out_n = out_p[:, ::-1]
    levels_v = np.stack([out_p, out_n], axis=-1)
    return ImpedanceTable.from_probes(VDD, levels_v, rises, STEP, RECEIVER)


def test_table_recovers_every_impedance():
    z_p = np.linspace(44, 56, 26).reshape(2, 13)
    z_n = np.linspace(58, 42, 26).reshape(2, 13)
    table = table_from(z_p, z_n)
    assert table.z_p == pytest.approx(z_p, rel=1e-9)
    assert table.z_n == pytest.approx(z_n, rel=1e-9)


@pytest.mark.parametrize("low_side, high_side", [("p", "n"), ("n", "p")])
def test_extremes_take_both_sides_and_every_level(low_side, high_side):
    z = {"p": np.full((2, 13), 50.0), "n": np.full((2, 13), 50.0)}
    z[low_side][1, 3] = 38.5
    z[high_side][1, 10] = 61.5
    z[low_side][0, 12] = 30.0     # another code must not count
    table = table_from(z["p"], z["n"])
    assert table.extremes(1) == pytest.approx((38.5, 61.5), rel=1e-9)
    assert table.extremes(0) == pytest.approx((30.0, 50.0), rel=1e-9)


def test_row_reads_both_ends_of_the_swing():
    z_p = np.full((1, 13), 50.0)
    z_n = np.full((1, 13), 50.0)
    z_p[0, 12] = 47.0
    z_n[0, 12] = 53.0
    row = table_from(z_p, z_n).row(0)
    assert row["z_high"] == pytest.approx(47.0)
    assert row["z_low"] == pytest.approx(53.0)
    assert row["v_high"] == pytest.approx(1.05)
    assert row["v_low"] == pytest.approx(0.9)
    assert row["v_sd"] == pytest.approx(VDD - 1.05)


def test_missing_level_fails():
    levels = np.full((2, 13, 2), 1.0)
    levels[1, 4, 0] = np.nan
    with pytest.raises(ImpedanceError, match="level"):
        ImpedanceTable.from_probes(VDD, levels, np.full((2, 13, 2), 1e-3), STEP)


def test_garbled_probe_names_its_code_and_level():
    rises = np.empty((2, 13, 2))
    rises[:, :] = probe_rise(50.0, 50.0, "n")
    rises[1, 7, 1] = np.nan
    with pytest.raises(ImpedanceError, match="code 1 level 7"):
        ImpedanceTable.from_probes(VDD, np.full((2, 13, 2), 1.0), rises, STEP)


def test_wrong_shapes_and_codes_fail():
    with pytest.raises(ImpedanceError, match="shape"):
        ImpedanceTable.from_probes(VDD, np.full((2, 13, 2), 1.0), np.full((2, 12, 2), 1e-3), STEP)
    table = table_from(np.full((2, 13), 50.0), np.full((2, 13), 50.0))
    for code in (2, -1, 1.5, True):
        with pytest.raises(ImpedanceError, match="not in the table"):
            table.extremes(code)
