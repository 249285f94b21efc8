"""Exhaustive search of the segment allocations that training may reach, by the link model."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from model.eye import BER, JITTER_UI, NOISE_V, peak_distortion_eye, statistical_eye
from model.far_end import FarEnd
from model.link import Link, LinkError
from model.prbs import prbs7

PRE_MAX, POST_MAX, SUM_MAX = 2, 4, 4
QUIET_WINDOWS = 4
TIE_MV = 4


class AllocationError(Exception):
    pass


def allowed():
    """Every (pre, post) within pre 0 to 2, post 0 to 4 and pre + post at most 4."""
    return [(pre, post) for pre in range(PRE_MAX + 1) for post in range(POST_MAX + 1)
            if pre + post <= SUM_MAX]


@dataclass
class Allocation:
    pre: int
    post: int
    height_v: float                 # worst-case far-end height by peak distortion
    open: bool = None               # statistical eye open at BER, None where not computed
    width_ui: float = None
    eye_height_v: float = None

    @property
    def key(self):
        """Order of preference: height, then more tap segments, then more post."""
        return self.height_v, self.pre + self.post, self.post


def judge(link, pre, post, statistical=True):
    if not isinstance(link, Link):
        raise AllocationError("the search needs a Link")
    height = peak_distortion_eye(link, pre, post).height_v
    if not np.isfinite(height):
        raise AllocationError(f"pre {pre} post {post} gives a height of {height}")
    if not statistical:
        return Allocation(pre, post, height)
    eye = statistical_eye(link, pre, post, noise_v=NOISE_V, jitter_ui=JITTER_UI, ber=BER)
    return Allocation(pre, post, height, eye.width_ui > 0, eye.width_ui, eye.height_v)


def survey(link, statistical=True):
    """Every allowed allocation of the link, best first."""
    found = [judge(link, pre, post, statistical) for pre, post in allowed()]
    return sorted(found, key=lambda allocation: allocation.key, reverse=True)


def best(allocations):
    """The allocation with the largest worst-case height."""
    if not allocations:
        raise AllocationError("no allocations to choose from")
    return max(allocations, key=lambda allocation: allocation.key)


def find(allocations, pre, post):
    for allocation in allocations:
        if (allocation.pre, allocation.post) == (pre, post):
            return allocation
    raise AllocationError(f"pre {pre} post {post} is not among the allowed allocations")


def quiet_monitor_mv(link, pre, post, window_bits=256):
    """Eye monitor of a PRBS7 window with no noise, the smallest over QUIET_WINDOWS windows.

    The first window starts from an idle line, so it is left out.
    """
    far_end = FarEnd(link, window_bits=window_bits, noise_v=0.0)
    far_end.send(np.resize(prbs7(127), window_bits * (QUIET_WINDOWS + 2)), pre, post)
    reports = []
    while (report := far_end.poll()) is not None:
        reports.append(report)
    if len(reports) < QUIET_WINDOWS + 1:
        raise AllocationError(f"only {len(reports)} windows were reported")
    return min(report.monitor for report in reports[1:QUIET_WINDOWS + 1])


def climb_ends(monitors, tie_mv=TIE_MV):
    """Allocations where a climb on noise-free monitors stops: no neighbour's monitor is more
    than tie_mv higher, and none within tie_mv has more tap segments (then more post).

    monitors maps (pre, post) to a monitor in mV for every allowed allocation.
    """
    if sorted(monitors) != sorted(allowed()):
        raise AllocationError("a monitor is needed for every allowed allocation, and no other")

    def beats(candidate, incumbent):
        high, low = monitors[candidate], monitors[incumbent]
        if high != low and abs(high - low) > tie_mv:
            return high > low
        return (sum(candidate), candidate[1]) > (sum(incumbent), incumbent[1])

    ends = []
    for pre, post in allowed():
        around = [(pre + dpre, post + dpost) for dpre in (-1, 0, 1) for dpost in (-1, 0, 1)
                  if (dpre, dpost) != (0, 0) and (pre + dpre, post + dpost) in monitors]
        if not any(beats(other, (pre, post)) for other in around):
            ends.append((pre, post))
    return ends


def threshold_survey(paths, scales, tie_mv=TIE_MV):
    """Climb ends whose model eye at BER is closed, over characterisations and channel lengths,
    as (quiet monitor in mV, path, length scale, pre, post), largest monitor first."""
    closed = []
    for path in paths:
        for scale in scales:
            link = Link.from_characterisation(path, scale)
            monitors = {(pre, post): quiet_monitor_mv(link, pre, post) for pre, post in allowed()}
            for pre, post in climb_ends(monitors, tie_mv):
                if not judge(link, pre, post).open:
                    closed.append((monitors[pre, post], str(path), scale, pre, post))
    return sorted(closed, reverse=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("characterisation", nargs="+")
    parser.add_argument("--length-scale", type=float, default=1.0)
    parser.add_argument("--threshold-survey", nargs=3, type=float, metavar=("FIRST", "LAST", "STEP"),
                        help="climb ends with a closed eye over these length scales")
    args = parser.parse_args()
    if args.threshold_survey:
        first, last, step = args.threshold_survey
        scales = np.round(np.arange(first, last + step / 2, step), 4)
        closed = threshold_survey(args.characterisation, scales)
        print(f"# climb ends with a closed eye at {BER:g}, length scales {scales[0]} to {scales[-1]}")
        print("quiet_monitor_mv characterisation length_scale pre post")
        for row in closed:
            print(" ".join(str(value) for value in row))
        return
    link = Link.from_characterisation(args.characterisation[0], args.length_scale)
    print(f"# {args.characterisation[0]}, length scale {args.length_scale}")
    print("pre post height_mv open width_ui eye_height_mv quiet_monitor_mv")
    for allocation in survey(link):
        print(f"{allocation.pre} {allocation.post} {allocation.height_v * 1e3:.1f} {int(allocation.open)} "
              f"{allocation.width_ui:.3f} {allocation.eye_height_v * 1e3:.1f} "
              f"{quiet_monitor_mv(link, allocation.pre, allocation.post)}")


if __name__ == "__main__":
    try:
        main()
    except (AllocationError, LinkError) as error:
        print(f"allocation search failed: {error}", file=sys.stderr)
        sys.exit(1)
