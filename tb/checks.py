"""Checks shared by the logic cases and find_codes."""

from tb.harness import BenchFailure
from tb.reference import SearchReference

SEED = 1

# far-end report delay of the model runs, in UI
REPORT_DELAY_UI = 32

# cycles allowed for a calibration: 65 comparator periods of 16 cycles, and some
CAL_CYCLES = 1200


def expect(condition, message):
    if not condition:
        raise BenchFailure(message)


def check_codes(h, what):
    expect(not h.bound_violations, f"{what}: allocation out of bounds {h.bound_violations[:3]}")
    expect(not h.stale_accepted(), f"{what}: reports accepted from windows sent with another allocation "
           f"{[(r.window, sorted(r.allocations), r.allocation_at_accept) for r in h.stale_accepted()[:3]]}")


def follow_search(h, start=(0, 0), reports=None):
    """Replay the accepted reports through the reference and compare every move and the end.

    reports are those of one search, by default every report accepted since the bench started.
    """
    reference = SearchReference(*start)
    accepted = h.accepted() if reports is None else reports
    for index, report in enumerate(accepted):
        expect(report.allocation_at_accept == (reference.pre, reference.post),
               f"report {index} (window {report.window}) met allocation {report.allocation_at_accept}, "
               f"the rule gives {(reference.pre, reference.post)}")
        reference.accept(report.post_sign, report.pre_sign, min(int(report.errors), 255),
                         min(int(report.monitor), 255))
        if reference.done:
            expect(index == len(accepted) - 1, f"the search went on after it ended at report {index}")
            expect(h.allocation == (reference.pre, reference.post),
                   f"ended on {h.allocation}, the rule keeps {(reference.pre, reference.post)}")
    return reference
