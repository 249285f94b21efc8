"""Voltage and timing budgets of the far-end eye: what ISI, noise, jitter and mismatch cost."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.stats import norm

from model import eye

# The kit's Pelgrom coefficients of sg13_lv_nmos (sg13g2_moslv_mismatch.lib): threshold in
# V um and the mobility factor in um, each divided by sqrt(W L) for one device.
THRESHOLD_MISMATCH = 3.9e-3
MOBILITY_MISMATCH = 0.005
# gm/ID of a MUX device. A saturated device in strong inversion stays under this, so the
# offset it gives is an upper bound.
GM_OVER_ID = 10.0
SIGMAS = 3
SEGMENTS = 12


class BudgetError(Exception):
    pass


def mux_device_size(netlist):
    """Width and length in um of the device that down_n[0] drives in the output stage."""
    text = Path(netlist).read_text()
    pattern = re.compile(r"^X\S*\s+out_n\s+down_n\[0\]\s+\S+\s+\S+\s+sg13_lv_nmos\s+(.*)$", re.MULTILINE)
    found = pattern.search(text)
    if not found:
        raise BudgetError(f"{netlist} has no MUX device on down_n[0]")
    fields = dict(re.findall(r"(\w+)=(\S+)", found.group(1)))

    def micrometres(value):
        return float(value[:-1]) if value.endswith("u") else float(value) * 1e6

    try:
        width = micrometres(fields["w"]) * float(fields.get("m", "1"))
        length = micrometres(fields["l"])
    except (KeyError, ValueError) as error:
        raise BudgetError(f"cannot read the MUX device's size from {found.group(0)!r}") from error
    return width, length


def offset_sigma(segment_step_v, width_um, length_um, gm_over_id=GM_OVER_ID):
    """Sigma of the far-end offset from the MUX devices of one phase.

    A 1 is sent by each segment's down_n device and a 0 by its down_p device, so the middle of
    the eye moves by a quarter of a segment's step times their relative current difference,
    summed over the 24 devices.
    """
    if width_um <= 0 or length_um <= 0 or segment_step_v <= 0:
        raise BudgetError("device size and segment step must be positive")
    area = math.sqrt(width_um * length_um)
    relative = math.hypot(MOBILITY_MISMATCH / area, gm_over_id * THRESHOLD_MISMATCH / area)
    return segment_step_v / 4 * math.sqrt(2 * SEGMENTS) * relative


@dataclass
class Budget:
    main_mv: float
    pd_height_mv: float
    pd_width_ui: float
    isi_mv: float
    noise_mv: float
    jitter_mv: float
    mismatch_mv: float
    height_mv: float            # statistical, noise and jitter
    isi_noise_ui: float
    jitter_ui: float
    mismatch_ui: float
    timing_margin_ui: float     # statistical width at the error rate, noise and jitter
    timing_with_mismatch_ui: float


def budget(link, pre, post, offset_v, noise_v=eye.NOISE_V, jitter_ui=eye.JITTER_UI, ber=eye.BER):
    """Costs in the order noise, ISI, jitter, mismatch, each against the eye before it.

    Noise alone costs twice its Gaussian tail at the error rate, and at most the main cursor, which
    it closes on its own when the tail is larger. ISI is what the statistical
    eye with noise loses beyond that, which is less than the peak-distortion worst case,
    because the worst pattern is rarer than the error rate. In time, ISI and noise are
    taken together.
    """
    worst = eye.peak_distortion_eye(link, pre, post)
    cursors, main = link.cursors(pre, post)
    noisy = eye.statistical_eye(link, pre, post, noise_v=noise_v, jitter_ui=0.0, ber=ber)
    jittered = eye.statistical_eye(link, pre, post, noise_v=noise_v, jitter_ui=jitter_ui, ber=ber)
    offset = eye.statistical_eye(link, pre, post, noise_v=noise_v, jitter_ui=jitter_ui, ber=ber,
                                 offset_v=offset_v)
    noise_cost = min(2 * noise_v * norm.isf(ber), cursors[main])
    return Budget(
        main_mv=cursors[main] * 1e3,
        pd_height_mv=worst.height_v * 1e3,
        pd_width_ui=worst.width_ui,
        isi_mv=(cursors[main] - noise_cost - noisy.height_v) * 1e3,
        noise_mv=noise_cost * 1e3,
        jitter_mv=(noisy.height_v - jittered.height_v) * 1e3,
        mismatch_mv=(jittered.height_v - offset.height_v) * 1e3,
        height_mv=jittered.height_v * 1e3,
        isi_noise_ui=1 - noisy.width_ui,
        jitter_ui=noisy.width_ui - jittered.width_ui,
        mismatch_ui=jittered.width_ui - offset.width_ui,
        timing_margin_ui=jittered.width_ui,
        timing_with_mismatch_ui=offset.width_ui)
