"""Deck, log parser and decision reader of the calibration sweep."""

import re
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
    probes = calibration.draw_probes(path, {**calibration.DRIVER_BIAS, **calibration.SHARED})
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
        calibration.draw_probes(path, calibration.DRIVER_BIAS)


def instances(text):
    return [line for line in text.splitlines() if line[:1] and line[0] in "xr"]


def test_both_decks_place_the_shared_instances_first_and_alike():
    shared = instances(calibration.deck("header.spice", "cells.spice", VDD, False))
    full = instances(calibration.deck("header.spice", "cells.spice", VDD, True))
    assert full[:len(shared)] == shared
    assert len(full) == len(shared) + 4 * LEVELS


def subcircuit_instances(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("x")]


@pytest.mark.parametrize("impedance", [False, True])
def test_running_deck_draws_the_shared_blocks_first_in_the_same_order(impedance):
    held = calibration.deck("header.spice", "cells.spice", VDD, impedance, vdrv=0.853)
    running = calibration.running_deck("header.spice", "cells.spice", VDD)
    shared = list(calibration.SHARED)
    assert subcircuit_instances(held)[:len(shared)] == shared
    assert subcircuit_instances(running)[:len(shared) + 1] == shared + ["xdriver_bias"]
    stopped = calibration.deck("header.spice", "cells.spice", VDD, impedance)
    assert subcircuit_instances(stopped)[:len(shared) + 1] == ["xdriver_bias"] + shared


def test_held_decks_take_vdrv_from_a_source_alone():
    held = calibration.deck("header.spice", "cells.spice", VDD, True, vdrv=0.853)
    assert "vrunning vdrv 0 0.853000" in held.splitlines()
    assert "driver_bias" not in held
    stopped = calibration.deck("header.spice", "cells.spice", VDD, True)
    assert "xdriver_bias vdrv vdd 0 driver_bias" in stopped.splitlines()
    assert "vrunning" not in stopped


def test_running_deck_loads_vdrv_with_every_generator_and_the_stage():
    running = calibration.running_deck("header.spice", "cells.spice", VDD)
    generators = [line.split() for line in running.splitlines() if line.startswith("xgen")]
    assert len(generators) == 4 * calibration.SEGMENTS
    assert all(words[-4:] == ["vdrv", "vdd", "0", "pulse_generator"] for words in generators)
    # generator k of every segment opens on ph k and closes on ph k+1, and takes stream k
    assert [words[1:5] for words in generators[4:8]] == [
        ["main0", "main_b0", "ph0", "ph1"], ["main1", "main_b1", "ph1", "ph2"],
        ["main2", "main_b2", "ph2", "ph3"], ["main3", "main_b3", "ph3", "ph0"]]
    stage = [line for line in running.splitlines() if line.startswith("xstage")]
    assert len(stage) == 1 and "dn47" in stage[0] and "dp0" in stage[0]
    assert not any("segment" in line.split()[-1:] for line in running.splitlines() if line.startswith("x"))


RUN_UIS = 80


def running_wave(settle_ui, level=0.853, start=0.95, ripple=5e-3):
    """vdrv steps from start to level at the end of UI settle_ui - 1, with a UI-rate sawtooth."""
    ui = calibration.UI
    t = np.linspace(0, calibration.RUN_START + RUN_UIS * ui, 20001)
    v = np.full_like(t, level) + ripple * (((t - calibration.RUN_START) / ui) % 1 - 0.5)
    v[t < calibration.RUN_START + settle_ui * ui] = start
    return t, v


def test_running_mean_and_settling():
    vdrv, settle = calibration.running_mean(*running_wave(34), RUN_UIS)
    assert vdrv == pytest.approx(0.853, abs=2e-5)
    assert settle == 34
    vdrv, settle = calibration.running_mean(*running_wave(0), RUN_UIS)
    assert settle == 0


def test_running_mean_names_a_run_that_never_settles():
    t, v = running_wave(0)
    _, settle = calibration.running_mean(t, v + 0.2 * t / t[-1], RUN_UIS)
    assert settle == RUN_UIS + 1


def test_running_mean_needs_the_whole_run():
    t, v = running_wave(10)
    short = t < t[-1] - calibration.UI
    with pytest.raises(CalibrationError, match="covers"):
        calibration.running_mean(t[short], v[short], RUN_UIS)
    v[100] = np.nan
    with pytest.raises(CalibrationError, match="not finite"):
        calibration.running_mean(t, v, RUN_UIS)


PROBES = ["@n.xdriver_bias.xmrep.nsg13_lv_nmos[delvto]", "@n.xrep.xmmr.nsg13_lv_nmos[delvto]"]


def running_folder(path, log=None, wave=True):
    if log is None:
        log = "\n".join([f"{PROBES[0]} = 1.5e-03", f"{PROBES[1]} = -2.0e-03", "rppd_sheet = 2.340000e+02",
                         f"run_uis = {RUN_UIS}", "sweep done"])
    (path / calibration.RUNNING_LOG).write_text(log + "\n")
    if wave:
        t, v = running_wave(20)
        lines = [" time v(vdrv)"] + [f" {a:.9e} {b:.9e}" for a, b in zip(t, v)]
        (path / calibration.RUNNING_WAVE).write_text("\n".join(lines) + "\n")


def test_running_point_reads_back(tmp_path):
    running_folder(tmp_path)
    point = calibration.read_running(tmp_path, PROBES)
    assert point.vdrv == pytest.approx(0.853, abs=2e-5)
    assert point.settle_ui == 20
    assert point.uis == RUN_UIS
    assert point.spread == pytest.approx(0.0, abs=1e-5)
    assert point.sheet_ohm == pytest.approx(234.0)
    assert point.draws == {PROBES[0]: pytest.approx(1.5e-3), PROBES[1]: pytest.approx(-2e-3)}


@pytest.mark.parametrize("log, wave, message", [
    ("rppd_sheet = 234\n", True, "did not reach its end"),
    ("rppd_sheet = 234\nsweep done", False, "cannot read"),
    (f"{PROBES[0]} = 1e-3\n{PROBES[1]} = 0\nsweep done", True, "sheet resistance 0 times"),
    (f"{PROBES[0]} = 1e-3\n{PROBES[1]} = 0\nrppd_sheet = abc\nsweep done", True, "not a number"),
    (f"{PROBES[0]} = 1e-3\n{PROBES[1]} = 0\nrppd_sheet = 2.6\nsweep done", True, "not a sheet resistance"),
    (f"{PROBES[0]} = 1e-3\nrppd_sheet = 260\nsweep done", True, "did not print"),
])
def test_bad_running_output_fails(tmp_path, log, wave, message):
    running_folder(tmp_path, f"run_uis = {RUN_UIS}\n" + log, wave)
    with pytest.raises(CalibrationError, match=message):
        calibration.read_running(tmp_path, PROBES)


def test_running_output_without_its_length_fails(tmp_path):
    running_folder(tmp_path, f"{PROBES[0]} = 1e-3\n{PROBES[1]} = 0\nrppd_sheet = 260\nsweep done")
    with pytest.raises(CalibrationError, match="length 0 times"):
        calibration.read_running(tmp_path, PROBES)


def test_garbled_running_wave_fails(tmp_path):
    running_folder(tmp_path)
    path = tmp_path / calibration.RUNNING_WAVE
    lines = path.read_text().splitlines()
    lines[500] = " 1.0e-10 0.8x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CalibrationError, match="line 501"):
        calibration.read_running(tmp_path, PROBES)


def test_different_draws_fail():
    calibration.same_draws({"a": 1.0}, {"a": 1.0}, "one", "two")
    with pytest.raises(CalibrationError, match="one and two drew different devices \\(b\\)"):
        calibration.same_draws({"a": 1.0, "b": 2.0}, {"a": 1.0, "b": 2.5}, "one", "two")


def write_wave(path, t, q, inp, inn):
    lines = [" time v(q) v(inp) v(inn) v(cal_clk)"]
    lines += [f" {a:.9e} {b:.6e} {c:.6e} {d:.6e} 0" for a, b, c, d in zip(t, q, inp, inn)]
    path.write_text("\n".join(lines) + "\n")


def sweep_folder(tmp_path, finished=True, input_shift=0.0, flip=None):
    """A calibration run folder whose transient decides the band's checks as their margins say,
    or with flip=(code, select), that check the other way."""
    (tmp_path / calibration.DC_LOG).write_text("sweep done\n")
    (tmp_path / calibration.LOG).write_text("sweep done\n" if finished else "no. of data rows\n")
    (tmp_path / calibration.TABLE).write_text((CASES / "calibration_dc_good.txt").read_text())
    table = calibration.read_table(CASES / "calibration_dc_good.txt", False)
    margins = calibration.margins_from(table)
    checks = calibration.transient_checks(margins)
    values = np.array([margins[code, select] for code, select in checks])
    pattern = (values > 0).astype(int)
    if flip is not None:
        pattern[checks.index(flip)] ^= 1
    t, q, inp, inn = decision_waveform(pattern)
    times = np.array([calibration.check_time(index) for index in range(len(checks))])
    # check j holds its inputs from half a period before its clock edge to half a period after
    index = np.clip(np.searchsorted(times, t + calibration.PERIOD / 2, side="right") - 1, 0, None)
    inn = np.full_like(t, 0.5)
    inp = inn + values[index] + input_shift
    write_wave(tmp_path / calibration.WAVE, t, q, inp, inn)
    return margins


def test_whole_sweep_reads_back(tmp_path):
    margins = sweep_folder(tmp_path)
    result = calibration.read_sweep(tmp_path, VDD)
    assert result.margins == pytest.approx(margins)
    assert result.decisions.tolist() == (margins > 0).astype(int).tolist()
    assert result.settle_error < 1e-4
    checks = calibration.transient_checks(margins)
    assert np.argwhere(result.simulated).tolist() == sorted([list(check) for check in checks])


def test_unfinished_run_fails(tmp_path):
    sweep_folder(tmp_path, finished=False)
    with pytest.raises(CalibrationError, match="did not reach its end"):
        calibration.read_sweep(tmp_path, VDD)


def test_unsettled_inputs_fail(tmp_path):
    sweep_folder(tmp_path, input_shift=5e-3)
    with pytest.raises(CalibrationError, match="not settled"):
        calibration.read_sweep(tmp_path, VDD)


def test_transient_decides_code_0_and_the_band():
    margins = np.column_stack([np.linspace(0.30, 0.24, CODES), np.linspace(0.025, -0.027, CODES)])
    checks = calibration.transient_checks(margins)
    assert checks[:2] == [(0, 0), (0, 1)]
    band = [(code, 1) for code in range(1, CODES) if abs(margins[code, 1]) < calibration.BAND_V]
    assert checks[2:] == band
    assert all(select == 1 for _, select in checks[2:])


def test_decision_near_zero_stands_against_its_margin(tmp_path):
    margins = sweep_folder(tmp_path)
    checks = calibration.transient_checks(margins)
    near = min(checks[2:], key=lambda check: abs(margins[check]))
    sweep_folder(tmp_path, flip=near)
    result = calibration.read_sweep(tmp_path, VDD)
    assert result.decisions[near] != int(margins[near] > 0)


def test_decision_far_from_zero_against_its_margin_fails(tmp_path):
    sweep_folder(tmp_path, flip=(0, 0))
    with pytest.raises(CalibrationError, match="cannot take their margin's sign"):
        calibration.read_sweep(tmp_path, VDD)


def decision_waveform(pattern, q_level=None):
    """q settles to the pattern's value 2 ns after each check's clock edge."""
    checks = len(pattern)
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
    checks = calibration.all_checks()
    decisions, difference = calibration.read_decisions(*decision_waveform(pattern), VDD, checks)
    assert decisions.reshape(CODES, 2)[:, 0].tolist() == low
    assert decisions.reshape(CODES, 2)[:, 1].tolist() == high
    assert difference == pytest.approx(np.full(2 * CODES, 0.05))


def test_q_between_rails_fails():
    pattern = [1] * (2 * CODES)
    with pytest.raises(CalibrationError, match="check 9 \\(code 4, select 1\\)"):
        calibration.read_decisions(*decision_waveform(pattern, q_level=0.6), VDD, calibration.all_checks())


def test_short_transient_fails():
    t, q, inp, inn = decision_waveform([0] * (2 * CODES))
    keep = t < calibration.check_time(40)
    with pytest.raises(CalibrationError, match="before the last decision"):
        calibration.read_decisions(t[keep], q[keep], inp[keep], inn[keep], VDD, calibration.all_checks())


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
    assert "low_simulated" not in part
    simulated = np.zeros((CODES, 2), dtype=bool)
    simulated[3, 1] = True
    part = calibration.Sweep(VDD, margins, decisions, 0.0, None, None, None, simulated=simulated).calibration()
    assert part["high_simulated"][3] == 1 and sum(part["high_simulated"]) == 1
    assert sum(part["low_simulated"]) == 0


def test_deck_uses_the_interface_port_orders():
    text = calibration.deck("header.spice", "cells.spice", VDD, True)
    assert "\ntran " not in text
    assert "xdriver_bias vdrv vdd 0 driver_bias" in text
    assert ("xrep pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] select vdrv inp inn vdd 0 replica"
            in text)
    assert "pulse_generator" not in text
    assert text.count("output_stage\n") == LEVELS
    assert "output_stage" not in calibration.deck("header.spice", "cells.spice", VDD, False)


def test_dc_and_transient_decks_run_apart_with_the_same_instances():
    dc = calibration.deck("header.spice", "cells.spice", VDD, False)
    checks = [(0, 0), (0, 1), (7, 1), (8, 1)]
    tran = calibration.deck("header.spice", "cells.spice", VDD, False, checks=checks)
    assert "\ntran " not in dc and "option rshunt" not in dc
    assert "\ndc " not in tran
    lines = tran.splitlines()
    for option in ("option method=gear", "option rshunt=1e12", "option trtol=1 chgtol=1e-16"):
        assert lines.index(option) < next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert instances(dc) == instances(tran)
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
    assert stop == pytest.approx(calibration.check_time(len(checks) - 1) + calibration.PERIOD / 2)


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
    numbers = [float(field) for field in calibration.register_pwl(values, VDD).split()]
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


def test_running_mean_of_a_short_run():
    ui = calibration.UI
    t, v = running_wave(30)
    end = calibration.RUN_START + 52 * ui
    kept = t <= end + ui / 2
    vdrv, settle = calibration.running_mean(t[kept], v[kept], 52)
    assert vdrv == pytest.approx(0.853, abs=2e-5)
    assert settle == 30
    with pytest.raises(CalibrationError, match="does not hold"):
        calibration.running_mean(t, v, calibration.RUN_WINDOW_UIS - 1)


def fake_running(monkeypatch, tmp_path, wave, uis):
    """running_point with ngspice replaced by a run that paused at uis UI on the waveform wave."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    probes = calibration.draw_probes(netlist, {**calibration.SHARED, **calibration.DRIVER_BIAS})
    decks = []

    def run_ngspice(run_dir, deck):
        decks.append(Path(deck).read_text())
        log = [f"{probe} = 0" for probe in probes] + ["rppd_sheet = 260", f"run_uis = {uis}", "sweep done"]
        (run_dir / f"{Path(deck).stem}.log").write_text("\n".join(log) + "\n")
        t, v = wave
        kept = t <= calibration.RUN_START + uis * calibration.UI + calibration.UI / 8
        lines = [" time v(vdrv)"] + [f" {a:.9e} {b:.9e}" for a, b in zip(t[kept], v[kept])]
        (run_dir / calibration.RUNNING_WAVE).write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(calibration, "run_ngspice", run_ngspice)
    monkeypatch.setattr(calibration, "write_spiceinit", lambda run_dir: None)
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2",
           "SIGNOFF_CORNER": "typical"}
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return env, run_dir, decks


def test_running_point_takes_the_run_where_it_paused(monkeypatch, tmp_path):
    env, run_dir, decks = fake_running(monkeypatch, tmp_path, running_wave(30), 52)
    point = calibration.running_point(run_dir, env)
    assert len(decks) == 1
    assert (point.uis, point.settle_ui) == (52, 30)
    assert point.vdrv == pytest.approx(0.853, abs=2e-5)
    assert point.spread < calibration.settling.BAND_V


def test_running_point_that_has_not_settled_at_the_limit_fails(monkeypatch, tmp_path):
    ui = calibration.UI
    t = np.linspace(0, calibration.RUN_START + calibration.RUN_LIMIT_UIS * ui, 40001)
    rising = 0.85 + 0.5e-3 * (t - calibration.RUN_START) / ui
    env, run_dir, decks = fake_running(monkeypatch, tmp_path, (t, rising), calibration.RUN_LIMIT_UIS)
    # 0.5 mV a UI spreads 6 mV over the window's four parts
    with pytest.raises(calibration.CalibrationError, match="spread 6.00 mV"):
        calibration.running_point(run_dir, env)
    assert len(decks) == 1
