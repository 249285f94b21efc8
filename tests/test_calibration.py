"""Deck, log parser and decision reader of the calibration sweep."""

from pathlib import Path

import numpy as np
import pytest

from model import calibration
from model.calibration import CODES, LEVELS, CalibrationError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def test_margins_are_inp_minus_inn_for_each_check():
    table = calibration.read_table(CASES / "calibration_dc_good.txt", False)
    margins = calibration.margins_from(table)
    assert margins.shape == (CODES, 2)
    assert margins[0, 0] == pytest.approx(0.02, abs=1e-9)
    assert margins[31, 0] == pytest.approx(0.082, abs=1e-9)
    assert margins[0, 1] == pytest.approx(0.02, abs=1e-9)
    assert margins[31, 1] == pytest.approx(-0.011, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("calibration_dc_missing_row.txt", "63 rows, the sweep has 64"),
    ("calibration_dc_garbled.txt", "line 37"),
    ("calibration_dc_out_of_order.txt", "grid"),
    ("calibration_dc_no_column.txt", "no column for v\\(vdrv\\)"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(CalibrationError, match=message):
        calibration.read_table(CASES / name, False)


def impedance_table_text():
    """A full impedance sweep in which each value encodes where it was taken."""
    per_code, points = calibration.grid(True)
    names = ["v-sweep", "v(state)", "v(point)", "v(inp)", "v(inn)", "v(vdrv)"] + calibration.level_columns()
    lines = [" ".join(names)]
    for code in range(CODES):
        for point in range(points):
            values = [point, code, point, 0.9, 0.8, 0.84 + 0.001 * code]
            for level in range(LEVELS):
                values += [0.80 + 0.02 * level + 1e-3 * point, 1.04 - 0.02 * level + 3e-3 * point]
            lines.append(" ".join(f"{value:.9e}" for value in values))
    return "\n".join(lines) + "\n"


def test_impedance_table_gives_levels_and_probe_rises(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(impedance_table_text())
    levels, vdrv, probe_dv = calibration.outputs_from(calibration.read_table(path, True))
    assert levels.shape == (CODES, LEVELS, 2)
    assert levels[3, 12] == pytest.approx([1.04, 0.80])
    assert levels[3, 0] == pytest.approx([0.80, 1.04])
    assert vdrv.shape == (CODES,)
    assert vdrv[31] == pytest.approx(0.871)
    assert probe_dv[7, 6] == pytest.approx([1e-3, 3e-3])


def test_impedance_table_needs_every_level(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(impedance_table_text().replace("v(out_n_12)", "v(out_n_13)"))
    with pytest.raises(CalibrationError, match="no column for v\\(out_n_12\\)"):
        calibration.read_table(path, True)


NETLIST = """.subckt replica pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] select vdrv inp inn vdd vss
XRLL vdd low vss rppd w=1e-6 l=4.465e-6 m=1 b=0
XMP[0] low pu_g[0] vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMMR low vdrv vss vss sg13_lv_nmos w=3.5u l=0.4u ng=2 m=1
.ends
.subckt strongarm inp inn clk q vdd vss
XM9 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
.ends
.subckt pullup_bias code[4] code[3] code[2] code[1] code[0] pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] vdd vss
XMPD bias bias vdd vdd sg13_lv_pmos w=12u l=0.2u ng=12 m=2
.ends
.subckt driver_bias vdrv vdd vss
XMREP sense vdrv vss vss sg13_lv_nmos w=1.75u l=0.4u ng=1 m=1
.ends
"""


def test_draw_probes_name_one_device_of_each_shared_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    probes = calibration.draw_probes(path)
    assert probes == ["@n.xdriver_bias.xmrep.nsg13_lv_nmos[delvto]", "@n.xpub.xmpd.nsg13_lv_pmos[delvto]",
                      "@n.xrep.xmmr.nsg13_lv_nmos[delvto]", "@n.xcmp.xm9.nsg13_lv_pmos[delvto]"]
    log = "\n".join(f"{probe} = {0.001 * index:.6e}" for index, probe in enumerate(probes))
    draws = calibration.read_draws(log, probes)
    assert draws[probes[2]] == pytest.approx(0.002)
    with pytest.raises(CalibrationError, match="did not print"):
        calibration.read_draws(log, probes + ["@n.xnone.xm1.nsg13_lv_nmos[delvto]"])


def test_draw_probes_need_every_shared_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("driver_bias", "other_bias"))
    with pytest.raises(CalibrationError, match="no subcircuit driver_bias"):
        calibration.draw_probes(path)


def test_both_decks_place_the_shared_instances_first_and_alike():
    def instances(text):
        return [line for line in text.splitlines() if line[:1] and line[0] in "xr"]
    shared = instances(calibration.deck("header.spice", "cells.spice", VDD, False))
    full = instances(calibration.deck("header.spice", "cells.spice", VDD, True))
    assert full[:len(shared)] == shared
    assert len(full) == len(shared) + 4 * LEVELS


def write_wave(path, t, q, inp, inn):
    lines = [" time v(q) v(inp) v(inn) v(cal_clk)"]
    lines += [f" {a:.9e} {b:.6e} {c:.6e} {d:.6e} 0" for a, b, c, d in zip(t, q, inp, inn)]
    path.write_text("\n".join(lines) + "\n")


def sweep_folder(tmp_path, finished=True, input_shift=0.0):
    (tmp_path / calibration.LOG).write_text("sweep done\n" if finished else "no. of data rows\n")
    (tmp_path / calibration.TABLE).write_text((CASES / "calibration_dc_good.txt").read_text())
    table = calibration.read_table(CASES / "calibration_dc_good.txt", False)
    margins = calibration.margins_from(table)
    t, q, inp, inn = decision_waveform((margins.ravel() > 0).astype(int))
    times = np.array([calibration.check_time(index) for index in range(2 * CODES)])
    # check j holds its inputs from half a period before its clock edge to half a period after
    index = np.clip(np.searchsorted(times, t + calibration.PERIOD / 2, side="right") - 1, 0, None)
    inn = np.full_like(t, 0.5)
    inp = inn + margins.ravel()[index] + input_shift
    write_wave(tmp_path / calibration.WAVE, t, q, inp, inn)
    return margins


def test_whole_sweep_reads_back(tmp_path):
    margins = sweep_folder(tmp_path)
    result = calibration.read_sweep(tmp_path, VDD)
    assert result.margins == pytest.approx(margins)
    assert result.decisions.tolist() == (margins > 0).astype(int).tolist()
    assert result.settle_error < 1e-4


def test_unfinished_run_fails(tmp_path):
    sweep_folder(tmp_path, finished=False)
    with pytest.raises(CalibrationError, match="did not reach its end"):
        calibration.read_sweep(tmp_path, VDD)


def test_unsettled_inputs_fail(tmp_path):
    sweep_folder(tmp_path, input_shift=5e-3)
    with pytest.raises(CalibrationError, match="not settled"):
        calibration.read_sweep(tmp_path, VDD)


def decision_waveform(pattern, q_level=None):
    """q settles to the pattern's value 2 ns after each check's clock edge."""
    checks = 2 * CODES
    t = np.linspace(0, calibration.check_time(checks - 1) + calibration.PERIOD / 2, 40001)
    q = np.zeros_like(t)
    for index, value in enumerate(pattern):
        level = VDD * value if q_level is None or index != 9 else q_level
        q[t >= calibration.check_time(index) + 2e-9] = level
    inp = np.full_like(t, 0.9)
    inn = np.full_like(t, 0.85)
    return t, q, inp, inn


def test_decisions_follow_q_at_each_check():
    # low passes from code 5 up, high passes up to code 9, so swapped checks would show
    low = [int(code >= 5) for code in range(CODES)]
    high = [int(code <= 9) for code in range(CODES)]
    pattern = [value for pair in zip(low, high) for value in pair]
    decisions, difference = calibration.read_decisions(*decision_waveform(pattern), VDD)
    assert decisions[:, 0].tolist() == low
    assert decisions[:, 1].tolist() == high
    assert difference == pytest.approx(np.full((CODES, 2), 0.05))


def test_q_between_rails_fails():
    pattern = [1] * (2 * CODES)
    with pytest.raises(CalibrationError, match="check 9"):
        calibration.read_decisions(*decision_waveform(pattern, q_level=0.6), VDD)


def test_short_transient_fails():
    t, q, inp, inn = decision_waveform([0] * (2 * CODES))
    keep = t < calibration.check_time(40)
    with pytest.raises(CalibrationError, match="before the last decision"):
        calibration.read_decisions(t[keep], q[keep], inp[keep], inn[keep], VDD)


def test_calibration_part_has_the_characterisation_keys():
    margins = np.column_stack([np.linspace(-0.01, 0.05, CODES), np.linspace(0.02, -0.04, CODES)])
    decisions = (margins > 0).astype(int)
    sweep = calibration.Sweep(VDD, margins, decisions, 0.0, None, None, None)
    part = sweep.calibration()
    assert part["codes"] == list(range(CODES))
    assert part["low_pass"] == decisions[:, 0].tolist()
    assert part["high_pass"] == decisions[:, 1].tolist()
    assert part["low_margin_v"][0] == pytest.approx(-0.01)
    assert part["high_margin_v"][0] == pytest.approx(0.02)


def test_deck_uses_the_interface_port_orders():
    text = calibration.deck("header.spice", "cells.spice", VDD, True)
    assert "\ntran " not in text
    assert "xdriver_bias vdrv vdd 0 driver_bias" in text
    assert ("xrep pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] select vdrv inp inn vdd 0 replica"
            in text)
    assert "pulse_generator" not in text
    assert text.count("output_stage\n") == LEVELS
    assert "output_stage" not in calibration.deck("header.spice", "cells.spice", VDD, False)


def test_each_copy_opens_one_window_a_segment_on_its_level_side():
    text = calibration.deck("header.spice", "cells.spice", VDD, True)
    for level in (0, 3, 12):
        line = next(line for line in text.splitlines() if line.startswith(f"xdrv{level} "))
        fields = line.split()
        down_n = fields[1:49][::-1]
        down_p = fields[49:97][::-1]
        assert fields[97:104] == ["pu_g[4]", "pu_g[3]", "pu_g[2]", "pu_g[1]", "pu_g[0]",
                                  f"out_p_{level}", f"out_n_{level}"]
        assert [index for index, net in enumerate(down_n) if net == "vdrv"] == [4 * s for s in range(level)]
        assert [index for index, net in enumerate(down_p) if net == "vdrv"] == [4 * s for s in range(level, 12)]
        assert set(down_n + down_p) == {"0", "vdrv"}


def test_code_bits_step_half_a_period_before_their_check():
    values = [(index // 2 >> 1) & 1 for index in range(2 * CODES)]
    numbers = [float(field) for field in calibration.step_pwl(values, VDD).split()]
    times, levels = numbers[0::2], numbers[1::2]
    # code 2 is the first with bit 1 set, and it is decided at check 4
    first = calibration.check_time(4) - calibration.PERIOD / 2
    assert times[:3] == pytest.approx([0, first, first + calibration.EDGE], abs=1e-15)
    assert levels[:3] == pytest.approx([0, 0, VDD])


def test_missing_environment_fails(tmp_path):
    with pytest.raises(CalibrationError, match="SIGNOFF_NETLIST"):
        calibration.sweep(tmp_path, {"SIGNOFF_HEADER": "h", "SIGNOFF_VDD": "1.2"})
    with pytest.raises(CalibrationError, match="names no file"):
        calibration.sweep(tmp_path, {"SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                                     "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                                     "SIGNOFF_VDD": "1.2"})
