"""Replay of the search rule around the model's far end over many noise seeds, without the logic."""

import argparse
import sys

import numpy as np

from model import allocations
from model.far_end import FarEnd
from model.link import Link, LinkError
from model.prbs import prbs7
from tb.reference import THRESHOLD_MV, TIE_MV, SearchReference

WINDOW_BITS = 256
NOMINAL_LOSS_DB = 14.0
REPORTS_MAX = 200


class ReplayError(Exception):
    pass


def replay(link, seed, threshold_mv=THRESHOLD_MV, tie_mv=TIE_MV, noise_v=0.002):
    """One search by the rule; returns the reference at its end.

    Each report used is that of the second window after a change, which starts a window after it,
    as the reset REPORT_LAG gives the logic, so the previous allocation's tail has died out.
    """
    far_end = FarEnd(link, window_bits=WINDOW_BITS, noise_v=noise_v, seed=seed)
    reference = SearchReference(threshold_mv=threshold_mv, tie_mv=tie_mv)
    pattern = prbs7(127)
    sent = 0
    reports = []
    while not reference.done:
        if reference.accepted == REPORTS_MAX:
            raise ReplayError(f"no end after {REPORTS_MAX} reports (seed {seed})")
        first = len(reports)
        while len(reports) < first + 3:
            far_end.send(np.resize(np.roll(pattern, -(sent % 127)), WINDOW_BITS), reference.pre, reference.post)
            sent += WINDOW_BITS
            while (report := far_end.poll()) is not None:
                reports.append(report)
        report = reports[first + 2]
        reference.accept(report.post_sign, report.pre_sign, report.errors, report.monitor)
    return reference


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("characterisation", nargs="+")
    parser.add_argument("--losses", type=float, nargs="+", default=[8, 11, 14, 17, 42],
                        help="channel loss at 1.25 GHz in dB, the 14 dB channel scaled in length")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--tie-mv", type=int, default=TIE_MV)
    args = parser.parse_args()

    total = {"runs": 0, "at_best": 0, "within_2mv": 0, "closed_success": 0}
    print("characterisation loss_db best runs at_best within_2mv train_fail closed_success misses")
    for path in args.characterisation:
        for loss in args.losses:
            link = Link.from_characterisation(path, loss / NOMINAL_LOSS_DB)
            survey = allocations.survey(link, statistical=False)
            best = allocations.best(survey)
            counts = dict.fromkeys(total, 0)
            fails, misses = 0, []
            for seed in range(1, args.seeds + 1):
                reference = replay(link, seed, tie_mv=args.tie_mv)
                kept = allocations.find(survey, reference.pre, reference.post)
                counts["runs"] += 1
                counts["at_best"] += (kept.pre, kept.post) == (best.pre, best.post)
                counts["within_2mv"] += kept.height_v >= best.height_v - 0.002
                fails += reference.fail
                if not reference.fail and not allocations.judge(link, kept.pre, kept.post).open:
                    counts["closed_success"] += 1
                if (kept.pre, kept.post) != (best.pre, best.post):
                    misses.append(f"seed {seed}: pre {kept.pre} post {kept.post} "
                                  f"{(best.height_v - kept.height_v) * 1e3:.1f} mV lower")
            for key in total:
                total[key] += counts[key]
            print(f"{path} {loss:g} {best.pre}/{best.post} {counts['runs']} {counts['at_best']} "
                  f"{counts['within_2mv']} {fails} {counts['closed_success']} {'; '.join(misses)}", flush=True)
    print(" ".join(f"{key} = {value}" for key, value in total.items()))


if __name__ == "__main__":
    try:
        main()
    except (ReplayError, LinkError, allocations.AllocationError) as error:
        print(f"replay failed: {error}", file=sys.stderr)
        sys.exit(1)
