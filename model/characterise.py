#!/usr/bin/env python3
"""Near-end edges of one segment at one corner, from a short transistor run of the transmitter."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import characterisation, ngspice, settling  # noqa: E402
from model.measure import MeasurementError, read_wrdata  # noqa: E402
from model.ngspice import (EDGE, MAX_STEP, OPTRAN_STEP, SETTINGS, START, UI, BenchError,  # noqa: E402
                           bus, drawn_wiring, includes, run_bench, run_ngspice, word_launch, word_pwl,
                           write_spiceinit)

WINDOW_LAG_UI = 4           # stream bit k leaves in the pulse window k + 4 after its clk8 edge
PHASES = 64                 # samples per UI of the edge traces

# The test segment takes the pre stream, which is low until the step bit, high for HOLD_UI bits
# and low again. The step waits for vdrv to settle from the clocks' start, because an edge taken
# while vdrv moves carries the drift of the other segments' level. The run pauses before each
# candidate step goes out and checks vdrv's 4-UI means over the 16 UI before it
# (model/settling.py). The first candidate where they have settled is sent, by altering the pre
# word lines, which hold zero until then. Candidates are whole words, so the step's first bit is a
# word's bit 0, and RISE_BIT + WINDOW_LAG_UI stays a multiple of 4, so generator 0 opens the
# step. The last candidate goes out whatever vdrv does, and the drift then shows it.
FIRST_RISE_BIT = 24
RISE_BIT = 120
CHECK_LEAD = 100e-12        # pause this long before the step's word leaves its source
HOLD_UI = 16
TAIL_UI = 16
SETTLE_UI = 4
STEP_MISMATCH = 0.2         # rise against fall, as a fraction of the segment's step

# Eleven segments hold the main stream, which is all zeros: five inverted, six not.
TEST_SEGMENT = 0
INVERTED = range(1, 6)
TAP_MAIN, TAP_PRE = 0, 1
PU_CODE = 0

# Near end as the channel loads it: 50 ohm from each pad to a common node, so 100 ohm
# differential and no common-mode current at DC, as the channel with its 100 ohm far end.
# The node is held to ground by 20 pF, so above about 300 MHz the common mode also sees the
# channel's 50 ohm per leg.
TERMINATION = 50.0
COMMON_MODE_CAP = 20e-12

EDGE_VECTORS = ("v(near_p)", "v(near_n)", "v(xtx.vdrv)", "v(xtx.xbias.zero)", "v(xtx.xbias.amp)", "i(vddip)")

# The driver bias's slow states: the reservoir on vdrv and the error amplifier's integrator
RUNNING_NODES = {"vdrv": "v(xtx.vdrv)", "xbias.zero": "v(xtx.xbias.zero)", "xbias.amp": "v(xtx.xbias.amp)"}
GENERATOR = "model/characterise.py, run by the model bench (signoff sim signoff/tamseg.toml model --corner CORNER)"


def environment():
    return ngspice.environment("SIGNOFF_PROCESS", "SIGNOFF_TEMP")


def rise_bits():
    """Candidate bits for the step, earliest first."""
    return list(range(FIRST_RISE_BIT, RISE_BIT + 1, 8))


def check_time(rise, launch):
    """Time of the pause that decides whether the step goes out at bit rise."""
    return START + rise * UI + launch - CHECK_LEAD


def rise_time(rise=RISE_BIT):
    return START + (rise + WINDOW_LAG_UI) * UI


def fall_time(rise=RISE_BIT):
    return rise_time(rise) + HOLD_UI * UI


def stop_time(rise=RISE_BIT):
    return fall_time(rise) + TAIL_UI * UI


def pre_stream(n_bits, rise=RISE_BIT):
    stream = np.zeros(n_bits, dtype=np.int8)
    stream[rise:rise + HOLD_UI] = 1
    return stream


def segment_codes():
    taps, signs = [], []
    for segment in range(12):
        taps.append(TAP_PRE if segment == TEST_SEGMENT else TAP_MAIN)
        signs.append(1 if segment in INVERTED else 0)
    return taps, signs


def pre_words(rise):
    """The pre stream of a step at bit rise as words of 8 bits, through the end of its run."""
    n_words = int(np.ceil(stop_time(rise) / (8 * UI))) + 1
    return pre_stream(8 * n_words, rise).reshape(n_words, 8)


def bench_lines(vdd, launch):
    lines = [f"vddip vdd_ip 0 {vdd}", f"vbench vdd_bench 0 {vdd}", ""]

    # clocks through the kit's buffers
    lines.append("* clocks")
    for k in range(4):
        delay = START + k * UI - EDGE / 2
        lines.append(f"vph{k} ph_src{k} 0 pulse(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
                     f"{2 * UI - EDGE:.4e} {4 * UI:.4e})")
        lines.append(f"xbuf_ph{k} ph_in[{k}] ph_src{k} vdd_bench 0 sg13g2_buf_4")
    lines.append(f"vclk8 clk8_src 0 pulse(0 {vdd} {START - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                 f"{4 * UI - EDGE:.4e} {8 * UI:.4e})")
    lines.append("xbuf_clk8 clk8_in clk8_src vdd_bench 0 sg13g2_buf_4")
    lines.append("")

    # word bits
    lines.append("* word bits, all low until the run sends the step on pre")
    for name in ("pre", "main", "post"):
        for i in range(8):
            word = f"{name}_word[{i}]"
            if name == "pre":
                lines.append(f"v{name}{i} {name}_src{i} 0 pwl({word_pwl([0, 0], vdd, launch)})")
            else:
                lines.append(f"v{name}{i} {name}_src{i} 0 0")
            lines.append(f"xbuf_{name}{i} {word} {name}_src{i} vdd_bench 0 sg13g2_buf_2")
            lines.append(f"cw_{name}_word{i} {word} 0 20f")
    lines.append("")

    # static register bits through a register's source resistance
    lines.append("* register bits")
    taps, signs = segment_codes()
    for segment, (tap, sign) in enumerate(zip(taps, signs)):
        lines.append(f"vtap{2 * segment + 1} tap_src{2 * segment + 1} 0 {vdd * (tap >> 1)}")
        lines.append(f"rtap{2 * segment + 1} seg_tap[{2 * segment + 1}] tap_src{2 * segment + 1} 1k")
        lines.append(f"vtap{2 * segment} tap_src{2 * segment} 0 {vdd * (tap & 1)}")
        lines.append(f"rtap{2 * segment} seg_tap[{2 * segment}] tap_src{2 * segment} 1k")
        lines.append(f"vsign{segment} sign_src{segment} 0 {vdd * sign}")
        lines.append(f"rsign{segment} seg_sign[{segment}] sign_src{segment} 1k")
    for bit in range(5):
        lines.append(f"vcode{bit} code_src{bit} 0 {vdd * ((PU_CODE >> bit) & 1)}")
        lines.append(f"rcode{bit} pu_code[{bit}] code_src{bit} 1k")
    lines.append("vselect select_src 0 0")
    lines.append("rselect cal_select select_src 1k")
    lines.append("vcalclk cal_clk_src 0 0")
    lines.append("rcalclk cal_clk cal_clk_src 1k")
    return lines


def transmitter_line():
    ports = [bus("pre_word", 7), bus("main_word", 7), bus("post_word", 7), "clk8_in", bus("ph_in", 3),
             bus("seg_tap", 23), bus("seg_sign", 11), bus("pu_code", 4),
             "cal_select cal_clk cal_result near_p near_n vdd_ip 0 tamseg_tx"]
    return "xtx " + " ".join(ports)


def step_transient(vdd, launch, output, vectors):
    """Control lines of the run: paused before each candidate step until vdrv has settled, then
    the step sent on the pre word lines and the run ended after its tails. They print the bit
    that carried the step and the spread of vdrv's means before it."""
    candidates = rise_bits()
    first, last = candidates[0], candidates[-1]
    vectors = " ".join(vectors)
    lines = [f".save {vectors}",
             ".control",
             *SETTINGS,
             "option numdgt=7",
             # Newton, gmin and source stepping all fail on the whole transmitter, as in
             # the other transmitter decks, so go straight to the transient op.
             f"optran 0 0 0 {OPTRAN_STEP} 200n 0",
             f"let step_bit = {first}",
             f"let step_check = {check_time(first, launch):.6e}",
             "let step_sent = 0",
             f"stop when time > {check_time(first, launch):.6e}",
             f"tran 1p {stop_time(last):.6e} 0 {MAX_STEP}",
             "dowhile step_sent = 0",
             *("  " + line for line in settling.control_lines("v(xtx.vdrv)", "step_check")),
             f"  if vdrv_spread <= {settling.BAND_V:g} | step_bit >= {last}",
             "    let step_sent = 1",
             "  else",
             "    let step_bit = step_bit + 8",
             f"    let step_check = step_check + {8 * UI:.6e}",
             "    delete all",
             "    stop when time > $&step_check",
             "    resume",
             "  end",
             "end",
             'echo "step_bit = $&step_bit"',
             'echo "step_spread = $&vdrv_spread"',
             "delete all"]
    # send the step, then stop after its tails
    for rise in candidates:
        words = pre_words(rise)
        lines.append(f"if step_bit = {rise}")
        lines += [f"  alter @vpre{i}[pwl] = [ {word_pwl(words[:, i], vdd, launch)} ]" for i in range(8)]
        if rise < last:
            lines.append(f"  stop when time > {stop_time(rise):.6e}")
        lines += ["  resume", "end"]
    return lines + ["rusage all",
                    f"wrdata {output} {vectors}",
                    ".endc",
                    ".end"]


def write_deck(run_dir, env, vdd):
    launch = word_launch(env["SIGNOFF_CORNER"])
    lines = [f"* tamseg characterisation, one segment's edges, corner {env['SIGNOFF_CORNER']}",
             *includes(env),
             ""]
    lines += bench_lines(vdd, launch)
    lines += ["", transmitter_line(), "",
              "* near-end load",
              f"rterm_p near_p near_mid {TERMINATION}",
              f"rterm_n near_n near_mid {TERMINATION}",
              f"cterm near_mid 0 {COMMON_MODE_CAP}",
              ""]
    lines += step_transient(vdd, launch, "edges.txt", EDGE_VECTORS)

    deck = run_dir / "characterise.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_step(log):
    """The bit that carried the step, as the run printed it."""
    text = Path(log).read_text(errors="replace")
    found = re.findall(r"(?m)^step_bit = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the characterisation printed its step bit {len(found)} times, not once, see {log}")
    try:
        rise = float(found[0])
    except ValueError as error:
        raise BenchError(f"step bit {found[0]!r} is not a number, see {log}") from error
    if rise not in rise_bits():
        raise BenchError(f"step bit {found[0]} is not one of the run's candidates, see {log}")
    return int(rise)


def extract_edges(t, near, ui=UI, t_rise=None, t_fall=None, hold_ui=HOLD_UI, tail_ui=TAIL_UI):
    """Rising and falling traces sampled from their window edges, each less its level before.

    The level before an edge ripples at the UI rate in proportion to the near-end level, so the
    last SETTLE_UI before the edge are repeated forward as its baseline. The trace then starts
    at zero and carries the change of the ripple as well as the change of the level.
    """
    t_rise = rise_time() if t_rise is None else t_rise
    t_fall = fall_time() if t_fall is None else t_fall
    dt = ui / PHASES
    settle = SETTLE_UI * ui
    if t[0] > t_rise - settle or t[-1] < t_fall + tail_ui * ui - dt:
        raise MeasurementError(
            f"the run covers {t[0]:.4g} to {t[-1]:.4g} s, which misses an edge or its settling")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(near))):
        raise MeasurementError("the near-end waveform holds a value that is not finite")

    def trace(start, length_ui):
        count = int(length_ui * PHASES)
        period = SETTLE_UI * PHASES
        before = np.interp(start - settle + np.arange(period) * dt, t, near)
        samples = np.interp(start + np.arange(count) * dt, t, near)
        return samples - np.resize(before, count)

    rise = trace(t_rise, hold_ui)
    fall = trace(t_fall, tail_ui)
    return dt, rise, fall, (settled_step(rise) - settled_step(fall)) / 2


def settled_step(trace):
    """Mean of an edge trace over its last SETTLE_UI."""
    return float(np.mean(trace[-SETTLE_UI * PHASES:]))


def half_height_crossing(trace, dt, ui=UI):
    """UI from the window's opening until an edge first passes half its settled step.

    The crossing is interpolated between samples.
    """
    step = settled_step(trace)
    beyond = np.flatnonzero(trace * np.sign(step) > abs(step) / 2)
    index = int(beyond[0])
    if index == 0:
        return 0.0
    before, after = trace[index - 1], trace[index]
    fraction = (step / 2 - before) / (after - before)
    return float((index - 1 + fraction) * dt / ui)


def edge_figures(dt, rise, fall, ui=UI):
    """The segment's steps, their imbalance and the half-height crossing of each edge.

    These describe the circuit, so the bench prints them whatever they are. The crossings are
    None where an edge does not step the way it was sent.
    """
    rise_step = settled_step(rise)
    fall_step = settled_step(fall)
    segment = (rise_step - fall_step) / 2
    return {
        "rise_step_v": rise_step,
        "fall_step_v": fall_step,
        "step_mismatch": (rise_step + fall_step) / segment if segment > 0 else None,
        "rise_crossing_ui": half_height_crossing(rise, dt, ui) if rise_step > 0 else None,
        "fall_crossing_ui": half_height_crossing(fall, dt, ui) if fall_step < 0 else None,
    }


def steps_are_signed(figures):
    """True where the segment rises when sent a 1 and falls when sent a 0."""
    return figures["rise_step_v"] > 0 and figures["fall_step_v"] < 0


def print_edge_figures(figures):
    print(f"rise_step_mv = {figures['rise_step_v'] * 1e3:.2f}")
    print(f"fall_step_mv = {figures['fall_step_v'] * 1e3:.2f}")
    if figures["step_mismatch"] is not None:
        print(f"step_mismatch_pct = {figures['step_mismatch'] * 100:.2f}")
    for name in ("rise_crossing_ui", "fall_crossing_ui"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.3f}")
    if figures["step_mismatch"] is not None and abs(figures["step_mismatch"]) > STEP_MISMATCH:
        print(f"note: the rising and falling steps differ by more than {STEP_MISMATCH:.0%} of the "
              f"segment's step, and the model takes their mean")
    if not steps_are_signed(figures):
        print("note: the segment does not step up for a 1 and down for a 0, so it opens no eye "
              "and has no half-height crossings")


def vdrv_drift(t, vdrv, rise=RISE_BIT):
    """Change of vdrv, averaged over 4 UI, from just before the rising edge to the end of the run."""
    window = SETTLE_UI * UI
    start = (t > rise_time(rise) - window) & (t <= rise_time(rise))
    end = t > stop_time(rise) - window
    if not start.any() or not end.any():
        raise MeasurementError("the run does not cover the vdrv windows")
    return float(np.mean(vdrv[end]) - np.mean(vdrv[start]))


def end_mean(t, values):
    """Mean of a waveform over the last SETTLE_UI of the run."""
    end = t > t[-1] - SETTLE_UI * UI
    if not end.any():
        raise MeasurementError("the run does not cover its last UI")
    return round(float(np.mean(values[end])), 6)


def running_point(t, wave):
    """The driver bias's slow states, each the mean of its last SETTLE_UI of the run."""
    return {node: end_mean(t, wave[vector]) for node, vector in RUNNING_NODES.items()}


def near_common_mode(t, wave):
    """Common mode of the two pads, the mean of the last SETTLE_UI of the run."""
    return end_mean(t, (wave["v(near_p)"] + wave["v(near_n)"]) / 2)


def git_commit():
    try:
        result = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "netlist"], cwd=ROOT,
                               capture_output=True, text=True)
    except OSError:
        return "unknown"
    if result.returncode != 0:
        return "unknown"
    commit = result.stdout.strip()
    return commit + (" with uncommitted cells or netlists" if dirty.stdout.strip() else "")


def netlist_source(netlist):
    try:
        drawn_wiring(netlist)
    except BenchError:
        return "schematic"
    return "schematic, output stage extracted"


def calibration_sweep(run_dir, env):
    """The replica and strongarm at every pull-up code."""
    from model import calibration

    try:
        return calibration.sweep(run_dir, env)
    except calibration.CalibrationError as error:
        raise BenchError(f"calibration sweep failed: {error}") from error


def characterise(run_dir, env):
    run_dir = Path(run_dir)
    vdd = float(env["SIGNOFF_VDD"])
    commit = git_commit()
    write_spiceinit(run_dir)
    deck = write_deck(run_dir, env, vdd)
    cpu = run_ngspice(run_dir, deck)
    step_bit = read_step(run_dir / "characterise.log")

    wave = read_wrdata(run_dir / "edges.txt", list(EDGE_VECTORS))
    spread = settling.spread(wave["time"], wave["v(xtx.vdrv)"],
                             check_time(step_bit, word_launch(env["SIGNOFF_CORNER"])))
    if spread > settling.BAND_V:
        print(f"note: vdrv's 4-UI means still spread {spread * 1e3:.2f} mV when the step went out "
              f"at bit {step_bit}, the last the run waits for")
    dt, rise, fall, segment_v = extract_edges(wave["time"], wave["v(near_p)"] - wave["v(near_n)"],
                                              t_rise=rise_time(step_bit), t_fall=fall_time(step_bit))
    drift = vdrv_drift(wave["time"], wave["v(xtx.vdrv)"], step_bit)
    figures = edge_figures(dt, rise, fall)

    data = {
        "format": characterisation.FORMAT,
        "generator": GENERATOR.replace("CORNER", env["SIGNOFF_CORNER"]),
        "commit": commit,
        "corner": env["SIGNOFF_CORNER"],
        "process": env["SIGNOFF_PROCESS"],
        "vdd": vdd,
        "temp": float(env["SIGNOFF_TEMP"]),
        "source": netlist_source(env["SIGNOFF_NETLIST"]),
        "ui_s": UI,
        "edges": {"dt_s": dt, "rise_v": [round(float(v), 7) for v in rise],
                  "fall_v": [round(float(v), 7) for v in fall]},
        "levels": {"segment_v": round(segment_v, 7)},
        "edge_figures": figures,
        "pu_code_characterised": PU_CODE,
        "run_ui": round(stop_time(step_bit) / UI, 6),
        "step_bit": step_bit,
        "vdrv_spread_before_step_v": round(spread, 6),
        "vdrv_drift_v": round(drift, 6),
        "running_point_v": running_point(wave["time"], wave),
        "near_common_mode_v": near_common_mode(wave["time"], wave),
    }
    data["calibration"] = calibration_sweep(run_dir, env)
    return data, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="characterisation file (default: in the run folder)")
    arguments = parser.parse_args(argv)

    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    out = arguments.out or run_dir / f"characterisation_{env['SIGNOFF_CORNER']}.json"
    data, cpu = characterise(run_dir, env)
    out.write_text(json.dumps(data, indent=1) + "\n")
    if steps_are_signed(data["edge_figures"]):
        characterisation.read(out)

    print_edge_figures(data["edge_figures"])
    print(f"segment_mv = {data['levels']['segment_v'] * 1e3:.2f}")
    print(f"calibration_codes = {len(data['calibration']['codes']) if 'calibration' in data else 0}")
    print(f"vdrv_drift_mv = {data['vdrv_drift_v'] * 1e3:.2f}")
    print(f"step_bit = {data['step_bit']}")
    print(f"vdrv_spread_before_step_mv = {data['vdrv_spread_before_step_v'] * 1e3:.3f}")
    print(f"characterise_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    run_bench(main, "characterisation", characterisation.CharacterisationError)
