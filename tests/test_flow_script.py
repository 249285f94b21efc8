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


# power report

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           4.6502e-03 3.8154e-05 1.2975e-07 4.6884e-03  55.7%
Combinational        1.1436e-04 1.3940e-04 2.0772e-07 2.5397e-04   3.0%
Clock                2.4003e-03 1.0764e-03 7.5551e-08 3.4768e-03  41.3%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                7.1648e-03 1.2540e-03 4.1302e-07 8.4192e-03 100.0%
                          85.1%      14.9%       0.0%
"""


def test_power_groups_known_answer():
    groups = run_flow.power_groups(POWER)
    assert groups["Total"] == pytest.approx(8.4192e-3)
    assert groups["Clock"] == pytest.approx(3.4768e-3)
    assert groups["Sequential"] == pytest.approx(4.6884e-3)
    assert groups["Combinational"] == pytest.approx(2.5397e-4)


@pytest.mark.parametrize("report", [
    "",
    POWER.replace("Clock   ", "Clocks  "),
    POWER.replace("3.4768e-03  41.3%", "6.9536e-03  41.3%"),
    POWER.replace("2.4003e-03", "4.8006e-03"),
    POWER.replace("8.4192e-03 100.0%", "8.4192e+03 100.0%"),
    POWER.replace("4.6884e-03", "4.6884e-O3"),
    POWER.replace("Total                7.1648e-03 1.2540e-03 4.1302e-07 8.4192e-03",
                  "Total                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00"),
    POWER + POWER,
])
def test_power_groups_fail_on_a_garbled_report(report):
    with pytest.raises(ValueError):
        run_flow.power_groups(report)


LIBERTY = """/* a {comment} */
library (test) {
  cell ("flop") {
    pin (CLK) {
      clock : true;
      internal_power () {
        when : "(D * Q)";
        rise_power (table) { values ("0.01"); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (table) { values ("0.02"); }
      }
      internal_power () {
        rise_power (table) { values ("0.03"); }
      }
    }
    pin (D) {
      internal_power () {
        rise_power (table) { values ("0.04"); }
      }
    }
    pin (Y) {
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (table) { values ("0.05"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (table) { values ("0.06"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (table) { values ("0.07"); }
      }
    }
  }
}
"""


def test_default_power_leaves_only_where_states_cover_the_pin():
    text, removed = run_flow.without_default_power(LIBERTY)
    assert removed == 2
    for kept in ("0.01", "0.02", "0.04", "0.05", "0.07"):
        assert f'values ("{kept}")' in text
    for dropped in ("0.03", "0.06"):
        assert f'values ("{dropped}")' not in text
    assert text.count("{") == text.count("}")
    assert run_flow.without_default_power(text) == (text, 0)


@pytest.mark.parametrize("text", [LIBERTY[:-3], LIBERTY + "}\n", LIBERTY.replace("pin (D) {", "{")])
def test_default_power_fails_on_a_garbled_liberty(text):
    with pytest.raises(ValueError):
        run_flow.without_default_power(text)
