"""Far-end receiver for the logic's testbench: slicer, error signs, error counts and eye monitor per window."""

import math
from typing import NamedTuple

import numpy as np

from model.link import CURSORS_AFTER, Link, LinkError, check_allocation


class FarEndError(Exception):
    pass


MONITOR_MAX_MV = 255


class Report(NamedTuple):
    post_sign: int
    pre_sign: int
    errors: int
    monitor: int


def eye_monitor(received, sent):
    """Smallest correctly signed sample in whole mV, 0 when any sample is wrongly signed.

    Saturates at MONITOR_MAX_MV, as its 8-bit field does.
    """
    margins = np.asarray(received, dtype=float) * np.asarray(sent)
    if margins.size == 0 or not np.all(np.isfinite(margins)):
        raise FarEndError("the eye monitor needs finite samples")
    smallest = float(margins.min())
    if smallest <= 0:
        return 0
    return min(MONITOR_MAX_MV, int(np.floor(smallest * 1e3)))


def sign(value):
    return 1 if value >= 0 else -1


class FarEnd:
    """Windows run free from the first bit sent, whatever the allocation does.

    Each bit is sampled at the best phase of the allocation it was sent with, as a receiver
    whose clock recovery has settled. The error slicer's level is the mean magnitude of the
    window's samples.
    """

    def __init__(self, link: Link, window_bits=256, flight_ui=None, report_delay_ui=8,
                 noise_v=0.002, seed=1):
        if not isinstance(link, Link):
            raise FarEndError("the far end needs a Link")
        if window_bits < 2:
            raise FarEndError(f"a window needs at least 2 bits, not {window_bits}")
        self.link = link
        self.window_bits = int(window_bits)
        self.flight_ui = math.ceil(link.flight_ui) if flight_ui is None else flight_ui
        self.report_delay_ui = report_delay_ui
        if report_delay_ui < 0:
            raise FarEndError(f"report delay must not be negative, not {report_delay_ui}")
        if noise_v < 0:
            raise FarEndError(f"noise must not be negative, not {noise_v}")
        self.noise_v = noise_v
        self.rng = np.random.default_rng(seed)

        # Bits that follow a sample by more than its precursor span leave after it is taken.
        self.before = max(1, int(np.floor(self.flight_ui)))
        if self.flight_ui < 1:
            raise FarEndError(f"flight time of {self.flight_ui} UI is shorter than one bit")
        self.after = CURSORS_AFTER

        self.bits = []
        self.pre = []
        self.post = []
        self.next_window = 0
        self.previous_decision = 1
        self.cursor_cache = {}

    def send(self, bits, pre, post):
        try:
            check_allocation(pre, post)
        except LinkError as error:
            raise FarEndError(str(error)) from error
        bits = [int(bit) for bit in bits]
        if any(bit not in (0, 1) for bit in bits):
            raise FarEndError("bits must be 0 or 1")
        self.bits += bits
        self.pre += [int(pre)] * len(bits)
        self.post += [int(post)] * len(bits)

    def due(self, window):
        """UI after the first bit at which the report of this window arrives."""
        return window * self.window_bits + self.flight_ui + self.window_bits + self.report_delay_ui

    def poll(self):
        if len(self.bits) < self.due(self.next_window):
            return None
        report = self.report(self.next_window)
        self.next_window += 1
        return report

    def cursors(self, pre, post):
        key = (pre, post)
        if key not in self.cursor_cache:
            phase = self.link.best_phase(pre, post)
            self.cursor_cache[key] = self.link.segment_cursors(phase, self.before, self.after)
        return self.cursor_cache[key]

    def window_amplitudes(self, first, last):
        """Segment-weighted levels sent in windows first .. last, in units of one segment's pulse.

        Windows before the first bit send 0 with the first bit's allocation.
        """
        low = first - 1
        high = last + 2
        take = slice(max(low, 0), min(high, len(self.bits)))
        head = max(0, -low)
        tail = max(0, high - len(self.bits))
        bits = np.pad(np.asarray(self.bits[take], dtype=float), (head, tail)) - 0.5
        pre = np.pad(np.asarray(self.pre[take]), (head, tail), mode="edge")
        post = np.pad(np.asarray(self.post[take]), (head, tail), mode="edge")
        main = 12 - pre - post
        amplitude = main * bits - pre * np.roll(bits, -1) - post * np.roll(bits, 1)
        return amplitude[1:-1]

    def samples(self, first, count):
        """Far-end samples of bits first .. first + count - 1, before noise."""
        values = np.empty(count)
        amplitudes = self.window_amplitudes(first - self.after, first + count - 1 + self.before)
        for offset in range(count):
            bit = first + offset
            cursors = self.cursors(self.pre[bit], self.post[bit])
            # cursors[k + before] weighs the window sent k UI before this bit
            span = amplitudes[offset:offset + self.after + self.before + 1]
            values[offset] = np.dot(cursors[::-1], span)
        return values

    def report(self, window):
        first = window * self.window_bits
        count = self.window_bits + 1
        received = self.samples(first, count) + self.rng.normal(0.0, self.noise_v, count)
        decisions = np.where(received >= 0, 1, -1)
        sent = 2 * np.asarray(self.bits[first:first + self.window_bits]) - 1
        errors = int(np.count_nonzero(decisions[:-1] != sent))

        # sign-sign correlation of the slicer error with the decisions either side
        level = np.mean(np.abs(received[:-1]))
        error_signs = np.where(received[:-1] - decisions[:-1] * level >= 0, 1, -1)
        previous = np.concatenate([[self.previous_decision], decisions[:-2]])
        following = decisions[1:]
        self.previous_decision = int(decisions[-2])
        return Report(post_sign=sign(np.dot(error_signs, previous)),
                      pre_sign=sign(np.dot(error_signs, following)),
                      errors=errors, monitor=eye_monitor(received[:-1], sent))
