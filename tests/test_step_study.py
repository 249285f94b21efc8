"""The step study's deck variants."""

import pytest

from benches.step_study import variant
from model.ngspice import BenchError

DECK = "* lane\n.control\noption klu\noption reltol=3e-3\ntran 1p 9.0800e-08 0 20p\n.endc\n.end\n"


def test_variant_sets_the_step_limit_and_its_own_tolerance():
    text, t_stop = variant(DECK, "5p", "reltol=1e-4")
    assert t_stop == pytest.approx(9.08e-8)
    assert "tran 1p 9.0800e-08 0 5p" in text
    assert text.count("option reltol") == 1 and "option reltol=1e-4" in text


def test_variant_with_default_options_drops_the_deck_tolerance():
    text, _ = variant(DECK, "10p", "")
    assert "reltol" not in text
    assert "tran 1p 9.0800e-08 0 10p" in text


def test_deck_without_a_transient_fails():
    with pytest.raises(BenchError):
        variant("* lane\n.end\n", "5p", "")
