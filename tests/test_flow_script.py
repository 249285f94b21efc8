"""The flow script's parsing of the tap word bounds and of the tap words' timing report."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORT = (ROOT / "tests" / "cases" / "flow_tap_words_fast.rpt").read_text()

SPEC = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

SDC = """# bounds
set tap_bounds {
    typical  0.89    -1.48
    slow     0.78    -1.42
    fast     0.97    -1.52
}

set_output_delay -clock clk8 -max [expr {-$tap_latest_ns}] $tap_words
"""


# tap words' report

def test_tap_slack_known_answer():
    assert run_flow.tap_slack(REPORT) == {"setup": (2.02677, "rise"), "hold": (0.36930, "fall")}


def test_tap_slack_reads_a_violation():
    report = REPORT.replace("0.36930   slack (MET)", "-0.03070   slack (VIOLATED)")
    assert run_flow.tap_slack(report)["hold"] == (-0.0307, "fall")


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    REPORT.split("\n\n\n")[0],
    REPORT.replace("Path Type: min", "Path Type: max"),
    REPORT.replace("slack (MET)", "slack", 1),
    REPORT.replace("clock clk8 (fall edge)", "clock clk8"),
    REPORT.replace("Path Type: min", "Path Type:"),
    REPORT.replace("Endpoint: pre_word[7]", "Endpoint: word_load"),
    REPORT.replace("0.36930   slack (MET)", "0.36930   slack (VIOLATED)"),
    REPORT[:len(REPORT) // 2],
])
def test_tap_slack_fails_on_a_garbled_report(report):
    with pytest.raises(ValueError):
        run_flow.tap_slack(report)


# bounds table

def test_shifted_bounds_known_answer():
    shifted = run_flow.shifted_bounds(SDC, 0.2)
    assert "    typical  1.0900    -1.2800\n" in shifted
    assert "    slow     0.9800    -1.2200\n" in shifted
    assert "    fast     1.1700    -1.3200\n" in shifted
    assert shifted.startswith("# bounds\nset tap_bounds {\n")
    assert shifted.endswith("}\n\nset_output_delay -clock clk8 -max [expr {-$tap_latest_ns}] $tap_words\n")


@pytest.mark.parametrize("sdc", [
    "",
    SDC.replace("set tap_bounds {", "set bounds {"),
    SDC.replace("-1.42", "early"),
    SDC.replace("    fast     0.97    -1.52\n", ""),
    SDC.replace("fast", "slow"),
    SDC.replace("0.78    -1.42", "0.78"),
])
def test_shifted_bounds_fails_on_a_garbled_table(sdc):
    with pytest.raises(ValueError):
        run_flow.shifted_bounds(sdc, 0.2)


def test_project_sdc_has_the_table():
    text = (ROOT / "flow" / "constraint.sdc").read_text()
    assert run_flow.shifted_bounds(text, 0.2) != text
