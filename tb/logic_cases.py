"""Self-checking cases of tamseg_ctrl, closed around the link model or a scripted stand-in."""

import itertools
import os
import random
from pathlib import Path

import cocotb
import numpy as np

from benches.lane import tap_words
from model.prbs import prbs7
from tb import harness as bench
from tb.checks import CAL_CYCLES, REPORT_DELAY_UI, SEED, check_codes, expect, follow_search
from tb.harness import BenchFailure, Harness
from tb.stubs import ScriptedFarEnd, TableComparator, expected_calibration, random_rule, target_rule

ROOT = Path(__file__).resolve().parents[1]
# another folder of characterisations can be named in TAMSEG_CHARACTERISATIONS
CASES = Path(os.environ.get("TAMSEG_CHARACTERISATIONS", ROOT / "tests" / "cases"))
LONG_REPORT_DELAY_UI = 120

# a channel this much longer than the 14 dB one is closed at every allocation
CLOSED_LENGTH_SCALE = 3.0



def characterisation(corner):
    path = CASES / f"characterisation_{corner}.json"
    if not path.is_file():
        raise BenchFailure(f"missing characterisation {path}")
    return path


def model_comparator(corner, offset_v=0.0):
    from model.comparator import Comparator
    return Comparator.from_characterisation(characterisation(corner), offset_v=offset_v)


def model_far_end(corner, length_scale=1.0, report_delay_ui=REPORT_DELAY_UI):
    from model.far_end import FarEnd
    from model.link import Link
    link = Link.from_characterisation(characterisation(corner), length_scale=length_scale)
    return FarEnd(link, window_bits=bench.WINDOW_BITS, report_delay_ui=report_delay_ui,
                  noise_v=0.002, seed=SEED)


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
              bench.START: 0}
    for address, value in resets.items():
        got = await h.read(address)
        expect(got == value, f"register {address} resets to {got}, not {value}")
    settings = {bench.CAL_TIMEOUT: 0x1234, bench.TRAIN_TIMEOUT: 0xbeef, bench.REPORT_LAG: 0x00c3,
                bench.START: 0x0031, bench.CONTROL: bench.CAL_CLOCK_OFF}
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

async def train(h, timeout_units=None, report_lag=None, start=None):
    """Set the search up while the first calibration runs; returns the status at the end."""
    await h.start()
    if timeout_units is not None:
        await h.write(bench.TRAIN_TIMEOUT, timeout_units)
    if report_lag is not None:
        await h.write(bench.REPORT_LAG, report_lag)
    if start is not None:
        await h.write(bench.START, start[0] | start[1] << 4)
        await h.restart()
    limit = (timeout_units or 16) * 1024 + 2 * CAL_CYCLES
    return await finish_training(h, limit)


async def train_14db(dut, corner):
    h = Harness(dut, comparator=model_comparator(corner), far_end=model_far_end(corner))
    status = await train(h)
    check_codes(h, f"14 dB channel, {corner}")
    reference = follow_search(h)
    pre, post = h.allocation
    expect(reference.done, "the search did not converge")
    expect(not status["train_fail"], f"train_fail at {h.allocation}")
    expect(post in (3, 4), f"trained to pre {pre} post {post}, not post 3 or 4; "
           f"trace {[(r.window, r.allocation_at_accept, r.post_sign, r.pre_sign, r.errors) for r in h.accepted()]}")


@cocotb.test()
async def training_14db(dut):
    """The 14 dB channel from post 0 must train to post 3 or 4 with no errors left."""
    await train_14db(dut, "typical")


@cocotb.test()
async def training_14db_slow(dut):
    await train_14db(dut, "slow")


@cocotb.test()
async def training_14db_fast(dut):
    await train_14db(dut, "fast")


@cocotb.test()
async def training_closed_channel(dut):
    """A channel that no allocation opens: time-out, train_fail, bounds held, fewest errors kept."""
    h = Harness(dut, comparator=model_comparator("typical"),
                far_end=model_far_end("typical", length_scale=CLOSED_LENGTH_SCALE))
    status = await train(h, timeout_units=4)
    check_codes(h, "closed channel")
    reference = follow_search(h)
    pre, post, fail = reference.time_out()
    expect(not reference.done, "the search converged on a closed channel")
    expect(status["train_fail"] and fail, f"train_fail {status['train_fail']}, the rule gives {fail}")
    expect(h.allocation == (pre, post), f"kept {h.allocation}, the rule keeps {(pre, post)}")
    expect(len(h.accepted()) >= 10, f"only {len(h.accepted())} reports accepted before the time-out")


@cocotb.test()
async def training_report_lag(dut):
    """Free-running windows with flight time and a long report delay: no stale report is used."""
    far_end = model_far_end("typical", report_delay_ui=LONG_REPORT_DELAY_UI)
    lag_cycles = -(-(far_end.flight_ui + bench.WINDOW_BITS + LONG_REPORT_DELAY_UI) // 8) + 8
    h = Harness(dut, comparator=model_comparator("typical"), far_end=far_end)
    status = await train(h, report_lag=lag_cycles)
    check_codes(h, "report lag")
    follow_search(h)
    expect(status["train_done"] and not status["train_fail"], f"training with report lag: {status}")
    discarded = [r for r in h.received if not r.accepted and len(r.allocations) > 1]
    expect(discarded, "no window straddled an allocation change, so the case tested nothing")


@cocotb.test()
async def search_limit_settled(dut):
    """Post sign pushing past post 4 and pre sign past pre 0: both settled, success at (0, 4)."""
    far_end = ScriptedFarEnd(target_rule(0, 6, clean=lambda pre, post: post >= 3),
                             window_bits=bench.WINDOW_BITS, flight_ui=20, report_delay_ui=16)
    h = Harness(dut, comparator=passing_comparator(), far_end=far_end)
    status = await train(h)
    check_codes(h, "count at its limit")
    reference = follow_search(h)
    expect(reference.done and status["train_done"] and not status["train_fail"],
           f"the search did not finish at its limit: {status}")
    expect(h.allocation == (0, 4), f"finished at {h.allocation}, not (0, 4)")
    expect(not await h.read(bench.STATUS) & 0x20, "finished by the time-out")


@cocotb.test()
async def search_timeout_keeps_latest_clean(dut):
    """Errors wherever the search dithers: at the time-out the latest error-free allocation is kept,
    and train_fail stays low because no errors remain with it."""
    far_end = ScriptedFarEnd(target_rule(0, 3, clean=lambda pre, post: post == 1),
                             window_bits=bench.WINDOW_BITS, flight_ui=20, report_delay_ui=16)
    h = Harness(dut, comparator=passing_comparator(), far_end=far_end)
    status = await train(h, timeout_units=2)
    check_codes(h, "time-out with a clean allocation")
    reference = follow_search(h)
    pre, post, fail = reference.time_out()
    expect((pre, post, fail) == (0, 1, False), f"the rule keeps {(pre, post)}, fail {fail}")
    expect(h.allocation == (0, 1) and not status["train_fail"],
           f"kept {h.allocation} with train_fail {status['train_fail']}")
    expect(await h.read(bench.STATUS) & 0x20, "the time-out bit of STATUS is not set")


@cocotb.test()
async def search_random_signs(dut):
    """Random signs and errors over thousands of short windows: bounds at every change, every move
    as the rule gives it, and the fewest-errors allocation kept at the time-out."""
    window_bits = 96
    far_end = ScriptedFarEnd(random_rule(SEED), window_bits=window_bits)
    h = Harness(dut, comparator=passing_comparator(), far_end=far_end, window_bits=window_bits,
                batch_bytes=1)
    status = await train(h, timeout_units=32, report_lag=window_bits // 8 + 12)
    check_codes(h, "random signs")
    reference = follow_search(h)
    pre, post, fail = reference.time_out()
    expect(len(h.received) >= 2000, f"only {len(h.received)} windows")
    expect(len(h.allocation_trace) >= 500, f"only {len(h.allocation_trace)} allocation changes")
    expect(status["train_fail"] and fail, f"train_fail {status['train_fail']}, the rule gives {fail}")
    expect(h.allocation == (pre, post), f"kept {h.allocation}, the rule keeps {(pre, post)}")
