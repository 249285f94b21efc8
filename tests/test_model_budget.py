import json

import numpy as np
import pytest

from benches import model as model_bench
from model import budget, eye
from model.link import Link
from tests import model_fixtures

STAGE = """.subckt output_stage down_n[0] down_p[0] out_p out_n vdd vss
XMMN[0] out_n down_n[0] vss vss sg13_lv_nmos w={w} l=0.25u ng=2 m={m}
XMMP[0] out_p down_p[0] vss vss sg13_lv_nmos w=9u l=0.5u ng=2 m=1
.ends
"""


@pytest.fixture(scope="module")
def link(tmp_path_factory):
    path = tmp_path_factory.mktemp("budget") / "c.json"
    return Link.from_characterisation(model_fixtures.write(path, model_fixtures.characterisation()))


def test_offset_sigma_by_hand():
    # 1 um2 device: hypot(0.5 %, 10 /V x 3.9 mV) = 3.93 %, times 40 mV / 4 and sqrt(24)
    assert budget.offset_sigma(0.04, 4.0, 0.25) == pytest.approx(0.04 / 4 * np.sqrt(24) * 0.039319, rel=1e-3)
    assert budget.offset_sigma(0.04, 16.0, 0.25) == pytest.approx(budget.offset_sigma(0.04, 4.0, 0.25) / 2)


def test_device_size_is_read_from_the_down_n_device(tmp_path):
    path = tmp_path / "stage.spice"
    path.write_text(STAGE.format(w="4u", m=2))
    assert budget.mux_device_size(path) == (8.0, 0.25)


@pytest.mark.parametrize("text", ["* nothing here\n", STAGE.format(w="four", m=1)])
def test_missing_or_garbled_device_fails(tmp_path, text):
    path = tmp_path / "stage.spice"
    path.write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.mux_device_size(path)


def test_costs_add_up_to_the_statistical_eye(link):
    costs = budget.budget(link, 0, 4, 0.003)
    assert costs.main_mv - costs.isi_mv - costs.noise_mv - costs.jitter_mv == pytest.approx(costs.height_mv)
    assert 1 - costs.isi_noise_ui - costs.jitter_ui == pytest.approx(costs.timing_margin_ui)
    assert costs.timing_margin_ui - costs.mismatch_ui == pytest.approx(costs.timing_with_mismatch_ui)
    # 2 mV rms costs 2 x 7.034 sigma at 1e-12, and each impairment costs something
    assert costs.noise_mv == pytest.approx(28.14, abs=0.01)
    assert min(costs.isi_mv, costs.jitter_mv, costs.mismatch_mv, costs.jitter_ui) > 0


def test_a_closed_eye_has_no_negative_cost(tmp_path):
    # a tenth of the segment step: the noise tail alone is larger than the main cursor
    data = model_fixtures.characterisation()
    data["edges"] = {"dt_s": model_fixtures.DT,
                     "rise_v": list(model_fixtures.edge(40e-12, amplitude=0.004)),
                     "fall_v": list(-model_fixtures.edge(40e-12, amplitude=0.004))}
    data["levels"] = {"segment_v": 0.004}
    weak = Link.from_characterisation(model_fixtures.write(tmp_path / "weak.json", data))
    costs = budget.budget(weak, 0, 4, 0.0003)
    assert costs.height_mv == 0 and costs.timing_margin_ui == 0
    assert costs.noise_mv == pytest.approx(costs.main_mv)
    assert min(costs.isi_mv, costs.jitter_mv, costs.mismatch_mv) >= 0


def test_larger_offset_costs_more(link):
    small = eye.statistical_eye(link, 0, 4, offset_v=0.001)
    large = eye.statistical_eye(link, 0, 4, offset_v=0.006)
    assert small.height_v - large.height_v == pytest.approx(0.010, abs=1e-4)
    assert large.width_ui < small.width_ui


# Codes from the logic, as the model bench reads them

def codes(**changes):
    data = {"pu_code": 3, "cal_done": True, "cal_fail": False, "pre": 0, "post": 4,
            "train_done": True, "train_fail": False}
    data.update(changes)
    return data


def test_codes_are_read(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(codes(pre=1, post=3)))
    assert model_bench.read_codes(path)["pre"] == 1


@pytest.mark.parametrize("text", ["", "{\"pre\": 0", json.dumps(codes(pre=7, post=6)),
                                  json.dumps({"pre": 0, "post": 4}), json.dumps([0, 4])])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes.json"
    path.write_text(text)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.read_codes(path)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(model_bench.ModelBenchError, match="cannot read"):
        model_bench.read_codes(tmp_path / "codes.json")


# A late or slow segment, as the characterisation now passes it on

def delayed_edge(lag_ui, tau=40e-12):
    time = np.arange(18 * 64) * model_fixtures.DT
    start = model_fixtures.DELAY + lag_ui * model_fixtures.UI
    return model_fixtures.SEGMENT_V * (1 - np.exp(-np.maximum(time - start, 0) / tau))


def test_a_late_step_moves_the_flight_and_keeps_the_eye(tmp_path, link):
    data = model_fixtures.characterisation()
    data["edges"] = {"dt_s": model_fixtures.DT, "rise_v": list(delayed_edge(2)), "fall_v": list(-delayed_edge(2))}
    late = Link.from_characterisation(model_fixtures.write(tmp_path / "late.json", data))
    assert late.flight_ui - link.flight_ui == pytest.approx(2.0, abs=1 / 64)
    on_time = budget.budget(link, 0, 4, 0.003)
    delayed = budget.budget(late, 0, 4, 0.003)
    assert delayed.timing_margin_ui == pytest.approx(on_time.timing_margin_ui, abs=1 / 64)
    assert delayed.height_mv == pytest.approx(on_time.height_mv, abs=0.1)


def test_a_step_that_runs_into_the_next_ui_closes_the_eye(tmp_path, link):
    # a time constant of one UI leaves half of each bit in the next
    slow = Link.from_characterisation(model_fixtures.write(
        tmp_path / "slow.json", model_fixtures.characterisation(rise_tau=400e-12, fall_tau=400e-12)))
    costs = budget.budget(slow, 0, 4, 0.003)
    assert costs.timing_margin_ui == 0 and costs.height_mv == 0
    assert budget.budget(link, 0, 4, 0.003).timing_margin_ui > 0.5
