"""Stimulus and polarity helpers of the lane testbench."""

import numpy as np
import pytest

from benches import lane
from model import ngspice
from model.measure import MeasurementError
from model.prbs import prbs7


def test_allocation_is_a_thermometer_pre_then_post_then_main():
    taps, signs = lane.segment_codes(1, 3)
    assert taps == [lane.TAP_PRE] + [lane.TAP_POST] * 3 + [lane.TAP_MAIN] * 8
    assert signs == [1, 1, 1, 1] + [0] * 8

    taps, signs = lane.segment_codes(0, 4)
    assert taps[:4] == [lane.TAP_POST] * 4 and taps[4:] == [lane.TAP_MAIN] * 8
    assert sum(signs) == 4


@pytest.mark.parametrize("pre, post", [(-1, 0), (0, -1), (6, 7)])
def test_allocation_out_of_range_fails(pre, post):
    with pytest.raises(lane.BenchError):
        lane.segment_codes(pre, post)


def test_stream_is_prbs7_with_one_bit_either_side():
    stream = lane.main_stream("prbs", 200)
    period = prbs7(127)
    assert np.array_equal(stream[1:128], period)
    assert stream[0] == period[126]
    assert np.array_equal(stream[128:150], period[:22])


def single_one_waveform(sign, size=0.3):
    stream = lane.main_stream("single", lane.SINGLE_STARTUP_UI + 24)
    one = int(np.flatnonzero(stream[1:])[0])
    t = np.linspace(0, lane.START + (lane.SINGLE_STARTUP_UI + 24) * lane.UI, 4001)
    centre = lane.START + (one + 5.5) * lane.UI
    near = -0.1 + sign * size * np.exp(-(((t - centre) / (0.5 * lane.UI)) ** 2))
    return t, near, stream


@pytest.mark.parametrize("sign", [1, -1])
def test_polarity_follows_the_sign_of_the_response(sign):
    t, near, stream = single_one_waveform(sign)
    found, peak = lane.polarity(t, near, stream)
    assert found == sign
    assert peak == pytest.approx(sign * 0.3, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_polarity_without_a_response_is_zero(sign):
    t, near, stream = single_one_waveform(sign, size=0.01)
    found, peak = lane.polarity(t, near, stream)
    assert found == 0
    assert peak == pytest.approx(sign * 0.01, rel=0.02)


def test_polarity_on_a_short_record_fails():
    t, near, stream = single_one_waveform(1)
    keep = t < lane.START + 10 * lane.UI
    with pytest.raises(MeasurementError):
        lane.polarity(t[keep], near[keep], stream)


def test_capacitor_values_read_as_spice_does():
    assert ngspice.capacitance("2.4f") == pytest.approx(2.4e-15)
    assert ngspice.capacitance("2.4fF") == pytest.approx(2.4e-15)
    assert ngspice.capacitance("3e-15") == pytest.approx(3e-15)
    with pytest.raises(ValueError):
        ngspice.capacitance("{cw}")


def test_lane_stops_on_the_schematic_output_stage(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt output_stage out_p out_n vdd vss\n"
                       "XRLP vdd out_p vss rppd w=20e-6 l=3.655e-6\n"
                       ".ends\n"
                       ".subckt pad_esd pad vdd vss\nC1 pad vss 200f\n.ends\n")
    with pytest.raises(ngspice.BenchError, match="schematic"):
        ngspice.drawn_wiring(netlist)


def test_lane_reads_the_wiring_of_the_extracted_output_stage(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt output_stage out_p out_n vdd vss\n"
                       "X0 out_p a vss vss sg13_lv_nmos w=1.75u l=0.4u\n"
                       "C0 out_p vss 12.5f\nC1 out_n vss 0.5f\n"
                       ".ends\n")
    assert ngspice.drawn_wiring(netlist) == pytest.approx(13e-15)


def test_lane_stops_without_an_output_stage(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pad_esd pad vdd vss\n.ends\n")
    with pytest.raises(ngspice.BenchError, match="holds no"):
        ngspice.drawn_wiring(netlist)


# Start from the running point

def test_settling_counts_the_ui_outside_the_band():
    t = np.arange(0, lane.START + 40 * lane.UI, lane.UI / 20)
    vdrv = np.full(t.size, 0.85)
    vdrv[(t >= lane.START + 3 * lane.UI) & (t < lane.START + 5 * lane.UI)] = 0.80
    settled, excursion = lane.settle_ui(t, vdrv, 16)
    assert settled == 5
    assert excursion == pytest.approx(0.05, rel=1e-6)


def test_settling_of_a_run_already_settled_is_zero():
    t = np.arange(0, lane.START + 40 * lane.UI, lane.UI / 20)
    assert lane.settle_ui(t, np.full(t.size, 0.85), 16) == (0, pytest.approx(0.0))


def test_settling_needs_ui_after_the_start_up():
    t = np.arange(0, lane.START + 10 * lane.UI, lane.UI / 20)
    with pytest.raises(lane.MeasurementError):
        lane.settle_ui(t, np.full(t.size, 0.85), 16)


def test_running_start_names_the_lane_nodes():
    data = {"running_point_v": {"vdrv": 0.85, "xbias.zero": 0.76, "xbias.amp": 0.761}}
    assert lane.running_start(data) == {"xlane.xtx.vdrv": 0.85, "xlane.xtx.xbias.zero": 0.76,
                                        "xlane.xtx.xbias.amp": 0.761}
    with pytest.raises(lane.BenchError):
        lane.running_start({"running_point_v": {"vdrv": 0.85}})


HELD = {"xlane.xtx.vdrv": 0.7943, "xlane.xtx.xbias.zero": 0.7031, "xlane.xtx.xbias.amp": 0.7125}


def first_points(**offsets):
    """A lane run's held states, each starting offsets[name] from its held value."""
    wave = {}
    for node, value in HELD.items():
        start = value + offsets.get(node.split(".")[-1], 0.0)
        wave[f"v({node})"] = np.array([start, value, value])
    return wave


def figures(printed):
    return dict(line.split(" = ") for line in printed.splitlines() if " = " in line)


def test_start_at_the_running_point_passes(capsys):
    offsets = lane.start_offsets(first_points(vdrv=0.2e-3, amp=-0.4e-3), HELD)
    assert not lane.print_start(offsets)
    printed = capsys.readouterr().out
    assert figures(printed)["start_missed"] == "0"
    assert float(figures(printed)["start_offset_mv"]) == pytest.approx(0.4, abs=1e-3)
    assert "note" not in printed


@pytest.mark.parametrize("offsets", [
    {"vdrv": 1.7e-3, "zero": -26e-3, "amp": 29e-3},   # the fast corner's stopped point, vdrv within 2 mV
    {"vdrv": 0.5e-3, "amp": -27e-3},                  # only the amplifier away
    {"vdrv": 10.2e-3},                                 # the vdrv of ss, rppd at best case, stopped
    {"vdrv": -10.2e-3},
])
def test_start_away_from_the_running_point_fails(capsys, offsets):
    found = lane.start_offsets(first_points(**offsets), HELD)
    assert lane.print_start(found)
    printed = capsys.readouterr().out
    assert figures(printed)["start_missed"] == "1"
    worst = max(abs(value) for value in offsets.values())
    assert float(figures(printed)["start_offset_mv"]) == pytest.approx(worst * 1e3, abs=1e-3)
    assert "did not start from its running point" in printed


def test_start_check_needs_every_held_state():
    wave = first_points()
    del wave["v(xlane.xtx.xbias.amp)"]
    with pytest.raises(MeasurementError, match="xbias.amp"):
        lane.start_offsets(wave, HELD)
    with pytest.raises(MeasurementError, match="no state"):
        lane.start_offsets(wave, {})


def test_lane_writes_every_held_state():
    data = {"running_point_v": {"vdrv": 0.85, "xbias.zero": 0.76, "xbias.amp": 0.761}}
    for node in lane.running_start(data):
        assert f"v({node})" in lane.LANE_VECTORS


def stopped_point():
    return {"near_p": 0.63, "near_n": 0.79, "rx_p": 0.65, "rx_n": 0.78,
            "xlane.xtx.xpad_p.xc1.1": 0.63, "xlane.xtx.vdrv": 0.856, "xlane.xtx.xbias.xcres.1": 0.856,
            "xlane.xtx.xseg0.xpulse1.lift_b_n": 0.856}


def test_start_moves_the_channel_to_the_running_common_mode_and_pins_the_transmitter():
    guesses, pinned = lane.start_point(stopped_point(), {"xlane.xtx.vdrv": 0.853}, 0.96)
    assert set(guesses) == {"rx_p", "rx_n", "xlane.xtx.xpad_p.xc1.1", "xlane.xtx.xbias.xcres.1"}
    assert set(pinned) == {"near_p", "near_n", "xlane.xtx.vdrv", "xlane.xtx.xseg0.xpulse1.lift_b_n"}
    assert (pinned["near_p"] + pinned["near_n"]) / 2 == pytest.approx(0.96)
    assert pinned["near_n"] - pinned["near_p"] == pytest.approx(0.16)
    assert guesses["rx_p"] == pytest.approx(0.90)
    assert guesses["xlane.xtx.xbias.xcres.1"] == 0.856
    assert pinned["xlane.xtx.vdrv"] == 0.853


def test_start_needs_the_pads():
    point = stopped_point()
    del point["near_n"]
    with pytest.raises(lane.BenchError):
        lane.start_point(point, {}, 0.96)
    with pytest.raises(lane.BenchError):
        lane.running_common_mode({"running_point_v": {}})


def test_leg_resistance_of_the_channel():
    assert lane.leg_resistance() == pytest.approx(12.013, abs=1e-3)


def test_start_without_a_common_mode_keeps_the_stopped_pads():
    point = stopped_point()
    guesses, pinned = lane.start_point(point, {})
    assert pinned["near_p"] == pytest.approx(point["near_p"])
    assert pinned["near_n"] == pytest.approx(point["near_n"])
    assert all(guesses[name] == pytest.approx(point[name]) for name in guesses)


def test_register_lines_stand_in_for_the_static_allocation():
    stream = lane.main_stream("prbs", 16)
    static = lane.sources(stream, 1.2, 20e-9, 0, 1, 3, 0.6e-9)
    given = lane.sources(stream, 1.2, 20e-9, 0, 1, 3, 0.6e-9, registers=["vtap0 tap_src[0] 0 pwl(0 0 1n 1.2)"])
    assert [line for line in given if line.startswith(("vtap", "vsign"))] == ["vtap0 tap_src[0] 0 pwl(0 0 1n 1.2)"]
    assert sum(line.startswith(("vtap", "vsign")) for line in static) == 36
    assert [line for line in static if not line.startswith(("vtap", "vsign"))] == \
        [line for line in given if not line.startswith(("vtap", "vsign"))]


def test_comparator_clock_is_held_low_during_data():
    stream = lane.main_stream("prbs", 16)
    lines = [line for line in lane.sources(stream, 1.2, 20e-9, 0, 1, 3, 0.6e-9) if " cal_clk_src " in line]
    assert lines == ["vcalclk cal_clk_src 0 0"]


# Progress and collected figures

def test_progress_reports_the_transient_every_few_ui(tmp_path):
    progress = lane.Progress(tmp_path / "progress.log")
    progress.step("characterisation at typical")
    for ui in range(0, 60, 3):
        progress.transient("lane", ui * lane.UI, 211 * lane.UI)
    progress.transient("characterise", 25e-9, 40e-9)
    progress.transient("characterise", 25.5e-9, 40e-9)
    lines = [line.strip().split("  ", 1)[1] for line in (tmp_path / "progress.log").read_text().splitlines()]
    assert lines == ["characterisation at typical", "transient: UI 12 of 211", "transient: UI 21 of 211",
                     "transient: UI 30 of 211", "transient: UI 42 of 211", "transient: UI 51 of 211",
                     "characterise: 25.0 of 40.0 ns"]


def test_collect_without_a_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        lane.collect(tmp_path)
