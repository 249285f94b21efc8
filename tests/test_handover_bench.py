"""The handover bench's measures, run by ngspice on behavioural pulse nodes and MUX currents."""

import re
from pathlib import Path

import pytest

from tests.ngspice_batch import run_batch

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "handover.sp"

ON = 0.8e-3
VDRV = 0.8
# closing edges of windows 1 to 4, and the nodes that hand over on each
EDGES = [3.6e-9, 5.2e-9, 6.8e-9, 8.4e-9]
PAIRS = [("p0", "p1"), ("p0", "n1"), ("n0", "n1"), ("n0", "p1")]
NAMES = ["p_to_p", "p_to_n", "n_to_n", "n_to_p"]
NUMBER = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def control_block():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def steps(events, level):
    """0 at first, then linear 40 ps ramps: (centre, up or down) in time order."""
    points = [(0.0, 0.0)]
    for centre, up in events:
        before, after = (0.0, level) if up else (level, 0.0)
        points += [(centre - 20e-12, before), (centre + 20e-12, after)]
    return points


def handover_deck(lags, missing=None):
    """lags[k] is how much later the incoming current starts to rise than the outgoing one falls.

    Each outgoing pulse node crosses half height 300 ps before its closing edge and falls 50 ps
    after it, and each incoming node crosses 100 ps after the edge. Each outgoing current falls
    linearly from ON to 0 between 30 and 70 ps after the edge, and each incoming current rises
    over 40 ps from 30 ps + lag.
    """
    nodes = {name: [] for name in ("p0", "n0", "p1", "n1")}
    currents = {name: [] for name in nodes}
    for edge, (outgoing, incoming), lag in zip(EDGES, PAIRS, lags):
        nodes[outgoing] += [(edge - 300e-12, True), (edge + 50e-12, False)]
        currents[outgoing] += [(edge - 300e-12, True), (edge + 50e-12, False)]
        if incoming != missing:
            nodes[incoming] += [(edge + 100e-12, True), (edge + 500e-12, False)]
        currents[incoming] += [(edge + 50e-12 + lag, True), (edge + 500e-12, False)]
    lines = ["* behavioural handovers for the handover bench's measures",
             "Vsupply vdd_dut 0 1.2",
             f"Vdrv vdrv_pin 0 {VDRV}",
             "Vsheet sheet 0 260",
             "Vph1 ph1 0 " + pwl(steps(
                 [(t, up) for edge in [2.0e-9] + EDGES for t, up in ((edge, True), (edge + 0.8e-9, False))],
                 1.2))]
    for name in nodes:
        events = sorted(nodes[name])
        lines.append(f"V{name} {name} 0 " + pwl(steps(events, VDRV)))
        lines.append(f"Vdrain_{name} drain_{name} 0 0")
        lines.append(f"I{name} drain_{name} 0 " + pwl(steps(sorted(currents[name]), ON)))
    lines += [".tran 1p 9.2n", control_block(), ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, deck):
    _, log = run_batch(tmp_path, deck, "the handover measures")
    figures = {}
    for name, value in NUMBER.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return log, figures


def test_late_incoming_current_dips_to_half(tmp_path):
    _, figures = run(tmp_path, handover_deck([20e-12] * 4))
    # the ramps overlap for 20 ps at half their height each
    assert figures["sum_min"] == pytest.approx(0.5, abs=0.01)
    assert figures["sum_max"] == pytest.approx(1.0, abs=0.01)
    assert figures["on_ma"] == pytest.approx(0.8, abs=0.005)
    for name in NAMES:
        assert figures[f"{name}_min"] == pytest.approx(0.5, abs=0.01)
        assert figures[f"{name}_cross"] == pytest.approx(0.25, abs=0.01)
        # under 0.9 from 4 ps into the fall until 56 ps
        assert figures[f"{name}_under_ps"] == pytest.approx(52, abs=1.5)


def test_early_incoming_current_overshoots(tmp_path):
    _, figures = run(tmp_path, handover_deck([-20e-12] * 4))
    assert figures["sum_max"] == pytest.approx(1.5, abs=0.01)
    assert figures["sum_min"] == pytest.approx(1.0, abs=0.01)
    assert figures["p_to_p_cross"] == pytest.approx(0.75, abs=0.01)
    assert figures["p_to_p_under_ps"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("worst", [0, 3])
def test_the_worst_handover_sets_both_figures(tmp_path, worst):
    dips = [10e-12] * 4
    dips[worst] = 20e-12
    _, figures = run(tmp_path, handover_deck(dips))
    assert figures["sum_min"] == pytest.approx(0.5, abs=0.01)
    assert figures[f"{NAMES[worst]}_min"] == pytest.approx(0.5, abs=0.01)
    assert figures[f"{NAMES[3 - worst]}_min"] == pytest.approx(0.75, abs=0.01)

    peaks = [-10e-12] * 4
    peaks[worst] = -20e-12
    _, figures = run(tmp_path, handover_deck(peaks))
    assert figures["sum_max"] == pytest.approx(1.5, abs=0.01)
    assert figures[f"{NAMES[3 - worst]}_max"] == pytest.approx(1.25, abs=0.01)


def test_an_incoming_pulse_that_never_rises_gives_no_figures(tmp_path):
    log, figures = run(tmp_path, handover_deck([20e-12] * 4, missing="n1"))
    assert "sum_min" not in figures
    assert "sum_max" not in figures
    assert re.search(r"error", log, re.IGNORECASE)
