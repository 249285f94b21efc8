import json

import numpy as np
import pytest
from scipy.special import erfc

from channel import gen_channel
from model import channel, characterisation, eye
from model.characterisation import CharacterisationError
from model.link import PHASES, Link, LinkError
from tests import model_fixtures

# Channel figures typed in from its per-unit-length values: package 45 ohm/m over 15 mm,
# board 12 ohm/m over 931.5 mm, connector 20 ohm/m over 8 mm, and its printed flight time.
CHANNEL_DC_OHMS = 45 * 0.015 + 12 * 0.9315 + 20 * 0.008
FLIGHT_S = 6.584e-9


@pytest.fixture(scope="module")
def link(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "symmetric.json"
    return Link.from_characterisation(model_fixtures.write(path, model_fixtures.characterisation()))


@pytest.fixture(scope="module")
def uneven_link(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "uneven.json"
    data = model_fixtures.characterisation(rise_tau=30e-12, fall_tau=80e-12)
    return Link.from_characterisation(model_fixtures.write(path, data))


# A step with a known answer through the channel

def test_far_end_level_is_the_dc_divider(link):
    # Norton driver of 51 ohm into the channel's DC resistance and 50 ohm, against 50 ohm alone
    source = 1 / channel.SOURCE_RESISTANCE
    expected = (source + 1 / 50) / (source * (1 + CHANNEL_DC_OHMS / 50) + 1 / 50)
    assert link.step_settled == pytest.approx(model_fixtures.SEGMENT_V * expected, rel=2e-3)


def test_far_end_step_arrives_after_the_flight_time(link):
    near_half = model_fixtures.DELAY + 40e-12 * np.log(2)
    far_half = np.argmax(link.step > link.step_settled / 2) * link.dt
    # the lossy line's step crosses half height a little after its first arrival
    assert FLIGHT_S < far_half - near_half < FLIGHT_S + model_fixtures.UI
    assert 16 < link.flight_ui < 18


def test_matched_transfer_is_the_line_s21():
    # with a 50 ohm source and no pads the transfer is S21 itself, here that of the
    # distributed line which scikit-rf computes from the same per-unit-length values
    frequency = np.linspace(100e6, 5e9, 50)
    transfer = channel.near_to_far(frequency, source_resistance=50.0, source_capacitance=0.0,
                                   far_capacitance=0.0)
    line = gen_channel.line_s21(gen_channel.SEGMENTS, frequency)
    assert np.max(np.abs(20 * np.log10(np.abs(transfer / line)))) < 0.5


def test_short_channel_keeps_the_near_end_level(tmp_path):
    path = model_fixtures.write(tmp_path / "c.json", model_fixtures.characterisation())
    short = Link.from_characterisation(path, length_scale=1e-6)
    assert short.step_settled == pytest.approx(model_fixtures.SEGMENT_V, rel=1e-3)


def test_longer_channel_loses_more(link, tmp_path):
    path = model_fixtures.write(tmp_path / "c.json", model_fixtures.characterisation())
    longer = Link.from_characterisation(path, length_scale=2.0)
    assert longer.pulse.max() < 0.6 * link.pulse.max()
    assert longer.flight_ui == pytest.approx(2 * link.flight_ui, abs=1.0)


def test_sdd21_at_nyquist():
    assert 20 * np.log10(abs(channel.sdd21([1.25e9])[0])) == pytest.approx(-14.0, abs=0.2)


# Shorter channels, whose ladders run past their cut-off inside the model's band

def test_scaled_cascade_by_hand():
    frequency = np.array([1e9, 3e9])
    series = gen_channel.SeriesArm(1e-9, 2.0, np.zeros(len(gen_channel.SKIN_POLES)))
    shunt = gen_channel.ShuntArm(1e-12, np.zeros(len(gen_channel.DIELECTRIC_POLES)))
    a, b, c, d, log_scale = gen_channel.scaled_ladder_abcd([series, shunt], frequency)
    z = series.impedance(frequency)
    y = shunt.admittance(frequency)
    scale = np.exp(log_scale)
    np.testing.assert_allclose(a * scale, 1 + z * y, rtol=1e-12)
    np.testing.assert_allclose(b * scale, z, rtol=1e-12)
    np.testing.assert_allclose(c * scale, y, rtol=1e-12)
    np.testing.assert_allclose(d * scale, np.ones(2), rtol=1e-12)


@pytest.mark.parametrize("loss_db", [8.0, 11.0])
def test_shorter_channel_transfer_is_the_line_s21(loss_db):
    scale = loss_db / 14.0
    assert 20 * np.log10(abs(channel.sdd21([1.25e9], scale)[0])) == pytest.approx(-loss_db, abs=0.2)

    # the whole band of a 2 ps record, far past the sections' 45 GHz cut-off
    points, step = 2**15, 2e-12
    frequency = np.fft.rfftfreq(points, step)
    transfer = channel.near_to_far(frequency, scale, source_resistance=50.0, source_capacitance=0.0,
                                   far_capacitance=0.0)
    assert np.all(np.isfinite(transfer))
    line = np.empty_like(transfer)
    line[1:] = gen_channel.line_s21(channel.scaled_segments(scale), frequency[1:])
    line[0] = transfer[0]
    nyquist = np.argmin(np.abs(frequency - 1.25e9))
    assert abs(transfer[nyquist]) == pytest.approx(abs(line[nyquist]), rel=0.02)

    # 1 UI pulse through both
    time = np.arange(points) * step
    spectrum = np.fft.rfft(((time >= 1e-9) & (time < 1.4e-9)).astype(float))
    model_pulse = np.fft.irfft(spectrum * transfer, points)
    line_pulse = np.fft.irfft(spectrum * line, points)
    assert model_pulse.max() == pytest.approx(line_pulse.max(), rel=0.02)
    assert abs(np.argmax(model_pulse) - np.argmax(line_pulse)) * step < 10e-12
    assert np.sum((model_pulse - line_pulse) ** 2) < 1e-3 * np.sum(line_pulse ** 2)


@pytest.mark.parametrize("scale", [8.0 / 14.0, 0.7, 11.0 / 14.0])
def test_shorter_channel_link_is_finite(scale, link, tmp_path):
    path = model_fixtures.write(tmp_path / "c.json", model_fixtures.characterisation())
    shorter = Link.from_characterisation(path, length_scale=scale)
    assert np.all(np.isfinite(shorter.pulse))
    assert link.pulse.max() < shorter.pulse.max() < model_fixtures.SEGMENT_V * 12


# Allocation and superposition

def test_post_cursor_by_hand(link):
    cursors, main = link.cursors(0, 4)
    single = link.segment_cursors(link.best_phase(0, 4), 2, 2)
    # main segments send the bit, post segments its inverse one UI later
    assert cursors[main] == pytest.approx(8 * single[2] - 4 * single[1], rel=1e-6)
    assert cursors[main + 1] == pytest.approx(8 * single[3] - 4 * single[2], rel=1e-6)
    assert cursors[main - 1] == pytest.approx(8 * single[1] - 4 * single[0], abs=1e-9)


def test_pre_cursor_by_hand(link):
    cursors, main = link.cursors(2, 0)
    single = link.segment_cursors(link.best_phase(2, 0), 2, 2)
    assert cursors[main] == pytest.approx(10 * single[2] - 2 * single[3], rel=1e-6)
    assert cursors[main - 1] == pytest.approx(10 * single[1] - 2 * single[2], rel=1e-6)


def test_post_segments_open_the_eye(link):
    closed, main = link.cursors(0, 0)
    opened, main_opened = link.cursors(0, 4)
    assert eye.peak_distortion(closed, main) < 0 < eye.peak_distortion(opened, main_opened)


@pytest.mark.parametrize("pre, post", [(0, 0), (0, 4), (1, 3)])
def test_predicted_single_one_matches_the_cursors(link, pre, post):
    bits = np.zeros(160, dtype=int)
    bits[40] = 1
    t, wave = link.predict(bits, pre, post)
    _, quiet = link.predict(np.zeros(160, dtype=int), pre, post)
    cursors, main = link.cursors(pre, post)
    phase = link.best_phase(pre, post)
    sample = (40 + phase + np.arange(-main, cursors.size - main)) * PHASES
    assert np.allclose(wave[np.round(sample).astype(int)] - quiet[np.round(sample).astype(int)],
                       cursors, atol=1e-6)


def test_rising_and_falling_edges_are_not_swapped(uneven_link):
    bits = np.array([0] * 20 + [1] * 60)
    _, wave = uneven_link.predict(bits, 0, 0)
    base = -6 * uneven_link.step_settled
    expected = base + 12 * uneven_link.far_rise[:wave.size - 20 * PHASES]
    assert np.allclose(wave[20 * PHASES:], expected, atol=1e-6)

    _, wave = uneven_link.predict(1 - bits, 0, 0)
    expected = -base + 12 * uneven_link.far_fall[:wave.size - 20 * PHASES]
    assert np.allclose(wave[20 * PHASES:], expected, atol=1e-6)


def test_uneven_edges_settle_equal_and_opposite(uneven_link):
    assert uneven_link.far_rise[-1] == pytest.approx(-uneven_link.far_fall[-1], rel=1e-6)
    _, wave = uneven_link.predict(np.tile([0] * 7 + [1] * 3, 40), 0, 0)
    assert abs(np.mean(wave[300 * PHASES:310 * PHASES]) - np.mean(wave[200 * PHASES:210 * PHASES])) < 1e-4


@pytest.mark.parametrize("pre, post", [(-1, 0), (0, -1), (6, 6), (1.5, 0), (True, 0)])
def test_bad_allocation_fails(link, pre, post):
    with pytest.raises(LinkError):
        link.cursors(pre, post)


@pytest.mark.parametrize("bits", [[0, 1, 2, 0], [1], [[0, 1], [1, 0]]])
def test_bad_bits_fail(link, bits):
    with pytest.raises(LinkError):
        link.predict(bits, 0, 4)


# Eyes

def test_peak_distortion_by_hand():
    assert eye.peak_distortion([0.01, 0.1, 0.03, -0.02], 1) == pytest.approx(0.04)
    assert eye.peak_distortion([0.02, -0.03, 0.05], 2) == pytest.approx(0.0)


@pytest.mark.parametrize("cursors, main", [([], 0), ([0.1, np.nan], 0), ([0.1, 0.02], 2)])
def test_garbled_cursors_fail(cursors, main):
    with pytest.raises(eye.EyeError):
        eye.peak_distortion(cursors, main)


@pytest.mark.parametrize("flags, centre, span", [
    ([0, 1, 1, 1, 0, 1, 0, 0], 2, 3),
    ([0, 0, 1, 0, 1, 1, 1, 0], 5, 3),
    ([1, 1, 0, 0, 0, 0, 1, 1], 0, 4),
    ([1, 1, 0, 0, 0, 0, 1, 1], 3, 0),
])
def test_open_span_wraps_around_the_ui(flags, centre, span):
    assert eye.open_span(np.array(flags, dtype=bool), centre, len(flags)) == span


@pytest.mark.parametrize("flags, start, length", [
    ([0, 1, 1, 0, 1, 1, 1, 0], 4, 3),
    ([0, 1, 1, 1, 0, 1, 1, 0], 1, 3),
    ([0, 0, 0], 0, 0),
])
def test_longest_run_picks_the_longer_in_both_orders(flags, start, length):
    assert eye.longest_run(flags) == (start, length)


@pytest.mark.parametrize("flags, centre, span", [
    ([0, 1, 1, 1, 0, 1, 1], 2, 3),
    ([1, 1, 0, 1, 1, 1, 0], 4, 3),
    ([1, 1, 0, 0, 0, 1, 1], 0, 2),
])
def test_contiguous_span_does_not_wrap(flags, centre, span):
    assert eye.contiguous_span(np.array(flags, dtype=bool), centre) == span


class PulseLink:
    """Stands in for a Link whose allocation pulse is given."""

    def __init__(self, pulse):
        self.pulse = np.asarray(pulse, dtype=float)

    def allocation_pulse(self, pre, post):
        return self.pulse


@pytest.mark.parametrize("first, second", [(0.08, 0.05), (0.05, 0.08)])
def test_peak_distortion_eye_picks_the_better_phase(first, second):
    # two open phases with unequal heights, in both orders
    pulse = np.zeros(8 * PHASES)
    pulse[2 * PHASES + 10] = first
    pulse[2 * PHASES + 40] = second
    result = eye.peak_distortion_eye(PulseLink(pulse), 0, 0)
    assert result.height_v == pytest.approx(max(first, second))
    assert result.phase_ui == pytest.approx(2 + (10 if first > second else 40) / PHASES)


def test_statistical_eye_of_a_clean_pulse():
    # one cursor of 100 mV, 2 mV noise and no jitter: the opening at 1e-12 is
    # 100 mV less 2 x 7.034 sigma, and the width is the span of the flat top
    pulse = np.zeros(8 * PHASES)
    pulse[2 * PHASES:2 * PHASES + PHASES // 2] = 0.1
    result = eye.statistical_eye(PulseLink(pulse), 0, 0, noise_v=0.002, jitter_ui=0.0)
    assert result.height_v == pytest.approx(0.1 - 2 * 7.034 * 0.002, abs=0.5e-3)
    assert result.width_ui == pytest.approx(0.5, abs=2 / PHASES)


def test_jitter_narrows_the_statistical_eye():
    pulse = np.zeros(8 * PHASES)
    pulse[2 * PHASES:2 * PHASES + PHASES // 2] = 0.1
    clean = eye.statistical_eye(PulseLink(pulse), 0, 0, jitter_ui=0.0)
    jittered = eye.statistical_eye(PulseLink(pulse), 0, 0, jitter_ui=0.02)
    # a hard-edged eye loses 7 sigma of jitter at each side
    assert clean.width_ui - jittered.width_ui == pytest.approx(2 * 7.034 * 0.02, abs=0.03)


def isi_distribution(cursors, step):
    """Distribution of sum(b_k h_k / 2) over b_k = +-1 by direct convolution on a grid.

    Each cursor splits its half between the two neighbouring points of the grid.
    """
    reach = np.abs(cursors).sum() / 2
    count = int(np.ceil(reach / step)) + 2
    grid = np.arange(-count, count + 1) * step
    probability = np.zeros(grid.size)
    probability[count] = 1.0
    for cursor in cursors:
        shifted = np.zeros(grid.size)
        for direction in (1, -1):
            offset = direction * cursor / 2 / step
            whole = int(np.floor(offset))
            fraction = offset - whole
            shifted += 0.5 * (1 - fraction) * np.roll(probability, whole)
            shifted += 0.5 * fraction * np.roll(probability, whole + 1)
        probability = shifted
    return grid, probability


def test_statistical_eye_agrees_with_direct_convolution(link):
    cursors, main = link.cursors(0, 4)
    others = np.delete(cursors, main)
    grid, probability = isi_distribution(others, step=25e-6)
    direct = np.dot(probability, 0.5 * erfc((cursors[main] / 2 + grid) / 0.002 / np.sqrt(2)))
    density, points = eye.noisy_isi_density(others, 0.002, 0.25e-3, 4096)
    below = np.sum(density[points < -cursors[main] / 2]) * 0.25e-3
    assert below == pytest.approx(direct, rel=0.1, abs=1e-14)


# Missing and garbled characterisations

def garbled_cases():
    good = model_fixtures.characterisation()
    cases = {}
    for key in ("edges", "levels", "ui_s", "corner"):
        case = json.loads(json.dumps(good))
        del case[key]
        cases[f"no {key}"] = (case, key)
    case = json.loads(json.dumps(good))
    del case["edges"]["rise_v"]
    cases["no rise_v"] = (case, "rise_v")
    case = json.loads(json.dumps(good))
    case["edges"]["fall_v"][30] = "x"
    cases["text in fall_v"] = (case, "fall_v")
    case = json.loads(json.dumps(good))
    case["edges"]["rise_v"] = case["edges"]["rise_v"][:500]
    cases["short trace"] = (case, "at least 16")
    case = json.loads(json.dumps(good))
    case["edges"]["rise_v"], case["edges"]["fall_v"] = case["edges"]["fall_v"], case["edges"]["rise_v"]
    cases["swapped edges"] = (case, "settle positive")
    case = json.loads(json.dumps(good))
    case["format"] = 2
    cases["format"] = (case, "format")
    case = json.loads(json.dumps(good))
    case["levels"]["segment_v"] = -0.04
    cases["negative level"] = (case, "positive")
    return cases


@pytest.mark.parametrize("name", list(garbled_cases()))
def test_garbled_characterisation_fails(name, tmp_path):
    data, words = garbled_cases()[name]
    path = model_fixtures.write(tmp_path / "garbled.json", data)
    with pytest.raises(LinkError, match=words):
        Link.from_characterisation(path)


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(LinkError, match="cannot read"):
        Link.from_characterisation(tmp_path / "nothing.json")


def test_characterisation_that_is_not_json_fails(tmp_path):
    path = tmp_path / "text.json"
    path.write_text('{"format": 1, "edges": ')
    with pytest.raises(CharacterisationError, match="not JSON"):
        characterisation.read(path)


def test_nan_in_a_trace_fails(tmp_path):
    path = tmp_path / "nan.json"
    text = json.dumps(model_fixtures.characterisation()).replace("0.0, ", "NaN, ", 1)
    path.write_text(text)
    with pytest.raises(CharacterisationError, match="not finite"):
        characterisation.read(path)


@pytest.mark.parametrize("record", [[0.0], [0.0, np.nan, 1.0]])
def test_garbled_near_end_record_fails(record):
    with pytest.raises(channel.ChannelError):
        channel.filter_to_far_end(record, 1e-12)


@pytest.mark.parametrize("scale", [0.0, -1.0, np.inf])
def test_bad_length_scale_fails(scale):
    with pytest.raises(channel.ChannelError):
        channel.sdd21([1e9], scale)
