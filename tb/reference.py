"""Reference of the segment search, written from the rule rather than from the RTL."""

from dataclasses import dataclass

PRE_MAX, POST_MAX, SUM_MAX = 2, 4, 4
SETTLED_WINDOWS = 4


def clamp_start(pre, post):
    pre = min(pre, PRE_MAX)
    return pre, min(post, SUM_MAX - pre)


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


class SearchReference:
    """Follows the accepted reports and says where the search should stand after each."""

    def __init__(self, pre=0, post=0):
        self.pre, self.post = clamp_start(pre, post)
        self.previous = None
        self.settled = 0
        self.streak = []
        self.done = False
        self.best = None          # (errors, pre, post)

    def accept(self, post_sign, pre_sign, errors):
        if self.done:
            raise ValueError("a report after the search ended")
        if errors == 0 or self.best is None or (self.best[0] != 0 and errors < self.best[0]):
            self.best = (errors, self.pre, self.post)

        moved = step(self.pre, self.post, post_sign, pre_sign)
        alternated = self.previous is not None
        post_settled = moved.post_settled or (alternated and post_sign != self.previous[0])
        pre_settled = moved.pre_settled or (alternated and pre_sign != self.previous[1])
        self.previous = (post_sign, pre_sign)

        if post_settled and pre_settled and errors == 0:
            self.settled += 1
            self.streak.append((self.pre, self.post))
        else:
            self.settled = 0
            self.streak = []
        if self.settled == SETTLED_WINDOWS:
            # the most tap segments of the settled windows, then the most post, then the earliest
            self.pre, self.post = max(self.streak, key=lambda allocation: (sum(allocation), allocation[1]))
            self.done = True
            return
        self.pre, self.post = moved.pre, moved.post

    def time_out(self):
        """Allocation and train_fail at the time-out: (pre, post, fail)."""
        if self.best is None:
            return self.pre, self.post, True
        errors, pre, post = self.best
        return pre, post, errors != 0
