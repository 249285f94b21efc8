"""The Makefile's cell netlisting rule on small schematics."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def netlist(name, folder):
    """Run make's own rule on tests/cases/NAME.sch with the netlist going to folder."""
    target = folder / f"{name}.spice"
    # A hung xschem must fail the test rather than stall the run.
    done = subprocess.run(
        ["make", "--no-print-directory", f"CELL_SOURCE={CASES}", f"CELL_BUILD={folder}", str(target)],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr, target


def test_missing_symbol_stops_the_build(tmp_path):
    code, output, target = netlist("build_missing_symbol", tmp_path)
    assert code != 0, output
    assert not target.exists()
    assert "unresolved symbols" in output
    # xschem's own words are passed on, naming the symbol
    assert "Symbol not found: sg13g2_pr/missing_device.sym" in output


def test_good_schematic_netlists(tmp_path):
    code, output, target = netlist("build_good", tmp_path)
    assert code == 0, output
    text = target.read_text()
    assert ".subckt build_good a y vdd vss" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert [device[5] for device in devices] == ["sg13_lv_pmos", "sg13_lv_nmos"]
    assert "IS MISSING" not in text


def test_both_cases_differ_only_in_the_symbol():
    good = (CASES / "build_good.sch").read_text().splitlines()
    missing = (CASES / "build_missing_symbol.sch").read_text().splitlines()
    changed = [(a, b) for a, b in zip(good, missing) if a != b]
    assert len(good) == len(missing) and len(changed) == 1
    assert "sg13_lv_nmos.sym" in changed[0][0] and "missing_device.sym" in changed[0][1]
