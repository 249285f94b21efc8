"""Drives tamseg_ctrl in cocotb and closes its loops around a comparator and a far end."""

from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

CLK8_NS = 3.2
WINDOW_BITS = 256

# register map
CONTROL = 0x0
STATUS = 0x1
CODES = 0x2
CAL_TIMEOUT = 0x3
TRAIN_TIMEOUT = 0x4
REPORT_LAG = 0x5
START = 0x6
REPORTS = 0x7
BEST_ERRORS = 0x8
THRESHOLD = 0x9
BEST_MONITOR = 0xA

RESTART = 0x1
CAL_CLOCK_OFF = 0x2

TAP_MAIN, TAP_PRE, TAP_POST = 0, 1, 2
STROBE_HIGH_CYCLES = 4
STROBE_LOW_CYCLES = 4
BYTE_BITS = [[(value >> i) & 1 for i in range(8)] for value in range(256)]
PRE_MAX, POST_MAX, SUM_MAX = 2, 4, 4


class BenchFailure(AssertionError):
    pass


def decode_allocation(seg_tap, seg_sign):
    """(pre, post) of a thermometer allocation, or None when the codes are no such allocation."""
    taps = [(seg_tap >> (2 * s)) & 3 for s in range(12)]
    signs = [(seg_sign >> s) & 1 for s in range(12)]
    pre = 0
    while pre < 12 and taps[pre] == TAP_PRE:
        pre += 1
    post = 0
    while pre + post < 12 and taps[pre + post] == TAP_POST:
        post += 1
    for s in range(12):
        expected = (TAP_PRE, 1) if s < pre else (TAP_POST, 1) if s < pre + post else (TAP_MAIN, 0)
        if (taps[s], signs[s]) != expected:
            return None
    return pre, post


def within_bounds(allocation):
    if allocation is None:
        return False
    pre, post = allocation
    return 0 <= pre <= PRE_MAX and 0 <= post <= POST_MAX and pre + post <= SUM_MAX


@dataclass
class Window:
    index: int
    allocations: set = field(default_factory=set)


@dataclass
class Received:
    """A far-end report as the logic was offered it, with what the bench knows of its window."""
    window: int
    post_sign: int
    pre_sign: int
    errors: int
    monitor: int
    allocations: set
    accepted: bool = False
    allocation_at_accept: tuple = None


class Harness:
    """One cocotb run of tamseg_ctrl: clock, reset, register port, comparator and far end.

    Everything happens on the falling edge of clk8: the outputs registered on the rising edge are
    read, and the inputs for the next rising edge are set. The tap words change on the falling edge
    themselves, so they are read at the rising edge before it, as the retimers take them.
    """

    def __init__(self, dut, comparator=None, far_end=None, window_bits=WINDOW_BITS, batch_bytes=4):
        self.dut = dut
        self.comparator = comparator
        self.far_end = far_end
        self.window_bits = window_bits
        self.batch_bytes = batch_bytes

        self.cycle = 0
        self.comparator_decisions = 0

        self.bits_sent = 0
        self.pending_bits = []
        self.pending_allocation = None
        self.windows = {}
        self.queue = []
        self.received = []
        self.strobe_cycles = 0
        self.quiet_cycles = STROBE_LOW_CYCLES
        self.accepted_count = 0

        self.allocation = (0, 0)
        self.allocation_trace = []
        self.bound_violations = []
        self.main_bytes = []
        self.pre_bytes = []
        self.post_bytes = []
        self.tap_words = (0, 0, 0)
        self.record_words = False
        self.user_words = None
        self.sent_user_words = []
        self.register_busy = False
        self.restarting = False

    # set-up

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.user_word.value = 0
        dut.user_select.value = 0
        dut.cal_result.value = 0
        dut.report_strobe.value = 0
        dut.report_post_sign.value = 0
        dut.report_pre_sign.value = 0
        dut.report_errors.value = 0
        dut.report_monitor.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = REPORTS
        dut.reg_write_data.value = 0
        Clock(dut.clk8, CLK8_NS, unit="ns").start(start_high=False)
        await Timer(1, unit="ns")
        for _ in range(reset_cycles):
            await FallingEdge(dut.clk8)
        dut.rst_n.value = 1
        cocotb.start_soon(self._take_tap_words())
        cocotb.start_soon(self._loop())
        cocotb.start_soon(self._watch_allocation())
        cocotb.start_soon(self._watch_comparator_clock())
        if self.far_end is not None:
            cocotb.start_soon(self._watch_accepted())
        # the reset synchroniser holds the logic for two more edges
        await self.cycles(3)

    # per-cycle work

    async def _take_tap_words(self):
        dut = self.dut
        edge = RisingEdge(dut.clk8)
        while True:
            await edge
            self.tap_words = (dut.pre_word.value.to_unsigned(), dut.main_word.value.to_unsigned(),
                              dut.post_word.value.to_unsigned())

    async def _loop(self):
        dut = self.dut
        edge = FallingEdge(dut.clk8)
        while True:
            await edge
            self.cycle += 1
            if self.far_end is None and not self.record_words and self.user_words is None:
                continue
            pre, main, post = self.tap_words
            if self.record_words:
                self.main_bytes.append(main)
                self.pre_bytes.append(pre)
                self.post_bytes.append(post)
            if self.user_words is not None and int(dut.word_load.value):
                word = next(self.user_words)
                dut.user_word.value = word
                self.sent_user_words.append(word)
            if self.far_end is not None:
                self._send(main, self.allocation)
                self._strobe()

    # changes, checked as they happen

    async def _watch_allocation(self):
        dut = self.dut
        while True:
            await ReadOnly()
            seg_tap = dut.seg_tap.value.to_unsigned()
            seg_sign = dut.seg_sign.value.to_unsigned()
            allocation = decode_allocation(seg_tap, seg_sign)
            if not within_bounds(allocation):
                self.bound_violations.append((self.cycle, seg_tap, seg_sign))
            if allocation != self.allocation:
                self.allocation_trace.append((self.cycle, allocation))
                self.allocation = allocation
            await First(dut.seg_tap.value_change, dut.seg_sign.value_change)

    async def _watch_comparator_clock(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cal_clk)
            self.comparator_decisions += 1
            if self.comparator is not None:
                await ReadOnly()
                code = dut.pu_code.value.to_unsigned()
                select = int(dut.cal_select.value)
                await FallingEdge(dut.clk8)
                dut.cal_result.value = int(bool(self.comparator.decide(code, select)))

    async def _watch_accepted(self):
        dut = self.dut
        while True:
            await dut.reg_read_data.value_change
            await ReadOnly()
            if not self.register_busy:
                self._acceptance(dut.reg_read_data.value.to_unsigned())

    def _send(self, main, allocation):
        if allocation != self.pending_allocation and self.pending_bits:
            self._flush()
        self.pending_allocation = allocation
        window = self.bits_sent // self.window_bits
        self.windows.setdefault(window, Window(window)).allocations.add(allocation)
        self.bits_sent += 8
        self.pending_bits.extend(BYTE_BITS[main])
        if len(self.pending_bits) >= 8 * self.batch_bytes:
            self._flush()

    def _flush(self):
        pre, post = self.pending_allocation if self.pending_allocation else (0, 0)
        self.far_end.send(self.pending_bits, pre, post)
        self.pending_bits = []
        while True:
            report = self.far_end.poll()
            if report is None:
                break
            window = len(self.received) + len(self.queue)
            allocations = set(self.windows.get(window, Window(window)).allocations)
            self.queue.append(Received(window, report.post_sign, report.pre_sign, report.errors,
                                       report.monitor, allocations))

    def _acceptance(self, count):
        if self.restarting:
            return
        if count != self.accepted_count % 65536:
            if not self.received:
                raise BenchFailure(f"the logic accepted a report before any was sent (cycle {self.cycle})")
            newest = self.received[-1]
            if newest.accepted or (count - self.accepted_count) % 65536 != 1:
                raise BenchFailure(f"accepted count {count} does not follow the reports (cycle {self.cycle})")
            newest.accepted = True
            self.accepted_count += 1

    def _strobe(self):
        """Far-end handshake: payload one cycle ahead of the strobe, strobe high 4 cycles, low at least 4."""
        dut = self.dut
        if self.strobe_cycles:
            self.strobe_cycles -= 1
            if self.strobe_cycles == STROBE_HIGH_CYCLES:
                dut.report_strobe.value = 1
            elif self.strobe_cycles == 0:
                dut.report_strobe.value = 0
                self.quiet_cycles = 0
            return
        self.quiet_cycles += 1
        if self.queue and self.quiet_cycles >= STROBE_LOW_CYCLES:
            report = self.queue.pop(0)
            dut.report_post_sign.value = int(report.post_sign < 0)
            dut.report_pre_sign.value = int(report.pre_sign < 0)
            dut.report_errors.value = min(int(report.errors), 255)
            dut.report_monitor.value = min(int(report.monitor), 255)
            self.strobe_cycles = STROBE_HIGH_CYCLES + 1
            # allocations change only when a report is accepted, so this one meets the allocation in force now
            report.allocation_at_accept = self.allocation
            self.received.append(report)

    # register port

    async def write(self, address, value):
        dut = self.dut
        self.register_busy = True
        await FallingEdge(dut.clk8)
        dut.reg_address.value = address
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk8)
        dut.reg_write.value = 0
        dut.reg_address.value = REPORTS
        await FallingEdge(dut.clk8)
        self.register_busy = False

    async def read(self, address):
        dut = self.dut
        self.register_busy = True
        await FallingEdge(dut.clk8)
        dut.reg_address.value = address
        await FallingEdge(dut.clk8)
        value = int(dut.reg_read_data.value)
        dut.reg_address.value = REPORTS
        await FallingEdge(dut.clk8)
        await FallingEdge(dut.clk8)
        self.register_busy = False
        return value

    async def restart(self):
        """Start the sequence again; the search clears its count of accepted reports."""
        self.restarting = True
        await self.write(CONTROL, RESTART)
        await self.cycles(4)
        count = self.dut.reg_read_data.value.to_unsigned()
        if count != 0:
            raise BenchFailure(f"{count} reports accepted just after a restart (cycle {self.cycle})")
        self.accepted_count = 0
        self.restarting = False

    # waiting

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk8)

    async def until(self, name, limit):
        """Wait for a status output to rise, at most limit cycles; returns the cycles waited."""
        signal = getattr(self.dut, name)
        for waited in range(limit):
            await FallingEdge(self.dut.clk8)
            if int(signal.value):
                return waited + 1
        raise BenchFailure(f"{name} did not rise within {limit} cycles")

    def status(self):
        dut = self.dut
        return {name: bool(int(getattr(dut, name).value))
                for name in ("cal_done", "cal_fail", "train_done", "train_fail")}

    def accepted(self):
        return [report for report in self.received if report.accepted]

    def stale_accepted(self):
        """Accepted reports whose window was not sent wholly with the allocation then in force."""
        return [report for report in self.accepted()
                if report.allocations != {report.allocation_at_accept}]

    def trace(self):
        return [{"window": report.window, "pre": report.allocation_at_accept[0],
                 "post": report.allocation_at_accept[1], "errors": int(report.errors),
                 "monitor": int(report.monitor), "post_sign": int(report.post_sign),
                 "pre_sign": int(report.pre_sign)}
                for report in self.accepted()]
