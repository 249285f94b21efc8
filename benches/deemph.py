#!/usr/bin/env python3
"""De-emphasis testbench: the transmitter into 100 ohm at the near end, 1 to 4 segments on post."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import segment_codes, sources  # noqa: E402
from model.deemph import deemphasis  # noqa: E402
from model.measure import read_wrdata  # noqa: E402
from model.ngspice import (START, UI, bus, environment, includes, run_bench, run_ngspice,  # noqa: E402
                           step_pwl, transient, transient_cost, word_launch, write_spiceinit)

POSTS = (1, 2, 3, 4)
RUN_BITS = 6
RUNS = 4
LATENCY_UI = 8              # more than the pipeline's 4 UI and gate delays
NEAR_VECTORS = ("v(near_p)", "v(near_n)")

# The lane's start-up from the clocks stopped: vdrv is within 1 % of its running value after
# about 35 UI at typical. After 24 UI the transition level still read 245.1 mV against 248.3 to
# 248.6 mV in the blocks after it, and the ratio 0.045 dB lower (signoff sim at typical).
STARTUP_UI = 40

# One run takes the four allocations one after another, each for a block of BLOCK_UI: the
# registers change at the block's start, and the runs are read after LATENCY_UI, when the
# stream has passed the pipeline under the new allocation. The near end settles within a few
# UI, so a block needs no start-up of its own, and the run pays for one start-up and one
# operating point instead of four.
BLOCK_UI = LATENCY_UI + (RUNS + 2) * RUN_BITS

# The calibration finds code 0 at the typical corner (zout bench), and the ratio of two
# levels hardly moves with the pull-up.
PU_CODE = 0


def runs_stream(n_bits):
    """Alternating runs of RUN_BITS, with one bit before and one after as lane.sources takes them."""
    index = np.arange(-1, n_bits + 1)
    return ((index // RUN_BITS) % 2).astype(np.int8)


def drivers():
    """The lane's bench drivers without its channel: buffers for clocks and words, and the
    source resistance of a register for each static bit."""
    lines = []
    for k in range(4):
        lines.append(f"xbuf_ph{k} ph_in[{k}] ph_src[{k}] vdd_bench 0 sg13g2_buf_4")
    lines += ["xbuf_clk8 clk8_in clk8_src vdd_bench 0 sg13g2_buf_4",
              "xbuf_calclk cal_clk cal_clk_src vdd_bench 0 sg13g2_buf_4"]
    for tap in ("pre", "main", "post"):
        for i in range(8):
            lines += [f"xbuf_{tap}{i} {tap}_word[{i}] {tap}_src[{i}] vdd_bench 0 sg13g2_buf_2",
                      f"cw_{tap}_word{i} {tap}_word[{i}] 0 20f"]
    lines += [f"rtap{i} seg_tap[{i}] tap_src[{i}] 1k" for i in range(24)]
    lines += [f"rsign{i} seg_sign[{i}] sign_src[{i}] 1k" for i in range(12)]
    lines += [f"rcode{i} pu_code[{i}] code_src[{i}] 1k" for i in range(5)]
    lines.append("rselect cal_select select_src 1k")
    return lines


def transmitter():
    ports = [bus("pre_word", 7), bus("main_word", 7), bus("post_word", 7), "clk8_in", bus("ph_in", 3),
             bus("seg_tap", 23), bus("seg_sign", 11), bus("pu_code", 4),
             "cal_select cal_clk cal_result near_p near_n vdd_ip 0 tamseg_tx"]
    return "xtx " + " ".join(ports)


def block_start(block):
    """Time at which the registers take the allocation of block."""
    return START + (STARTUP_UI + block * BLOCK_UI) * UI


def register_lines(vdd):
    """Tap and sign bits of every segment, stepping from one allocation to the next at each
    block's start, as the logic's registers would."""
    allocations = [segment_codes(0, post) for post in POSTS]
    times = [block_start(block) for block in range(1, len(allocations))]
    lines = []

    def pwl(values):
        return step_pwl(values, times)

    for segment in range(12):
        taps = [taps[segment] for taps, _ in allocations]
        signs = [signs[segment] for _, signs in allocations]
        lines.append(f"vtap{2 * segment + 1} tap_src[{2 * segment + 1}] 0 pwl({pwl([vdd * (tap >> 1) for tap in taps])})")
        lines.append(f"vtap{2 * segment} tap_src[{2 * segment}] 0 pwl({pwl([vdd * (tap & 1) for tap in taps])})")
        lines.append(f"vsign{segment} sign_src[{segment}] 0 pwl({pwl([vdd * sign for sign in signs])})")
    return lines


def write_deck(run_dir, env, vdd, t_stop, stream):
    lines = [f"* tamseg near-end de-emphasis, 1 to 4 segments on post in turn, corner {env['SIGNOFF_CORNER']}",
             *includes(env),
             ""]
    lines += sources(stream, vdd, t_stop, PU_CODE, 0, POSTS[0], word_launch(env["SIGNOFF_CORNER"]),
                     registers=register_lines(vdd))
    lines += ["", *drivers(), "", transmitter(), "rrx near_p near_n 100", ""]
    lines += transient(t_stop, "near.txt", NEAR_VECTORS)

    deck = run_dir / "deemph.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main():
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    n_bits = STARTUP_UI + len(POSTS) * BLOCK_UI
    t_stop = START + n_bits * UI
    stream = runs_stream(n_bits)

    write_spiceinit(run_dir)
    deck = write_deck(run_dir, env, vdd, t_stop, stream)
    cpu = run_ngspice(run_dir, deck)

    print(f"read: first bit of each run (transition) and its last bit (steady), half a UI after "
          f"the zero crossing and half a UI before the next, {RUNS} runs of {RUN_BITS} bits "
          f"from {LATENCY_UI} UI into each block of {BLOCK_UI} UI, after {STARTUP_UI} UI of start-up")
    wave = read_wrdata(run_dir / "near.txt", list(NEAR_VECTORS))
    near = wave["v(near_p)"] - wave["v(near_n)"]
    for block, post in enumerate(POSTS):
        t_from = block_start(block) + LATENCY_UI * UI
        inside = wave["time"] <= block_start(block + 1)
        result = deemphasis(wave["time"][inside], near[inside], t_from, UI, RUN_BITS, RUNS)
        print(f"post{post}_db = {result.db:.3f}")
        print(f"post{post}_transition_mv = {result.transition_v * 1e3:.1f}")
        print(f"post{post}_steady_mv = {result.steady_v * 1e3:.1f}")
    uis = t_stop / UI
    cost = transient_cost(run_dir / "deemph.log", uis)
    print(f"cpu_s = {cpu:.0f}")
    print(f"cpu_s_per_ui = {cpu / uis:.2f}")
    for name in ("points_per_ui", "iterations_per_ui"):
        print(f"{name} = {cost[name]:.1f}")


if __name__ == "__main__":
    run_bench(main, "deemph bench")
