tamseg_ctrl ports and registers
===============================

tamseg_ctrl is the lane's control logic, written in SystemVerilog (``rtl/``). It runs on clk8
(312.5 MHz) alone. After reset it calibrates the pull-up current against the replica, then
searches the segment allocation with the far end's reports, then sends data. Until the search
has ended the lane carries the logic's own PRBS7 (x^7 + x^6 + 1, seed all ones), because the far
end counts its errors on that pattern. After that ``user_select`` picks the user's words or the
PRBS7.

Data path
---------

A 16-bit word is taken every second clk8 cycle and sent as two bytes, low byte first, bit 0 of
each byte first. The tap words follow the lane testbench's ``tap_words``: main is the stream, pre
is the stream one bit ahead and post one bit behind. For example, if the stream is
b0 b1 b2 ... and a main word holds b8 to b15, the pre word holds b9 to b16 and the post word b7
to b14. To have b16 in hand, main runs one byte behind the serialiser.

The segment codes are a thermometer of the two tap counts: segments 0 to pre − 1 take the pre tap
(code 1, sign 1), the next post segments take the post tap (code 2, sign 1) and the rest take
main (code 0, sign 0). Segment s uses ``seg_tap[2s+1:2s]`` and ``seg_sign[s]``. All tap, sign
and code outputs come straight from flip-flops, so they are static between changes.

Tap word timing
---------------

The tap words leave on the falling edge of clk8. The kit has no falling-edge flip-flop, so the
last stage of ``tamseg_taps`` is rising-edge flip-flops on an inverted clk8, and the stock flow
gives each of them its own inverter at a leaf of the clk8 tree. This stage takes the same bytes
that a rising-edge stage would take half a cycle later. The retimers' first latch is transparent
while clk8 is high and closes as it falls, so a word launched at the falling edge before rising
edge k is taken in the same window as a word launched at edge k used to be. We launch there
because the block's own clock tree, about 0.6 ns at slow, made a rising-edge launch later than
the retimer allows.

The SDC holds the routed words between two bounds for each corner, both counted from the rising
clk8 edge at the block's port. The latest arrival keeps every stream bit 1 UI clear of its window
and is checked as setup against the rising edge. The earliest keeps the previous word in the
first latch and is checked as hold against the falling edge, so a word that arrives at the
falling edge itself fails. The bounds come from the retimer window bench with a falling-edge
launch and sit in one table at the top of the SDC. The flow script times the routed block with
each corner's Liberty and bounds, and prints the tap words' own slack with its capture edge.
As its own test it moves every bound 0.2 ns later in a copy of the SDC and fails unless the tap
words' setup and hold slack move by 0.2 ns within 1 ps.

The routed words in a ``signoff sim`` run of the flow bench (commit d978d2e), with the 5 % derate:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns), captured on the rise
     - Hold slack (ns), captured on the fall
   * - slow
     - 1.103
     - 0.859
   * - typical
     - 1.675
     - 0.543
   * - fast
     - 2.027
     - 0.369

With the bounds 0.2 ns later the setup slack at slow moved by +0.2000 ns and the hold slack by
−0.2000 ns.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 8 67

   * - Port
     - Dir
     - Description
   * - clk8
     - in
     - 312.5 MHz clock of all the logic
   * - rst_n
     - in
     - asynchronous reset, active low; released through a two-flop synchroniser
   * - user_word[15:0]
     - in
     - user data, sampled on the rising clk8 edge that ends a cycle with word_load high
   * - user_select
     - in
     - 1 sends user_word once training has ended, 0 sends the PRBS7
   * - word_load
     - out
     - high in the cycle before user_word is sampled
   * - pre_word[7:0], main_word[7:0], post_word[7:0]
     - out
     - tap words for the retimers, bit 0 sent first, new on every falling clk8 edge
   * - seg_tap[23:0], seg_sign[11:0]
     - out
     - tap code and sign of each segment
   * - pu_code[4:0]
     - out
     - pull-up current code
   * - cal_select
     - out
     - replica check under way, 0 for the low side and 1 for the high side
   * - cal_clk
     - out
     - comparator clock, clk8 / 16 (19.5 MHz), running only during calibration
   * - cal_result
     - in
     - comparator decision, 1 when the selected check passes; asynchronous, two-flop synchroniser
   * - report_strobe
     - in
     - far-end report strobe, asynchronous, two-flop synchroniser; a report is taken on its rising edge
   * - report_post_sign, report_pre_sign
     - in
     - sign bits of the report, 0 for +1 and 1 for −1
   * - report_errors[7:0]
     - in
     - errors in the report's window, saturated at 255 by the far end
   * - report_monitor[7:0]
     - in
     - eye monitor of the report's window in mV: the smallest correctly signed sample at the
       decision phase, 0 for a window with any error, saturated at 255 by the far end
   * - reg_write, reg_address[3:0], reg_write_data[15:0]
     - in
     - register port, written on the rising clk8 edge while reg_write is high
   * - reg_read_data[15:0]
     - out
     - register at reg_address, one cycle after the address
   * - cal_done, cal_fail
     - out
     - calibration has ended, and it ended without a code that passes both checks
   * - train_done, train_fail
     - out
     - segment search has ended, and the allocation kept has no clean window whose monitor reaches
       THRESHOLD

The report payload is copied into flip-flops every cycle without synchronisers, so the far end
must set it at least one clk8 cycle before the strobe rises and hold it until the strobe falls. The strobe must stay
high for at least three clk8 cycles and low for at least three.

Registers
---------

Unused bits and addresses read 0. Writes to read-only registers are ignored. Because reset is
released through the synchroniser, writes in the first two clk8 cycles after rst_n rises are
lost.

.. list-table::
   :header-rows: 1
   :widths: 10 18 8 12 52

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x0
     - CONTROL
     - rw
     - 0x0000
     - bit 0 restart: writing 1 starts the sequence again from calibration (reads 0). Bit 1
       cal_clock_off: holds cal_clk low.
   * - 0x1
     - STATUS
     - ro
     - 0x0000
     - bit 0 cal_done, bit 1 cal_fail, bit 2 train_done, bit 3 train_fail, bit 4 calibration
       timed out, bit 5 search timed out, bit 6 climb under way, bits 9:8 sequencer state
       (0 start, 1 calibration, 2 training, 3 data)
   * - 0x2
     - CODES
     - ro
     - 0x0000
     - bits 4:0 pu_code, bits 9:8 pre count, bits 14:12 post count
   * - 0x3
     - CAL_TIMEOUT
     - rw
     - 96
     - calibration time-out in comparator periods (16 clk8 cycles each)
   * - 0x4
     - TRAIN_TIMEOUT
     - rw
     - 16
     - search time-out in units of 1024 clk8 cycles
   * - 0x5
     - REPORT_LAG
     - rw
     - 64
     - clk8 cycles after an allocation change during which reports are discarded
   * - 0x6
     - START
     - rw
     - 0x0000
     - bits 1:0 pre count and bits 6:4 post count at the start of the search, clamped into the
       bounds; taken at each start of the sequence
   * - 0x7
     - REPORTS
     - ro
     - 0x0000
     - reports accepted by the search since the sequence started, wrapping at 16 bits
   * - 0x8
     - BEST_ERRORS
     - ro
     - 0x00ff
     - bits 7:0 error count of the window the search would keep at a time-out
   * - 0x9
     - THRESHOLD
     - rw
     - 25
     - bits 7:0 eye monitor in mV that the allocation kept must reach for success
   * - 0xA
     - BEST_MONITOR
     - ro
     - 0x0000
     - bits 7:0 eye monitor of the window the search would keep at a time-out

A time-out of 0 acts as 1. Settings written during a phase apply to that phase at once, so the
time-outs and the report lag can be set while the first calibration runs.

Calibration
-----------

The calibration starts at pu_code 0 and checks each code twice, first the low side
(cal_select 0) and then the high side (cal_select 1). One check takes one comparator period of
16 clk8 cycles. The code and the select change as cal_clk falls, which leaves the replica half a
period (25.6 ns) to settle before the comparator decides on the next rising edge. The decision is
read at the following fall.

It stops at the first code that passes both checks, with cal_done. While only the low check
fails it steps the code up. It ends with cal_done, cal_fail and pu_code 0 in three cases:

* the high check fails, because a higher code only lifts the high side further;
* code 31 fails the low check;
* the time-out expires. A full search takes at most 64 periods, so the reset value of 96
  periods is only reached if the comparator stops deciding.

A decision counts only if cal_clk rose in that period. With cal_clock_off set no decision is
made, and the time-out is what ends the calibration. This is how the bench stops the comparator
clock.

Segment search
--------------

The far end reports, for each window of bits, the sign of the correlation between its slicer
error and the previous decision (residual post-cursor), the same for the next decision
(residual pre-cursor), its error count and its eye monitor. The search has two parts, a sign-sign
loop that brings the counts near their best and a climb on the monitor that finishes the job.

Each report the sign loop accepts moves the counts by its signs: post count += post sign, then
pre count += pre sign, within pre 0 to 2, post 0 to 4 and pre + post at most 4. A move that would
leave these bounds is not made, and that sign counts as settled. A sign is also settled when it
differs from the sign of the previous accepted report. Once both signs have been settled in four
accepted windows in a row, errors or not, or after 32 accepted windows, the allocation of the
last window becomes the centre of the climb and that window's report its score.

The climb sends one window at each in-bounds neighbour of the centre, one step of pre and one of
post with diagonals included, in the order pre − 1, pre, pre + 1, each with post − 1, post,
post + 1. Each probe is compared with the best of the round so far, which starts as the centre.
The climb then moves to the round's best and probes again around the new centre, until no
neighbour wins the round or six moves have been made. A window is better than another
when it has fewer errors. Between clean windows it is better when its monitor is more than 4 mV
higher, and within 4 mV the tie goes to more tap segments, then to more post. The band is there
because the monitor of one window moves by about 1.3 mV rms with the far end's 2 mV rms noise,
and because a PRBS7 window has no run longer than seven bits, so it hardly sees the long
post-cursor tail that more post segments remove. On the 14 dB channel at typical, for example,
pre 0, post 3 reads about 1 mV above pre 0, post 4 without noise, while its worst-case height
is 18.5 mV lower.
Where every window has errors the climb goes by the error count alone.

The climb ends with train_done. Where no neighbour won the round it ends at its centre. Where a
neighbour won the round after the sixth move, it ends at the better of the centre and that
neighbour, which need not be the neighbour because ties do not chain. A neighbour within 4 mV of
the centre with more segments wins the round, a later one within 4 mV of that neighbour with
still more segments wins it again, and the last winner can lie well under the centre. The climb
still moves there, so it can swing between two allocations until its moves run out. For example,
with clean windows only at pre 2, post 2 (20 mV), pre 1, post 1 (27 mV) and pre 0, post 2
(24 mV), a climb that starts at pre 2, post 2 swings between the first two and ends at pre 1,
post 1. train_fail is set unless the window kept was clean with a monitor of at least
THRESHOLD. The reset value of 25 mV is chosen so that a success always comes with an open model
eye at 1e-12 (the datasheet, Calibration and training).

The allocation changes only between windows. The far end's windows run free of the logic, and a
report arrives a flight time, a window and a report delay after its window's first bit left.
After every change, and at the start of the search, reports are discarded for REPORT_LAG cycles.
REPORT_LAG must therefore be at least (flight + window + report delay) / 8 cycles, plus about 12
cycles for the strobe handshake and the synchroniser. With a 256-bit window and the reset value
of 64 cycles, flight and report delay may add up to about 160 UI. The monitor also needs the
previous allocation's post-cursor tail to have died out before the window starts, and on the
14 dB channel the reset value leaves about 200 UI for it. A probe therefore costs about
100 cycles, and a whole search around the model takes 11 to 24 accepted windows.

If the time-out expires first, in either part, the search keeps the best window it has seen by
the same order and sets train_done, STATUS bit 5 and, unless that window passes the threshold,
train_fail. BEST_ERRORS and BEST_MONITOR show that window as the search goes on.
