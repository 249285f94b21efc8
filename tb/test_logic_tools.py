"""Tests of the logic bench's own parts: parsers, allocation decoding, the search reference, find_codes."""

import json
import re
from pathlib import Path

import pytest

from benches.lane import segment_codes
from tb import find_codes as finder
from tb.harness import decode_allocation, within_bounds
from tb.logic_bench import BenchError, case_names, parse_reset_output, training_runs, training_summary
from tb.plot_trace import TraceError, read_trace
from model.allocations import TIE_MV as MODEL_TIE_MV
from tb.reference import (MOVES_MAX, SETTLED_WINDOWS, SIGN_WINDOWS_MAX, THRESHOLD_MV, TIE_MV, Score,
                          SearchReference, better, in_bounds, neighbours, step)
from tb.simulate import SimulationError, read_results
from tb.stubs import TableComparator, expected_calibration

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def codes_of(pre, post):
    taps, signs = segment_codes(pre, post)
    return sum(tap << (2 * s) for s, tap in enumerate(taps)), sum(sign << s for s, sign in enumerate(signs))


# parsers

def test_results_give_each_outcome():
    outcomes = read_results(CASES / "logic_results_mixed.xml")
    assert outcomes["calibration_typical"] == (True, "")
    assert outcomes["training_14db"] == (False, "trained to pre 0 post 2, not post 3 or 4")
    assert outcomes["register_port"] == (None, "skipped")


@pytest.mark.parametrize("name", ["logic_results_garbled.xml", "logic_results_absent.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(SimulationError):
        read_results(CASES / name)


def test_reset_output_is_read():
    figures = parse_reset_output((CASES / "logic_reset_good.txt").read_text())
    assert figures == {"output_bits": 88, "unknown_outputs": 3}


@pytest.mark.parametrize("name", ["logic_reset_missing.txt", "logic_reset_garbled.txt"])
def test_reset_output_without_its_count_fails(name):
    with pytest.raises(BenchError):
        parse_reset_output((CASES / name).read_text())


def test_reset_output_twice_or_of_no_bits_fails():
    with pytest.raises(BenchError):
        parse_reset_output("output_bits = 88\nunknown_outputs = 0\nunknown_outputs = 0\n")
    with pytest.raises(BenchError):
        parse_reset_output("output_bits = 0\nunknown_outputs = 0\n")


def test_cases_are_found_by_their_decorator():
    names = case_names()
    assert {"calibration_typical", "training_14db", "search_random_signs"} <= set(names)
    assert "calibrate" not in names and "train" not in names


def test_module_without_cases_fails():
    with pytest.raises(BenchError):
        case_names(CASES / "logic_no_cases.txt")
    with pytest.raises(BenchError):
        case_names(CASES / "logic_absent.txt")


# allocation decoding

@pytest.mark.parametrize("pre, post", [(0, 0), (1, 3), (2, 2), (0, 4), (2, 0)])
def test_allocation_decodes_from_the_lane_codes(pre, post):
    assert decode_allocation(*codes_of(pre, post)) == (pre, post)


def test_codes_that_are_no_thermometer_are_refused():
    seg_tap, seg_sign = codes_of(1, 2)
    assert decode_allocation(seg_tap, seg_sign ^ 0b1) is None          # pre segment with sign 0
    assert decode_allocation(seg_tap, seg_sign | 1 << 11) is None      # main segment inverted
    post_then_pre = 2 | 1 << 2
    assert decode_allocation(post_then_pre, 0b11) is None


def test_bounds():
    assert within_bounds((0, 4)) and within_bounds((2, 2))
    assert not within_bounds((3, 0)) and not within_bounds((0, 5)) and not within_bounds((2, 3))
    assert not within_bounds(None)


# search reference

def test_moves_follow_the_signs():
    assert (step(0, 0, +1, +1).pre, step(0, 0, +1, +1).post) == (1, 1)
    moved = step(1, 2, -1, -1)
    assert (moved.pre, moved.post, moved.post_settled, moved.pre_settled) == (0, 1, False, False)


def test_moves_past_a_bound_are_held_and_settled():
    at_top = step(0, 4, +1, -1)
    assert (at_top.pre, at_top.post, at_top.post_settled, at_top.pre_settled) == (0, 4, True, True)
    # post takes the last free segment, so pre is held
    full = step(1, 2, +1, +1)
    assert (full.pre, full.post, full.post_settled, full.pre_settled) == (1, 3, False, True)
    assert step(2, 1, -1, +1).pre_settled and step(2, 1, -1, +1).pre == 2


def score(monitor, errors=0, pre=0, post=0):
    return Score(monitor, errors, pre, post)


def test_fewer_errors_win_in_either_order():
    assert better(score(0, 3, 0, 1), score(0, 9, 0, 4))
    assert not better(score(0, 9, 0, 4), score(0, 3, 0, 1))
    assert better(score(0, 0, 0, 1), score(0, 1, 0, 4))


def test_monitor_wins_beyond_the_tie_band_in_either_order():
    assert better(score(50 + TIE_MV + 1, pre=0, post=1), score(50, pre=0, post=4))
    assert not better(score(50, pre=0, post=4), score(50 + TIE_MV + 1, pre=0, post=1))


def test_ties_go_to_more_segments_then_more_post():
    assert better(score(50, pre=0, post=4), score(50 + TIE_MV, pre=0, post=3))
    assert not better(score(50 + TIE_MV, pre=0, post=3), score(50, pre=0, post=4))
    assert better(score(40, pre=0, post=3), score(40, pre=1, post=2))
    assert not better(score(40, pre=1, post=2), score(40, pre=0, post=3))
    assert not better(score(40, pre=1, post=2), score(40, pre=1, post=2))
    assert better(score(0, 5, 0, 4), score(0, 5, 1, 2))


def test_neighbours_are_in_bounds_and_in_order():
    assert neighbours(0, 0) == [(0, 1), (1, 0), (1, 1)]
    assert neighbours(1, 3) == [(0, 2), (0, 3), (0, 4), (1, 2), (2, 2)]
    assert all(in_bounds(*allocation) for pre, post in ((0, 4), (2, 2), (2, 0))
               for allocation in neighbours(pre, post))


def settle_at_0_2(reference, errors=0, monitor=40):
    """Sign reports that dither at post 2 and 3 with pre pushed against 0, until the climb starts."""
    for post_sign in (+1, +1, +1, -1, +1, -1, +1):
        reference.accept(post_sign, -1, errors, monitor)
        if reference.climbing:
            return
    raise AssertionError("no hand-over")


def test_hand_over_after_four_settled_windows_with_or_without_errors():
    for errors in (0, 7):
        reference = SearchReference()
        settle_at_0_2(reference, errors=errors, monitor=0 if errors else 40)
        assert reference.climb_start == 7 and reference.centre.allocation == (0, 2)
        # the first probe is the centre's first in-bounds neighbour
        assert (reference.pre, reference.post) == (0, 1)


def test_hand_over_after_the_sign_windows_run_out():
    reference = SearchReference()
    for index in range(SIGN_WINDOWS_MAX):
        assert not reference.climbing
        # post settles only every other window, pre is held at 0
        reference.accept(+1 if index % 4 < 2 else -1, -1, 0, 10)
    assert reference.climbing and reference.climb_start == SIGN_WINDOWS_MAX


def climb(reference, monitors):
    """Answer every probe from a table of monitors until the search ends."""
    while not reference.done:
        reference.accept(+1, -1, 0, monitors[reference.pre, reference.post])


def test_climb_moves_to_the_best_neighbour_and_stops():
    monitors = {allocation: 10 for allocation in neighbours(1, 2) + neighbours(0, 3) + [(1, 2), (0, 3)]}
    monitors.update({(0, 2): 40, (0, 3): 48, (0, 4): 60, (1, 3): 52})
    reference = SearchReference()
    settle_at_0_2(reference, monitor=40)
    climb(reference, monitors)
    assert (reference.pre, reference.post, reference.fail) == (0, 4, False)
    assert reference.moves == 2


def test_climb_keeps_the_centre_when_no_neighbour_beats_it():
    reference = SearchReference()
    settle_at_0_2(reference, monitor=60)
    climb(reference, {allocation: 60 - TIE_MV - 1 for allocation in neighbours(0, 2)})
    assert (reference.pre, reference.post, reference.moves) == (0, 2, 0)


@pytest.mark.parametrize("monitor, fail", [(THRESHOLD_MV, False), (THRESHOLD_MV - 1, True)])
def test_success_needs_the_threshold(monitor, fail):
    reference = SearchReference()
    settle_at_0_2(reference, monitor=monitor)
    climb(reference, {allocation: 0 for allocation in neighbours(0, 2)})
    assert (reference.pre, reference.post, reference.fail) == (0, 2, fail)



def answer_from_table(reference, post_sign, pre_sign, monitors, errors=40):
    """Fixed signs, and clean windows only at the allocations in monitors, until the search ends."""
    while not reference.done:
        allocation = reference.pre, reference.post
        if allocation in monitors:
            reference.accept(post_sign, pre_sign, 0, monitors[allocation])
        else:
            reference.accept(post_sign, pre_sign, errors, 0)


@pytest.mark.parametrize("signs, monitors, centre, round_best, kept, fail", [
    ((+1, +1), {(2, 2): 20, (1, 1): 27, (0, 2): 24}, (2, 2), (1, 1), (1, 1), False),
    ((-1, +1), {(2, 0): 29, (1, 1): 28, (2, 1): 24}, (2, 0), (2, 1), (2, 0), False),
    ((-1, +1), {(2, 0): 24, (1, 1): 23, (2, 1): 19}, (2, 0), (2, 1), (2, 0), True)])
def test_move_limit_keeps_the_better_of_centre_and_round_best(signs, monitors, centre, round_best, kept, fail):
    reference = SearchReference()
    answer_from_table(reference, *signs, monitors)
    assert reference.moves == MOVES_MAX
    assert (reference.centre.allocation, reference.round_best.allocation) == (centre, round_best)
    assert (reference.pre, reference.post, reference.fail) == (*kept, fail)

def test_climb_on_errors_where_every_monitor_is_zero():
    errors = {(0, 1): 30, (1, 1): 20, (1, 2): 12, (0, 3): 9, (1, 3): 15, (0, 4): 4, (0, 2): 25,
              (2, 0): 40, (2, 1): 40, (2, 2): 40, (1, 0): 40, (0, 0): 50}
    reference = SearchReference()
    settle_at_0_2(reference, errors=25, monitor=0)
    while not reference.done:
        reference.accept(+1, -1, errors[reference.pre, reference.post], 0)
    assert (reference.pre, reference.post, reference.fail) == (0, 4, True)


def test_time_out_keeps_the_best_window_seen():
    reference = SearchReference()
    for count, monitor in ((9, 0), (0, 35), (4, 0), (0, 35 - TIE_MV - 1)):
        reference.accept(+1, -1, count, monitor)
    assert reference.time_out() == (0, 1, False)
    reference = SearchReference(threshold_mv=36)
    for count, monitor in ((9, 0), (0, 35), (4, 0)):
        reference.accept(+1, -1, count, monitor)
    assert reference.time_out() == (0, 1, True)


def test_time_out_with_errors_everywhere_keeps_the_fewest():
    reference = SearchReference()
    for count in (9, 4, 6, 4):
        reference.accept(+1, -1, count, 0)
    # (0, 1) and (0, 3) both had 4 errors; the tie goes to more post
    assert reference.time_out() == (0, 3, True)


def rtl_constant(path, name):
    found = re.search(rf"localparam logic \[[0-9:]+\]\s+{name}\s*=\s*\d+'d(\d+);", path.read_text())
    assert found, f"no {name} in {path}"
    return int(found.group(1))


def test_reference_constants_are_the_logic_constants():
    search = ROOT / "rtl" / "tamseg_search.sv"
    assert rtl_constant(search, "TIE_MV") == TIE_MV
    assert rtl_constant(search, "SIGN_WINDOWS_MAX") == SIGN_WINDOWS_MAX
    assert rtl_constant(search, "MOVES_MAX") == MOVES_MAX
    assert rtl_constant(search, "SETTLED_WINDOWS") == SETTLED_WINDOWS
    assert rtl_constant(ROOT / "rtl" / "tamseg_registers.sv", "THRESHOLD_RESET") == THRESHOLD_MV
    assert MODEL_TIE_MV == TIE_MV


# training records

RECORD = ('training_run {"case": "14 dB channel, slow, seed 1", "kept": [0, 3], "best": [0, 4], '
          '"kept_height_mv": 54.5, "best_height_mv": 72.4, "kept_open": true, "train_fail": false, '
          '"timed_out": false, "windows": 23}')


def test_training_records_are_read_and_counted():
    at_best = RECORD.replace('"kept": [0, 3]', '"kept": [0, 4]').replace("54.5", "72.4")
    near = RECORD.replace("54.5", "70.4")
    closed = RECORD.replace('"kept_open": true', '"kept_open": false')
    runs = training_runs("\n".join(["other output", RECORD, at_best, near, closed]))
    assert [run["kept"] for run in runs] == [[0, 3], [0, 4], [0, 3], [0, 3]]
    assert training_summary(runs) == {"training_runs": 4, "training_at_best": 1,
                                      "training_within_2mv": 2, "training_closed_success": 1}
    failed_closed = closed.replace('"train_fail": false', '"train_fail": true')
    assert training_summary(training_runs(failed_closed))["training_closed_success"] == 0


@pytest.mark.parametrize("line", [RECORD[:-5], RECORD.replace('"kept": [0, 3]', '"kept": [0]'),
                                  RECORD.replace('"best_height_mv": 72.4, ', "")])
def test_garbled_training_record_fails(line):
    with pytest.raises(BenchError):
        training_runs(line)


# calibration reference

def test_calibration_rule():
    assert expected_calibration(TableComparator([int(c >= 9) for c in range(32)], [1] * 32)) == (9, False)
    assert expected_calibration(TableComparator([0] * 32, [int(c < 4) for c in range(32)])) == (0, True)
    assert expected_calibration(TableComparator([0] * 32, [1] * 32)) == (0, True)
    with pytest.raises(ValueError):
        TableComparator([1] * 31, [1] * 32)


# training trace

def entry(window, post, errors=0, monitor=30, phase="sign"):
    return {"window": window, "pre": 0, "post": post, "errors": errors, "monitor": monitor, "phase": phase}


def test_trace_columns():
    codes = {"trace": [entry(3, 0, 12, 0), entry(6, 1), entry(9, 2, phase="climb")]}
    assert read_trace(codes) == {"window": [3, 6, 9], "pre": [0, 0, 0], "post": [0, 1, 2],
                                 "errors": [12, 0, 0], "monitor": [0, 30, 30],
                                 "phase": ["sign", "sign", "climb"]}


@pytest.mark.parametrize("codes", [{}, {"trace": []}, {"trace": [{"window": 1, "pre": 0, "post": 0}]},
                                   {"trace": [entry(2, 0), entry(2, 1)]},
                                   {"trace": [entry(2, 0, phase="wander")]},
                                   {"trace": [entry(2, 0, phase="climb"), entry(3, 1)]},
                                   {"trace": [dict(entry(2, 0), monitor=None)]}])
def test_garbled_trace_fails(codes):
    with pytest.raises(TraceError):
        read_trace(codes)


# find_codes in Icarus

@pytest.mark.parametrize("offset_v, code, fail", [(0.0, 8, False), (0.001, 7, False), (-0.025, 0, True)])
def test_calibrate_only_needs_only_the_calibration(tmp_path, offset_v, code, fail):
    out = tmp_path / "codes.json"
    codes = finder.find_codes(CASES / "logic_calibration_only.json", out, calibrate_only=True, offset_v=offset_v)
    assert (codes["pu_code"], codes["cal_done"], codes["cal_fail"]) == (code, True, fail)
    assert codes["train_done"] is False and codes["trace"] == []
    assert json.loads(out.read_text()) == codes


def test_training_needs_the_whole_characterisation(tmp_path):
    with pytest.raises(finder.FindCodesError):
        finder.find_codes(CASES / "logic_calibration_only.json", tmp_path / "codes.json")
    with pytest.raises(finder.FindCodesError):
        finder.find_codes(CASES / "logic_absent.json", tmp_path / "codes.json", calibrate_only=True)


# replay of the rule around the model

@pytest.fixture(scope="module")
def synthetic_link(tmp_path_factory):
    from model.link import Link
    from tests import model_fixtures
    path = model_fixtures.write(tmp_path_factory.mktemp("replay") / "c.json", model_fixtures.characterisation())
    return Link.from_characterisation(path)


def test_replay_ends_at_the_model_best_and_repeats_with_its_seed(synthetic_link):
    from model import allocations
    from tb.replay import replay
    best = allocations.best(allocations.survey(synthetic_link, statistical=False))
    first, again = replay(synthetic_link, seed=3), replay(synthetic_link, seed=3)
    assert first.done and (first.pre, first.post) == (best.pre, best.post)
    assert (again.pre, again.post, again.accepted) == (first.pre, first.post, first.accepted)


def test_replay_with_a_threshold_above_every_monitor_fails(synthetic_link):
    from tb.replay import replay
    assert replay(synthetic_link, seed=3, threshold_mv=255).fail
