"""Deck, log parser and decision reader of the calibration sweep."""

from pathlib import Path

import numpy as np
import pytest

from model import calibration
from model.calibration import CODES, LEVELS, CalibrationError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def read_case(name):
    return (CASES / name).read_text()


def test_margins_are_inp_minus_inn_for_each_check():
    margins, levels, vdrv, probes = calibration.parse_log(read_case("calibration_good.log"), False)
    assert margins.shape == (CODES, 2)
    assert margins[0, 0] == pytest.approx(0.02, abs=1e-9)
    assert margins[31, 0] == pytest.approx(0.082, abs=1e-9)
    assert margins[0, 1] == pytest.approx(0.02, abs=1e-9)
    assert margins[31, 1] == pytest.approx(-0.011, abs=1e-9)
    assert levels is None and vdrv is None and probes is None


@pytest.mark.parametrize("name, message", [
    ("calibration_missing_margin.log", "no margin for code 17 select 1"),
    ("calibration_garbled.log", "log line 38"),
    ("calibration_unfinished.log", "did not reach its end"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(CalibrationError, match=message):
        calibration.parse_log(read_case(name), False)


def impedance_log(skip=None, side_word="n"):
    lines = [line for line in read_case("calibration_good.log").splitlines() if line != "sweep done"]
    for code in range(CODES):
        for level in range(LEVELS):
            lines.append(f"level {code} {level} {0.9 + 0.01 * level} {1.0 - 0.01 * level} 1.05")
            for side in ("p", side_word):
                line = f"probe {code} {level} {side} 30.0 -0.1 20.0 -0.05"
                if (code, level, side) != skip:
                    lines.append(line)
    lines.append("sweep done")
    return "\n".join(lines) + "\n"


def test_impedance_lines_fill_every_code_and_level():
    margins, levels, vdrv, probes = calibration.parse_log(impedance_log(), True)
    assert levels.shape == (CODES, LEVELS, 2)
    assert levels[3, 12, 0] == pytest.approx(1.02)
    assert levels[3, 12, 1] == pytest.approx(0.88)
    assert vdrv[31, 0] == pytest.approx(1.05)
    assert probes[5, 7, 1, 0] == complex(30.0, -0.1)
    assert probes[5, 7, 1, 1] == complex(20.0, -0.05)


def test_a_missing_probe_fails():
    with pytest.raises(CalibrationError, match="no probe for code 4 level 9"):
        calibration.parse_log(impedance_log(skip=(4, 9, "n")), True)


def test_a_probe_of_no_side_fails():
    with pytest.raises(CalibrationError, match="garbled probe"):
        calibration.parse_log(impedance_log(side_word="x"), True)


def test_impedance_is_required_when_asked():
    with pytest.raises(CalibrationError, match="no level for code 0 level 0"):
        calibration.parse_log(read_case("calibration_good.log"), True)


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
    assert "xdriver_bias vdrv vdd 0 driver_bias" in text
    assert ("xrep pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] select vdrv inp inn vdd 0 replica"
            in text)
    assert "xgen5 d[1] d_b[1] ph[1] ph[2] down_n[5] down_p[5] vdrv vdd 0 pulse_generator" in text
    assert text.count("pulse_generator\n") == 48
    assert "output_stage" not in calibration.deck("header.spice", "cells.spice", VDD, False)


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
