"""Calibration comparator for the logic's testbench, from the transistor sweep of the replica."""

import math
import operator

import numpy as np

from model import characterisation

LOW_CHECK, HIGH_CHECK = 0, 1
# Edge of an inferred threshold that the sweep bounds on one side only
UNBOUNDED_STEP = 1e-3


class ComparatorError(Exception):
    pass


def threshold(margins, decisions, name):
    """Input difference at which the transistor strongarm turns from fail to pass.

    Zero where the sweep agrees with it, else the middle of the gap that the sweep leaves
    between its largest failing and smallest passing margin. A failing margin above a passing
    one fits no threshold, so the sweep is taken as garbled.
    """
    passing = margins[decisions]
    failing = margins[~decisions]
    low = failing.max() if failing.size else -np.inf
    high = passing.min() if passing.size else np.inf
    if low >= high:
        raise ComparatorError(
            f"{name} check: the strongarm failed at {low * 1e3:.1f} mV but passed at {high * 1e3:.1f} mV")
    if low < 0 < high:
        return 0.0
    if not np.isfinite(high):
        return float(low + UNBOUNDED_STEP)
    if not np.isfinite(low):
        return float(high - UNBOUNDED_STEP)
    return float((low + high) / 2)


class Comparator:
    """Decides each check from the DC margin at the comparator inputs, an input offset and the
    strongarm's own threshold as the transistor sweep shows it.

    Both margins are inp - inn, so a positive offset_v favours a pass on either check. At zero
    offset the decisions are those of the transistor sweep.
    """

    def __init__(self, calibration: characterisation.Calibration, offset_v=0.0):
        if not math.isfinite(offset_v):
            raise ComparatorError(f"offset must be finite, not {offset_v}")
        self.calibration = calibration
        self.offset_v = float(offset_v)
        self.thresholds = {
            LOW_CHECK: threshold(np.asarray(calibration.low_margin_v), np.asarray(calibration.low_pass, dtype=bool), "low"),
            HIGH_CHECK: threshold(np.asarray(calibration.high_margin_v), np.asarray(calibration.high_pass, dtype=bool), "high"),
        }

    @classmethod
    def from_characterisation(cls, path, offset_v=0.0):
        try:
            calibration = characterisation.read(path).require_calibration()
        except characterisation.CharacterisationError as error:
            raise ComparatorError(str(error)) from error
        return cls(calibration, offset_v)

    def margin(self, code, select):
        try:
            code = operator.index(code)
        except TypeError:
            code = None
        if code is None or not 0 <= code < characterisation.CODES:
            raise ComparatorError(f"pull-up code must be 0 to {characterisation.CODES - 1}, not {code!r}")
        if select == LOW_CHECK:
            return float(self.calibration.low_margin_v[code])
        if select == HIGH_CHECK:
            return float(self.calibration.high_margin_v[code])
        raise ComparatorError(f"select must be 0 (low check) or 1 (high check), not {select!r}")

    def decide(self, code, select) -> bool:
        """True when the selected check passes at this code."""
        return self.margin(code, select) + self.offset_v > self.thresholds[select]
