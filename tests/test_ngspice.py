"""Deck pieces and ngspice runs shared by the transistor benches."""

import os
import stat

import numpy as np
import pytest

from model import ngspice
from model.measure import MeasurementError


# Deck pieces

@pytest.mark.parametrize("launch", [0.6e-9, -1.5e-9])
def test_word_line_changes_only_at_launches(launch):
    vdd = 1.2
    text = ngspice.word_pwl(np.array([0, 1, 1, 0]), vdd, launch)
    values = [float(v) for v in text.split()]
    times, levels = values[0::2], values[1::2]
    first = ngspice.START + 1 * 8 * ngspice.UI + launch
    last = ngspice.START + 3 * 8 * ngspice.UI + launch
    assert times == pytest.approx([0, first, first + ngspice.EDGE, last, last + ngspice.EDGE], abs=1e-15)
    assert levels == pytest.approx([0, 0, vdd, vdd, 0])


def test_word_zero_holds_from_the_start_before_an_early_launch():
    vdd = 1.2
    start = 100e-12
    text = ngspice.word_pwl(np.array([1, 0, 0]), vdd, -1.5e-9, start)
    values = [float(v) for v in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times[0] == 0 and levels[0] == vdd
    assert times == sorted(times)
    assert times[1] == pytest.approx(start + 8 * ngspice.UI - 1.5e-9, abs=1e-15)


def test_word_line_refuses_a_launch_before_the_run():
    with pytest.raises(ngspice.BenchError, match="before the run starts"):
        ngspice.word_pwl(np.array([0, 1]), 1.2, -4e-9)


def test_step_line_steps_only_where_the_level_changes():
    text = ngspice.step_pwl([0.0, 0.0, 1.2, 0.6], [1e-9, 2e-9, 5e-9])
    values = [float(v) for v in text.split()]
    times, levels = values[0::2], values[1::2]
    edge = ngspice.EDGE
    assert times == pytest.approx([0, 2e-9, 2e-9 + edge, 5e-9, 5e-9 + edge], abs=1e-15)
    assert levels == pytest.approx([0, 0, 1.2, 1.2, 0.6])


def test_step_line_prints_its_times_to_the_digits_asked():
    assert ngspice.step_pwl([0, 1], [3.27686e-6]).split()[2] == "3.2769e-06"
    assert ngspice.step_pwl([0, 1], [3.27686e-6], digits=5).split()[2] == "3.27686e-06"


def test_step_line_refuses_steps_out_of_order_or_miscounted():
    with pytest.raises(ngspice.BenchError, match="before the one ahead"):
        ngspice.step_pwl([0, 1, 0], [2e-9, 2e-9 + ngspice.EDGE / 2])
    with pytest.raises(ngspice.BenchError, match="before the one ahead"):
        ngspice.step_pwl([0, 1], [0.0])
    with pytest.raises(ngspice.BenchError, match="step times"):
        ngspice.step_pwl([0, 1, 0], [1e-9])


def test_benches_launch_at_the_bound_that_binds():
    window = ngspice.word_window
    assert ngspice.word_launch("typical") == window("typical").latest
    assert ngspice.word_launch("slow") == window("slow").latest
    assert ngspice.word_launch("fast") == window("fast").earliest
    assert ngspice.word_launch("slow_temp_-40") == window("slow").latest
    with pytest.raises(ngspice.BenchError, match="no word launch window"):
        ngspice.word_launch("nominal")


def test_word_windows_are_the_recorded_sweep():
    path = ngspice.ROOT / "doc" / "retimer_window.csv"
    rows = [line.split(",") for line in path.read_text().splitlines() if not line.startswith("#")]
    header, rows = rows[0], rows[1:]
    recorded = {row[0]: dict(zip(header[1:], map(float, row[1:]))) for row in rows}
    assert set(recorded) == set(ngspice.WORD_WINDOWS)
    for corner, window in ngspice.WORD_WINDOWS.items():
        figures = recorded[corner]
        assert window.latest == pytest.approx(figures["latest_ns"] * 1e-9, abs=0.5e-12)
        assert window.earliest == pytest.approx(figures["earliest_ns"] * 1e-9, abs=0.5e-12)
        assert window.pin_delay == pytest.approx(figures["pin_delay_ns"] * 1e-9, abs=0.5e-12)
        assert window.earliest_at_pins == pytest.approx(figures["earliest_at_pins_ns"] * 1e-9, abs=1e-12)
        assert window.earliest < 0 < window.latest


def test_bus_runs_from_its_high_bit():
    assert ngspice.bus("code", 2) == "code[2] code[1] code[0]"


def test_includes_put_the_kit_and_cells_before_the_hand_netlists():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    lines = ngspice.includes(env, "channel.spice")
    assert [line.split()[1].rsplit("/", 1)[-1] for line in lines] == [
        "header.spice", "cells.spice", "segment.spice", "lane.spice", "channel.spice"]
    assert all(line.startswith(".include ") for line in lines)


def test_transient_saves_and_writes_the_same_vectors():
    lines = ngspice.transient(3.2e-8, "out.txt", ("v(a)", "i(vx)"))
    assert lines[0] == ".save v(a) i(vx)"
    assert "wrdata out.txt v(a) i(vx)" in lines
    assert "tran 1p 3.2000e-08 0 20p" in lines
    assert "option reltol=3e-3" in lines
    assert lines[-2:] == [".endc", ".end"]
    control = lines[lines.index(".control"):]
    assert control.index("option rshunt=1e12") < control.index("optran 0 0 0 10n 200n 0") < \
        control.index("tran 1p 3.2000e-08 0 20p")


# Environment

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    values = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typical",
              "PDK_ROOT": str(tmp_path)}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_environment_reads_the_run_settings(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    env = ngspice.environment("SIGNOFF_TEMP")
    assert env["SIGNOFF_CORNER"] == "typical" and env["SIGNOFF_TEMP"] == "25"
    assert "PDK_ROOT" not in env


def test_environment_names_every_missing_setting(signoff_env, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(ngspice.BenchError, match="missing environment: SIGNOFF_VDD SIGNOFF_TEMP"):
        ngspice.environment("SIGNOFF_TEMP")


def test_environment_needs_the_netlist_file(signoff_env, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(ngspice.BenchError, match="SIGNOFF_NETLIST names no file"):
        ngspice.environment()


def test_environment_needs_the_pdk(signoff_env, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ngspice.BenchError, match="PDK_ROOT"):
        ngspice.environment()


# Models and runs

def osdi_folder(root):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    folder.mkdir(parents=True)
    return folder


def test_spiceinit_loads_every_osdi_model(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = osdi_folder(tmp_path)
    for name in ngspice.OSDI:
        (folder / name).write_text("")
    ngspice.write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert "set norefvalue" in lines
    assert lines[3:] == [f"osdi {folder / name}" for name in ngspice.OSDI]


def test_spiceinit_without_a_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.BenchError, match="PDK_ROOT"):
        ngspice.write_spiceinit(tmp_path)


def test_spiceinit_without_a_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    osdi_folder(tmp_path)
    with pytest.raises(ngspice.BenchError, match="missing OSDI model"):
        ngspice.write_spiceinit(tmp_path)


def fake_ngspice(tmp_path, monkeypatch, output, status=0):
    """An ngspice on PATH that prints output and exits with status."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{output}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.end\n")
    return deck


def test_clean_run_leaves_its_log_beside_the_deck(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "done")
    cpu = ngspice.run_ngspice(tmp_path, deck)
    assert cpu >= 0
    assert (tmp_path / "bench.log").read_text() == "done\n"


def test_singular_matrix_warnings_pass(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "Warning: singular matrix:  check node xtx.n1")
    assert ngspice.run_ngspice(tmp_path, deck) >= 0


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(ngspice.BenchError, match="cannot start ngspice"):
        ngspice.run_ngspice(tmp_path, deck)


def test_run_with_a_nonzero_exit_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "done", status=1)
    with pytest.raises(ngspice.BenchError, match="exited with 1"):
        ngspice.run_ngspice(tmp_path, deck)


@pytest.mark.parametrize("output", ["Timestep too small", "note\nError: no such node",
                                    "  error: unknown subckt: xrep", "too few parameters for subcircuit",
                                    "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted"])
def test_run_that_reports_a_failure_fails(tmp_path, monkeypatch, output):
    deck = fake_ngspice(tmp_path, monkeypatch, output)
    with pytest.raises(ngspice.BenchError, match="ngspice reported"):
        ngspice.run_ngspice(tmp_path, deck)


# Progress

REFERENCE_OUTPUT = ("Note: Optran step size\n Reference value :  1.00000e-07\r\nInitial Transient Solution\n"
                    "vdd 1.2\n Reference value :  4.00000e-09\r Reference value :  8.10000e-09\r"
                    " Reference value : garbled\r\nNo. of Data Rows : 3\ndone")


def follow(tmp_path, monkeypatch, output):
    deck = fake_ngspice(tmp_path, monkeypatch, output)
    deck.write_text("* bench\n.control\ntran 1p 2.0000e-08 0 20p\n.endc\n.end\n")
    seen = []
    monkeypatch.setattr(ngspice, "_progress", lambda *report: seen.append(report))
    return deck, seen


def test_progress_follows_the_transient_and_keeps_the_log(tmp_path, monkeypatch):
    deck, seen = follow(tmp_path, monkeypatch, REFERENCE_OUTPUT)
    ngspice.run_ngspice(tmp_path, deck)
    assert seen == [("bench", pytest.approx(4e-9), pytest.approx(2e-8)),
                    ("bench", pytest.approx(8.1e-9), pytest.approx(2e-8))]
    log = (tmp_path / "bench.log").read_text()
    assert "Reference value" not in log
    assert log.splitlines() == ["Note: Optran step size", "Initial Transient Solution", "vdd 1.2",
                                "No. of Data Rows : 3", "done"]


def test_progress_keeps_failures_in_the_log(tmp_path, monkeypatch):
    deck, seen = follow(tmp_path, monkeypatch, REFERENCE_OUTPUT + "\nTimestep too small")
    with pytest.raises(ngspice.BenchError, match="Timestep too small"):
        ngspice.run_ngspice(tmp_path, deck)
    assert len(seen) == 2


def test_spiceinit_prints_the_reference_value_only_for_progress(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = osdi_folder(tmp_path)
    for name in ngspice.OSDI:
        (folder / name).write_text("")
    monkeypatch.setattr(ngspice, "_progress", print)
    ngspice.write_spiceinit(tmp_path)
    assert "set norefvalue" not in (tmp_path / ".spiceinit").read_text()


# Exit status

class OtherError(Exception):
    pass


@pytest.mark.parametrize("error", [ngspice.BenchError("no deck"), MeasurementError("no deck"),
                                   OtherError("no deck")])
def test_known_failures_exit_with_one_line(error, capsys):
    def main():
        raise error

    with pytest.raises(SystemExit) as stop:
        ngspice.run_bench(main, "test bench", OtherError)
    assert stop.value.code == 1
    assert capsys.readouterr().err == "test bench failed: no deck\n"


def test_other_exceptions_pass_through():
    def main():
        raise KeyError("corner")

    with pytest.raises(KeyError):
        ngspice.run_bench(main, "test bench")


# Operating point and start

def test_operating_point_keeps_node_voltages_only(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("near_p = 3.1e-01\nxlane.xtx.vdrv = 8.55e-01\nvddip#branch = -3.2e-02\n"
                    "n.xtx.xm1.nsg13_lv_nmos#gp = 1.2\n\n")
    assert ngspice.read_operating_point(path) == {"near_p": 0.31, "xlane.xtx.vdrv": 0.855}


@pytest.mark.parametrize("text", ["", "vddip#branch = 1\n", "near_p = high\n"])
def test_garbled_or_empty_operating_point_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(ngspice.BenchError):
        ngspice.read_operating_point(path)


def test_start_holds_the_running_nodes_and_guesses_the_rest():
    lines = ngspice.start_lines({"a": 1.0, "vdrv": 0.9, "b[0]": 0.25}, {"vdrv": 0.85})
    assert lines == [".nodeset v(a)=1 v(b[0])=0.25", ".ic v(vdrv)=0.85"]
    many = ngspice.start_lines({}, {f"n{i}": 0.5 for i in range(8)})
    assert many == [".ic " + " ".join(f"v(n{i})=0.5" for i in range(6)), ".ic v(n6)=0.5 v(n7)=0.5"]


def test_transient_from_nodeset_tries_newton_first():
    control = ngspice.transient(1e-9, "out.txt", ("v(a)",), from_nodeset=True)
    assert "optran 1 0 0 10n 200n 0" in control
    assert "optran 0 0 0 10n 200n 0" in ngspice.transient(1e-9, "out.txt", ("v(a)",))


def test_sdc_holds_the_logic_to_the_benches_bounds():
    text = (ngspice.ROOT / "flow" / "constraint.sdc").read_text()
    table = text[text.index("set tap_bounds {") + len("set tap_bounds {"):]
    table = table[:table.index("}")].split()
    bounds = {table[i]: (float(table[i + 1]), float(table[i + 2])) for i in range(0, len(table), 3)}
    assert set(bounds) == set(ngspice.WORD_WINDOWS)
    for corner, (latest, earliest) in bounds.items():
        window = ngspice.word_window(corner)
        assert latest * 1e-9 == pytest.approx(window.latest, abs=0.5e-12)
        assert earliest * 1e-9 == pytest.approx(window.earliest_at_pins, abs=0.5e-12)


def test_narrowed_bounds_lie_inside_the_retimer_window():
    for corner, window in ngspice.WORD_WINDOWS.items():
        bounds = ngspice.word_window(corner)
        assert bounds.latest <= window.latest
        assert bounds.earliest_at_pins >= window.earliest_at_pins
    assert ngspice.word_window("slow").latest == pytest.approx(0.60e-9)
    assert ngspice.word_launch("fast") == pytest.approx(-1.49e-9)
