import numpy as np
import pytest

from model import characterise
from model.measure import MeasurementError

UI = characterise.UI


def near_end(step=0.04, rise_tau=30e-12, fall_tau=30e-12, lag=80e-12, before=-0.08, ripple=0.0):
    """Near end of the characterisation run: one segment's step on top of the other eleven."""
    t = np.arange(0, characterise.stop_time() + UI, 2e-12)
    t_rise = characterise.rise_time() + lag
    t_fall = characterise.fall_time() + lag
    rise = 1 - np.exp(-np.maximum(t - t_rise, 0) / rise_tau)
    fall = 1 - np.exp(-np.maximum(t - t_fall, 0) / fall_tau)
    v = before + step * (rise - fall) + ripple * np.sin(2 * np.pi * t / UI)
    return t, v


def test_known_step_is_measured():
    dt, rise, fall, segment = characterise.extract_edges(*near_end())
    assert dt == UI / characterise.PHASES
    assert segment == pytest.approx(0.04, rel=1e-3)
    assert rise[0] == pytest.approx(0.0, abs=1e-6)
    assert rise[-1] == pytest.approx(0.04, rel=1e-3)
    assert fall[-1] == pytest.approx(-0.04, rel=1e-3)
    assert len(rise) * dt >= 16 * UI and len(fall) * dt >= 16 * UI
    # the rise starts when the lag says, not a UI early or late
    assert np.argmax(rise > 0.02) * dt == pytest.approx(80e-12 + 30e-12 * np.log(2), abs=dt)


def crossing(lag, tau):
    """Half height of 1 - exp(-(t - lag) / tau), in UI."""
    return (lag + tau * np.log(2)) / UI


def figures(**shape):
    dt, rise, fall, _ = characterise.extract_edges(*near_end(**shape))
    return characterise.edge_figures(dt, rise, fall)


def test_known_step_gives_its_figures():
    found = figures()
    assert found["rise_step_v"] == pytest.approx(0.04, rel=1e-3)
    assert found["fall_step_v"] == pytest.approx(-0.04, rel=1e-3)
    assert found["step_mismatch"] == pytest.approx(0.0, abs=1e-3)
    assert found["rise_crossing_ui"] == pytest.approx(crossing(80e-12, 30e-12), abs=0.005)
    assert found["fall_crossing_ui"] == pytest.approx(crossing(80e-12, 30e-12), abs=0.005)
    assert characterise.steps_are_signed(found)


@pytest.mark.parametrize("rise_tau, fall_tau", [(20e-12, 60e-12), (60e-12, 20e-12)])
def test_uneven_edges_keep_their_own_crossings(rise_tau, fall_tau):
    found = figures(rise_tau=rise_tau, fall_tau=fall_tau)
    assert found["rise_crossing_ui"] == pytest.approx(crossing(80e-12, rise_tau), abs=0.005)
    assert found["fall_crossing_ui"] == pytest.approx(crossing(80e-12, fall_tau), abs=0.005)


def test_late_step_is_a_figure():
    # the step leaves its window 2 UI late, as the pulse generator's slow pulse end makes it
    found = figures(lag=2 * UI)
    assert found["rise_crossing_ui"] == pytest.approx(crossing(2 * UI, 30e-12), abs=0.005)
    assert found["rise_step_v"] == pytest.approx(0.04, rel=1e-3)


def test_inverted_step_is_a_figure():
    t, v = near_end()
    dt, rise, fall, segment = characterise.extract_edges(t, -v)
    found = characterise.edge_figures(dt, rise, fall)
    assert found["rise_step_v"] == pytest.approx(-0.04, rel=1e-3)
    assert found["fall_step_v"] == pytest.approx(0.04, rel=1e-3)
    assert segment == pytest.approx(-0.04, rel=1e-3)
    assert not characterise.steps_are_signed(found)
    assert found["rise_crossing_ui"] is None and found["fall_crossing_ui"] is None


@pytest.mark.parametrize("shift, mismatch", [(0.01, 0.01 / 0.035), (-0.01, -0.01 / 0.045)])
def test_unequal_steps_give_their_mismatch(shift, mismatch):
    # a level shift after the falling edge has begun shortens or lengthens the fall only
    t, v = near_end()
    v = v + shift * (t > characterise.fall_time() + 5 * UI)
    dt, rise, fall, _ = characterise.extract_edges(t, v)
    found = characterise.edge_figures(dt, rise, fall)
    assert found["rise_step_v"] == pytest.approx(0.04, rel=1e-3)
    assert found["fall_step_v"] == pytest.approx(-0.04 + shift, rel=1e-3)
    assert found["step_mismatch"] == pytest.approx(mismatch, rel=1e-3)


def test_short_run_fails():
    t, v = near_end()
    keep = t < characterise.fall_time() + 4 * UI
    with pytest.raises(MeasurementError, match="misses"):
        characterise.extract_edges(t[keep], v[keep])


def test_run_that_starts_after_the_rise_fails():
    t, v = near_end()
    keep = t > characterise.rise_time() - UI
    with pytest.raises(MeasurementError, match="misses"):
        characterise.extract_edges(t[keep], v[keep])


def test_nan_in_the_run_fails():
    t, v = near_end()
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        characterise.extract_edges(t, v)


# Deck

def deck_lines(tmp_path):
    env = {"SIGNOFF_CORNER": "typical", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    return characterise.write_deck(tmp_path, env, 1.2).read_text().splitlines()


def test_bench_buffers_drive_the_transmitter(tmp_path):
    # kit buffers are X A VDD VSS: the transmitter's input is the output of each buffer
    buffers = [line.split() for line in deck_lines(tmp_path) if line.startswith("xbuf")]
    assert len(buffers) == 5 + 24
    for fields in buffers:
        assert "_src" in fields[2]
        assert "_src" not in fields[1]


def test_only_the_test_segment_takes_the_pre_stream(tmp_path):
    taps, signs = characterise.segment_codes()
    assert taps[characterise.TEST_SEGMENT] == characterise.TAP_PRE
    assert signs[characterise.TEST_SEGMENT] == 0
    assert taps.count(characterise.TAP_MAIN) == 11
    # five of the other eleven are inverted, so the near end sits near its middle
    assert sum(signs) == 5


def test_pre_stream_rises_and_falls_once():
    stream = characterise.pre_stream(characterise.RISE_BIT + characterise.HOLD_UI + 8)
    assert list(np.flatnonzero(np.diff(stream))) == [characterise.RISE_BIT - 1,
                                                    characterise.RISE_BIT + characterise.HOLD_UI - 1]
    assert (characterise.RISE_BIT + characterise.WINDOW_LAG_UI) % 4 == 0


def test_near_common_mode_is_the_pads_mean_over_the_last_ui():
    t = np.linspace(0, characterise.stop_time(), 4001)
    end = t > characterise.stop_time() - characterise.SETTLE_UI * characterise.UI
    near_p = np.where(end, 0.90, 0.50)
    wave = {"v(near_p)": near_p, "v(near_n)": near_p + 0.1}
    assert characterise.near_common_mode(t, wave) == pytest.approx(0.95)


def test_run_holds_every_candidate_step_and_its_tails():
    for rise in characterise.rise_bits():
        # generator 0 opens the step, and the run holds both edges and their tails
        assert (rise + characterise.WINDOW_LAG_UI) % 4 == 0
        assert characterise.stop_time(rise) == pytest.approx(
            characterise.rise_time(rise) + (characterise.HOLD_UI + characterise.TAIL_UI) * UI)


def test_deck_follows_vdrv_and_not_the_corner_s_name(tmp_path):
    controls = {}
    for corner in ("typical", "slow", "slow_temp_-40.0"):
        env = {"SIGNOFF_CORNER": corner, "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
        lines = characterise.write_deck(tmp_path, env, 1.2).read_text().splitlines()
        tran = next(line for line in lines if line.startswith("tran "))
        assert float(tran.split()[2]) == pytest.approx(characterise.stop_time(characterise.RISE_BIT), rel=1e-4)
        # the pre word lines hold zero until the run sends the step
        assert all(line.split(" 0 pwl(")[1] == "0.0000e+00 0)" for line in lines if line.startswith("vpre"))
        controls[corner] = lines[lines.index(".control"):]
    assert controls["slow"] == controls["slow_temp_-40.0"]
    assert len(controls["slow"]) == len(controls["typical"])


def test_inverted_step_prints_no_crossing(capsys):
    t, v = near_end()
    dt, rise, fall, _ = characterise.extract_edges(t, -v)
    characterise.print_edge_figures(characterise.edge_figures(dt, rise, fall))
    printed = capsys.readouterr().out
    assert "rise_step_mv = -40.0" in printed and "fall_step_mv = 40.0" in printed
    assert "crossing" not in printed.replace("half-height crossings", "")
    assert "opens no eye" in printed


def test_late_step_prints_its_crossing(capsys):
    dt, rise, fall, _ = characterise.extract_edges(*near_end(lag=2 * UI))
    characterise.print_edge_figures(characterise.edge_figures(dt, rise, fall))
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["rise_crossing_ui"]) == pytest.approx(crossing(2 * UI, 30e-12), abs=0.005)
    assert "note" not in printed
