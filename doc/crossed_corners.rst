Crossed corners
===============

The sign-off corners move everything together. Slow is ss transistors at 1.14 V and 105 C with
rppd and cap_cmim at their worst case, and fast is ff at 1.26 V and −40 C with both at their best
case. A part can also meet the opposite pairings, so we run each block's shortest bench at three
crossed cases:

* slow and cold: the slow corner at −40 C
* fast and hot at low supply: the fast corner at 105 C and 1.14 V
* resistors against transistors: ss transistors with rppd at its best case, and ff transistors
  with rppd at its worst case

These runs are not part of CI. Every figure below is from the schematic, run once with
``signoff sim signoff/tamseg.toml BENCH`` and the options in the run column. Note that each name
given to ``--at`` needs its own option (``--at temp=105 --at vdd=1.14``), because a comma makes a
sweep of one name.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 40 12 12

   * - Block
     - Bench
     - Crossing
     - Figures
     - Limit
     - Result
   * - clock_buffer
     - ``clock_buffer``
     - slow and cold
     - rise 50.1 ps, fall 47.9 ps (56.4 and 53.6 ps at the slow corner)
     - 60 ps
     - pass
   * - clock_buffer
     - ``clock_buffer``
     - fast, hot, low supply
     - rise 38.9 ps, fall 38.7 ps (29.6 and 28.4 ps at the fast corner)
     - 60 ps
     - pass
   * - retimer
     - ``retimer``
     - slow and cold
     - 0 window errors in 144 at both of the slow corner's launch bounds (0.60 and −1.42 ns),
       setup margin 1.117 UI, hold margin 1.612 UI (1.100 and 1.641 UI at the slow corner)
     - 0 errors, 1 UI
     - pass
   * - retimer
     - ``retimer``
     - fast, hot, low supply
     - 0 window errors in 144 at both of the fast corner's launch bounds (0.92 and −1.49 ns),
       setup margin 1.014 UI, hold margin 1.407 UI. At the fast corner's own window (0.97 and
       −1.52 ns) it gave 19 window errors and −0.039 UI of setup, so the fast bounds are now this
       case's window
     - 0 errors, 1 UI
     - pass
   * - tap_select
     - ``tap_select``
     - slow and cold
     - 0 errors in 512 checks, delay 115.4 ps (118.8 ps at the slow corner)
     - 0 errors
     - pass
   * - tap_select
     - ``tap_select``
     - fast, hot, low supply
     - 0 errors in 512 checks, delay 71.6 ps (56.3 ps at the fast corner)
     - 0 errors
     - pass
   * - strongarm
     - ``strongarm``
     - slow and cold
     - all ten decisions right, worst decision time 8.26 ns, 720 fJ per decision, kickback 107 mV
     - no row
     - works
   * - strongarm
     - ``strongarm``
     - fast, hot, low supply
     - all ten decisions right, worst decision time 6.88 ns, 755 fJ per decision, kickback 116 mV
     - no row
     - works
   * - pad_esd
     - ``pad``
     - slow and cold
     - 212.7 fF at mid-supply, 214.7 fF at either rail
     - no row
     - no limit
   * - pad_esd
     - ``pad``
     - fast, hot, low supply
     - 188.0 fF at mid-supply, 191.9 fF at either rail
     - no row
     - no limit
   * - pulse_generator
     - ``pulse``
     - slow and cold
     - width 1.047 UI, MUX current while precharged 0.002 % of its on current, idle output
       26.8 mV (1.097 UI, 0.27 % and 24.2 mV at the slow corner)
     - 0.9 to 1.1 UI, 5 %, 0.1 V
     - pass
   * - pulse_generator
     - ``pulse``
     - fast, hot, low supply
     - width 1.082 UI, precharged current 2.53 %, idle output 25.4 mV (1.035 UI, 1.70 % and
       30.5 mV at the fast corner)
     - 0.9 to 1.1 UI, 5 %, 0.1 V
     - pass
   * - pulse_generator
     - ``pulse``
     - ss, rppd at best case
     - width 1.130 UI, precharged current 0.40 %, idle output 24.2 mV, vdrv 1.002 V (1.097 UI,
       0.27 %, 24.2 mV and 0.928 V at the slow corner)
     - 0.9 to 1.1 UI, 5 %, 0.1 V
     - miss (width)
   * - pulse_generator
     - ``pulse``
     - ff, rppd at worst case
     - width 1.004 UI, precharged current 0.67 %, idle output 30.5 mV (1.035 UI, 1.70 % and
       30.5 mV at the fast corner)
     - 0.9 to 1.1 UI, 5 %, 0.1 V
     - pass
   * - driver_bias
     - ``driver_bias``
     - slow and cold
     - I_seg 0.694 mA, headroom 292 mV, ripple 6.8 mV, settling 35 UI, headroom stopped 290 mV,
       stage mean 0.630 mA (0.675 mA, 221 mV, 14.5 mV, 58 UI, 209 mV and 0.660 mA at the slow
       corner)
     - 0.65 to 0.97 mA, 120 mV, 20 mV, 64 UI, 100 mV
     - pass
   * - driver_bias
     - ``driver_bias``
     - fast, hot, low supply
     - I_seg 0.858 mA, headroom 263 mV, ripple 11.3 mV, settling 46 UI, headroom stopped
       257 mV, stage mean 0.873 mA (0.955 mA, 463 mV, 8.2 mV, 19 UI, 462 mV and 0.923 mA at
       the fast corner)
     - 0.65 to 0.97 mA, 120 mV, 20 mV, 64 UI, 100 mV
     - pass
   * - driver_bias
     - ``driver_bias``
     - ss, rppd at best case
     - I_seg 0.813 mA, headroom 152 mV, ripple 16.0 mV, settling 57 UI, headroom stopped
       136 mV, stage mean 0.822 mA (0.675 mA, 221 mV, 14.5 mV, 58 UI, 209 mV and 0.660 mA at
       the slow corner)
     - 0.65 to 0.97 mA, 120 mV, 20 mV, 64 UI, 100 mV
     - pass
   * - driver_bias
     - ``driver_bias``
     - ff, rppd at worst case
     - I_seg 0.786 mA, headroom 513 mV, ripple 7.2 mV, settling 21 UI, headroom stopped 512 mV,
       stage mean 0.724 mA (0.955 mA, 463 mV, 8.2 mV, 19 UI, 462 mV and 0.923 mA at the fast
       corner)
     - 0.65 to 0.97 mA, 120 mV, 20 mV, 64 UI, 100 mV
     - pass
   * - output_stage
     - ``zout``
     - slow and cold
     - 51.49 to 55.53 ohm at pu_code 0, vdrv running at 0.8618 V after 72 UI (52.17 to 56.37
       ohm and 0.9255 V after 108 UI at the slow corner)
     - 40 to 60 ohm
     - pass
   * - output_stage
     - ``zout``
     - fast, hot, low supply
     - 42.68 to 46.70 ohm at pu_code 0, vdrv running at 0.8696 V after 76 UI, and 42.40 to
       46.91 ohm over ten mismatch samples (42.59 to 46.11 ohm and 0.8031 V after 44 UI at the
       fast corner)
     - 40 to 60 ohm
     - pass
   * - output_stage
     - ``zout``
     - ss, rppd at best case
     - 43.09 to 46.71 ohm at pu_code 0, vdrv running at 0.9921 V after 108 UI (52.17 to 56.37
       ohm and 0.9255 V after 108 UI at the slow corner)
     - 40 to 60 ohm
     - pass
   * - output_stage
     - ``zout``
     - ff, rppd at worst case
     - 51.18 to 55.53 ohm at pu_code 0, vdrv running at 0.7550 V after 60 UI (42.59 to 46.11
       ohm and 0.8031 V at the fast corner)
     - 40 to 60 ohm
     - pass

The runs were made as follows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Options of ``signoff sim``
   * - slow and cold
     - ``--corner slow --at temp=-40``
   * - fast, hot, low supply
     - ``--corner fast --at temp=105 --at vdd=1.14``
   * - ss, rppd at best case
     - ``--corner slow --at rsh_rppd=234.0``
   * - ff, rppd at worst case
     - ``--corner fast --at rsh_rppd=286.0``

The ``retimer`` bench launches its words at the two bounds of the word window (latest and
earliest) that model/ngspice.py holds for its corner, and a crossed case takes the bounds of the
corner it is named after. The lean retimer's storage nodes have no keeper, so both retimer decks
set ``option rshunt=1e12``, without which the slow-and-cold run finds no operating point. With ff
transistors at 105 C and 1.14 V the window itself is narrower than at the fast corner at both ends.
``benches/retimer_window.py --corners fast --temp 105 --vdd 1.14`` (at commit 34d2f05) gives a
latest launch of 0.92 ns and an earliest of −1.49 ns (−1.406 ns at the retimer's pins), against
0.97 and −1.52 ns at the fast corner, so words launched at the fast corner's own window fail there.
The fast bounds are therefore this case's window, and both retimer rows above were run at the
bounds of model/ngspice.py's word_window (``signoff sim`` of ``retimer``). The design failures give
the case under "The fast corner's word bounds miss with ff transistors, hot and at low supply".

The clock buffer, retimer, tap_select, strongarm and pad_esd contain no resistor, so the crossing
of resistors against transistors is the plain corner for them and was not run. The pulse
generator holds two rppd precharge resistors, and driver_bias sets the segment current from rppd,
so both were run with rppd crossed. The ``pulse`` bench feeds its generator from the driver_bias
cell, so its vdrv moves with the crossing too. The sheet resistances are those of the kit's
ngspice resistor corners (sections res_bcs and res_wcs). pullup_bias, replica and the output
stage also hold rppd, and the ``zout`` bench, which holds all three, was run with rppd crossed.

The ``driver_bias`` figures take the running point over UI 64 to 80 after the clocks start. The
stage mean is the switching stage's mean current per segment, which no row judges. It falls to
0.630 mA at slow and cold, most likely because the pulses overlap less there (a lead of 19 ps
against 39 ps at the slow corner, ``pulse``), while the static copy still carries 0.694 mA.

The ``zout`` figures are the lowest and highest single-ended impedance over the swing at the
code that the logic finds, with vdrv held at the running value that the same run measures first.
That run goes on until vdrv's 4-UI means over its last 16 UI lie within 1 mV (design review,
case F1), so its length in UI is given with vdrv. The logic stops at pu_code 0 in every crossing,
as at the corners. The crossings stay inside the spread of the fast and slow corners (42.59 to
56.37 ohm) within 0.2 ohm, and the lowest figure, 42.40 ohm, is a mismatch sample with ff
transistors at 105 C and 1.14 V, which with its nominal run is now a row of the project's own
(``zout_low_fast_hot`` and the rows beside it). signoff writes an ``at`` parameter into the
header that a command bench includes as well, and the bench prints the sheet resistance of its
running deck (``rppd_sheet_ohm``), 234 and 286 ohm in the two resistor crossings. These figures
are from ``signoff sim`` of ``zout`` at commit 3a8e63b with the extracted output stage, and each
run took 91 to 129 CPU s. The slow-and-cold figures are from commit 1d216de (135 CPU s).

At ss and −40 C the impedance sweep needs gmin stepping at three of its points. At commit 3a8e63b
ngspice then loaded the deck's register and clock sources at a time other than zero, which put
code 31 and the high check on the stage and replica at code 8, and the bench stopped there. The
impedance deck now holds those sources at plain DC values, so the fallback can no longer move
them, and the slow-and-cold sweep steps smoothly from code to code (the design failures give the
case under "The impedance sweep at ss and −40 C found a wrong point at one code").

The pulse generator misses its width row with ss transistors and rppd at its best case. vdrv is
then 74 mV higher than at the slow corner, the output device turns on earlier and off later, and
the pulse is 12 ps wider than the row allows. Every single device change that we tried to
shorten it also cut the overlap at the locked corners and with it the segment's current at slow,
so the design is unchanged and the case is listed as open. The design failures give the
attempts under "The pulse is too wide at the slow corner with rppd at its best case".

The lane at two crossed cases
-----------------------------

The whole lane bench (characterisation, the logic around the model for the codes, and the
transistor lane with the extracted output stage, which the lane includes itself) was run at two
crossed cases with ``signoff sim signoff/tamseg.toml lane`` and the options of the table above.
The logic found pu_code 0 in both. The first run of each case is from commit 2bfd6ba and the
second from commit 2343273, whose lane starts the stream in the PRBS's run of seven ones, pins the
pads at the model's level of that run and gives the far end no guess (design failures, "The lane
at ff, 1.14 V, 105 C fell back on the stopped point" and "The model read the slow and cold eye
15 % high against a lane that started elsewhere").

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.14 V, 105 C (2bfd6ba)
     - ff, 1.14 V, 105 C (2343273)
     - ss, 1.14 V, −40 C (2bfd6ba)
     - ss, 1.14 V, −40 C (2343273)
     - Limit
   * - Errors in the bits compared
     - 0 in 127
     - 0 in 127
     - 0 in 127
     - 0 in 127
     - 0
   * - Allocation found (pre, post)
     - 0, 4
     - 0, 4
     - 0, 3
     - 0, 3
     -
   * - Far-end eye height (mVppd)
     - 97.68
     - 97.92
     - 84.74
     - 87.28
     - 50 at the slow corner
   * - Far-end eye width (UI)
     - 0.8750
     - 0.8750
     - 0.8594
     - 0.8594
     - 0.55
   * - Model's eye on the same bits (mVppd)
     - 103.23
     - 104.15
     - 97.41
     - 96.84
     -
   * - Model error (%)
     - 5.68
     - 6.37
     - 14.96
     - 10.96
     - 20
   * - Largest held state off the running point at the start (mV)
     - 59.147 (xbias.zero, missed)
     - 0.000
     - 0.000
     - 0.000
     - 1
   * - vdrv settled after (UI), largest excursion of a UI mean (mV)
     - 43, 67.93
     - 0, 6.91
     - 5, 19.57
     - 5, 19.66
     - 40 UI
   * - Pads' difference, stopped and at the start (mV)
     - 98.4, 98.4
     - 98.4, 91.3
     - 309.0, 309.0
     - 309.0, 117.7
     -
   * - Energy (pJ/bit)
     - 9.248
     - 9.306
     - 7.882
     - 7.884
     - 18 at typical
   * - CPU (s)
     - 1019
     - 871
     - 944
     - 903
     -

The width at ±25 mV (design review, case G2) was printed only by the later runs, 0.5781 UI at
ff, 1.14 V, 105 C and 0.5469 UI at ss, 1.14 V, −40 C.

At ff, 1.14 V, 105 C the first run missed its running start, fell back on the stopped point and
failed the rows ``lane_running_start`` and ``lane_vdrv_settling`` there. It now starts on the
held states, and vdrv stays within 1 % of its running value from the first UI.

At ss, 1.14 V, −40 C the model still reads the eye 11 % high, against 2.68 to 5.77 % at the three
corners with the same start (commit 9bb4e7a) and 6.37 % at ff, 1.14 V, 105 C. The drift that the start caused is gone, and what remains is a
pattern-dependent difference of about ±5 mV on the worst bits. About 3 mV of the 9.6 mV is the
edge, which is 10 ps later when all twelve segments switch in the cold than when one does, and the
rest was not found. The model's row (within 20 %) is met at both cases.

Calibration margin at code 0
----------------------------

The ``zout`` runs also give the pull-up calibration's low-check margin at code 0, the replica's
low side less ref_low in the DC sweep at the running vdrv. A negative margin would make the loop
step the pull-up up. The table holds the three corners and the mismatch samples beside the
crossed cases.

.. list-table::
   :header-rows: 1

   * - Corner or case
     - Smallest low-check margin at code 0 (mV)
     - Options of ``signoff sim``
   * - typical
     - 224.7
     - ``--corner typical --at temp=25``
   * - typical, ten mismatch samples (seeds 1 to 10)
     - 202.1 (seed 3; largest 241.5, seed 4)
     - the same
   * - typical at 1.14 V, ten mismatch samples
     - 170.2 (seed 3; 192.3 without mismatch)
     - the same
   * - slow
     - 146.8
     - ``--corner slow --at temp=105 --samples 0``
   * - fast
     - 297.8
     - ``--corner fast --at temp=-40 --samples 0``
   * - ff at 1.14 V and −40 C
     - 229.7
     - the same
   * - slow and cold
     - 174.6
     - ``--corner slow --at temp=-40 --samples 0``
   * - fast, hot, low supply
     - 180.9
     - ``--corner fast --at temp=105 --at vdd=1.14 --samples 0``
   * - ss, rppd at best case
     - 103.5
     - ``--corner slow --at rsh_rppd=234.0 --samples 0``
   * - ff, rppd at worst case
     - 329.9 (229.7 at 1.14 V and 105 C)
     - ``--corner fast --at rsh_rppd=286.0 --samples 0``

Every figure is from ``signoff sim signoff/tamseg.toml zout`` on the tree of commit 2d1ee21,
with the extracted output stage and the other blocks on their schematics. The rows that hold ff
at 1.14 V and 105 C take their vdd and temperature with them, so a call that sets only one of the
two adds a run at 1.14 V, which gave the extra cases at 1.14 V in the table. The run at slow and
cold stopped in its impedance deck there, where the DC sweep jumped at code 8 and gave a negative
resistance (design failures, "The impedance deck's DC sweep jumps at code 8 at slow and cold"),
after its calibration sweep had finished. At commit 1d216de the same run goes through its
impedance sweep and gives the same margin.

The smallest margin is with ss transistors and rppd at its best case, where vdrv runs highest
(0.9921 V). It is still more than the whole code range moves the low side (about 60 mV from
code 0 to 31), so the specification's range needs no pull-up.

Setting the resistor corner apart from the process
--------------------------------------------------

A ``[[corner]]`` picks the kit's model sections with its process, res, cap and hbt keys, while
``at`` only sets vdd, temp and deck parameters. The kit's three rppd sections differ in the sheet
resistance alone, which they set as the parameter ``rsh_rppd`` (234, 260 and 286 ohm at bcs, typ
and wcs). signoff writes each ``at`` parameter after the model sections, and the last ``.param``
wins, so ``at = {rsh_rppd = [234]}`` on the slow corner gives ss transistors with rppd at its best
case. A probe deck with one rppd of 26 squares shows it:

.. list-table::
   :header-rows: 1

   * - Run
     - Resistance (ohm)
   * - ``--corner typical``
     - 6748
   * - ``--corner slow``
     - 7528
   * - ``--corner slow --at rsh_rppd=234``
     - 6171
   * - ``--corner fast --at rsh_rppd=286``
     - 7352

The capacitor corner can be crossed the same way with ``cap_carea`` and ``cap_cpara`` (0.9 times
typical at bcs, 1.1 times at wcs). signoff refuses an ``at`` parameter that the deck never uses, so
a bench that takes this crossing must name it. A ``.csparam rppd_sheet = {rsh_rppd}`` printed
from ``.control`` does that and also records the sheet resistance that the run used.

As a row of the project's own, the crossed case of the driver bias review (ss, 1.14 V, 105 C,
rppd at best case) reads as follows on a bench whose deck names ``rsh_rppd``::

    corners = ["slow"]
    reason = "the crossed case is ss transistors with rppd at its best case"
    at = {rsh_rppd = [234]}
