"""Single-ended output impedance over the swing, from the probes of the calibration sweep."""

from dataclasses import dataclass

import numpy as np

RECEIVER_OHMS = 100.0


class ImpedanceError(Exception):
    """The probe data cannot give an impedance."""


def side_impedance(dv_self, dv_other, current, receiver=RECEIVER_OHMS):
    """Resistance from one output to ground, with the receiver's share taken out.

    A probe current step into the node raises it by dv_self and the other output by
    dv_other. Of the step, (dv_self - dv_other) / receiver leaves through the receiver,
    and the rest flows into the output itself.
    """
    values = np.array([dv_self, dv_other, current, receiver], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ImpedanceError(f"probe values {values.tolist()} are not all finite")
    if not current > 0 or not receiver > 0:
        raise ImpedanceError(f"probe current {current} and receiver {receiver} must be positive")
    into_output = current - (dv_self - dv_other) / receiver
    if into_output < 1e-3 * current:
        raise ImpedanceError("the receiver takes the whole probe current")
    z = dv_self / into_output
    if not z > 0:
        raise ImpedanceError(f"output resistance {z:.3g} ohm is not positive")
    return float(z)


def far_side_impedance(dv_far, dv_near, receiver=RECEIVER_OHMS):
    """Resistance of the output that is not probed: all it takes of the probe step comes
    through the receiver, (dv_near - dv_far) / receiver."""
    values = np.array([dv_far, dv_near, receiver], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ImpedanceError(f"probe values {values.tolist()} are not all finite")
    if not receiver > 0:
        raise ImpedanceError(f"receiver resistance {receiver} is not positive")
    through = (dv_near - dv_far) / receiver
    if not through > 0:
        raise ImpedanceError("no probe current reaches the far output through the receiver")
    z = dv_far / through
    if not z > 0:
        raise ImpedanceError(f"output resistance {z:.3g} ohm is not positive")
    return float(z)


@dataclass
class ImpedanceTable:
    """Impedance and level of each output at each code and output level.

    Level k has k segments pulling out_n low and 12 - k pulling out_p low, so out_n is
    lowest and out_p highest at the last level.
    """

    vdd: float
    z_p: np.ndarray       # (codes, levels) ohm
    z_n: np.ndarray
    v_p: np.ndarray       # (codes, levels) volts
    v_n: np.ndarray

    @classmethod
    def from_probes(cls, vdd, levels, probes, current, receiver=RECEIVER_OHMS):
        """levels[code, level] = (v_out_p, v_out_n); probes[code, level] = (rise of out_p, rise
        of out_n) for a step of current into out_n, which gives both sides at once."""
        levels = np.asarray(levels, dtype=float)
        probes = np.asarray(probes, dtype=float)
        if levels.ndim != 3 or levels.shape[2] != 2:
            raise ImpedanceError(f"levels have shape {levels.shape}, not (codes, levels, 2)")
        if probes.shape != levels.shape:
            raise ImpedanceError(f"probes have shape {probes.shape}, levels {levels.shape}")
        if not np.all(np.isfinite(levels)):
            raise ImpedanceError("an output level is missing or not finite")
        codes, count = levels.shape[:2]
        z_p = np.empty((codes, count))
        z_n = np.empty((codes, count))
        for code in range(codes):
            for level in range(count):
                rise_p, rise_n = probes[code, level]
                try:
                    z_n[code, level] = side_impedance(rise_n, rise_p, current, receiver)
                    z_p[code, level] = far_side_impedance(rise_p, rise_n, receiver)
                except ImpedanceError as error:
                    raise ImpedanceError(f"code {code} level {level}: {error}") from None
        return cls(vdd, z_p, z_n, levels[:, :, 0], levels[:, :, 1])

    def _code(self, code):
        if isinstance(code, bool) or code != int(code) or not 0 <= code < self.z_p.shape[0]:
            raise ImpedanceError(f"code {code} is not in the table")
        return int(code)

    def extremes(self, code):
        """Lowest and highest impedance of either output over every level at this code."""
        code = self._code(code)
        both = np.concatenate([self.z_p[code], self.z_n[code]])
        return float(both.min()), float(both.max())

    def row(self, code):
        """The figures of one code: extremes, both ends of the swing and the pull-up's V_SD."""
        code = self._code(code)
        z_min, z_max = self.extremes(code)
        return {"code": code, "z_min": z_min, "z_max": z_max,
                "z_low": float(self.z_n[code, -1]), "z_high": float(self.z_p[code, -1]),
                "v_low": float(self.v_n[code, -1]), "v_high": float(self.v_p[code, -1]),
                "v_sd": float(self.vdd - self.v_p[code, -1])}
