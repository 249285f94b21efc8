"""The de-emphasis bench's one run: its registers step through the four allocations."""

import numpy as np
import pytest

from benches import deemph
from benches.lane import segment_codes
from model.ngspice import UI

VDD = 1.2


def pwl_value(line, t):
    """Value of a 'vNAME node 0 pwl(t v ...)' line at time t."""
    numbers = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    times, values = numbers[0::2], numbers[1::2]
    return float(np.interp(t, times, values))


def test_each_block_holds_its_own_allocation():
    lines = {line.split()[0]: line for line in deemph.register_lines(VDD)}
    for block, post in enumerate(deemph.POSTS):
        middle = deemph.block_start(block) + deemph.BLOCK_UI * UI / 2
        taps, signs = segment_codes(0, post)
        for segment in range(12):
            tap = round(pwl_value(lines[f"vtap{2 * segment + 1}"], middle) / VDD) * 2 \
                + round(pwl_value(lines[f"vtap{2 * segment}"], middle) / VDD)
            sign = round(pwl_value(lines[f"vsign{segment}"], middle) / VDD)
            assert (tap, sign) == (taps[segment], signs[segment])


def test_a_block_reads_its_runs_before_the_next_allocation():
    # the first crossing may come up to one run after the read starts, and four runs follow it
    read = deemph.LATENCY_UI + (deemph.RUNS + 1) * deemph.RUN_BITS
    assert read <= deemph.BLOCK_UI
    assert deemph.block_start(1) - deemph.block_start(0) == pytest.approx(deemph.BLOCK_UI * UI)
