"""Reference of the segment search, written from the rule rather than from the RTL."""

from dataclasses import dataclass

PRE_MAX, POST_MAX, SUM_MAX = 2, 4, 4
SETTLED_WINDOWS = 4
SIGN_WINDOWS_MAX = 32
MOVES_MAX = 6
TIE_MV = 4
THRESHOLD_MV = 25

# neighbours in the order the logic probes them, as (pre step, post step)
NEIGHBOURS = [(-1, -1), (-1, 0), (-1, 1), (0, -1), (0, 1), (1, -1), (1, 0), (1, 1)]


def clamp_start(pre, post):
    pre = min(pre, PRE_MAX)
    return pre, min(post, SUM_MAX - pre)


def in_bounds(pre, post):
    return 0 <= pre <= PRE_MAX and 0 <= post <= POST_MAX and pre + post <= SUM_MAX


def neighbours(pre, post):
    return [(pre + dpre, post + dpost) for dpre, dpost in NEIGHBOURS if in_bounds(pre + dpre, post + dpost)]


@dataclass
class Step:
    pre: int
    post: int
    post_settled: bool
    pre_settled: bool


def step(pre, post, post_sign, pre_sign):
    """One sign-sign move. Post moves first, and a move past a bound is held and counts as settled."""
    post_at_limit = (post == POST_MAX or pre + post == SUM_MAX) if post_sign > 0 else post == 0
    next_post = post if post_at_limit else post + post_sign
    pre_at_limit = (pre == PRE_MAX or pre + next_post == SUM_MAX) if pre_sign > 0 else pre == 0
    next_pre = pre if pre_at_limit else pre + pre_sign
    return Step(next_pre, next_post, post_at_limit, pre_at_limit)


@dataclass(frozen=True)
class Score:
    """One window's report at the allocation it was sent with."""
    monitor: int
    errors: int
    pre: int
    post: int

    @property
    def allocation(self):
        return self.pre, self.post


def better(candidate, incumbent, tie_mv=TIE_MV):
    """Whether the candidate beats the incumbent.

    Fewer errors first. Between clean windows a monitor more than tie_mv higher, and otherwise
    more tap segments, then more post.
    """
    if candidate.errors or incumbent.errors:
        if candidate.errors != incumbent.errors:
            return candidate.errors < incumbent.errors
    elif candidate.monitor > incumbent.monitor + tie_mv:
        return True
    elif incumbent.monitor > candidate.monitor + tie_mv:
        return False
    segments = candidate.pre + candidate.post, incumbent.pre + incumbent.post
    return segments[0] > segments[1] or (segments[0] == segments[1] and candidate.post > incumbent.post)


def passes(score, threshold_mv=THRESHOLD_MV):
    return score.errors == 0 and score.monitor >= threshold_mv


class SearchReference:
    """Follows the accepted reports and says where the search should stand after each.

    pre and post are the allocation in force for the next accepted report, and, once done, the
    allocation kept.
    """

    def __init__(self, pre=0, post=0, threshold_mv=THRESHOLD_MV, tie_mv=TIE_MV):
        self.pre, self.post = clamp_start(pre, post)
        self.threshold_mv = threshold_mv
        self.tie_mv = tie_mv
        self.previous = None
        self.settled = 0
        self.accepted = 0
        self.climbing = False
        self.climb_start = None   # index of the first report of the climb
        self.done = False
        self.fail = None
        self.best = None          # best Score seen, kept at a time-out
        self.centre = None
        self.round_best = None
        self.queue = []
        self.moves = 0

    def accept(self, post_sign, pre_sign, errors, monitor):
        if self.done:
            raise ValueError("a report after the search ended")
        score = Score(int(monitor), int(errors), self.pre, self.post)
        self.accepted += 1
        if self.best is None or better(score, self.best, self.tie_mv):
            self.best = score

        if self.climbing:
            if better(score, self.round_best, self.tie_mv):
                self.round_best = score
            self._next_probe()
            return

        moved = step(self.pre, self.post, post_sign, pre_sign)
        alternated = self.previous is not None
        post_settled = moved.post_settled or (alternated and post_sign != self.previous[0])
        pre_settled = moved.pre_settled or (alternated and pre_sign != self.previous[1])
        self.previous = (post_sign, pre_sign)
        self.settled = self.settled + 1 if post_settled and pre_settled else 0

        if self.settled == SETTLED_WINDOWS or self.accepted == SIGN_WINDOWS_MAX:
            self.climbing = True
            self.climb_start = self.accepted
            self.centre = self.round_best = score
            self.queue = neighbours(*score.allocation)
            self._next_probe()
            return
        self.pre, self.post = moved.pre, moved.post

    def _next_probe(self):
        while not self.queue:
            if self.round_best.allocation == self.centre.allocation or self.moves == MOVES_MAX:
                # the tie band does not chain, so the round's best is not always better
                kept = self.round_best if better(self.round_best, self.centre, self.tie_mv) else self.centre
                self.pre, self.post = kept.allocation
                self.done = True
                self.fail = not passes(kept, self.threshold_mv)
                return
            self.centre = self.round_best
            self.moves += 1
            self.queue = neighbours(*self.centre.allocation)
        self.pre, self.post = self.queue.pop(0)

    def time_out(self):
        """Allocation and train_fail at the time-out: (pre, post, fail)."""
        if self.best is None:
            return self.pre, self.post, True
        return self.best.pre, self.best.post, not passes(self.best, self.threshold_mv)
