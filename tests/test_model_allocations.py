import numpy as np
import pytest

from model import allocations
from model.allocations import AllocationError, Allocation, allowed, best, climb_ends, find, judge, survey
from model.eye import peak_distortion_eye
from model.link import Link
from tests import model_fixtures


@pytest.fixture(scope="module")
def path(tmp_path_factory):
    return model_fixtures.write(tmp_path_factory.mktemp("allocations") / "c.json",
                                model_fixtures.characterisation())


@pytest.fixture(scope="module")
def link(path):
    return Link.from_characterisation(path)


def test_allowed_allocations_are_the_bounds():
    found = allowed()
    assert len(found) == 12 and len(set(found)) == 12
    assert {(0, 0), (0, 4), (2, 2), (2, 0), (1, 3)} <= set(found)
    assert not {(1, 4), (3, 0), (0, 5), (2, 3)} & set(found)


def test_survey_gives_every_height_best_first(link):
    found = survey(link, statistical=False)
    assert sorted((a.pre, a.post) for a in found) == sorted(allowed())
    for allocation in found:
        assert allocation.height_v == pytest.approx(peak_distortion_eye(link, allocation.pre, allocation.post).height_v)
    heights = [allocation.height_v for allocation in found]
    assert heights == sorted(heights, reverse=True)
    assert best(found) is found[0] and best(found[::-1]) is found[0]


def test_best_takes_the_largest_height_in_either_order():
    low, high = Allocation(0, 4, 0.050), Allocation(1, 2, 0.061)
    assert best([low, high]) is high and best([high, low]) is high


def test_equal_heights_go_to_more_segments_then_more_post():
    fewer, more, more_post = Allocation(0, 2, 0.05), Allocation(1, 2, 0.05), Allocation(0, 3, 0.05)
    assert best([fewer, more]) is more and best([more, fewer]) is more
    assert best([more, more_post]) is more_post and best([more_post, more]) is more_post


def test_open_follows_the_statistical_eye(path):
    nominal = Link.from_characterisation(path)
    closed = Link.from_characterisation(path, length_scale=3.0)
    assert judge(nominal, 0, 4).open and judge(nominal, 0, 4).width_ui > 0.3
    assert not judge(closed, 0, 4).open and judge(closed, 0, 4).width_ui == 0


def test_bad_input_fails(link):
    with pytest.raises(AllocationError):
        judge("not a link", 0, 4)
    with pytest.raises(AllocationError):
        best([])
    with pytest.raises(AllocationError):
        find(survey(link, statistical=False), 3, 0)


def test_climb_ends_on_a_table_in_either_order():
    monitors = {allocation: 10 for allocation in allowed()}
    assert climb_ends({**monitors, (0, 4): 50}) == [(0, 4)]
    # with the peak at pre 0, post 0 the flat rest still drifts to the most post
    assert climb_ends({**monitors, (0, 0): 50}) == [(0, 0), (0, 4)]
    # within the tie band more segments win
    assert climb_ends({**monitors, (0, 3): 50, (0, 4): 50 - allocations.TIE_MV}) == [(0, 4)]
    assert climb_ends({**monitors, (0, 3): 50, (0, 4): 49 - allocations.TIE_MV}) == [(0, 3)]


def test_climb_ends_needs_every_allocation():
    monitors = {allocation: 10 for allocation in allowed()}
    del monitors[(2, 2)]
    with pytest.raises(AllocationError):
        climb_ends(monitors)


def test_quiet_monitor_is_half_the_main_cursor_on_a_short_channel(path):
    short = Link.from_characterisation(path, length_scale=0.2)
    main = short.allocation_pulse(0, 0).max()
    monitor = allocations.quiet_monitor_mv(short, 0, 0)
    assert 0.8 * main / 2 * 1e3 < monitor <= main / 2 * 1e3 + 1


def test_quiet_monitor_of_an_inverted_eye_is_zero(link):
    assert allocations.quiet_monitor_mv(link, 0, 8) == 0
