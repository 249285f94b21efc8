"""CPU time per UI of deck benches and of the transmitter transients."""

import pytest

from benches.cost import deck_cost
from model.ngspice import BenchError, transient_cost

LOG = """Note: Simulation executed from .control section
Total analysis time (seconds) = 12.5
Total elapsed time (seconds) = 14.1
"""


def test_deck_cost_divides_by_the_transient_in_ui():
    cpu, per_ui = deck_cost(LOG, "* bench\n.tran 1p 20n 0 10p\n.end\n")
    assert cpu == pytest.approx(12.5)
    assert per_ui == pytest.approx(12.5 / 50)


def test_deck_cost_reads_a_control_transient_too():
    _, per_ui = deck_cost(LOG, "* bench\n.control\ntran 1p 40n\n.endc\n")
    assert per_ui == pytest.approx(12.5 / 100)


def test_deck_without_one_transient_has_no_cost_per_ui():
    assert deck_cost(LOG, "* bench\n.dc v1 0 1 0.1\n") == (pytest.approx(12.5), None)
    assert deck_cost(LOG, "* bench\n.tran 1p 4n\n.control\ntran 1p 8n\n.endc\n")[1] is None


def test_deck_cost_takes_the_last_running_total():
    cpu, _ = deck_cost("Total analysis time (seconds) = 3.5\n" + LOG, ".tran 1p 4n\n")
    assert cpu == pytest.approx(12.5)


def test_log_without_analysis_time_fails():
    with pytest.raises(BenchError, match="Total analysis time"):
        deck_cost("Total elapsed time (seconds) = 3\n", ".tran 1p 4n\n")


def test_transient_cost_per_ui(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Transient iterations = 3500\nTransient timepoints = 1000\n")
    cost = transient_cost(log, 20)
    assert cost == {"points_per_ui": 50.0, "iterations_per_ui": 175.0}


def test_transient_cost_without_rusage_fails(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Transient iterations = 3500\n")
    with pytest.raises(BenchError, match="Transient timepoints"):
        transient_cost(log, 20)
    with pytest.raises(BenchError, match="no cost per UI"):
        log.write_text("Transient iterations = 1\nTransient timepoints = 1\n")
        transient_cost(log, 0)
