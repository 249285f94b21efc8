"""Scripted comparators and far ends for the cases that need a known answer rather than the model."""

import random
from collections import namedtuple

Report = namedtuple("Report", "post_sign pre_sign errors monitor")


class TableComparator:
    """Decides from fixed pass tables: low_pass[code] for select 0, high_pass[code] for select 1."""

    def __init__(self, low_pass, high_pass):
        if len(low_pass) != 32 or len(high_pass) != 32:
            raise ValueError("a comparator table needs 32 codes")
        self.low_pass = list(low_pass)
        self.high_pass = list(high_pass)

    def decide(self, code, select):
        return bool(self.high_pass[code] if select else self.low_pass[code])


def expected_calibration(comparator, top_code=31):
    """(code, fail) that the calibration rule gives for a comparator."""
    for code in range(top_code + 1):
        low = comparator.decide(code, 0)
        high = comparator.decide(code, 1)
        if low and high:
            return code, False
        if not high:
            return 0, True
    return 0, True


class ScriptedFarEnd:
    """A far end with free-running windows whose reports come from a rule of the window's allocation.

    rule(pre, post, window) gives (post_sign, pre_sign, errors, monitor). A window sent with more than one
    allocation is judged by the allocation of its first bit, as a stale report would be.
    """

    def __init__(self, rule, window_bits=256, flight_ui=0, report_delay_ui=0):
        self.rule = rule
        self.window_bits = window_bits
        self.flight_ui = flight_ui
        self.report_delay_ui = report_delay_ui
        self.bits_sent = 0
        self.first_allocation = {}
        self.reported = 0

    def send(self, bits, pre, post):
        for _ in bits:
            window = self.bits_sent // self.window_bits
            self.first_allocation.setdefault(window, (pre, post))
            self.bits_sent += 1

    def poll(self):
        window = self.reported
        due = window * self.window_bits + self.flight_ui + self.window_bits + self.report_delay_ui
        if self.bits_sent < due:
            return None
        self.reported += 1
        pre, post = self.first_allocation[window]
        return Report(*self.rule(pre, post, window))


def target_rule(target_pre, target_post, clean=None, errors=40, monitor=None):
    """Signs that point at a target allocation. By default only the target and its neighbours
    are error-free; clean(pre, post) can say otherwise. A clean window's monitor is
    monitor(pre, post), by default 60 mV at the target and 10 mV less for each step away."""
    if clean is None:
        def clean(pre, post):
            return abs(post - target_post) + abs(pre - target_pre) <= 1
    if monitor is None:
        def monitor(pre, post):
            return max(0, 60 - 10 * (abs(post - target_post) + abs(pre - target_pre)))

    def rule(pre, post, window):
        post_sign = 1 if post < target_post else -1
        pre_sign = 1 if pre < target_pre else -1
        if clean(pre, post):
            return post_sign, pre_sign, 0, monitor(pre, post)
        return post_sign, pre_sign, errors, 0
    return rule


def random_rule(seed, error_range=(1, 60), monitor_range=(0, 80)):
    """Random signs; half the windows clean with a random monitor, the rest with random errors."""
    generator = random.Random(seed)

    def rule(pre, post, window):
        signs = generator.choice((1, -1)), generator.choice((1, -1))
        if generator.random() < 0.5:
            return (*signs, 0, generator.randint(*monitor_range))
        return (*signs, generator.randint(*error_range), 0)
    return rule
