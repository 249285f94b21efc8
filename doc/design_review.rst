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
     - The zout bench at every corner, which runs the pu_code sweep on transistors, takes the code
       that tamseg_ctrl finds around it and prints the impedance over the whole swing (rows
       ``zout_low`` and ``zout_high``). ``benches/pullup_sweep.sp`` prints Z_low, Z_high and the
       pull-up's V_SD at every code, run with ``signoff sim`` at the three corners.
   * - R2
     - The retimer's timing table paired stream bits with the wrong pulse windows, so five of
       every eight bits would come from the next word.
     - serious
     - First latch transparent while clk8 is high, second latch (bits 4 to 7) while clk8 is low,
       stream latch k while ph k+2 is high. Bit k leaves in window k+4 and bit k+4 in window k+8,
       with 1 UI of setup and hold.
     - The ``retimer`` bench (``benches/retimer.py`` running ``benches/retimer.sp``, walking one
       and walking zero at both launch bounds), rows ``retimer_windows``, ``retimer_setup`` and
       ``retimer_hold`` (1 UI each side of the window) at every corner. The
       whole segment path is checked by the lane's error count at every corner.
   * - R3
     - A failed calibration left code 31, where the high side is 20 to 31 ohm, and a small
       comparator input pair had an offset of nine code steps.
     - serious
     - On failure or time-out the code returns to 0. The strongarm input pair is about
       10 um² so that 3 sigma of offset is under two steps.
     - The cocotb cases ``calibration_cannot_succeed``, ``calibration_top_code``,
       ``calibration_high_fails_first`` and ``calibration_clock_stopped``, each of which checks
       that the code returns to 0 as well as the flag (``logic`` bench, row ``logic_cases``). The
       ten mismatch samples of the zout bench (rows ``zout_low_mismatch`` and
       ``zout_high_mismatch``), each characterising its own replica and comparator. The high
       check turns over between -4.42 and 3.57 mV above its DC margin at the three corners and in
       those ten samples, read from the bench's code table (datasheet, Calibration and
       training), once the replica's high node matches ref_high's source impedance.
   * - R4
     - The slow-corner eye had no margin, and the tailless segment current had no control.
     - serious
     - MUX devices sized for at least 0.9 mA at the slow corner. Far-end eye target 80 mVppd
       at slow.
     - Replaced by the driver bias (D1 to D5): the segment current no longer depends on a device
       gated to the supply. The ``driver_bias`` bench prints I_seg at every corner (rows
       ``segment_current`` and ``segment_current_typical``), and the lane's eye rows at the slow
       corner on the extracted output stage.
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
     - The cocotb cases ``training_14db`` at typical, slow and fast with two noise seeds, from
       post 0 on the 14 dB model channel, which must end at post 3 or 4, and the planted fault
       ``tests/faults/logic_post_sign_reversed.patch``, which the logic cases catch because they
       replay every sign-loop move against the rule.
   * - R7
     - The search bounds allowed allocations whose taps sum to zero.
     - moderate
     - pre + post at most 4, so main keeps 8 segments. "Best" is the fewest errors reported,
       and since the climb (E5) the highest monitor among clean windows.
     - The cocotb case ``search_random_signs``, which asserts the bounds at every change over at
       least 2,000 windows of random signs, errors and monitors, restarting the search each time
       it ends, and on every allocation kept.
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
     - The zout rows at every corner and the ten mismatch samples, on the extracted output stage
       (the ``zout`` bench holds it, so it simulates the extraction).
   * - R10
     - The MUX gate capacitance was over budget, so lifting a pulse node cost more than planned.
     - moderate
     - 16 fF plus wire per gate. Pulse generators budgeted at 1.2 pJ/bit, 9.8 pJ/bit in all.
     - ``benches/pulse.sp`` (one generator into one MUX gate and its wire, charge per bit from vdd
       and from vdrv) and the lane's energy row. The wider MUX device of D5 raised the generators
       to about 1.6 pJ/bit at typical, which is recorded in the design failures.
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
     - ``flow/constraint.sdc`` bounds the tap words at each corner from the retimer's launch
       window, which ``make retimer-window`` measures (``doc/retimer_window.csv``), and every
       transmitter bench launches its words at its corner's binding bound. The rising-edge launch
       first chosen missed the latest bound at slow, which cases T1, E1 and E2 below fixed.
   * - S2
     - The eye rows could pass on a schematic output stage while its layout is never checked.
     - serious
     - A configuration of kind analog for the drawn output stage, with a layout fault. The lane
       uses the extracted netlist and fails without it.
     - ``signoff/output_stage.toml`` (kind analog: DRC, LVS, extraction and the row
       ``output_capacitance``) with the layout fault ``tests/faults/layout_mux_drain_open.patch``,
       caught by LVS. In ``signoff/tamseg.toml`` the output stage has its layout and the merged
       extraction, so every bench that holds it simulates the drawing. The lane stops with an
       error when the output stage in its netlist has no extracted wiring
       (``tests/test_lane_bench.py``), and prints that wiring as ``lane.stage_wiring_ff``.
   * - S3
     - The segment search cannot finish when a tap count rests at its limit.
     - moderate
     - A sign that pushes against a limit counts as settled. Since the climb (E5), train_fail
       unless the allocation kept has a clean window with a monitor of at least the threshold.
     - The cocotb cases ``search_limit_settled``, ``search_timeout_keeps_best``,
       ``search_timeout_below_threshold`` and ``search_threshold_register``.
   * - S4
     - Far-end reports lag allocation changes, so the signs never alternate on a real link.
     - moderate
     - Discard reports until one covers a window sent wholly with the new allocation. The cocotb
       far end gets free-running windows, flight time and report delay.
     - The cocotb case ``training_report_lag``, whose model far end has free-running windows,
       flight time and a report delay. tamseg_ctrl discards reports for ``REPORT_LAG`` cycles
       after each change.

Driver bias
-----------

The first lane's segment current followed the corner from 0.40 to 0.96 mA, so the pulses now
rise to a regulated rail vdrv set by a replica MUX device (the paper's driver bias). That change
was reviewed in the same way, with the specification, the plan and the first lane's notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A PMOS pass device only sources, and each generator's precharge path returns current into
       vdrv, so with the clocks stopped vdrv sat at vdd, where the widened MUX devices pull the
       low side to about 30 ohm at fast.
     - serious
     - A bleeder on vdrv that sinks more than the precharge return and the pass device's leakage.
       The impedance is measured at the running point.
     - ``driver_bias`` bench, row ``vdrv_stopped`` (vdrv below vdd with the clocks held) at every
       corner. The ``zout`` bench runs the driver bias with the lane's 48 pulse generators and
       output stage on vdrv and the clocks running, and calibrates and measures the impedance with
       vdrv held at its running mean (``zout.vdrv_running_v``), at every corner and in each
       mismatch sample.
   * - D2
     - A slow loop dominated by its amplifier settles in about 180 UI, so the lane would need
       hours of start-up.
     - serious
     - A fast loop with a buffered pass gate, settling within 64 UI once the clocks start from a
       stop.
     - ``driver_bias`` bench with the 48-generator load, row ``vdrv_settling`` at every corner.
       The lane starts from the running point of its own characterisation and has 40 UI of
       start-up. Its row ``lane_vdrv_settling`` holds vdrv's settling within them at every
       corner, and a start that misses the running point fails ``lane_running_start`` (case F2).
   * - D3
     - I_seg follows vdd over rppd (−15 % to +18 %), so a nominal 0.65 mA left the slow eye at 60
       to 72 mVppd, and the highest demand is at ss, 1.14 V, 105 C with rppd at best case.
     - serious
     - I_seg 0.78 mA at typical, headroom sized at that crossed case.
     - ``driver_bias`` rows ``segment_current``, ``vdrv_headroom`` and ``vdrv_headroom_crossed``
       (slow corner with the rppd sheet of the best case), and the lane's slow-corner eye.
   * - D4
     - The calibration replica gated its MUX device from vdd while the stage used vdrv, so its
       low level and ref_low no longer matched the stage.
     - moderate
     - The replica gets a vdrv port. ref_low is 0.70 vdrv, which sits 0.16 V above the MUX
       device's V_DSAT at every corner.
     - The zout rows at every corner and their ten mismatch samples, with the code that the logic
       finds around the transistor sweep.
   * - D5
     - The 120 mV headroom needs a wider MUX device, whose gate no longer fits the pulse
       generator's edges and the 16 fF budget.
     - moderate
     - MUX devices of 7 um by 0.4 um in four fingers (5 um carried 0.62 mA at the crossed case
       against 0.81 mA needed), pulse generator retimed for the node, clamp a copy of the MUX
       device, replica in driver_bias at 1:4.
     - ``pulse`` and ``segment_pulses`` benches at the three corners (rows ``pulse_width``,
       ``pulse_off_current``, ``pulse_idle``) and the lane's energy row.

Drawn lane
----------

Once the output stage was drawn and extracted and the logic routed, the lane was reviewed again
by reading the cells, netlists, benches and documents, by recomputing the link model's figures
from the characterisations and the channel's own AC response with separate code, and by working
cases through the changes that followed. Cases E1 to E5 were found in those changes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The routed tamseg_ctrl delivers its tap words about 1.1 ns after the rising clk8 edge at
       slow, 0.6 ns of it its own clock tree, while the retimer keeps every stream bit 1 UI clear
       only up to a launch of about 0.7 ns there, and the benches launched at 0.5 and 0.6 ns.
     - serious
     - The tap words leave a register stage on the falling edge of clk8 (rising-edge flip-flops
       on an inverted clk8, as the kit has no falling-edge flip-flop).
     - Rows ``flow_setup_slow``, ``flow_hold_slow``, ``flow_setup_fast`` and ``flow_hold_fast``,
       the retimer rows at both bounds at every corner, and the lane at every corner launched at
       its corner's binding bound. In the CI run
       of f906aef the tap words have 0.923, 1.675 and 1.977 ns of setup slack and 0.750, 0.452
       and 0.255 ns of hold slack at slow, typical and fast, the block's worst setup slack at
       slow is 0.090 ns, and the lane has no errors at any corner.
   * - E1
     - With the earliest bound left against the rising edge, or given ``-clock_fall`` with the old
       sign, a word arriving at the falling edge itself still passes, while the retimer loses the
       previous word just after that edge. The block's worst hold slack comes from internal
       paths, so the rows cannot see it.
     - serious
     - Per-corner bounds in ``flow/constraint.sdc``: the latest as a maximum output delay against
       the rising edge, the earliest as a minimum output delay with ``-clock_fall`` and the sign
       that fails an arrival at the falling edge. The flow prints the tap words' own setup and
       hold slack with their capture edges at slow, typical and fast.
     - ``flow/run_flow.py`` times the routed block again with a copy of the SDC whose bounds are
       moved by 0.2 ns and fails unless the tap words' slack moves by 0.2 ns. Moved
       0.2 ns later, the bounds moved the tap words' setup slack by +0.2000 ns and their hold
       slack by −0.2000 ns (CI run of f906aef).
   * - E2
     - No bench launched where the logic now launches, about 0.35 to 0.7 ns before the rising
       edge at slow and about 1.2 ns before it at fast.
     - serious
     - The retimer's window is measured at each corner with a falling-edge launch
       (``make retimer-window``), and every bench launches at its corner's bound as an offset from
       the rising edge of the clk8 source: the latest at typical and slow, the earliest at fast.
     - The ``retimer`` bench at both bounds at every corner (rows ``retimer_windows``,
       ``retimer_setup`` and ``retimer_hold``), and the ``lane``, ``model`` and ``deemph``
       benches, which launch at the binding bound. The
       retimer's window is 0.89 / −1.48 ns at typical, 0.78 / −1.42 ns at slow and
       0.97 / −1.52 ns at fast (latest and earliest launch of the word sources). The bounds are
       narrowed at slow to 0.60 ns, where the lane keeps its far-end eye, and at fast to the
       window of ff transistors at 1.14 V and 105 C (0.92 / −1.49 ns), as the design failures
       record.
   * - T2
     - The segment-current row judged a static copy gated at vdrv at DC. The switching stage's
       mean was 0.660 mA at slow and 0.630 mA at ss, 1.14 V, −40 C, under the 0.65 mA budget.
     - serious
     - The rows hold the switching stage's mean (``driver_bias.i_seg_mean_ma``) at every corner
       and at the slow corner at −40 C.
     - Rows ``segment_current_typical``, ``segment_current`` and ``segment_current_cold``, met by
       the circuit (E4). The
       mean reads 0.803, 0.659 and 0.948 mA at typical, slow and fast and 0.667 mA at slow and
       −40 C (CI run of f906aef).
   * - E4
     - The driver bias regulates a static copy, while the pulsed devices carry 15 uA more to
       64 uA less than it.
     - serious
     - The replica's gate sits on an rppd tap at 0.929 of vdrv, so the loop lifts vdrv until the
       replica carries its target, and the MUX devices, gated at the full vdrv, carry more. The
       lift is largest where they run closest to threshold (slow and cold). The
       1:4 replica's 4 R_ref is 2.21 kohm.
     - T2's rows at every corner and the slow corner at −40 C.
   * - T6
     - The planted pulse-generator slip gives 0 UI of margin at typical, but the model bench
       stopped at slow on its check of a late rising step, and a bench that stops counts as no
       catch.
     - moderate
     - A bench measures a bad circuit and prints its figure, and stops only on input it cannot
       read. The model bench prints where the rising step crosses half height as a figure and
       goes on to the eyes and budgets.
     - The fault ``tests/faults/pulse_end_width_slip.patch`` on row ``timing_margin``, counted in
       CI. With the
       slip the model bench runs to its end at every corner and gives 0 UI at typical and slow
       and 0.4375 UI at fast, so CI counts the fault as caught (CI run of f906aef).
   * - T3
     - The pull-up calibration never acts on transistors: pu_code is 0 at every corner, crossed
       case and mismatch sample.
     - serious
     - The datasheet states the low check's margin at code 0 over the corners, crossed cases and
       mismatch samples, smallest 103.5 mV with ss transistors and rppd at best case, so the
       specification's range needs no pull-up. In a condition outside that range (typical, vdrv
       held 130 mV above its running value) the low check fails at code 0 by 21.4 mV, and
       tamseg_ctrl in the transient steps the code up and stops at code 10, the first that passes
       both checks, where the zout method gives 43.61 to 49.57 ohm.
     - ``make pullup-transient`` (tamseg_ctrl through d_cosim on Icarus, commit db36d6d,
       ``doc/pullup_transient_checks.csv``) and the ``zout`` runs on the tree of commit 2d1ee21
       (datasheet, Calibration and training).
   * - T4
     - The output impedance is a quasi-static figure, with vdrv held and the MUX gates tied.
     - moderate
     - The datasheet states that the figure is quasi-static and how it is taken. A transient
       with the clocks running and a 0.5 mA step into out_n at level 12 reads both outputs within
       0.23 ohm of the quasi-static figure at the same level and code, at slow and at fast.
     - ``make zout-transient`` on commit db36d6d (``doc/zout_transient.csv``).
   * - T5
     - Training ends at pre 1, post 3 at every corner, while pre 0, post 4 gives about 15 mV more
       worst-case far-end height.
     - moderate
     - The far end reports an eye monitor, and the logic climbs on it once the sign loop
       settles (E5). It now ends at pre 0, post 4 at every corner, and the lane runs that
       allocation (CI run of e7c3330: 0 errors, far-end eye 100.31, 85.21 and 114.07 mVppd at
       typical, slow and fast).
     - The cocotb cases ``training_14db`` at typical, slow and fast, seeds 1 and 2, which must
       end at the model's best allocation (``model/allocations.py``) or within 2 mV of its
       worst-case height.
   * - E5
     - An eye monitor over the visited allocations cannot find the better one, because the sign
       loop never visits pre 0, post 4 on the 14 dB channel.
     - serious
     - A climb on the monitor over the in-bounds neighbours, one window each, ties to more tap
       segments and then more post. Monitors within 4 mV count as a tie, because a PRBS7 window
       hardly sees the long post-cursor tail (pre 0, post 3 reads 1 mV above pre 0, post 4 on
       the 14 dB channel at typical).
     - T5's cases, the climb's cases on every channel (T8), ``search_random_signs`` over many
       searches (bounds at every change, every move replayed against the rule) and the
       reference's tests in ``tb/test_logic_tools.py``.
   * - T8
     - On channels of other loss the training ends at a worse allocation, and on a lossier one
       it declares success with a closed model eye.
     - serious
     - The climb of E5, on the fewest errors where every monitor is 0. Success needs a monitor
       of at least the THRESHOLD register, 25 mV at reset, derived from the model so that a
       success always has an open eye at 1e-12.
     - The cocotb cases ``training_8db``, ``training_11db``, ``training_14db``, ``training_17db``
       and ``training_closed_channel`` (42 dB, opened by no allocation), each at typical, slow
       and fast with seeds 1 and 2, checked against an exhaustive model search: the end at the
       best allocation or within 2 mV of its height, no success with a closed model eye, and
       on the closed channel train_fail with the bounds held and the least bad allocation.
   * - E3
     - The first simulation budget was out of reach. At 9 CPU s a UI the slow lane bench was a
       sequential 62 CPU minutes and the rest of CI about 340, while the step control alone held
       the step near the 10 ps limit.
     - serious
     - A 20 ps step limit with reltol 3e-3, chosen against a 5 ps, reltol 1e-4 reference run of
       the lane, a transient operating point in 4 ns steps, a leaner tap_select decode, a
       retimer of 148 devices instead of 252, a coarser channel ladder with the same pulse
       response, an impedance running deck without tap_selects, and the lane starting from its
       characterisation's running point with the pads at the running common mode, which cut its
       start-up from 64 to 40 UI (``doc/failures.rst``). Then the stopped operating points of the
       lane and the wiring check on the channel's DC resistance, a calibration transient of the
       checks near zero alone, the de-emphasis bench's four allocations in one run, and the
       characterisation's step sent after 48 and 36 UI at typical and fast, where vdrv has
       settled.
     - ``benches/step_study.py`` (datasheet, Simulation cost), the CPU time and CPU s a UI that
       every bench prints, and the wall and CPU time that ``.ci/run`` prints.
   * - T7
     - CI ran at its time limit: 118 of 120 minutes at the last landing, 527 CPU minutes on a
       clean clone.
     - moderate
     - The simulation budget of E3. ``make test`` starts the lane's configuration at once on every
       core, with the drawn stage's configuration and pytest beside it, and no run is repeated
       inside a bench (the impedance bench's repeat of an unsettled running deck is gone).
     - The wall and CPU time that ``.ci/run`` prints, recorded in the README.

Cheaper lane
------------

After CI was brought within an hour, its changes were read again and each question settled by
one block bench at the case in doubt, and the model was run on channels of other length.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The impedance bench's running run and the characterisation's step follow the corner's
       name. At ff, 1.14 V, 105 C vdrv needs 46 UI to settle, so the impedance bench stops there,
       at the case of the lowest impedance on record (42.47 ohm).
     - serious
     - Both runs pause every few UI and go on until vdrv's 4-UI means over the last 16 UI lie
       within 1 mV (``model/settling.py``). The characterisation sends its step, by altering
       the pre word sources, at the first word where they do, and its drift of vdrv has a row.
     - Rows ``zout_low_fast_hot``, ``zout_high_fast_hot`` and their ten-sample rows: 42.68 to
       46.70 ohm, and 42.40 to 46.91 ohm over the samples, each run 72 to 76 UI long
       (``signoff sim`` of ``zout`` at fast with 1.14 V and 105 C, commit 3a8e63b, extracted
       stage). Row ``vdrv_drift`` on the model bench (0.05, 0.32 and 0.41 mV at fast, typical and
       slow). ``tests/test_settling.py`` runs both pausing transients in ngspice on a known vdrv.
       The crossed cases are recorded again in ``doc/crossed_corners.rst``.
   * - F2
     - A lane that misses its running start prints a note and is judged from the stopped point,
       and the start check compares vdrv alone.
     - moderate
     - The lane compares vdrv, ``xbias.zero`` and ``xbias.amp`` at its first time point with the
       values held, within 1 mV, and a miss fails row ``lane_running_start`` while every figure
       is still printed. Row ``lane_vdrv_settling`` holds vdrv's settling within the 40 UI of
       start-up. The texts that gave the lane 64 UI of start-up are corrected.
     - Both rows at every corner. ``tests/test_lane_bench.py`` checks that a start away from the
       running point fails, with the fast corner's stopped states, the amplifier alone and vdrv
       either way. At typical and slow the three states started 0.000 mV from the held values
       and vdrv settled after 4 and 6 UI (``signoff sim`` of ``lane``, commits 3a8e63b and
       d4018d3). At ss, 1.14 V, 105 C with rppd at its best case, where the review saw the
       fallback, the lane started from its running point (vdrv 0.9948 V, 0.000 mV off), vdrv
       settled after 4 UI, and it read 0 errors and 87.20 mVppd (``signoff sim`` of ``lane`` with
       ``--corner slow --at rsh_rppd=234.0``, commit 5e3fa56).
   * - F3
     - The lean retimer's bench finds no operating point at ss, 1.14 V, −40 C.
     - moderate
     - The retimer benches carry ``option rshunt=1e12``, as the transmitter decks do. With it the
       slow corner at −40 C gives 0 window errors, 1.117 UI of setup and 1.612 UI of hold at
       the slow bounds (``signoff sim`` of the retimer bench).
     - The lean retimer's crossed cases, slow and cold and fast and hot at low supply, run at
       their corner's launch bounds and recorded in ``doc/crossed_corners.rst``.
   * - F4
     - The model's channel gives NaN for every length under about 0.78 of its own, because the
       ladder's ABCD overflows above its 45 GHz cut-off inside the model's band.
     - serious
     - The ladder's cascade is brought back to a largest entry of 1 after every arm, with the
       factor kept as a logarithm and put back last, so the transfer falls to zero above the
       cut-off instead of overflowing. No length is cut out of the band.
     - ``tests/test_model.py``: at 8 and 11 dB the model's matched transfer stays finite up to
       250 GHz and its 1 UI pulse is the pulse of scikit-rf's S21 of the line within 2 % of the
       peak; the link is finite at length scales of 0.57, 0.7 and 0.79; a cascade of two arms by hand.

Lane that met the specification
-------------------------------

Once the lane met the specification, the netlists and the CI run's waveforms were read again and
copies of the pulse decks were run, and the lane was run at four crossed cases with the codes the
logic found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The MUX current dips at every handover. One generator's MUX current plus the same current
       one UI later goes from 1.21 to 0.70 of the on current at slow, 1.31 to 0.56 at typical and
       1.41 to 0.34 at fast, because the incoming gate conducts only past the threshold while the
       outgoing one is already falling, and the closing edge lifts the outgoing node through the
       output devices. The pulse-width row at half height does not see it.
     - serious
     - Open. The handover is now held as a current by rows of its own (at least 0.8 and at most
       1.25 of the on current, at every corner and at slow with rppd at its best case). Six
       changes to the generator were tried (design failures). The best, a direct pull-down from
       an inverter of enable and a dummy PMOS that takes back the closing feedthrough (commit
       36191b6), reached 0.82 to 1.21, 0.83 to 1.19 and 0.72 to 1.25 at typical, slow and fast,
       but it drew 2.3 times the charge from vdrv, and the ``driver_bias`` bench at slow gave
       0.642 mA of segment current and 24.3 mV of vdrv ripple against rows of 0.65 mA and 20 mV,
       so it was not kept. ``handover_current`` and ``handover_overshoot`` stand in
       ``signoff/pending`` with their best figures.
     - The ``handover`` bench (``benches/handover.sp``, four handovers of two adjacent
       generators) and its four rows; ``tests/test_handover_bench.py``. The lane prints the
       supply current's peak to peak and its 2.5 GHz line and the near-end dips on runs of equal
       bits (24.3, 16.0 and 33.4 mApp at typical, slow and fast, ``signoff sim`` of ``lane`` on
       2bfd6ba), with the measurement tests in ``tests/test_measure.py``.
   * - G2
     - The far-end eye width is taken at the zero line alone (0.859 UI at slow), while the same
       waveform is open by ±25 mV over only 0.516, 0.578 and 0.625 UI at slow, typical and fast.
     - moderate
     - The row keeps the customary width at the zero line. The lane prints the width at ±25 mV
       (``eye_width_25mv_ui``) beside it, and the datasheet gives both and says which one the
       row holds.
     - ``tests/test_measure.py``: a symmetric trapezoidal eye with its width at 0 V and at
       ±25 mV worked by hand, the nearer level setting the width in both orders, and bad inputs.
       The figures of ``signoff sim`` of ``lane`` on 2bfd6ba agree with the review's.
   * - G3
     - The sign-off table labels the lane's figures "on the schematic" where the README says
       extracted stage.
     - moderate
     - No change was needed in the configuration. The output stage has been in the library of
       ``signoff/tamseg.toml`` with its layout key and the merged extraction since commit
       2cbd2d6, so signoff simulates the extraction, and its run line lists the schematic cells
       of a bench without the output stage. signoff labels a row "on the schematic" whenever any
       cell of its bench is a schematic, which holds for every transmitter bench until the other
       blocks are drawn. The README's source column says so.
     - The run line of the ``lane`` bench in the CI run ("Schematic of clock_buffer, retimer,
       tap_select, pulse_generator, driver_bias and 4 more", the four being pullup_bias,
       replica, strongarm and pad_esd).
   * - G4
     - At ff, 1.14 V, 105 C the lane misses its running start (the bias loop's states 59 mV
       off) and vdrv takes 43 UI to settle.
     - moderate
     - Newton failed at that case on the guesses the lane gave the far pads and the receiver, and
       ngspice's fallback dropped the held states. Those nodes are linear and carry no
       common-mode current at DC, so the lane now gives them no guess. Why the guesses fail at
       that case alone was not found.
     - The lane there started 0.000 mV from its running point, vdrv settled in 0 UI, 0 errors in
       127 bits and 97.92 mVppd (``signoff sim`` of ``lane`` at fast with 1.14 V and 105 C,
       commit 2343273), recorded in the crossed corners. ``tests/test_lane_bench.py`` checks the
       start.
   * - G5
     - At ss, 1.14 V, −40 C the model reads the transistor eye 15 % high (97.41 against 84.74
       mVppd).
     - moderate
     - Partly fixed. The model takes the channel to have carried the stream's first bit for
       ever, while the lane started at its stopped difference of +309 mV and sent the held ones
       for 6 UI, and the channel's slow tail carried that into the compared bits. The stream now
       starts in the PRBS's run of seven ones and the pads at the model's level of it. The error
       fell to 10.96 % (87.28 against 96.84 mVppd). About 3 mV of the rest is the all-segment
       edge arriving about 10 ps after the one-segment edge the model uses; the remainder was
       not found.
     - The lane there (``signoff sim`` of ``lane`` at slow with 1.14 V and −40 C, commit
       2343273), recorded in the crossed corners, under the 20 % row.

Lesser findings
---------------

The drawn lane's review also noted four lesser points. The quarter-rate phases are ideal in every
bench, so no figure shows the eye's sensitivity to quadrature or duty-cycle error, and none is
planned. The energy figure leaves out the logic and its word drivers, which the datasheet
(Energy) now states beside the routed logic's power at typical, 2.36 pJ/bit in data mode. The
lane ran the comparator clock during data while the logic stops it after calibration, and now
holds it low (9.556 against 9.56 pJ/bit at typical). The characterisation fixtures were made
from the schematic stage, and are now made by the model bench from the extracted stage with the
current word launch (three corners on 416cbdc), on which the logic's 19 cases pass. The cheaper
lane's review found that the impedance bench took its running vdrv partway up its recovery
(0.9192 V at slow against 0.9255 V in the lane) and that the slow characterisation's drift of
vdrv had no bound. With the run lengths of case F1 the slow impedance bench runs 108 UI and takes
0.9255 V, against 0.9214 V after the former 80 UI, and its impedance moves from 52.24 to 52.17 ohm
at the low end (``signoff sim`` of ``zout`` at slow, commits da9c895 and 3a8e63b). The slow
characterisation sends its step at bit 104 and vdrv drifts 0.41 mV after it, under the row
``vdrv_drift``.

The lane that met the specification had three lesser findings. When the climb stopped at its
move limit it kept the centre even where the round's best was better, and it now keeps the better
of the two (commit 338e7a4, logic cases ``search_move_limit_keeps_round_best`` and
``search_move_limit_keeps_centre``). ``make lane`` printed nothing for most of its run, and it now
follows the bench's progress file (steps and the transient's UI). The off pull-up array loads each
output with about 204 fF against 96 fF for that side's MUX devices while the calibration rests at
code 0, and it is left as it is until swing settings are added.
