"""The pull-up loop's checks as read from its transient, and the calibration's rule on them."""

import numpy as np
import pytest

from benches.pullup_transient import (CLK8_PERIOD, PERIOD, Check, follow_rule, read_checks, read_figures,
                                      rule_on_sweep)
from model.ngspice import BenchError

VDD = 1.2


def pairs(decisions):
    """Checks of codes 0, 1, ... with (low, high) decisions."""
    checks = []
    for code, (low, high) in enumerate(decisions):
        checks += [Check(code, 0, low, 0.0), Check(code, 1, high, 0.0)]
    return checks


def test_steps_while_only_the_low_check_fails():
    assert follow_rule(pairs([(0, 1)] * 5 + [(1, 1)])) == (5, False)
    assert follow_rule(pairs([(1, 1)])) == (0, False)


def test_a_failed_high_check_ends_at_code_zero():
    assert follow_rule(pairs([(0, 1), (0, 1), (0, 0)])) == (0, True)
    assert follow_rule(pairs([(0, 1), (1, 0)])) == (0, True)


def test_the_top_code_failing_low_ends_at_code_zero():
    assert follow_rule(pairs([(0, 1)] * 32)) == (0, True)


def test_a_sequence_against_the_rule_fails():
    # high before low
    swapped = [Check(0, 1, 1, 0.0), Check(0, 0, 0, 0.0)]
    with pytest.raises(BenchError, match="select"):
        follow_rule(swapped)
    # a step of two codes
    skipped = pairs([(0, 1)]) + [Check(2, 0, 1, 0.0), Check(2, 1, 1, 0.0)]
    with pytest.raises(BenchError, match="code 2"):
        follow_rule(skipped)
    # going on after both checks passed
    with pytest.raises(BenchError, match="more follow"):
        follow_rule(pairs([(1, 1), (1, 1)]))
    # stopping while the rule steps on
    with pytest.raises(BenchError, match="steps on"):
        follow_rule(pairs([(0, 1), (0, 1)]))
    with pytest.raises(BenchError, match="before the rule stops"):
        follow_rule(pairs([(0, 1)])[:1])


def test_rule_on_the_sweep():
    decisions = np.zeros((32, 2), dtype=int)
    decisions[7:, 0] = 1
    decisions[:21, 1] = 1
    assert rule_on_sweep(decisions) == (7, False)
    decisions[3:, 1] = 0
    assert rule_on_sweep(decisions) == (0, True)
    with pytest.raises(BenchError, match="shape"):
        rule_on_sweep(decisions[:16])


def logic_wave(decisions, tail=4):
    """A waveform as the loop writes it: cal_clk high in the second half of each period, the code
    and select changing as it falls, q deciding 5 ns after it rises, done after the last check."""
    step = 0.1e-9
    checks = 2 * len(decisions)
    t = np.arange(0, (checks + tail) * PERIOD, step)
    phase = np.mod(t, PERIOD)
    index = np.floor(t / PERIOD).astype(int)
    wave = {"time": t, "v(cal_clk)": np.where((phase >= PERIOD / 2) & (index < checks), VDD, 0.0)}
    code = np.minimum(index // 2, len(decisions) - 1)
    last = len(decisions) - 1
    low, high = decisions[last]
    final = last if (low and high) else 0
    code = np.where(index >= checks, final, code)
    for bit in range(5):
        wave[f"v(pu{bit}_a)"] = VDD * ((code >> bit) & 1)
    wave["v(sel_a)"] = np.where(index < checks, VDD * (index % 2), 0.0)
    flat = [value for pair in decisions for value in pair]
    decided = phase >= PERIOD / 2 + 5e-9
    q = np.zeros_like(t)
    for check in range(checks):
        q = np.where((index == check) & decided, VDD * flat[check], q)
        q = np.where((index == check + 1) & ~decided, VDD * flat[check], q)
    wave["v(q)"] = q
    wave["v(inp)"] = np.full_like(t, 0.6)
    wave["v(inn)"] = np.full_like(t, 0.55)
    wave["v(done_a)"] = np.where(t >= checks * PERIOD + CLK8_PERIOD, VDD, 0.0)
    wave["v(fail_a)"] = np.where(t >= checks * PERIOD + CLK8_PERIOD, VDD * (final == 0 and not (low and high)), 0.0)
    return wave


def test_checks_read_from_a_known_waveform():
    decisions = [(0, 1), (0, 1), (0, 1), (1, 1)]
    outcome = read_checks(logic_wave(decisions), VDD)
    assert [(check.code, check.select, check.decision) for check in outcome.checks] == [
        (0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1), (2, 0, 0), (2, 1, 1), (3, 0, 1), (3, 1, 1)]
    assert outcome.code == 3 and outcome.done == 1 and outcome.fail == 0
    assert outcome.checks[0].difference == pytest.approx(0.05)
    assert follow_rule(outcome.checks) == (3, False)


def test_a_failed_calibration_is_read_as_such():
    outcome = read_checks(logic_wave([(0, 1), (0, 0)]), VDD)
    assert outcome.code == 0 and outcome.fail == 1
    assert follow_rule(outcome.checks) == (0, True)


def test_a_run_without_done_or_with_a_bad_value_fails():
    wave = logic_wave([(0, 1), (1, 1)])
    wave["v(done_a)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="never rose"):
        read_checks(wave, VDD)
    wave = logic_wave([(0, 1), (1, 1)])
    wave["v(q)"][100] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        read_checks(wave, VDD)
    wave = logic_wave([(0, 1), (1, 1)])
    wave["v(sel_a)"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(BenchError, match="not at a rail"):
        read_checks(wave, VDD)


def test_figures_are_read_once_each(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("pu_code = 8\nmin_ohm = 47.50\nrule_agrees = 1\n")
    assert read_figures(log, ("pu_code", "min_ohm")) == {"pu_code": 8.0, "min_ohm": 47.5}
    log.write_text("pu_code = 8\npu_code = 9\nmin_ohm = 47.50\n")
    with pytest.raises(BenchError, match="2 times"):
        read_figures(log, ("pu_code",))
    log.write_text("min_ohm = 47.50\n")
    with pytest.raises(BenchError, match="0 times"):
        read_figures(log, ("pu_code",))
    log.write_text("pu_code = eight\n")
    with pytest.raises(BenchError, match="not a number"):
        read_figures(log, ("pu_code",))
    with pytest.raises(BenchError, match="cannot read"):
        read_figures(tmp_path / "missing.log", ("pu_code",))
