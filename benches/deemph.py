#!/usr/bin/env python3
"""De-emphasis testbench: the transmitter into 100 ohm at the near end, 1 to 4 segments on post."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import sources  # noqa: E402
from model.deemph import deemphasis  # noqa: E402
from model.measure import read_wrdata  # noqa: E402
from model.ngspice import (START, UI, bus, environment, includes, run_bench, run_ngspice,  # noqa: E402
                           transient, transient_cost, write_spiceinit)

POSTS = (1, 2, 3, 4)
RUN_BITS = 6
RUNS = 4
LATENCY_UI = 8              # more than the pipeline's 4 UI and gate delays
PARALLEL = 2
NEAR_VECTORS = ("v(near_p)", "v(near_n)")

# A shorter start-up than the lane's: vdrv stopped and running differ by 3 mV at typical
# (driver_bias bench), and a slow drift scales both levels of a ratio alike.
STARTUP_UI = 24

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


def write_deck(folder, env, vdd, post, t_stop, stream):
    lines = [f"* tamseg near-end de-emphasis, post {post}, corner {env['SIGNOFF_CORNER']}",
             *includes(env),
             ""]
    lines += sources(stream, vdd, t_stop, PU_CODE, 0, post)
    lines += ["", *drivers(), "", transmitter(), "rrx near_p near_n 100", ""]
    lines += transient(t_stop, "near.txt", NEAR_VECTORS)

    deck = folder / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main():
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    first_ui = STARTUP_UI + LATENCY_UI
    n_bits = first_ui + (RUNS + 2) * RUN_BITS
    t_stop = START + n_bits * UI
    stream = runs_stream(n_bits)

    decks = {}
    for post in POSTS:
        folder = run_dir / f"post{post}"
        folder.mkdir(exist_ok=True)
        write_spiceinit(folder)
        decks[post] = write_deck(folder, env, vdd, post, t_stop, stream)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for result in [pool.submit(run_ngspice, deck.parent, deck) for deck in decks.values()]:
            result.result()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    print(f"read: first bit of each run (transition) and its last bit (steady), half a UI after "
          f"the zero crossing and half a UI before the next, {RUNS} runs of {RUN_BITS} bits "
          f"from UI {first_ui}")
    for post, deck in decks.items():
        wave = read_wrdata(deck.parent / "near.txt", list(NEAR_VECTORS))
        near = wave["v(near_p)"] - wave["v(near_n)"]
        result = deemphasis(wave["time"], near, START + first_ui * UI, UI, RUN_BITS, RUNS)
        print(f"post{post}_db = {result.db:.3f}")
        print(f"post{post}_transition_mv = {result.transition_v * 1e3:.1f}")
        print(f"post{post}_steady_mv = {result.steady_v * 1e3:.1f}")
    uis = t_stop / UI
    costs = [transient_cost(deck.parent / "lane.log", uis) for deck in decks.values()]
    print(f"cpu_s = {cpu:.0f}")
    print(f"cpu_s_per_ui = {cpu / (len(decks) * uis):.2f}")
    for name in ("points_per_ui", "iterations_per_ui"):
        print(f"{name} = {np.mean([cost[name] for cost in costs]):.1f}")


if __name__ == "__main__":
    run_bench(main, "deemph bench")
