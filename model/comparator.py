"""Calibration comparator for the logic's testbench, from the transistor sweep of the replica."""

import math
import operator

from model import characterisation

LOW_CHECK, HIGH_CHECK = 0, 1
# Where the transistor strongarm and the sign of its input disagree by more than this,
# the sweep is taken as garbled rather than as offset.
DISAGREEMENT_V = 5e-3


class ComparatorError(Exception):
    pass


class Comparator:
    """Decides each check from the DC margin at the comparator inputs plus an input offset.

    Both margins are inp - inn, so a positive offset_v favours a pass on either check.
    """

    def __init__(self, calibration: characterisation.Calibration, offset_v=0.0):
        if not math.isfinite(offset_v):
            raise ComparatorError(f"offset must be finite, not {offset_v}")
        self.calibration = calibration
        self.offset_v = float(offset_v)
        for name, margins, decisions in (
                ("low", calibration.low_margin_v, calibration.low_pass),
                ("high", calibration.high_margin_v, calibration.high_pass)):
            for code, (margin, decision) in enumerate(zip(margins, decisions)):
                if abs(margin) > DISAGREEMENT_V and (margin > 0) != bool(decision):
                    raise ComparatorError(
                        f"{name} check at code {code}: the strongarm decided {int(decision)} "
                        f"with {margin * 1e3:.1f} mV at its inputs")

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
        return self.margin(code, select) + self.offset_v > 0
