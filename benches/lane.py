#!/usr/bin/env python3
"""Lane testbench: PRBS7 from the bench through the transmitter, pads and channel."""

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import (MeasurementError, energy_per_bit, margin_width, measure_eye,  # noqa: E402
                           read_wrdata, run_dips, supply_ripple)
from model.characterise import RUNNING_NODES  # noqa: E402
from model.ngspice import (EDGE, START, UI, BenchError, bus, drawn_wiring, environment,  # noqa: E402
                           includes, operating_point, read_operating_point, report_progress, run_bench,
                           run_ngspice, start_lines, transient, transient_cost, word_launch, word_pwl,
                           write_spiceinit)
from model.prbs import prbs7  # noqa: E402

# The PRBS run starts from the running point of the bench's own characterisation, the driver
# bias's slow states and the pads' common mode, with its clocks held for only PRBS_START. Held
# for 2 UI, the driver bias lifted vdrv by 20 mV and the pads sent a common-mode dip of 0.15 V
# down the channel, which came back after 32 UI. The compared bits start after 40 UI, because
# the edges' tails reach that far back: the model's eye moves by 5 mV between 24 and 32 UI and
# its width until 40 UI, with constant bits ahead of the stream. The wiring check reads only a
# sign and starts from the clocks stopped, pinned at the operating point that the channel's DC
# resistance gives.
#
# The model takes the bits before the stream to repeat its first bit, so the stream starts in
# the PRBS's run of seven ones, which the retimers' held state also sends, and the pads start at
# the difference that the model gives a long run of ones. Started at the stopped difference
# (309 mV at ss, 1.14 V, -40 C, where the model gave the stream's first zeros -118 mV), the
# channel's slow tail lifted the early compared zeros and the model read the eye 15 % high.
PRBS_START = 100e-12
STARTUP_UI = 40
SINGLE_STARTUP_UI = 16
# Each held state of the driver bias at the first time point against the running point. A start
# that misses it has fallen back on the clocks stopped, from which vdrv needs about 60 UI at slow,
# more than the start-up, so the bench fails it. vdrv alone is not enough, because at fast the
# stopped and running vdrv differ by only 1.7 mV while the amplifier's states differ by 26 to 29 mV.
START_TOLERANCE = 1e-3
SETTLE_BAND = 0.01
PROGRESS_UI = 10
COMPARED_BITS = 127
NO_RESPONSE = 0.05
LATENCY_MAX_UI = 24        # far-end latency 21 UI at typical and fast, 22 at slow
EYE_MARGIN = 0.025         # half the height row, for the width printed beside the row's (design review, case G2)
TRANSMITTER = "xlane.xtx."
RECEIVER = 100.0
CHANNEL_NETLIST = ROOT / "channel" / "channel.spice"
FOLLOW_PADS = (TRANSMITTER + "xpad_p.", TRANSMITTER + "xpad_n.", "xlane.xpad_rxp.", "xlane.xpad_rxn.")
FIGURE_VECTORS = ("v(rx_p)", "v(rx_n)", "v(near_p)", "v(near_n)", "i(vddip)")
LANE_VECTORS = FIGURE_VECTORS + tuple(f"v({TRANSMITTER}{node})" for node in RUNNING_NODES)

TAP_MAIN, TAP_PRE, TAP_POST = 0, 1, 2

# Package supply: two bond wires on each of vdd and vss, each 1.5 mm of 25 um gold at 1 nH/mm and
# 50 mohm/mm, with no mutual inductance taken between the two. The decap cell is on the die.
BOND_WIRES = 2
BOND_INDUCTANCE = 1.5e-9 / BOND_WIRES
BOND_RESISTANCE = 0.075 / BOND_WIRES
DIE_VECTORS = ("v(vdd_ip)", "v(vss_ip)")


class Progress:
    """Lines of the bench's progress in the run folder's progress.log, which make lane shows.

    signoff keeps a command bench's output until the bench ends, so the lines go to a file.
    A transient is reported every PROGRESS_UI of simulated time, and another deck every tenth
    of its stop time.
    """

    def __init__(self, path):
        self.path = Path(path)
        self.path.write_text("")
        self.started = time.monotonic()
        self.reported = {}

    def step(self, text):
        elapsed = int(time.monotonic() - self.started)
        with open(self.path, "a") as handle:
            handle.write(f"{elapsed // 60:3d}:{elapsed % 60:02d}  {text}\n")

    def transient(self, deck, now, stop):
        interval = PROGRESS_UI * UI if deck == "lane" or stop is None else stop / 10
        mark = int(now / interval)
        if mark <= self.reported.get(deck, 0):
            return
        self.reported[deck] = mark
        if deck == "lane":
            self.step(f"transient: UI {now / UI:.0f} of {stop / UI:.0f}" if stop else
                      f"transient: UI {now / UI:.0f}")
        elif stop:
            self.step(f"{deck}: {now * 1e9:.1f} of {stop * 1e9:.1f} ns")
        else:
            self.step(f"{deck}: {now * 1e9:.1f} ns")


def segment_codes(pre, post):
    """Thermometer allocation: pre segments first, then post, then main."""
    if pre < 0 or post < 0 or pre + post > 12:
        raise BenchError(f"bad allocation pre {pre} post {post}")
    taps, signs = [], []
    for segment in range(12):
        if segment < pre:
            taps.append(TAP_PRE)
            signs.append(1)
        elif segment < pre + post:
            taps.append(TAP_POST)
            signs.append(1)
        else:
            taps.append(TAP_MAIN)
            signs.append(0)
    return taps, signs


def main_stream(pattern, n_bits):
    if pattern == "prbs":
        period = prbs7(127)
        first = longest_run(period)
        return np.array([period[(first + i) % 127] for i in range(n_bits + 2)], dtype=np.int8)
    if pattern == "single":
        bits = np.zeros(n_bits + 2, dtype=np.int8)
        bits[1 + SINGLE_STARTUP_UI + 8] = 1
        return bits
    raise BenchError(f"unknown pattern {pattern}")


def longest_run(period):
    """Index of the first bit of the longest run of ones in a periodic sequence."""
    bits = np.asarray(period)
    if bits.ndim != 1 or not bits.any() or bits.all():
        raise BenchError("a run of ones needs a sequence with ones and zeros")
    rotated = np.roll(bits, -int(np.flatnonzero(bits == 0)[0]))
    best, start, length = 0, 0, 0
    for index, bit in enumerate(rotated):
        length = length + 1 if bit else 0
        if length > best:
            best, start = length, index - length + 1
    return (start + int(np.flatnonzero(bits == 0)[0])) % bits.size


def tap_words(stream, n_words):
    """Words of each tap, bit 0 sent first: main is the stream, pre one bit ahead, post one behind.

    stream holds one bit before and one after the bits sent, as main_stream gives it. Returns
    an array of shape (n_words, 8) for each tap, padded with zeros past the end of the stream.
    """
    taps = {"main": stream[1:], "pre": stream[2:], "post": stream[:-1]}
    words = {}
    for name, bits in taps.items():
        padded = np.zeros(8 * n_words, dtype=np.int8)
        count = min(len(bits), len(padded))
        padded[:count] = bits[:count]
        words[name] = padded.reshape(n_words, 8)
    return words


def sources(stream, vdd, t_stop, pu_code, pre, post, launch, start=START, registers=None):
    """Bench sources: clocks, word bits, register bits and the two supplies. The words leave at
    launch from each clk8 edge, and the tap and sign bits hold the allocation pre, post unless
    registers gives their source lines."""
    lines = [f"vddip vdd_ip 0 {vdd}", f"vbench vdd_bench 0 {vdd}"]

    # Clocks, held until start as in the UI before it: ph2 and ph3 high, so that generator 3 of
    # every segment has its window open and the output stage carries its running current. Held
    # all low, every window closes, the pulse nodes float, and the stage draws 34 mA at typical
    # with its outputs at 0.39 V, which the channel takes two round trips to recover from.
    for k in range(4):
        if k < 2:
            delay, levels = start + k * UI - EDGE / 2, f"0 {vdd}"
        else:
            delay, levels = start + (k - 2) * UI - EDGE / 2, f"{vdd} 0"
        lines.append(f"vph{k} ph_src[{k}] 0 pulse({levels} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
                     f"{2 * UI - EDGE:.4e} {4 * UI:.4e})")
    lines.append(f"vclk8 clk8_src 0 pulse(0 {vdd} {start - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                 f"{4 * UI - EDGE:.4e} {8 * UI:.4e})")
    # The logic holds the comparator clock low once calibration has ended, so it stays low here
    lines.append("vcalclk cal_clk_src 0 0")

    # word bits
    n_words = int(np.ceil(t_stop / (8 * UI))) + 1
    for name, words in tap_words(stream, n_words).items():
        for i in range(8):
            lines.append(f"v{name}{i} {name}_src[{i}] 0 pwl({word_pwl(words[:, i], vdd, launch, start)})")

    # static register bits
    if registers is None:
        registers = []
        seg_taps, seg_signs = segment_codes(pre, post)
        for segment, (tap, sign) in enumerate(zip(seg_taps, seg_signs)):
            registers.append(f"vtap{2 * segment + 1} tap_src[{2 * segment + 1}] 0 {vdd * (tap >> 1)}")
            registers.append(f"vtap{2 * segment} tap_src[{2 * segment}] 0 {vdd * (tap & 1)}")
            registers.append(f"vsign{segment} sign_src[{segment}] 0 {vdd * sign}")
    lines += registers
    for bit in range(5):
        lines.append(f"vcode{bit} code_src[{bit}] 0 {vdd * ((pu_code >> bit) & 1)}")
    lines.append("vselect select_src 0 0")
    return lines


def lane_instance(vss_ip="0"):
    ports = [bus("pre_src", 7), bus("main_src", 7), bus("post_src", 7), "clk8_src", bus("ph_src", 3),
             bus("tap_src", 23), bus("sign_src", 11), bus("code_src", 4),
             f"select_src cal_clk_src cal_result near_p near_n rx_p rx_n vdd_ip vdd_bench 0 {vss_ip} lane"]
    return "xlane " + " ".join(ports)


def package_lines(vdd):
    """The IP's supply through bond wires on vdd and vss, with the decap cell between them on the die."""
    return [f"vddip vdd_package 0 {vdd}",
            f"lbond_vdd vdd_package vdd_wire {BOND_INDUCTANCE:.4g}",
            f"rbond_vdd vdd_wire vdd_ip {BOND_RESISTANCE:.4g}",
            f"lbond_vss vss_ip vss_wire {BOND_INDUCTANCE:.4g}",
            f"rbond_vss vss_wire 0 {BOND_RESISTANCE:.4g}",
            "xdecap vdd_ip vss_ip decap"]


def package_start(initial, vdd):
    """The start point of a packaged lane, from that of the same lane on the bench's supply.

    The die's vdd is no longer pinned, and the package's nodes get only guesses, so that Newton
    iteration gives the bond wires the IP's own current. A stopped point found with the package
    in place is not used, because the transient op leaves the bond wires' current still rising.
    """
    guesses, pinned = initial
    pinned = dict(pinned)
    guesses = {**guesses, "vdd_ip": pinned.pop("vdd_ip", vdd), "vdd_package": vdd, "vdd_wire": vdd,
               "vss_ip": 0.0, "vss_wire": 0.0, "xdecap.damp": 0.0}
    return guesses, pinned


def circuit(env, vdd, t_stop, stream, pu_code, pre, post, pattern, start=START, package=False):
    lines = [f"* tamseg lane, {pattern}, corner {env['SIGNOFF_CORNER']}",
             *includes(env, CHANNEL_NETLIST),
             ""]
    supply = sources(stream, vdd, t_stop, pu_code, pre, post, word_launch(env["SIGNOFF_CORNER"]), start)
    if package:
        supply = package_lines(vdd) + [line for line in supply if not line.startswith("vddip ")]
    lines += supply
    lines += ["", lane_instance("vss_ip" if package else "0"), f"rrx rx_p rx_n {RECEIVER:g}", ""]
    return lines


def write_deck(run_dir, lines, t_stop, start=None, vectors=LANE_VECTORS):
    """The lane's transient, from the clocks stopped or, with start, from the running point.

    start holds Newton's guesses and the pinned node voltages of start_point.
    """
    lines = list(lines)
    if start is not None:
        nodeset, held = start
        lines += start_lines(nodeset, held) + [""]

    # the channel alone has some 9,000 unknowns, so only the measured vectors are saved
    lines += transient(t_stop, "lane.txt", vectors, from_nodeset=start is not None)

    deck = run_dir / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def leg_resistance():
    """DC resistance of one channel leg, from the per-unit-length values that generate it."""
    from channel.gen_channel import SEGMENTS
    return sum(segment.dc_resistance * segment.length for segment in SEGMENTS)


def stopped_point(run_dir, lines):
    """Every node voltage of the lane deck with its clocks stopped, found by the transient op.

    The channel is replaced by its DC resistance, because the transient op takes about ten times
    the iterations with the ladder's inductors and capacitors in the deck. Newton iteration then
    places the ladder's nodes around the pads, since the ladder is linear.
    """
    ohms = leg_resistance()
    equivalent = run_dir / "channel_dc.spice"
    equivalent.write_text("* DC equivalent of the channel, one resistance a leg\n"
                          ".subckt channel in_p in_n out_p out_n gnd\n"
                          f"rp in_p out_p {ohms:.6g}\n"
                          f"rn in_n out_n {ohms:.6g}\n"
                          ".ends channel\n")
    include = f".include {CHANNEL_NETLIST}"
    if include not in lines:
        raise BenchError(f"the lane deck does not include {CHANNEL_NETLIST}")
    lines = [f".include {equivalent}" if line == include else line for line in lines]
    deck = run_dir / "lane_op.sp"
    deck.write_text("\n".join(lines + operating_point("lane_op.txt")) + "\n")
    cpu = run_ngspice(run_dir, deck)
    return read_operating_point(run_dir / "lane_op.txt"), cpu


def running_start(data):
    """The slow states of the driver bias at the end of the characterisation, by lane node."""
    try:
        point = data["running_point_v"]
        return {TRANSMITTER + node: float(point[node]) for node in RUNNING_NODES}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the characterisation has no running point: {error}") from error


def running_common_mode(data):
    """The pads' common mode at the end of the characterisation, whose load has the channel's DC."""
    try:
        return float(data["near_common_mode_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the characterisation has no near-end common mode: {error}") from error


def start_point(stopped, held, common_mode=None, difference=None):
    """Newton's guesses and the pinned node voltages that start the lane from its running point.

    The transmitter is pinned where its stopped operating point left it, apart from the driver
    bias, whose slow states are held at the characterisation's values and whose other nodes (the
    capacitors' inner nodes among them) are left to follow with the stopped point as their guess.
    The pads are pinned at the running common mode and at difference, or at their stopped values
    where either is not given. The channel's legs carry no common-mode current at DC, so Newton
    iteration places the linear ladder, the pads' capacitors and the far end around the moved
    pads, from no guess of their own. Guesses there stopped Newton at ff, 1.14 V, 105 C, and the
    transient op that ngspice then runs drops the held states.
    """
    try:
        stopped_mode = (stopped["near_p"] + stopped["near_n"]) / 2
        stopped_difference = stopped["near_p"] - stopped["near_n"]
    except KeyError as error:
        raise BenchError(f"the stopped point has no pad voltage {error}") from error
    mode = stopped_mode if common_mode is None else common_mode
    half = (stopped_difference if difference is None else difference) / 2
    following = {name for name in stopped
                 if name.startswith(FOLLOW_PADS) or name in ("rx_p", "rx_n")}
    bias = {name: value for name, value in stopped.items()
            if name.startswith(TRANSMITTER + "xbias.") and name not in held}
    pinned = {name: value for name, value in stopped.items() if name not in following and name not in bias}
    pinned.update({"near_p": mode + half, "near_n": mode - half})
    pinned.update(held)
    return bias, pinned


def running_difference(characterisation_path, bits, pre, post):
    """Near-end difference that the model gives a long run of the first bit, at the channel's DC.

    The model's far-end level is divided by the DC division of the channel's legs and the
    receiver.
    """
    from model.link import Link, LinkError, check_allocation

    try:
        link = Link.from_characterisation(characterisation_path)
        pre, post, main = check_allocation(pre, post)
    except LinkError as error:
        raise BenchError(f"model: {error}") from error
    if bits[0] not in (0, 1):
        raise BenchError(f"the first bit is {bits[0]}, not 0 or 1")
    far = (main - pre - post) * link.step_settled / 2 * (1 if bits[0] else -1)
    return far * (RECEIVER + 2 * leg_resistance()) / RECEIVER


def start_offsets(wave, held):
    """Each held state at the run's first time point less the value held, by lane node."""
    offsets = {}
    for node, value in held.items():
        vector = f"v({node})"
        if vector not in wave:
            raise MeasurementError(f"the lane run did not write {vector}")
        offsets[node] = float(wave[vector][0] - value)
    if not offsets:
        raise MeasurementError("the lane holds no state to start from")
    return offsets


def print_start(offsets, tolerance=START_TOLERANCE):
    """The start check's figures. A start outside the tolerance on any state is a missed start."""
    worst = max(offsets, key=lambda node: abs(offsets[node]))
    missed = abs(offsets[worst]) > tolerance
    if missed:
        print(f"note: the lane did not start from its running point: {worst.removeprefix(TRANSMITTER)} "
              f"was {offsets[worst] * 1e3:+.2f} mV from the value held, so the run started from the "
              f"stopped operating point and its figures are not those of a running start")
    print(f"start_missed = {int(missed)}")
    print(f"start_offset_mv = {abs(offsets[worst]) * 1e3:.3f}")
    for node, offset in offsets.items():
        name = node.removeprefix(TRANSMITTER).replace(".", "_")
        print(f"start_offset_{name}_mv = {offset * 1e3:.3f}")
    return missed


def settle_ui(t, vdrv, startup_ui, start=START):
    """UI from the first clock edge until every UI mean of vdrv stays within SETTLE_BAND of
    its mean over the compared bits, and the largest deviation of a UI mean from it."""
    edges = start + np.arange(0, int(round((t[-1] - start) / UI))) * UI
    means = np.array([np.mean(vdrv[(t >= a) & (t < a + UI)]) for a in edges])
    if means.size <= startup_ui or not np.all(np.isfinite(means)):
        raise MeasurementError("the run holds no UI of vdrv after its start-up")
    running = float(np.mean(means[startup_ui:]))
    outside = np.flatnonzero(np.abs(means - running) > SETTLE_BAND * running)
    settled = int(outside[-1]) + 1 if outside.size else 0
    return settled, float(np.max(np.abs(means - running)))


def polarity(t, near, stream):
    """Sign of the near-end response to the single 1, relative to the idle level, and 0 where
    the response is under NO_RESPONSE."""
    one = int(np.flatnonzero(stream[1:])[0])
    t_one = START + one * UI
    before = (t > START + 8 * UI) & (t < t_one)
    window = (t > t_one) & (t < t_one + 12 * UI)
    if not before.any() or not window.any() or t[-1] < t_one + 12 * UI:
        raise MeasurementError("the single 1 falls outside the run")
    idle = np.median(near[before])
    excursion = near[window] - idle
    peak = excursion[np.argmax(np.abs(excursion))]
    if abs(peak) < NO_RESPONSE:
        return 0, peak
    return int(np.sign(peak)), peak


def find_codes(run_dir, characterisation_path):
    """pu_code and the allocation, found by tamseg_ctrl in Icarus around the model."""
    out = run_dir / "codes.json"
    log = run_dir / "find_codes.log"
    with open(log, "w") as handle:
        result = subprocess.run([sys.executable, "-m", "tb.find_codes", "--characterisation",
                                 str(characterisation_path), "--out", str(out)],
                                cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the logic found no codes (exit {result.returncode}), see {log}")
    try:
        codes = json.loads(out.read_text())
        pre, post, pu_code = int(codes["pre"]), int(codes["post"]), int(codes["pu_code"])
        registers = ([int(bit) for bit in codes["seg_tap"]], [int(bit) for bit in codes["seg_sign"]])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read the codes in {out}: {error}") from error

    # the register bits the logic drives must be the allocation it reports
    taps, signs = segment_codes(pre, post)
    expected = ([(taps[bit // 2] >> (bit % 2)) & 1 for bit in range(24)], signs)
    if registers != expected:
        raise BenchError(f"seg_tap and seg_sign in {out} are not the allocation pre {pre} post {post}")
    return codes, pre, post, pu_code


def model_eye(characterisation_path, sent, pre, post):
    """The model's far-end eye of exactly the bits that the transistor lane sent."""
    from model.link import Link, LinkError

    try:
        link = Link.from_characterisation(characterisation_path)
        t, v = link.predict(sent, pre, post)
    except LinkError as error:
        raise BenchError(f"model: {error}") from error
    return measure_eye(t, v, sent, 0.0, UI, STARTUP_UI, COMPARED_BITS, (0, LATENCY_MAX_UI))


def lane_figures(wave, stream, vdd, startup_ui=STARTUP_UI, start=START):
    """Far-end eye, near-end eye and energy per bit of a lane run, on the compared bits."""
    t = wave["time"]
    sent = stream[1:]
    far = wave["v(rx_p)"] - wave["v(rx_n)"]
    near = wave["v(near_p)"] - wave["v(near_n)"]
    eye = measure_eye(t, far, sent, start, UI, startup_ui, COMPARED_BITS, (0, LATENCY_MAX_UI))
    near_eye = measure_eye(t, near, sent, start, UI, startup_ui, COMPARED_BITS, (0, 16))
    energy = energy_per_bit(t, -wave["i(vddip)"], vdd, start + (startup_ui + near_eye.latency_ui) * UI,
                            COMPARED_BITS, UI)
    return eye, near_eye, energy


def handover_figures(wave, stream, eye, near_eye, startup_ui=STARTUP_UI, start=START):
    """Figures beside the rows: the far-end width at +-EYE_MARGIN, the peak to peak of the IP's
    supply current and its UI-rate line over the compared bits at the near end, and the near-end
    dips on runs of equal bits."""
    t = wave["time"]
    sent = stream[1:]
    far = wave["v(rx_p)"] - wave["v(rx_n)"]
    near = wave["v(near_p)"] - wave["v(near_n)"]
    width = margin_width(t, far, sent, start, UI, startup_ui, COMPARED_BITS, eye, EYE_MARGIN)
    ripple = supply_ripple(t, -wave["i(vddip)"], start + (startup_ui + near_eye.latency_ui) * UI,
                           COMPARED_BITS, UI)
    dips = run_dips(t, near, sent, start, UI, startup_ui, COMPARED_BITS, near_eye)
    return width, ripple, dips


def supply_figures(wave, near_eye, startup_ui=STARTUP_UI, start=START, package=False):
    """Peak to peak of vdrv against the IP's vss, and of the die's vdd - vss with a package, over
    the compared bits at the near end."""
    t = wave["time"]
    first = start + (startup_ui + near_eye.latency_ui) * UI
    vss = wave["v(vss_ip)"] if package else 0.0
    vdrv = supply_ripple(t, wave[f"v({TRANSMITTER}vdrv)"] - vss, first, COMPARED_BITS, UI)
    print(f"vdrv_ripple_mv = {vdrv.peak_to_peak * 1e3:.2f}")
    if package:
        die = wave["v(vdd_ip)"] - vss
        bounce = supply_ripple(t, die, first, COMPARED_BITS, UI)
        print(f"die_bounce_mvpp = {bounce.peak_to_peak * 1e3:.2f}")
        print(f"die_ui_line_mvpp = {bounce.line_peak_to_peak * 1e3:.2f}")
        window = (t >= first) & (t <= first + COMPARED_BITS * UI)
        print(f"die_supply_min_v = {die[window].min():.4f}")


def print_handover(width, ripple, dips):
    print(f"eye_width_25mv_ui = {width:.4f}")
    print(f"supply_ripple_mapp = {ripple.peak_to_peak * 1e3:.2f}")
    print(f"supply_ui_line_mapp = {ripple.line_peak_to_peak * 1e3:.2f}")
    print(f"near_dip_runs = {dips.runs}")
    print(f"near_dip_largest_mv = {dips.largest * 1e3:.2f}")
    print(f"near_dip_smallest_mv = {dips.smallest * 1e3:.2f}")
    print(f"near_dip_floor_mv = {dips.floor * 1e3:.2f}")


def collect(run_dir):
    """The eye and the handover figures of a lane run's waveform, without simulating."""
    n_bits = STARTUP_UI + COMPARED_BITS + LATENCY_MAX_UI + 2
    stream = main_stream("prbs", n_bits)
    wave = read_wrdata(Path(run_dir) / "lane.txt", list(LANE_VECTORS))
    eye = measure_eye(wave["time"], wave["v(rx_p)"] - wave["v(rx_n)"], stream[1:], PRBS_START, UI,
                      STARTUP_UI, COMPARED_BITS, (0, LATENCY_MAX_UI))
    near_eye = measure_eye(wave["time"], wave["v(near_p)"] - wave["v(near_n)"], stream[1:], PRBS_START,
                           UI, STARTUP_UI, COMPARED_BITS, (0, 16))
    print(f"errors = {eye.errors}")
    print(f"eye_height_mv = {eye.eye_height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.eye_width_ui:.4f}")
    print_handover(*handover_figures(wave, stream, eye, near_eye, STARTUP_UI, PRBS_START))
    supply_figures(wave, near_eye, STARTUP_UI, PRBS_START)


def print_cost(name, cpu, uis, cost):
    print(f"{name}_cpu_s = {cpu:.0f}")
    print(f"{name}_uis = {uis:.1f}")
    print(f"{name}_cpu_s_per_ui = {cpu / uis:.2f}")
    print(f"{name}_points_per_ui = {cost['points_per_ui']:.1f}")
    print(f"{name}_iterations_per_ui = {cost['iterations_per_ui']:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pattern", choices=("prbs", "single"), default="prbs")
    parser.add_argument("--collect", metavar="RUN_DIR", help="figures of a finished run's lane.txt")
    parser.add_argument("--supply", choices=("ideal", "package"), default="ideal",
                        help="the IP's vdd and vss from the bench, or through bond wires to the decap cell")
    args = parser.parse_args()
    package = args.supply == "package"
    if package and args.pattern != "prbs":
        raise BenchError("the package supply is for the PRBS lane")
    if args.collect:
        collect(args.collect)
        return

    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    wiring = drawn_wiring(env["SIGNOFF_NETLIST"])
    progress = Progress(run_dir / "progress.log")
    report_progress(progress.transient)

    # codes: the logic around the model of this corner, or every segment on main for the wiring check
    if args.pattern == "prbs":
        from model.characterise import characterise

        progress.step(f"characterisation at {env['SIGNOFF_CORNER']}: calibration sweep and step response")
        data, characterise_cpu = characterise(run_dir, dict(os.environ))
        characterise_uis = data["run_ui"]
        if "calibration" not in data:
            raise BenchError("the characterisation has no calibration sweep")
        characterisation_path = run_dir / f"characterisation_{env['SIGNOFF_CORNER']}.json"
        characterisation_path.write_text(json.dumps(data, indent=1) + "\n")
        progress.step("logic: tamseg_ctrl finds the codes around the model")
        codes, pre, post, pu_code = find_codes(run_dir, characterisation_path)
        progress.step(f"codes: pu_code {pu_code}, pre {pre}, post {post}")
        held = running_start(data)
        n_bits = STARTUP_UI + COMPARED_BITS + LATENCY_MAX_UI + 2
        first_edge = PRBS_START
    else:
        pre, post, pu_code = 0, 0, 0
        n_bits = SINGLE_STARTUP_UI + 24
        first_edge = START
    t_stop = first_edge + n_bits * UI
    stream = main_stream(args.pattern, n_bits)

    write_spiceinit(run_dir)
    lines = circuit(env, vdd, t_stop, stream, pu_code, pre, post, args.pattern, first_edge, package)
    progress.step("running start: operating point with the clocks stopped")
    if package:
        ideal = circuit(env, vdd, t_stop, stream, pu_code, pre, post, args.pattern, first_edge)
        stopped, op_cpu = stopped_point(run_dir, ideal)
    else:
        stopped, op_cpu = stopped_point(run_dir, lines)
    if args.pattern == "prbs":
        difference = running_difference(characterisation_path, stream[1:], pre, post)
        initial = start_point(stopped, held, running_common_mode(data), difference)
        if package:
            initial = package_start(initial, vdd)
    else:
        # The single 1 starts from the stopped point itself: the transmitter and the pads are
        # pinned where it left them, and Newton iteration places the channel's ladder around
        # them. From the guesses alone Newton failed and the transient op took 70 CPU s.
        initial = start_point(stopped, {})
    vectors = LANE_VECTORS + DIE_VECTORS if package else LANE_VECTORS
    deck = write_deck(run_dir, lines, t_stop, initial, vectors)
    progress.step(f"transient: {t_stop / UI:.0f} UI from the running point")
    lane_cpu = run_ngspice(run_dir, deck)
    progress.step(f"transient: done in {lane_cpu:.0f} CPU s")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    lane_uis = t_stop / UI
    cost = transient_cost(run_dir / "lane.log", lane_uis)

    wave = read_wrdata(run_dir / "lane.txt", list(vectors))

    if args.pattern == "single":
        sign, peak = polarity(wave["time"], wave["v(near_p)"] - wave["v(near_n)"], stream)
        if sign == 0:
            print(f"note: the near end moves less than {NO_RESPONSE * 1e3:.0f} mV for the single 1, "
                  f"so it has no sign")
        print(f"sign = {sign}")
        print(f"stage_wiring_ff = {wiring * 1e15:.1f}")
        print(f"peak_mv = {peak * 1e3:.1f}")
        print(f"operating_point_cpu_s = {op_cpu:.0f}")
        print_cost("lane", lane_cpu, lane_uis, cost)
        print(f"cpu_s = {cpu:.0f}")
        return

    # A Newton failure falls back on the transient op, which drops the held states. The start
    # check then fails the bench, and the figures are still printed.
    vdrv = wave[f"v({TRANSMITTER}vdrv)"]
    offsets = start_offsets(wave, held)
    settled, excursion = settle_ui(wave["time"], vdrv, STARTUP_UI, first_edge)

    eye, near_eye, energy = lane_figures(wave, stream, vdd, STARTUP_UI, first_edge)
    progress.step("model: the far-end eye of the same bits")
    predicted = model_eye(characterisation_path, stream[1:], pre, post)
    progress.step(f"done: {eye.errors} errors, eye {eye.eye_height * 1e3:.2f} mV, {eye.eye_width_ui:.3f} UI")

    print(f"errors = {eye.errors}")
    print(f"bits = {eye.bits}")
    print(f"latency_ui = {eye.latency_ui}")
    print(f"eye_height_mv = {eye.eye_height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.eye_width_ui:.4f}")
    print_handover(*handover_figures(wave, stream, eye, near_eye, STARTUP_UI, first_edge))
    supply_figures(wave, near_eye, STARTUP_UI, first_edge, package)
    print(f"near_eye_height_mv = {near_eye.eye_height * 1e3:.2f}")
    print(f"near_latency_ui = {near_eye.latency_ui}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    print(f"model_eye_height_mv = {predicted.eye_height * 1e3:.2f}")
    print(f"model_eye_width_ui = {predicted.eye_width_ui:.4f}")
    # The model's error is a fraction of the transistor eye, which a closed eye cannot give.
    # The figure is then left out, so its row fails as unmeasured.
    if eye.eye_height > 0:
        print(f"model_error_pct = {100 * abs(predicted.eye_height - eye.eye_height) / eye.eye_height:.2f}")
    else:
        print("note: the transistor eye is closed, so the model's error against it is not printed")
    print(f"stage_wiring_ff = {wiring * 1e15:.1f}")
    print(f"pu_code = {pu_code}")
    print(f"pre = {pre}")
    print(f"post = {post}")
    print(f"cal_fail = {int(bool(codes['cal_fail']))}")
    print(f"train_fail = {int(bool(codes['train_fail']))}")
    print_start(offsets)
    print(f"vdrv_start_v = {vdrv[0]:.4f}")
    print(f"stopped_difference_mv = {(stopped['near_p'] - stopped['near_n']) * 1e3:.1f}")
    print(f"start_difference_mv = {difference * 1e3:.1f}")
    print(f"vdrv_settle_ui = {settled}")
    print(f"characterise_step_bit = {data['step_bit']}")
    print(f"characterise_vdrv_drift_mv = {data['vdrv_drift_v'] * 1e3:.2f}")
    print(f"vdrv_excursion_mv = {excursion * 1e3:.2f}")
    print_cost("characterise", characterise_cpu, characterise_uis,
               transient_cost(run_dir / "characterise.log", characterise_uis))
    print(f"operating_point_cpu_s = {op_cpu:.0f}")
    print_cost("lane", lane_cpu, lane_uis, cost)
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    run_bench(main, "lane bench")
