"""Self-checking cases of tamseg_ctrl, closed around the link model or a scripted stand-in."""

import itertools
import json
import os
import random
from pathlib import Path

import cocotb
import numpy as np

from benches.lane import tap_words
from model.prbs import prbs7
from tb import harness as bench
from tb.checks import CAL_CYCLES, REPORT_DELAY_UI, SEED, check_codes, expect, follow_search
from tb.harness import BenchFailure, Harness, within_bounds
from tb.reference import MOVES_MAX, THRESHOLD_MV
from tb.stubs import ScriptedFarEnd, TableComparator, expected_calibration, random_rule, target_rule

ROOT = Path(__file__).resolve().parents[1]
# another folder of characterisations can be named in TAMSEG_CHARACTERISATIONS
CASES = Path(os.environ.get("TAMSEG_CHARACTERISATIONS", ROOT / "tests" / "cases"))
LONG_REPORT_DELAY_UI = 120

# Channels are the 14 dB one scaled in length, and their loss at 1.25 GHz scales with it. A
# channel three times as long is closed at every allocation.
NOMINAL_LOSS_DB = 14.0
CLOSED_LENGTH_SCALE = 3.0
CLOSED_LOSS_DB = CLOSED_LENGTH_SCALE * NOMINAL_LOSS_DB
HEIGHT_TOLERANCE_V = 0.002


def characterisation(corner):
    path = CASES / f"characterisation_{corner}.json"
    if not path.is_file():
        raise BenchFailure(f"missing characterisation {path}")
    return path


def model_comparator(corner, offset_v=0.0):
    from model.comparator import Comparator
    return Comparator.from_characterisation(characterisation(corner), offset_v=offset_v)


def model_far_end(corner, length_scale=1.0, report_delay_ui=REPORT_DELAY_UI, seed=SEED):
    from model.far_end import FarEnd
    from model.link import Link
    link = Link.from_characterisation(characterisation(corner), length_scale=length_scale)
    return FarEnd(link, window_bits=bench.WINDOW_BITS, report_delay_ui=report_delay_ui,
                  noise_v=0.002, seed=seed)


def passing_comparator(code=0):
    """Low check passes from this code on, high check always passes."""
    return TableComparator([int(c >= code) for c in range(32)], [1] * 32)


def bits_of(words):
    return np.array([(word >> i) & 1 for word in words for i in range(8)], dtype=np.int8)


async def finish_training(h, limit):
    await h.until("train_done", limit)
    await h.cycles(4)
    return h.status()


async def check_tap_words(h, count, what):
    """Record count cycles of tap words and compare them with the lane bench's tap_words."""
    h.main_bytes, h.pre_bytes, h.post_bytes = [], [], []
    h.record_words = True
    await h.cycles(count + 4)
    h.record_words = False
    main = bits_of(h.main_bytes)
    expect(len(h.main_bytes) >= count + 2, f"{what}: only {len(h.main_bytes)} words recorded")
    stream = main[7:7 + 8 * count + 2]
    words = tap_words(stream, count)
    for name, recorded in (("main", h.main_bytes), ("pre", h.pre_bytes), ("post", h.post_bytes)):
        got = bits_of(recorded[1:1 + count]).reshape(count, 8)
        mismatched = np.flatnonzero(np.any(got != words[name], axis=1))
        expect(mismatched.size == 0, f"{what}: {name} word {mismatched[:1]} differs from tap_words")
    return main


# data path

@cocotb.test()
async def prbs_and_tap_words(dut):
    """The lane's PRBS7 from reset, and tap words that agree with the lane bench's tap_words."""
    h = Harness(dut)
    await h.start()
    main = await check_tap_words(h, 200, "PRBS7")
    reference = np.tile(prbs7(127), 20)
    starts = [k for k in range(0, 64) if np.array_equal(main[k:k + 1000], reference[:1000])]
    expect(starts, "main words do not carry PRBS7 from its seed within the first 64 bits")


@cocotb.test()
async def user_words_after_training(dut):
    """User words are sent only once training is over, low byte first, with matching tap words."""
    generator = random.Random(SEED)
    h = Harness(dut, comparator=passing_comparator(3),
                far_end=ScriptedFarEnd(target_rule(0, 2), window_bits=bench.WINDOW_BITS))
    h.user_words = iter(lambda: generator.getrandbits(16), None)
    dut_select = dut.user_select
    await h.start()
    dut_select.value = 1
    await h.cycles(200)
    expect(not h.status()["train_done"], "training ended within 200 cycles")
    main = await check_tap_words(h, 64, "training")
    reference = np.tile(prbs7(127), 40)
    expect(any(np.array_equal(main[k:k + 400], reference[k0:k0 + 400])
               for k in range(8) for k0 in range(127)), "the user words reached the lane during training")

    status = await finish_training(h, 20000)
    expect(status == {"cal_done": True, "cal_fail": False, "train_done": True, "train_fail": False},
           f"training did not pass: {status}")
    h.sent_user_words = []
    main = await check_tap_words(h, 96, "user words")
    sent = bits_of(itertools.chain.from_iterable((w & 0xff, w >> 8) for w in h.sent_user_words))
    found = [k for k in range(0, 64) if np.array_equal(main[k:k + 512], sent[:512])]
    expect(found, "main words do not carry the user words in order")


@cocotb.test()
async def register_port(dut):
    """Reset values, read-back of every setting, and read-only registers that ignore writes."""
    h = Harness(dut)
    await h.start()
    resets = {bench.CONTROL: 0, bench.CAL_TIMEOUT: 96, bench.TRAIN_TIMEOUT: 16, bench.REPORT_LAG: 64,
              bench.START: 0, bench.THRESHOLD: THRESHOLD_MV, bench.BEST_MONITOR: 0}
    for address, value in resets.items():
        got = await h.read(address)
        expect(got == value, f"register {address} resets to {got}, not {value}")
    settings = {bench.CAL_TIMEOUT: 0x1234, bench.TRAIN_TIMEOUT: 0xbeef, bench.REPORT_LAG: 0x00c3,
                bench.START: 0x0031, bench.CONTROL: bench.CAL_CLOCK_OFF, bench.THRESHOLD: 0x00a5}
    for address, value in settings.items():
        await h.write(address, value)
    for address, value in settings.items():
        got = await h.read(address)
        expect(got == value, f"register {address} reads {got:#x} after writing {value:#x}")
    codes = await h.read(bench.CODES)
    await h.write(bench.CODES, 0xffff)
    expect(await h.read(bench.CODES) == codes, "a write changed the read-only CODES register")
    expect(await h.read(0xf) == 0, "an unused address does not read 0")


# calibration

async def calibrate(h, comparator, what):
    expected_code, expected_fail = expected_calibration(comparator)
    await h.until("cal_done", CAL_CYCLES)
    await h.cycles(2)
    status = h.status()
    code = h.dut.pu_code.value.to_unsigned()
    expect(code == expected_code and status["cal_fail"] == expected_fail,
           f"{what}: pu_code {code}, cal_fail {status['cal_fail']}; "
           f"the rule gives {expected_code}, {expected_fail}")
    return code


async def calibrate_corner(dut, corner):
    comparator = model_comparator(corner)
    h = Harness(dut, comparator=comparator)
    await h.start()
    await calibrate(h, comparator, f"{corner} corner")


@cocotb.test()
async def calibration_typical(dut):
    await calibrate_corner(dut, "typical")


@cocotb.test()
async def calibration_slow(dut):
    await calibrate_corner(dut, "slow")


@cocotb.test()
async def calibration_fast(dut):
    await calibrate_corner(dut, "fast")


@cocotb.test()
async def calibration_steps_up(dut):
    """Low check failing up to code 17: the code must step to 17 and stop there."""
    comparator = passing_comparator(17)
    h = Harness(dut, comparator=comparator)
    await h.start()
    code = await calibrate(h, comparator, "low check passing from code 17")
    expect(code == 17 and not h.status()["cal_fail"], f"stopped at {code}")
    expect(h.comparator_decisions == 36, f"{h.comparator_decisions} comparator decisions for 18 codes")


@cocotb.test()
async def calibration_cannot_succeed(dut):
    """The model's comparator with an offset that fails every check: cal_fail and code 0."""
    comparator = model_comparator("typical", offset_v=-0.5)
    h = Harness(dut, comparator=comparator)
    await h.start()
    await calibrate(h, comparator, "offset -0.5 V")
    expect(h.status()["cal_fail"], "no cal_fail")


@cocotb.test()
async def calibration_top_code(dut):
    """Low check never passes: the code climbs to the top, then cal_fail and code 0."""
    comparator = TableComparator([0] * 32, [1] * 32)
    h = Harness(dut, comparator=comparator)
    await h.start()
    await calibrate(h, comparator, "low check never passing")
    expect(h.comparator_decisions == 64, f"{h.comparator_decisions} comparator decisions, not 64")
    status = await h.read(bench.STATUS)
    expect(not status & 0x10, "the top code was taken for a time-out")


@cocotb.test()
async def calibration_high_fails_first(dut):
    """High check failing at code 6 while the low check still fails: cal_fail and code 0."""
    comparator = TableComparator([0] * 32, [int(c < 6) for c in range(32)])
    h = Harness(dut, comparator=comparator)
    await h.start()
    await calibrate(h, comparator, "high check failing at code 6")


@cocotb.test()
async def calibration_clock_stopped(dut):
    """The comparator clock stops at code 5: the time-out must end it with cal_fail and code 0."""
    h = Harness(dut, comparator=TableComparator([0] * 32, [1] * 32))
    await h.start()
    for _ in range(CAL_CYCLES):
        await h.cycles(1)
        if h.dut.pu_code.value.to_unsigned() == 5:
            break
    await h.write(bench.CONTROL, bench.CAL_CLOCK_OFF)
    decisions = h.comparator_decisions
    waited = await h.until("cal_done", 96 * 16 + 64)
    await h.cycles(2)
    status = await h.read(bench.STATUS)
    code = h.dut.pu_code.value.to_unsigned()
    expect(h.comparator_decisions == decisions, "the comparator was clocked after its clock was stopped")
    expect(h.status()["cal_fail"] and code == 0, f"after the time-out: {h.status()}, pu_code {code}")
    expect(status & 0x10, "the time-out bit of STATUS is not set")
    expect(waited > 16 * 40, f"calibration ended {waited} cycles after the clock stopped, before its time-out")


# segment search

async def train(h, timeout_units=None, report_lag=None, start=None, threshold=None):
    """Set the search up while the first calibration runs; returns the status at the end."""
    await h.start()
    if timeout_units is not None:
        await h.write(bench.TRAIN_TIMEOUT, timeout_units)
    if report_lag is not None:
        await h.write(bench.REPORT_LAG, report_lag)
    if threshold is not None:
        await h.write(bench.THRESHOLD, threshold)
    if start is not None:
        await h.write(bench.START, start[0] | start[1] << 4)
        await h.restart()
    limit = (timeout_units or 16) * 1024 + 2 * CAL_CYCLES
    return await finish_training(h, limit)


def judge_against_model(h, status, reference, what):
    """The allocation kept against an exhaustive search on the same link: at the best or within
    2 mV of its worst-case height, and no success with a closed eye at 1e-12."""
    from model import allocations

    link = h.far_end.link
    survey = allocations.survey(link, statistical=False)
    best = allocations.best(survey)
    expect(within_bounds(h.allocation), f"{what}: kept {h.allocation}, outside the bounds")
    kept = allocations.find(survey, *h.allocation)
    eye = allocations.judge(link, *h.allocation)
    timed_out = not reference.done
    print("training_run " + json.dumps({
        "case": what, "kept": list(h.allocation), "best": [best.pre, best.post],
        "kept_height_mv": round(kept.height_v * 1e3, 1), "best_height_mv": round(best.height_v * 1e3, 1),
        "kept_open": bool(eye.open), "train_fail": status["train_fail"], "timed_out": timed_out,
        "windows": len(h.accepted())}), flush=True)
    expect(status["train_fail"] or eye.open,
           f"{what}: success at {h.allocation}, whose model eye at 1e-12 is closed")
    expect(kept.height_v >= best.height_v - HEIGHT_TOLERANCE_V,
           f"{what}: kept {h.allocation} at {kept.height_v * 1e3:.1f} mV, the best is "
           f"{(best.pre, best.post)} at {best.height_v * 1e3:.1f} mV; trace "
           f"{[(r.allocation_at_accept, r.errors, r.monitor) for r in h.accepted()]}")
    return kept, best, eye


async def train_channel(dut, corner, loss_db, seed=SEED):
    """Training around the model of one corner on a channel of this loss at 1.25 GHz."""
    what = f"{loss_db:g} dB channel, {corner}, seed {seed}"
    far_end = model_far_end(corner, length_scale=loss_db / NOMINAL_LOSS_DB, seed=seed)
    h = Harness(dut, comparator=model_comparator(corner), far_end=far_end)
    status = await train(h)
    check_codes(h, what)
    reference = follow_search(h)
    expect(status["train_done"], f"{what}: no train_done")
    return h, status, judge_against_model(h, status, reference, what)


async def train_14db(dut, corner, seed=SEED):
    """The 14 dB channel from post 0 must end at post 3 or 4 with success."""
    h, status, _ = await train_channel(dut, corner, NOMINAL_LOSS_DB, seed)
    pre, post = h.allocation
    expect(not status["train_fail"], f"train_fail at {h.allocation}")
    expect(post in (3, 4), f"trained to pre {pre} post {post}, not post 3 or 4")


async def train_closed(dut, corner, seed=SEED):
    """A channel that no allocation opens: train_fail, bounds held, the least bad allocation kept."""
    from model import allocations

    h, status, (kept, best, eye) = await train_channel(dut, corner, CLOSED_LOSS_DB, seed)
    expect(not allocations.judge(h.far_end.link, best.pre, best.post).open,
           f"the closed channel's best allocation {(best.pre, best.post)} is open")
    expect(status["train_fail"], f"no train_fail on the closed channel, kept {h.allocation}")
    expect(len(h.accepted()) >= 10, f"only {len(h.accepted())} reports accepted")


@cocotb.test()
async def training_14db(dut):
    await train_14db(dut, "typical")


@cocotb.test()
async def training_14db_slow(dut):
    await train_14db(dut, "slow")


@cocotb.test()
async def training_14db_fast(dut):
    await train_14db(dut, "fast")


@cocotb.test()
async def training_14db_seed2(dut):
    await train_14db(dut, "typical", seed=2)


@cocotb.test()
async def training_14db_slow_seed2(dut):
    await train_14db(dut, "slow", seed=2)


@cocotb.test()
async def training_14db_fast_seed2(dut):
    await train_14db(dut, "fast", seed=2)


@cocotb.test()
async def training_8db(dut):
    await train_channel(dut, "typical", 8)


@cocotb.test()
async def training_8db_slow(dut):
    await train_channel(dut, "slow", 8)


@cocotb.test()
async def training_8db_fast(dut):
    await train_channel(dut, "fast", 8)


@cocotb.test()
async def training_8db_seed2(dut):
    await train_channel(dut, "typical", 8, seed=2)


@cocotb.test()
async def training_8db_slow_seed2(dut):
    await train_channel(dut, "slow", 8, seed=2)


@cocotb.test()
async def training_8db_fast_seed2(dut):
    await train_channel(dut, "fast", 8, seed=2)


@cocotb.test()
async def training_11db(dut):
    await train_channel(dut, "typical", 11)


@cocotb.test()
async def training_11db_slow(dut):
    await train_channel(dut, "slow", 11)


@cocotb.test()
async def training_11db_fast(dut):
    await train_channel(dut, "fast", 11)


@cocotb.test()
async def training_11db_seed2(dut):
    await train_channel(dut, "typical", 11, seed=2)


@cocotb.test()
async def training_11db_slow_seed2(dut):
    await train_channel(dut, "slow", 11, seed=2)


@cocotb.test()
async def training_11db_fast_seed2(dut):
    await train_channel(dut, "fast", 11, seed=2)


@cocotb.test()
async def training_17db(dut):
    await train_channel(dut, "typical", 17)


@cocotb.test()
async def training_17db_slow(dut):
    await train_channel(dut, "slow", 17)


@cocotb.test()
async def training_17db_fast(dut):
    await train_channel(dut, "fast", 17)


@cocotb.test()
async def training_17db_seed2(dut):
    await train_channel(dut, "typical", 17, seed=2)


@cocotb.test()
async def training_17db_slow_seed2(dut):
    await train_channel(dut, "slow", 17, seed=2)


@cocotb.test()
async def training_17db_fast_seed2(dut):
    await train_channel(dut, "fast", 17, seed=2)


@cocotb.test()
async def training_closed_channel(dut):
    await train_closed(dut, "typical")


@cocotb.test()
async def training_closed_channel_slow(dut):
    await train_closed(dut, "slow")


@cocotb.test()
async def training_closed_channel_fast(dut):
    await train_closed(dut, "fast")


@cocotb.test()
async def training_closed_channel_seed2(dut):
    await train_closed(dut, "typical", seed=2)


@cocotb.test()
async def training_closed_channel_slow_seed2(dut):
    await train_closed(dut, "slow", seed=2)


@cocotb.test()
async def training_closed_channel_fast_seed2(dut):
    await train_closed(dut, "fast", seed=2)


@cocotb.test()
async def training_report_lag(dut):
    """Free-running windows with flight time and a long report delay: no stale report is used."""
    far_end = model_far_end("typical", report_delay_ui=LONG_REPORT_DELAY_UI)
    lag_cycles = -(-(far_end.flight_ui + bench.WINDOW_BITS + LONG_REPORT_DELAY_UI) // 8) + 8
    h = Harness(dut, comparator=model_comparator("typical"), far_end=far_end)
    status = await train(h, report_lag=lag_cycles)
    check_codes(h, "report lag")
    reference = follow_search(h)
    expect(reference.done and status["train_done"] and not status["train_fail"],
           f"training with report lag: {status}")
    expect(reference.climb_start is not None and len(h.accepted()) > reference.climb_start,
           "the climb accepted no report")
    discarded = [r for r in h.received if not r.accepted and len(r.allocations) > 1]
    expect(discarded, "no window straddled an allocation change, so the case tested nothing")


@cocotb.test()
async def search_limit_settled(dut):
    """Post sign pushing past post 4 and pre sign past pre 0: both settled, so the climb starts
    at (0, 4), finds no better neighbour and ends there with success."""
    far_end = ScriptedFarEnd(target_rule(0, 6, clean=lambda pre, post: post >= 3,
                                         monitor=lambda pre, post: 20 + 10 * post - 10 * pre),
                             window_bits=bench.WINDOW_BITS, flight_ui=20, report_delay_ui=16)
    h = Harness(dut, comparator=passing_comparator(), far_end=far_end)
    status = await train(h)
    check_codes(h, "count at its limit")
    reference = follow_search(h)
    expect(reference.done and status["train_done"] and not status["train_fail"],
           f"the search did not finish at its limit: {status}")
    expect(reference.climb_start == 8, f"the climb began after {reference.climb_start} reports, not 8")
    expect(h.allocation == (0, 4), f"finished at {h.allocation}, not (0, 4)")
    expect(not await h.read(bench.STATUS) & 0x20, "finished by the time-out")



async def climb_to_move_limit(dut, target, monitors, kept, centre, round_best):
    """Signs pushing the sign loop into a corner, and clean windows only at the allocations in
    monitors. The tie band makes the climb swing between two allocations until its sixth move,
    and the last round's best must then be kept only if it beats the centre."""
    far_end = ScriptedFarEnd(target_rule(*target, clean=lambda pre, post: (pre, post) in monitors,
                                         monitor=lambda pre, post: monitors[pre, post]),
                             window_bits=bench.WINDOW_BITS, flight_ui=20, report_delay_ui=16)
    h = Harness(dut, comparator=passing_comparator(), far_end=far_end)
    status = await train(h)
    check_codes(h, "move limit")
    reference = follow_search(h)
    expect(reference.done and reference.moves == MOVES_MAX,
           f"the climb ended after {reference.moves} moves, not at its limit of {MOVES_MAX}")
    expect((reference.centre.allocation, reference.round_best.allocation) == (centre, round_best),
           f"the last round had centre {reference.centre.allocation} and best "
           f"{reference.round_best.allocation}, not {centre} and {round_best}")
    fail = monitors[kept] < THRESHOLD_MV
    expect(h.allocation == kept and status["train_fail"] == fail,
           f"kept {h.allocation} with train_fail {status['train_fail']}, not {kept} with {fail}")
    expect(not await h.read(bench.STATUS) & 0x20, "finished by the time-out")


@cocotb.test()
async def search_move_limit_keeps_round_best(dut):
    """The climb starts at (2, 2) and swings to (1, 1) and back, the way back a tie chain through
    (0, 2). At the limit the centre is (2, 2) at 20 mV and the round's best (1, 1) at 27 mV beats
    it, so (1, 1) is kept with success."""
    await climb_to_move_limit(dut, (3, 5), {(2, 2): 20, (1, 1): 27, (0, 2): 24},
                              kept=(1, 1), centre=(2, 2), round_best=(1, 1))


@cocotb.test()
async def search_move_limit_keeps_centre(dut):
    """The climb starts at (2, 0) and swings to (2, 1) and back, the way there a tie chain through
    (1, 1). At the limit the round's best (2, 1) at 24 mV does not beat the centre (2, 0) at
    29 mV, so the centre is kept with success."""
    await climb_to_move_limit(dut, (3, 0), {(2, 0): 29, (1, 1): 28, (2, 1): 24},
                              kept=(2, 0), centre=(2, 0), round_best=(2, 1))

async def time_out_in_climb(dut, monitor_peak):
    """A climb made slow by a long report lag and cut by the time-out: the best allocation seen is
    kept, with train_fail unless its monitor reaches the threshold."""
    def monitor(pre, post):
        return max(0, monitor_peak - 6 * abs(post - 3) - 6 * pre)

    far_end = ScriptedFarEnd(target_rule(0, 3, clean=lambda pre, post: post >= 1, monitor=monitor),
                             window_bits=bench.WINDOW_BITS, flight_ui=20, report_delay_ui=16)
    h = Harness(dut, comparator=passing_comparator(), far_end=far_end)
    await h.start()
    await h.write(bench.REPORT_LAG, 600)

    # Once the climb's first probe is in, the time-out is cut to one unit, so it expires within
    # 1024 cycles while the next probe waits out its 600-cycle lag.
    while not int(dut.search.climbing.value):
        await h.cycles(1)
    count = len(h.accepted())
    while len(h.accepted()) == count:
        await h.cycles(1)
    await h.write(bench.TRAIN_TIMEOUT, 1)
    status = await finish_training(h, 2048)
    check_codes(h, "time-out in the climb")
    reference = follow_search(h)
    pre, post, fail = reference.time_out()
    expect(not reference.done and reference.climbing, "the time-out did not fall in the climb")
    expect((pre, post) == (0, 3), f"the rule keeps {(pre, post)}, not (0, 3)")
    expect(h.allocation == (pre, post) and status["train_fail"] == fail,
           f"kept {h.allocation} with train_fail {status['train_fail']}, the rule gives {(pre, post)}, {fail}")
    expect(await h.read(bench.STATUS) & 0x20, "the time-out bit of STATUS is not set")
    expect(await h.read(bench.BEST_MONITOR) == monitor_peak, "BEST_MONITOR is not the kept window's monitor")
    return fail


@cocotb.test()
async def search_timeout_keeps_best(dut):
    """Time-out in the climb with the best window seen above the threshold: no train_fail."""
    fail = await time_out_in_climb(dut, THRESHOLD_MV + 8)
    expect(not fail, "the rule gives train_fail")


@cocotb.test()
async def search_timeout_below_threshold(dut):
    """Time-out in the climb with the best window seen under the threshold: train_fail."""
    fail = await time_out_in_climb(dut, THRESHOLD_MV - 1)
    expect(fail, "the rule gives no train_fail")


@cocotb.test()
async def search_threshold_register(dut):
    """A threshold written above every monitor turns the same clean climb into train_fail."""
    far_end = ScriptedFarEnd(target_rule(0, 2), window_bits=bench.WINDOW_BITS, flight_ui=20,
                             report_delay_ui=16)
    h = Harness(dut, comparator=passing_comparator(), far_end=far_end)
    status = await train(h, threshold=61)
    check_codes(h, "threshold 61 mV")
    reference = follow_search(h)
    expect(reference.done and h.allocation == (0, 2), f"ended at {h.allocation}, not (0, 2)")
    expect(status["train_fail"], "no train_fail with a monitor of 60 mV against 61 mV")


@cocotb.test()
async def search_random_signs(dut):
    """Random signs, errors and monitors over thousands of short windows and many searches:
    bounds at every change, every move as the rule gives it, and the allocation kept."""
    window_bits = 96
    far_end = ScriptedFarEnd(random_rule(SEED), window_bits=window_bits)
    h = Harness(dut, comparator=passing_comparator(), far_end=far_end, window_bits=window_bits,
                batch_bytes=1)
    await h.start()
    await h.write(bench.TRAIN_TIMEOUT, 1)
    await h.write(bench.REPORT_LAG, window_bits // 8 + 12)
    searches = timed_out = failed = 0
    while len(h.accepted()) < 2000:
        first = len(h.accepted())
        await finish_training(h, 1024 + 2 * CAL_CYCLES)
        check_codes(h, f"random signs, search {searches}")
        reference = follow_search(h, reports=h.accepted()[first:])
        status = h.status()
        if reference.done:
            expect(status["train_fail"] == reference.fail,
                   f"search {searches}: train_fail {status['train_fail']}, the rule gives {reference.fail}")
        else:
            pre, post, fail = reference.time_out()
            expect(h.allocation == (pre, post) and status["train_fail"] == fail,
                   f"search {searches}: kept {h.allocation}, train_fail {status['train_fail']}; "
                   f"the rule gives {(pre, post)}, {fail}")
            timed_out += 1
        failed += status["train_fail"]
        searches += 1
        await h.restart()
    expect(len(h.allocation_trace) >= 500, f"only {len(h.allocation_trace)} allocation changes")
    expect(timed_out and searches - timed_out, f"{timed_out} of {searches} searches timed out")
    expect(failed and searches - failed, f"{failed} of {searches} searches failed")
