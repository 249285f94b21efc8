Design review
=============

The plan was reviewed before any circuit was designed, with only the specification and the
plan as input. Concrete cases were worked through it by hand, and the faults below were found.
Each fault was checked against the kit's model files and the plan was corrected before design
started. No limit was eased. A second reading of the corrected plan added cases S1 to S4.

The last column names the test or run that covers each case. Where that test does not exist
yet, the column says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pull-up range reached past the high-side headroom. With a 3.1 mA top code the high
       level passes VDD, the pull-up PMOS enters triode beyond about code 7, and the impedance of
       the high side falls to 24 ohm. The calibration only watched the low side.
     - serious
     - Pull-up range 0 to 1.55 mA in 50 uA steps. The calibration compares the replica's high
       side with ref_high as well as its low side with ref_low and stops at the first code that
       passes both.
     - The pu_code sweep of ``benches/pullup_sweep.sp``, run with ``signoff sim`` at the three
       corners. No row uses it yet, so CI does not run it. The zout bench over every code and the
       zout rows are not built yet.
   * - R2
     - The retimer's timing table paired stream bits with the wrong pulse windows, so five of
       every eight bits would come from the next word.
     - serious
     - First latch transparent while clk8 is high, second latch (bits 4 to 7) while clk8 is low,
       stream latch k while ph k+2 is high. Bit k leaves in window k+4 and bit k+4 in window k+8,
       with 1 UI of setup and hold.
     - ``benches/retimer.sp`` (walking one and walking zero), row ``retimer_windows`` at every
       corner. The whole segment path is checked by the lane's error count at every corner.
   * - R3
     - A failed calibration left code 31, where the high side is 20 to 31 ohm, and a small
       comparator input pair had an offset of nine code steps.
     - serious
     - On failure or time-out the code returns to 0. The strongarm input pair is about
       10 um² so that 3 sigma of offset is under two steps.
     - ``benches/strongarm.sp`` with 30 fixed-seed mismatch samples, run with ``signoff sim``
       (3 sigma of 3.6 mV). No row uses it yet. The cocotb cases for failed calibration and
       time-out are not built yet.
   * - R4
     - The slow-corner eye had no margin, and the tailless segment current had no control.
     - serious
     - MUX devices sized for at least 0.9 mA at the slow corner. Far-end eye target 80 mVppd
       at slow.
     - ``benches/driver.sp`` prints I_seg and the near-end swing, run with ``signoff sim`` at the
       three corners. The first cut misses the 0.9 mA (0.40 mA at slow), which is open in
       ``signoff/pending``. The slow-corner eye on the extracted output stage is not built yet.
   * - R5
     - The lane inverted the data, so every 1 arrived negative.
     - moderate
     - Output-stage inputs are named for the node they pull down (down_n, down_p). A 1 fires
       down_n and makes out_p − out_n positive.
     - The ``polarity`` bench (a single 1 among 0s, near end, row ``near_end_polarity``) and the
       measurement test in which an inverted waveform must fail.
   * - R6
     - The sign-sign search moved the post count against the residual sign, sat at post 0 and
       timed out.
     - moderate
     - post count += post sign, pre count += pre sign.
     - Not built yet (logic and its cocotb bench).
   * - R7
     - The search bounds allowed allocations whose taps sum to zero.
     - moderate
     - pre + post at most 4, so main keeps 8 segments. "Best" is the fewest errors reported.
     - Not built yet (logic and its cocotb bench).
   * - R8
     - A 160-UI lane run could not compare 127 bits after the channel's flight time, and an eye
       centred near phase 0 read too narrow when its span did not wrap.
     - moderate
     - A run is start-up, latency, 127 compared bits and margin. The latency is found and
       printed, the eye span wraps modulo the UI, and energy is integrated over the compared
       bits.
     - ``tests/test_measure.py`` (a synthetic PRBS7 delayed by 30 UI with its eye centred at
       phase 2) and the ``prbs_bits`` row.
   * - R9
     - The impedance window was off-centre, leaving 1.9 ohm for metal at slow.
     - moderate
     - R_TX is 51 ohm at typical with heads and metal included. The MUX devices keep over
       4 kohm of output resistance at the lowest level.
     - The pu_code sweep prints the impedance at each corner. The zout rows on the extracted
       output stage are not built yet.
   * - R10
     - The MUX gate capacitance was over budget, so lifting a pulse node cost more than planned.
     - moderate
     - 16 fF plus wire per gate. Pulse generators budgeted at 1.2 pJ/bit, 9.8 pJ/bit in all.
     - ``benches/pulse.sp`` (one generator into one MUX gate and its wire, supply charge per bit)
       and the lane's energy row.
   * - R11
     - The simulation cost counted half the transistors, so faults planted on the lane would
       take CI past its time aim.
     - moderate
     - Budgets recounted. Every bench prints its CPU time. Planted faults aim at short benches.
     - ``cpu_s`` printed by the lane and polarity benches.
   * - S1
     - The flow's slack rows can pass while the logic's words reach the retimer too late for the
       first latch.
     - serious
     - Constrain the tap outputs in the SDC from the retimer's need, and launch the lane bench's
       words at that latest arrival.
     - Not built yet (flow). The lane bench launches its words 0.5 ns after clk8.
   * - S2
     - The eye rows could pass on a schematic output stage while its layout is never checked.
     - serious
     - A configuration of kind analog for the drawn output stage, with a layout fault. The lane
       uses the extracted netlist and fails without it.
     - Not built yet (layout). The eye rows stay pending until then.
   * - S3
     - The segment search cannot finish when a tap count rests at its limit.
     - moderate
     - A sign that pushes against a limit counts as settled. train_fail only when errors remain.
     - Not built yet (logic).
   * - S4
     - Far-end reports lag allocation changes, so the signs never alternate on a real link.
     - moderate
     - Discard reports until one covers a window sent wholly with the new allocation. The cocotb
       far end gets free-running windows, flight time and report delay.
     - Not built yet (logic and model).
