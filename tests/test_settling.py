"""vdrv's settling rule, in Python and in the ngspice runs that pause on it."""

import re

import numpy as np
import pytest

from model import calibration, characterise, settling
from model.measure import MeasurementError, read_wrdata
from tests.ngspice_batch import run_batch

UI = settling.UI


def parts_wave(levels, end=40 * UI, points_per_ui=50):
    """Flat at each level over one part of the window that ends at end, and at levels[0] before."""
    t = np.linspace(0, end + UI, int((end + UI) / UI * points_per_ui) + 1)
    length = settling.WINDOW_UIS * UI / settling.PARTS
    start = end - settling.WINDOW_UIS * UI
    v = np.full(t.size, float(levels[0]))
    for part, level in enumerate(levels):
        v[t >= start + part * length] = level
    return t, v


def test_spread_of_known_parts():
    t, v = parts_wave([0.850, 0.852, 0.851, 0.8535])
    means = settling.part_means(t, v, 40 * UI)
    # each part holds its level apart from the one sample interval at its start
    assert means == pytest.approx([0.850, 0.852, 0.851, 0.8535], abs=2e-5)
    assert settling.spread(t, v, 40 * UI) == pytest.approx(3.5e-3, abs=5e-5)


def test_spread_does_not_depend_on_the_order_or_the_sign():
    rising = settling.spread(*parts_wave([0.85, 0.851, 0.852, 0.853]), 40 * UI)
    falling = settling.spread(*parts_wave([0.853, 0.852, 0.851, 0.85]), 40 * UI)
    assert rising == pytest.approx(falling, abs=1e-6) == pytest.approx(3e-3, abs=5e-5)


def test_spread_of_a_ramp_is_its_slope_over_twelve_ui():
    t = np.linspace(0, 40 * UI, 4001)
    v = 0.85 + 0.1e-3 / UI * t
    assert settling.spread(t, v, 40 * UI) == pytest.approx(1.2e-3, rel=1e-3)


def test_ripple_at_the_ui_rate_does_not_spread():
    t = np.linspace(0, 40 * UI, 40 * 64 + 1)
    v = 0.85 + 10e-3 * np.sin(2 * np.pi * t / UI)
    assert settling.spread(t, v, 40 * UI) < 1e-5


def test_window_outside_the_run_fails():
    t, v = parts_wave([0.85] * 4)
    with pytest.raises(MeasurementError, match="window"):
        settling.spread(t, v, 10 * UI)
    with pytest.raises(MeasurementError, match="window"):
        settling.spread(t, v, 60 * UI)


def test_garbled_waveform_fails():
    t, v = parts_wave([0.85] * 4)
    v[300] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        settling.spread(t, v, 40 * UI)
    with pytest.raises(MeasurementError, match="no usable"):
        settling.spread(t[:1], v[:1], 40 * UI)


# ngspice runs of the pausing transients on a behavioural vdrv

def run_deck(folder, text):
    returncode, log = run_batch(folder, text, "the settling runs")
    if returncode != 0:
        raise RuntimeError(f"ngspice exited with {returncode}:\n{log[-2000:]}")
    return log


def exponential(t, start, level, step, tau):
    return level + step * np.exp(-np.maximum(t - start, 0) / tau)


def first_settled(start, first, step, limit, level, size, tau, end_of):
    """The first pause whose window has settled, from the waveform itself."""
    t = np.linspace(0, end_of(limit), 200001)
    v = exponential(t, start, level, size, tau)
    for pause in range(first, limit + 1, step):
        if settling.spread(t, v, end_of(pause)) <= settling.BAND_V:
            return pause
    return limit


@pytest.mark.parametrize("tau_ui", [6, 14])
def test_running_run_ends_at_the_first_settled_pause(tmp_path, tau_ui):
    tau = tau_ui * UI
    start = calibration.RUN_START
    deck = "\n".join([
        "* pausing running run on a behavioural vdrv",
        f"bvdrv vdrv 0 v = 0.92 - 0.08 * exp(-max(time - {start:g}, 0) / {tau:g})",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *calibration.settling_run_lines(),
        "wrdata running.txt v(vdrv)",
        ".endc",
        ".end"]) + "\n"
    log = run_deck(tmp_path, deck)
    uis = calibration.read_run_uis(log)

    def end_of(pause):
        return start + pause * UI

    expected = first_settled(start, calibration.RUN_FIRST_UIS, calibration.RUN_STEP_UIS,
                             calibration.RUN_LIMIT_UIS, 0.92, -0.08, tau, end_of)
    assert uis == expected
    assert calibration.RUN_FIRST_UIS < uis < calibration.RUN_LIMIT_UIS
    wave = read_wrdata(tmp_path / "running.txt", ["v(vdrv)"])
    # the run stops at the pause, not at the limit
    assert end_of(uis) <= wave["time"][-1] < end_of(uis) + UI
    assert settling.spread(wave["time"], wave["v(vdrv)"], end_of(uis)) <= settling.BAND_V


def test_running_run_that_never_settles_ends_at_the_limit(tmp_path):
    deck = "\n".join([
        "* a vdrv that keeps rising",
        "bvdrv vdrv 0 v = 0.8 + 1e6 * time",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *calibration.settling_run_lines(),
        "wrdata running.txt v(vdrv)",
        ".endc",
        ".end"]) + "\n"
    log = run_deck(tmp_path, deck)
    assert calibration.read_run_uis(log) == calibration.RUN_LIMIT_UIS


LAUNCH = 0.6e-9


def step_deck(expression):
    """The characterisation's control lines on a behavioural vdrv inside xtx, with the pre word
    sources as the deck writes them."""
    lines = ["* pausing characterisation on a behavioural vdrv",
             ".subckt box",
             f"bvdrv vdrv 0 v = {expression}",
             ".ends",
             "xtx box"]
    lines += [line for line in characterise.bench_lines(1.2, LAUNCH) if line.startswith("vpre")]
    lines += characterise.step_transient(1.2, LAUNCH, "edges.txt", ("v(xtx.vdrv)", "v(pre_src0)", "v(pre_src7)"))
    return "\n".join(line for line in lines if not line.startswith(("optran", "option"))) + "\n"


def step_edges(t, v, middle=0.6):
    """Times where v crosses middle, interpolated."""
    index = np.flatnonzero(np.diff((v > middle).astype(int)))
    return [float(np.interp(middle, sorted([v[i], v[i + 1]]),
                            [t[i], t[i + 1]] if v[i] < v[i + 1] else [t[i + 1], t[i]])) for i in index]


@pytest.mark.parametrize("tau_ui", [5, 12])
def test_step_goes_out_at_the_first_settled_candidate(tmp_path, tau_ui):
    tau = tau_ui * UI
    start = characterise.START
    log = run_deck(tmp_path, step_deck(f"0.92 - 0.08 * exp(-max(time - {start:g}, 0) / {tau:g})"))
    (tmp_path / "characterise.log").write_text(log)
    rise = characterise.read_step(tmp_path / "characterise.log")

    def end_of(bit):
        return characterise.check_time(bit, LAUNCH)

    candidates = characterise.rise_bits()
    expected = first_settled(start, candidates[0], 8, candidates[-1], 0.92, -0.08, tau, end_of)
    assert rise == expected
    assert candidates[0] < rise < candidates[-1]

    wave = read_wrdata(tmp_path / "edges.txt", ["v(pre_src0)", "v(pre_src7)", "v(xtx.vdrv)"])
    t = wave["time"]
    # every pre bit rises with the step's word and falls two words later, as word_pwl sends them
    word = characterise.START + rise * UI + LAUNCH
    for name in ("v(pre_src0)", "v(pre_src7)"):
        edges = step_edges(t, wave[name])
        assert edges == pytest.approx([word + 30e-12, word + 16 * UI + 30e-12], abs=3e-12)
    # the run ends after the falling edge's tail, and the decision saw a settled vdrv
    assert characterise.stop_time(rise) <= t[-1] < characterise.stop_time(rise) + UI
    assert settling.spread(t, wave["v(xtx.vdrv)"], end_of(rise)) <= settling.BAND_V
    assert settling.spread(t, wave["v(xtx.vdrv)"], end_of(rise - 8)) > settling.BAND_V


def test_step_goes_out_at_the_last_candidate_when_vdrv_never_settles(tmp_path):
    log = run_deck(tmp_path, step_deck("0.8 + 1e6 * time"))
    (tmp_path / "characterise.log").write_text(log)
    rise = characterise.read_step(tmp_path / "characterise.log")
    assert rise == characterise.RISE_BIT
    wave = read_wrdata(tmp_path / "edges.txt", ["v(pre_src0)"])
    assert step_edges(wave["time"], wave["v(pre_src0)"])[0] == pytest.approx(
        characterise.START + rise * UI + LAUNCH + 30e-12, abs=3e-12)


@pytest.mark.parametrize("log, message", [
    ("", "0 times"),
    ("step_bit = 32\nstep_bit = 40\n", "2 times"),
    ("step_bit = 36\n", "not one of"),
    ("step_bit = abc\n", "not a number"),
])
def test_bad_step_bit_fails(tmp_path, log, message):
    (tmp_path / "characterise.log").write_text(log)
    with pytest.raises(characterise.BenchError, match=message):
        characterise.read_step(tmp_path / "characterise.log")


@pytest.mark.parametrize("log, message", [
    ("", "0 times"),
    ("run_uis = 40\nrun_uis = 44\n", "2 times"),
    ("run_uis = 8\n", "not one of"),
    ("run_uis = 40.5\n", "not one of"),
    ("run_uis = x\n", "not a number"),
])
def test_bad_run_length_fails(log, message):
    with pytest.raises(calibration.CalibrationError, match=message):
        calibration.read_run_uis(log)


def test_candidates_open_with_generator_zero():
    for rise in characterise.rise_bits():
        assert (rise + characterise.WINDOW_LAG_UI) % 4 == 0
        assert rise % 8 == 0
        assert characterise.check_time(rise, LAUNCH) - settling.WINDOW_UIS * UI > characterise.START


def test_running_deck_pauses_on_its_own_vdrv():
    text = calibration.running_deck("header.spice", "cells.spice", 1.2)
    assert re.search(r"(?m)^tran 1p \S+ 0 4e-11$", text)
    assert "meas tran vdrv_spread_part avg v(vdrv)" in text
    assert 'echo "run_uis = $&run_uis"' in text
