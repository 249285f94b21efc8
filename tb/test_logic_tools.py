"""Tests of the logic bench's own parts: parsers, allocation decoding, the search reference, find_codes."""

import json
from pathlib import Path

import pytest

from benches.lane import segment_codes
from tb import find_codes as finder
from tb.harness import decode_allocation, within_bounds
from tb.logic_bench import BenchError, case_names, parse_reset_output
from tb.plot_trace import TraceError, read_trace
from tb.reference import SearchReference, step
from tb.simulate import SimulationError, read_results
from tb.stubs import TableComparator, expected_calibration

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"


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


def test_search_converges_after_four_settled_clean_windows():
    reference = SearchReference()
    for _ in range(3):
        reference.accept(+1, -1, 5)
    assert (reference.pre, reference.post) == (0, 3) and reference.settled == 0
    for sign in (-1, +1, -1):
        reference.accept(sign, -1, 0)
    assert not reference.done and reference.settled == 3
    reference.accept(+1, -1, 0)
    assert reference.done and (reference.pre, reference.post) == (0, 3)


def test_a_diagonal_dither_keeps_its_more_equalised_end():
    reference = SearchReference(0, 2)
    for signs in ((+1, +1), (-1, -1), (+1, +1), (-1, -1)):     # (0, 2) and (1, 3) in turn
        reference.accept(*signs, 0)
    assert not reference.done and (reference.pre, reference.post) == (0, 2)
    reference.accept(+1, +1, 0)
    assert reference.done and (reference.pre, reference.post) == (1, 3)


def test_equal_segment_counts_keep_the_more_post():
    reference = SearchReference(1, 2)
    for signs in ((+1, -1), (-1, +1), (+1, -1), (-1, +1)):     # (1, 2) and (0, 3) in turn
        reference.accept(*signs, 0)
    assert not reference.done and (reference.pre, reference.post) == (1, 2)
    reference.accept(+1, -1, 0)
    assert reference.done and (reference.pre, reference.post) == (0, 3)


@pytest.mark.parametrize("errors, kept", [((9, 4), (0, 1)), ((4, 9), (0, 0)), ((9, 4, 6, 4), (0, 1))])
def test_time_out_keeps_the_first_fewest_errors(errors, kept):
    reference = SearchReference()
    for count in errors:
        reference.accept(+1, -1, count)
    assert reference.time_out() == (*kept, True)


def test_time_out_keeps_the_latest_clean_allocation():
    reference = SearchReference()
    for count in (0, 7, 0, 3):
        reference.accept(+1, -1, count)
    assert reference.time_out() == (0, 2, False)


# calibration reference

def test_calibration_rule():
    assert expected_calibration(TableComparator([int(c >= 9) for c in range(32)], [1] * 32)) == (9, False)
    assert expected_calibration(TableComparator([0] * 32, [int(c < 4) for c in range(32)])) == (0, True)
    assert expected_calibration(TableComparator([0] * 32, [1] * 32)) == (0, True)
    with pytest.raises(ValueError):
        TableComparator([1] * 31, [1] * 32)


# training trace

def test_trace_columns():
    codes = {"trace": [{"window": 3, "pre": 0, "post": 0, "errors": 12},
                       {"window": 6, "pre": 0, "post": 1, "errors": 0}]}
    assert read_trace(codes) == {"window": [3, 6], "pre": [0, 0], "post": [0, 1], "errors": [12, 0]}


@pytest.mark.parametrize("codes", [{}, {"trace": []}, {"trace": [{"window": 1, "pre": 0, "post": 0}]},
                                   {"trace": [{"window": 2, "pre": 0, "post": 0, "errors": 0},
                                              {"window": 2, "pre": 0, "post": 1, "errors": 0}]}])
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
