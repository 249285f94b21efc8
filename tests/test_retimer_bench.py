"""Retimer decks, the signoff bench at both bounds and the window sweep."""

import pytest

from benches import retimer, retimer_window
from model.ngspice import BenchError


@pytest.mark.parametrize("deck", [retimer.DECK, retimer_window.DECK])
def test_decks_shunt_the_dynamic_nodes_before_the_run(deck):
    control = deck.read_text().split(".control", 1)[1].splitlines()
    assert control.index("option rshunt=1e12") < control.index("run")


def test_bench_deck_takes_the_launch_after_the_kit_and_cells():
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    lines = retimer.deck_text(env, -1.52e-9).splitlines()
    assert lines[0].startswith("retimer:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert [line for line in lines if line.startswith(".param launch")] == [".param launch=-1520.0p"]


def test_deck_without_its_launch_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "retimer.sp"
    deck.write_text("retimer\n.param launch_ns=1\n.end\n")
    monkeypatch.setattr(retimer, "DECK", deck)
    with pytest.raises(BenchError, match="param launch"):
        retimer.deck_text({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, 0.5e-9)


def test_sweep_header_follows_the_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(retimer_window, "ROOT", tmp_path)
    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    for cell in retimer_window.CELLS:
        (cells / f"{cell}.spice").write_text("*\n")
    slow = retimer_window.corners()["slow"]
    lines = retimer_window.header(slow)
    sections = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert sections == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert f".temp {slow['temp']}" in lines and f".param vdd={slow['vdd']}" in lines


def test_sweep_deck_sets_one_launch(monkeypatch, tmp_path):
    monkeypatch.setattr(retimer_window, "header", lambda corner: ["* header"])
    lines = retimer_window.deck_text({}, -1480).splitlines()
    assert lines[1] == "* header"
    assert [line for line in lines if line.startswith(".param launch")] == [".param launch=-1480p"]
