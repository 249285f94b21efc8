"""Stimulus and polarity helpers of the lane testbench."""

from pathlib import Path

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


def test_stream_starts_in_the_run_of_seven_ones():
    stream = lane.main_stream("prbs", 200)
    period = prbs7(127)
    assert np.array_equal(stream[:8], [1, 1, 1, 1, 1, 1, 1, 0])
    assert np.array_equal(stream[:127], np.roll(period, -120))
    assert np.array_equal(stream[127:202], stream[:75])


def test_longest_run_is_found_across_the_end_of_the_period():
    assert lane.longest_run(prbs7(127)) == 120
    assert lane.longest_run([1, 1, 0, 1, 0, 1, 1, 1]) == 5
    assert lane.longest_run([0, 1, 1, 0, 1, 1, 1, 0]) == 4
    for bits in ([1, 1, 1], [0, 0, 0], []):
        with pytest.raises(lane.BenchError):
            lane.longest_run(bits)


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


def test_start_moves_the_pads_and_pins_the_transmitter():
    guesses, pinned = lane.start_point(stopped_point(), {"xlane.xtx.vdrv": 0.853}, 0.96, 0.05)
    assert set(guesses) == {"xlane.xtx.xbias.xcres.1"}
    assert set(pinned) == {"near_p", "near_n", "xlane.xtx.vdrv", "xlane.xtx.xseg0.xpulse1.lift_b_n"}
    assert pinned["near_p"] == pytest.approx(0.985)
    assert pinned["near_n"] == pytest.approx(0.935)
    assert guesses["xlane.xtx.xbias.xcres.1"] == 0.856
    assert pinned["xlane.xtx.vdrv"] == 0.853


def test_start_without_a_difference_keeps_the_stopped_one():
    guesses, pinned = lane.start_point(stopped_point(), {}, 0.96)
    assert (pinned["near_p"] + pinned["near_n"]) / 2 == pytest.approx(0.96)
    assert pinned["near_n"] - pinned["near_p"] == pytest.approx(0.16)
    assert "rx_p" not in guesses and "rx_p" not in pinned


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
    assert set(guesses) == {"xlane.xtx.xbias.xcres.1"}


TYPICAL = Path(__file__).parent / "cases" / "characterisation_typical.json"


def test_running_difference_of_twelve_segments_at_the_channel_dc():
    # twelve half steps of the characterisation's segment (40.63 mV at typical) into R_TX of
    # 51 ohm a side against the channel's 124 ohm at DC instead of the characterisation's 100 ohm
    expected = 12 * 0.0406301 / 2 * (102 * 124 / 226) / (102 * 100 / 202)
    assert lane.running_difference(TYPICAL, [1, 0], 0, 0) == pytest.approx(expected, rel=0.02)
    assert lane.running_difference(TYPICAL, [0, 1], 0, 0) == pytest.approx(-expected, rel=0.02)


def test_running_difference_counts_the_taps_against_main():
    full = lane.running_difference(TYPICAL, [1], 0, 0)
    assert lane.running_difference(TYPICAL, [1], 1, 3) == pytest.approx(full * 4 / 12)
    assert lane.running_difference(TYPICAL, [1], 0, 3) == pytest.approx(full * 6 / 12)
    assert lane.running_difference(TYPICAL, [0], 0, 3) == pytest.approx(-full * 6 / 12)


def test_running_difference_needs_a_characterisation_and_bits(tmp_path):
    garbled = tmp_path / "characterisation.json"
    garbled.write_text("{ not json")
    for path in (tmp_path / "missing.json", garbled):
        with pytest.raises(lane.BenchError):
            lane.running_difference(path, [1], 0, 3)
    with pytest.raises(lane.BenchError):
        lane.running_difference(TYPICAL, [2], 0, 3)
    with pytest.raises(lane.BenchError):
        lane.running_difference(TYPICAL, [1], 6, 6)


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


# Package supply

ENV = {"SIGNOFF_CORNER": "slow", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_package_puts_bond_wires_and_the_decap_between_the_bench_and_the_ip():
    stream = lane.main_stream("prbs", 16)
    ideal = lane.circuit(ENV, 1.14, 20e-9, stream, 0, 0, 4, "prbs")
    package = lane.circuit(ENV, 1.14, 20e-9, stream, 0, 0, 4, "prbs", package=True)

    assert "vddip vdd_ip 0 1.14" in ideal
    assert ideal[ideal.index("rrx rx_p rx_n 100") - 1].endswith(" vdd_ip vdd_bench 0 0 lane")
    assert not any(line.startswith(("lbond", "xdecap")) for line in ideal)

    assert "vddip vdd_ip 0 1.14" not in package
    assert package[package.index("rrx rx_p rx_n 100") - 1].endswith(" vdd_ip vdd_bench 0 vss_ip lane")
    bond = [line.split() for line in package if line.startswith(("vddip", "lbond", "rbond", "xdecap"))]
    assert bond == [["vddip", "vdd_package", "0", "1.14"],
                    ["lbond_vdd", "vdd_package", "vdd_wire", "7.5e-10"],
                    ["rbond_vdd", "vdd_wire", "vdd_ip", "0.0375"],
                    ["lbond_vss", "vss_ip", "vss_wire", "7.5e-10"],
                    ["rbond_vss", "vss_wire", "0", "0.0375"],
                    ["xdecap", "vdd_ip", "vss_ip", "decap"]]
    assert [line for line in package if not line.startswith(("vddip", "lbond", "rbond", "xdecap", "xlane"))] == \
        [line for line in ideal if not line.startswith(("vddip", "xlane"))]


def test_supply_figures_are_taken_against_the_die_vss(capsys):
    t = np.linspace(0, lane.START + 200 * lane.UI, 40001)
    bounce = 0.004 * np.sin(2 * np.pi * t / lane.UI)
    vss = 0.002 + bounce
    wave = {"time": t, "v(vss_ip)": vss, "v(vdd_ip)": 1.13 + 2 * bounce,
            f"v({lane.TRANSMITTER}vdrv)": 0.9 + vss + 0.003 * np.cos(2 * np.pi * t / (4 * lane.UI))}
    near_eye = measure_eye_stub(latency=5)

    lane.supply_figures(wave, near_eye, 40, lane.START, package=True)
    printed = figures(capsys.readouterr().out)
    assert float(printed["vdrv_ripple_mv"]) == pytest.approx(6.0, abs=0.01)
    assert float(printed["die_bounce_mvpp"]) == pytest.approx(8.0, abs=0.01)
    assert float(printed["die_ui_line_mvpp"]) == pytest.approx(8.0, abs=0.05)
    assert float(printed["die_supply_min_v"]) == pytest.approx(1.124, abs=1e-4)

    # from the bench's ground, vdrv carries the bounce too
    lane.supply_figures(wave, near_eye, 40, lane.START)
    first = lane.START + 45 * lane.UI
    window = (t >= first) & (t < first + 127 * lane.UI)
    vdrv = wave[f"v({lane.TRANSMITTER}vdrv)"][window]
    assert float(figures(capsys.readouterr().out)["vdrv_ripple_mv"]) == pytest.approx(
        (vdrv.max() - vdrv.min()) * 1e3, abs=0.02)
    assert vdrv.max() - vdrv.min() > 0.012

    del wave["v(vss_ip)"]
    with pytest.raises(KeyError):
        lane.supply_figures(wave, near_eye, 40, lane.START, package=True)


def measure_eye_stub(latency):
    from model.measure import EyeResult
    return EyeResult(latency_ui=latency, bits=127, errors=0, eye_height=0.1, eye_width_ui=0.9, best_phase=0,
                     openings=np.zeros(64))


def test_package_start_frees_the_die_supply_and_guesses_the_package():
    guesses, pinned = lane.start_point(stopped_point(), {"xlane.xtx.vdrv": 0.853}, 0.96)
    pinned["vdd_ip"] = 1.14
    package_guesses, package_pinned = lane.package_start((guesses, pinned), 1.14)
    assert "vdd_ip" not in package_pinned
    assert {name: package_pinned[name] for name in pinned if name != "vdd_ip"} == \
        {name: value for name, value in pinned.items() if name != "vdd_ip"}
    assert package_guesses["vdd_ip"] == package_guesses["vdd_wire"] == 1.14
    assert package_guesses["vss_ip"] == package_guesses["vss_wire"] == 0.0
    assert "vdd_ip" in pinned
