import numpy as np
import pytest

from model.comparator import Comparator, ComparatorError
from model.far_end import FarEnd, FarEndError, Report, eye_monitor
from model.link import Link
from model.prbs import prbs7
from tests import model_fixtures

WINDOW = 128


@pytest.fixture(scope="module")
def link(tmp_path_factory):
    path = tmp_path_factory.mktemp("far_end") / "c.json"
    return Link.from_characterisation(model_fixtures.write(path, model_fixtures.characterisation()))


def reports(far, bits, pre, post):
    far.send(bits, pre, post)
    found = []
    while (report := far.poll()) is not None:
        found.append(report)
    return found


def prbs(count):
    return np.resize(prbs7(127), count)


# Timing of the reports

def test_report_arrives_after_flight_window_and_delay(link):
    far = FarEnd(link, window_bits=WINDOW, flight_ui=20, report_delay_ui=8)
    bits = prbs(WINDOW + 27)
    far.send(bits, 0, 4)
    assert far.poll() is None
    far.send(prbs(1), 0, 4)
    assert isinstance(far.poll(), Report)
    assert far.poll() is None


def test_windows_run_free_of_allocation_changes(link):
    far = FarEnd(link, window_bits=WINDOW, flight_ui=20, report_delay_ui=8)
    # a change of allocation part way through the first window starts no new window
    assert reports(far, prbs(50), 0, 0) == []
    assert reports(far, prbs(WINDOW - 50 + 27), 0, 4) == []
    assert len(reports(far, prbs(1), 0, 4)) == 1
    assert len(reports(far, prbs(WINDOW), 0, 4)) == 1


def test_flight_defaults_to_the_link(link):
    far = FarEnd(link)
    assert far.flight_ui == int(np.ceil(link.flight_ui))


# Signs and errors

def test_under_equalised_link_reports_positive_post_sign(link):
    found = reports(FarEnd(link, window_bits=WINDOW, noise_v=0.0), prbs(8 * WINDOW), 0, 0)
    assert len(found) >= 6
    assert all(report.post_sign == 1 for report in found)


def test_over_equalised_link_reports_negative_post_sign(link):
    found = reports(FarEnd(link, window_bits=WINDOW, noise_v=0.0), prbs(8 * WINDOW), 0, 7)
    assert all(report.post_sign == -1 for report in found[1:])


def test_pre_sign_follows_the_pre_segments(link):
    # the first window starts from an idle line, so it is left out
    none = reports(FarEnd(link, window_bits=WINDOW, noise_v=0.0), prbs(8 * WINDOW), 0, 4)
    many = reports(FarEnd(link, window_bits=WINDOW, noise_v=0.0), prbs(8 * WINDOW), 3, 1)
    assert all(report.pre_sign == 1 for report in none[1:])
    assert all(report.pre_sign == -1 for report in many[1:])


def test_open_eye_has_no_errors_and_inverted_eye_half(link):
    clean = reports(FarEnd(link, window_bits=WINDOW), prbs(6 * WINDOW), 0, 4)
    assert sum(report.errors for report in clean) == 0
    # more post than main segments turns the cursor round
    inverted = reports(FarEnd(link, window_bits=WINDOW), prbs(6 * WINDOW), 0, 8)
    assert all(report.errors > WINDOW // 3 for report in inverted)


def test_noise_is_seeded(link):
    first = reports(FarEnd(link, window_bits=WINDOW, noise_v=0.05, seed=3), prbs(6 * WINDOW), 0, 2)
    again = reports(FarEnd(link, window_bits=WINDOW, noise_v=0.05, seed=3), prbs(6 * WINDOW), 0, 2)
    other = reports(FarEnd(link, window_bits=WINDOW, noise_v=0.05, seed=4), prbs(6 * WINDOW), 0, 2)
    assert first == again
    assert sum(report.errors for report in first) > 0
    assert first != other


# Bad input

@pytest.mark.parametrize("bits, pre, post", [([0, 2, 1], 0, 4), ([0, 1], -1, 4), ([0, 1], 6, 6)])
def test_bad_send_fails(link, bits, pre, post):
    with pytest.raises(FarEndError):
        FarEnd(link).send(bits, pre, post)


@pytest.mark.parametrize("changes", [{"window_bits": 1}, {"flight_ui": 0.5}, {"noise_v": -1e-3},
                                     {"report_delay_ui": -1}])
def test_bad_settings_fail(link, changes):
    with pytest.raises(FarEndError):
        FarEnd(link, **changes)


# Comparator

def margins():
    low = np.linspace(-0.03, 0.05, 32)      # passes from code 12
    high = np.linspace(0.04, -0.04, 32)     # fails from code 16
    return low, high


@pytest.fixture
def comparator_path(tmp_path):
    low, high = margins()
    data = model_fixtures.characterisation(calibration=model_fixtures.calibration(low, high))
    return model_fixtures.write(tmp_path / "c.json", data)


def test_comparator_follows_the_margins(comparator_path):
    comparator = Comparator.from_characterisation(comparator_path)
    low, high = margins()
    for code in range(32):
        assert comparator.decide(code, 0) == (low[code] > 0)
        assert comparator.decide(code, 1) == (high[code] > 0)
    assert not comparator.decide(11, 0) and comparator.decide(12, 0)
    assert comparator.decide(15, 1) and not comparator.decide(16, 1)


@pytest.mark.parametrize("offset, low_first, high_last", [(0.006, 10, 17), (-0.006, 14, 13)])
def test_comparator_offset_moves_both_checks(comparator_path, offset, low_first, high_last):
    comparator = Comparator.from_characterisation(comparator_path, offset_v=offset)
    assert [comparator.decide(code, 0) for code in range(32)].index(True) == low_first
    assert max(code for code in range(32) if comparator.decide(code, 1)) == high_last


def test_comparator_without_calibration_fails(tmp_path):
    path = model_fixtures.write(tmp_path / "c.json", model_fixtures.characterisation())
    with pytest.raises(ComparatorError, match="no calibration"):
        Comparator.from_characterisation(path)


@pytest.mark.parametrize("code, decided", [(13, 0), (12, 1)])
def test_comparator_takes_the_strongarm_threshold(tmp_path, code, decided):
    # the transistor fails the high check where its input is still +7 mV (code 13) or passes
    # it at -1.7 mV (code 16), and the model must agree at zero offset
    low, high = margins()
    calibration = model_fixtures.calibration(low, high)
    if decided == 0:
        calibration["high_pass"][code] = 0
        for later in range(code, 32):
            calibration["high_pass"][later] = 0
    else:
        calibration["high_pass"][16] = 1
    path = model_fixtures.write(tmp_path / "c.json", model_fixtures.characterisation(calibration=calibration))
    comparator = Comparator.from_characterisation(path)
    assert [int(comparator.decide(c, 1)) for c in range(32)] == calibration["high_pass"]
    if decided == 0:
        assert high[code] < comparator.thresholds[1] < high[code - 1]
    else:
        assert high[17] < comparator.thresholds[1] < high[16]


def test_comparator_with_crossed_decisions_fails(tmp_path):
    low, high = margins()
    calibration = model_fixtures.calibration(low, high)
    calibration["low_pass"][30] = 0
    path = model_fixtures.write(tmp_path / "c.json", model_fixtures.characterisation(calibration=calibration))
    with pytest.raises(ComparatorError, match="low check"):
        Comparator.from_characterisation(path)


@pytest.mark.parametrize("key, value", [("low_margin_v", [0.01] * 31), ("high_pass", [2] * 32),
                                        ("codes", list(range(1, 33)))])
def test_garbled_calibration_fails(tmp_path, key, value):
    low, high = margins()
    calibration = model_fixtures.calibration(low, high)
    calibration[key] = value
    path = model_fixtures.write(tmp_path / "c.json", model_fixtures.characterisation(calibration=calibration))
    with pytest.raises(ComparatorError, match=key):
        Comparator.from_characterisation(path)


@pytest.mark.parametrize("code, select", [(32, 0), (-1, 1), (3, 2), ("a", 0)])
def test_comparator_bad_request_fails(comparator_path, code, select):
    with pytest.raises(ComparatorError):
        Comparator.from_characterisation(comparator_path).decide(code, select)


# Eye monitor

def test_monitor_is_the_smallest_correct_sample_in_mv():
    assert eye_monitor([0.0123, -0.0201, 0.0051], [1, -1, 1]) == 5
    assert eye_monitor([0.0123, -0.0201, 0.0451], [1, -1, 1]) == 12
    assert eye_monitor([-0.0123, 0.0201], [-1, 1]) == 12


def test_monitor_is_zero_with_any_wrong_sample_and_saturates():
    assert eye_monitor([0.0123, 0.0201, 0.0451], [1, -1, 1]) == 0
    assert eye_monitor([0.31, -0.4], [1, -1]) == 255


@pytest.mark.parametrize("received, sent", [([], []), ([np.nan, 0.01], [1, 1])])
def test_monitor_of_no_or_bad_samples_fails(received, sent):
    with pytest.raises(FarEndError):
        eye_monitor(received, sent)


def test_reports_carry_the_monitor(link):
    clean = reports(FarEnd(link, window_bits=WINDOW, noise_v=0.0), prbs(6 * WINDOW), 0, 4)
    assert all(report.errors == 0 and report.monitor > 0 for report in clean)
    inverted = reports(FarEnd(link, window_bits=WINDOW, noise_v=0.0), prbs(6 * WINDOW), 0, 8)
    assert all(report.monitor == 0 for report in inverted)
