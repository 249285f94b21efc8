Design failures
===============

Each note gives what failed, why, and what was done about it. Every run is a schematic run.
Figures of the present design name their bench. Figures of a version that was replaced come from
scratch runs of that version, at typical unless a corner is named, which were not kept.

Tailless segment current spreads 2.4 to 1 over corners
------------------------------------------------------

The plan budgeted I_seg at 0.9, 1.1 and 1.35 mA (slow, typical, fast), a spread of 1.5. With the
MUX gate pulled to the supply, the current of a given device at the low output level spreads
about 2.4 to 1 between the fast and the slow corner (``benches/driver.sp``). A device sized for
0.9 mA at slow draws about 2.1 mA at fast, where the low level falls into triode and the
single-ended impedance drops to about 30 ohm.

The first cut sizes the MUX device (2.4 um by 0.4 um) for a low-side impedance of at least
40 ohm at the fast corner. That gives I_seg of 0.40, 0.64 and 0.96 mA, and near-end swings of
251, 388 and 555 mVppd. The typical lane has margin, but the far-end eye at the slow corner is at
risk against its 50 mVppd row. The segment current needs a control that tracks the corner, such
as a regulated high level for the pulses (the paper's fine-tuning bias). That is open and listed
in ``signoff/pending``.

The pull-up does not lift the low-side impedance
------------------------------------------------

The plan expected the calibrated pull-up to keep the MUX devices saturated and the impedance
inside 40 to 60 ohm. In the SG13G2 models the MUX device's saturation voltage is 0.63 to 0.70 V
with its gate at the supply, and the pull-up PMOS on the high side is already below its own
saturation voltage at every code above 0 (V_SD under 0.13 V against about 0.17 V). The low-side
pull-up's own conductance cancels most of what it gains in MUX output resistance
(``benches/pullup_sweep.sp``, typical, slow and fast). The first cut runs at pu_code 0, where
the low check of the replica already passes at every corner, and the loop has nothing to do. This
stays open with the segment current above.

One reference fraction cannot serve every corner
------------------------------------------------

ref_high is an rppd divider at 0.945 of the supply. No single fraction both passes code 0 at the
slow corner and fails before the high-side impedance drops under 40 ohm at the fast corner. The
chosen value protects at typical, is conservative at slow (4.6 mV of margin at code 0) and does
not protect at fast. Open with the two notes above.

Channel ladder too slow to simulate
-----------------------------------

The first ladder had 5 ps sections with every loss branch in every section, about 51,000 unknowns.
It took 326 s for 30 ns of channel alone. The sections are now 4 ps and the skin and dielectric
branches are lumped once every eight sections, which took 14 s for 20 ns. Lumping every 16
sections put the periodic-loading notch at 7.8 GHz, inside the band of interest, so the group is
eight (notch at 15.6 GHz). ngspice also kept every node vector of the ladder, about 10 GB, so
every deck that includes the channel saves only the nodes it measures.

Symbol pins declared as inputs stopped the netlister
----------------------------------------------------

xschem exited with code 10 when a symbol's pins were ``dir=in`` while the schematic used
``iopin``. Every symbol pin is ``dir=inout``.

Wide devices drawn as one finger were slow
------------------------------------------

A 32 to 64 um device drawn with ng=1 gave well under half the current per micron of the same
width in fingers, so clock edges came out near 100 ps. In the PSP model a single long finger
carries its gate resistance and stress effects as drawn. Every wide device is split into
fingers of 4 um or less (10 um or less in the pulse generator's output devices).

The pulse generator's clamp held the precharge too high
-------------------------------------------------------

A diode clamp at L = 0.13 um held the pulse node near 0.55 V, because its threshold is about
150 mV above that of the MUX device at L = 0.4 um, and the MUX device then carried several
percent of its on current in the precharge UI. The clamp now uses a long channel like the MUX
device. A PMOS-fed precharge ramp spread from 0.21 to 0.55 V over the corners, so the precharge
current now comes from a 19 kohm rppd, giving 0.27 to 0.41 V (``pulse`` bench).

A pull-down on ph_b fought the pulse generator's pull-up
--------------------------------------------------------

The first generator ended its pulse with a pull-down on ph_b while the pull-up was cut one gate
later, which cost about 38 fC per bit in crowbar current. The pull-down is now in series with a
device that shares its gate with the pull-up, so the two switch together.

Matched rise and fall paths gave a current dip at the handover
--------------------------------------------------------------

With the rising edge of pulse k+1 and the falling edge of pulse k matched in delay, the two MUX
gates crossed near 0.6 V, where each device carries well under half its current, and the segment
current dipped at every handover. The rising path now leads by about 30 ps so that the gates cross
near 0.9 V. The ripple is 18 % of I_seg at typical and 32 % at slow (``segment_pulses``), which
stays open as a bandwidth cost rather than an error.

Retimer streams came late
-------------------------

With minimum-size latches and a small driver into the 430 fF of a stream net, d4 changed 1.2 UI
after its clock at typical and 1.55 UI at slow, which left no setup before the pulse window.
Tapered output drivers, a stronger stream latch and clocking the stream latches directly from
ph k+2 and its complement ph k (no local inverters) brought it to 0.8 UI at slow. The setup
margin at the retimer output is 1.20 UI at slow (``retimer``).

A two-level tap_select was too slow
-----------------------------------

Selecting the tap and then the sign with minimum transmission gates took 190 ps at typical,
because a 0.3/0.6 um gate is about 19 kohm at mid-rail. tap_select is now one level of 0.6/1.2 um
gates with decoded enables (84 ps at typical, 118 ps at slow), at the cost of 52 more devices per
segment. Minimum decode gates also left the enables settling for 0.7 ns after a code change, with
outputs fighting at mid-rail meanwhile, so the enable gates are 1/2 um.

Comparator decisions followed the previous state
------------------------------------------------

The SR latch loaded the StrongARM outputs differently depending on q, which gave 15 mV of
hysteresis at 0.65 V and 34 mV at 1.05 V. The outputs now drive the NAND gates' bottom devices.
The input pair also fell into triode before the latch took over, which made the decision sensitive
to output load imbalance and let the latch devices dominate the offset at 1.05 V (3 sigma of
5.5 mV). A weaker tail, 120 fF cap_cmim on the pair's drains, larger latch devices and a 20 um²
input pair (twice the plan) bring 3 sigma to 3.6 mV (``strongarm``, 30 mismatch samples,
typical). Minimum-length reset devices kicked the inputs by 0.5 V through 5 kohm, and a weaker
reset left the precharge incomplete at slow. The reset devices are 0.5/0.5 um.

The clock buffer was sized for too small a load
-----------------------------------------------

The clock buffer was first sized for 300 fF, but each phase net carries the clock inputs of 24
pulse generators (6.6 fF on ph_a and 30.6 fF on ph_b), three retimers and 150 fF of wire, about
640 fF. Its devices were doubled (48/108 um last stage) for 56 ps edges at slow into 640 fF
(``clock_buffer``).

The lane took 10 CPU seconds per UI
-----------------------------------

The whole lane has about 4,500 devices and the channel some 13,000 nodes. With the default
solver and a 5 ps step limit it ran at 10 CPU s per UI. KLU and a 10 ps step limit bring it to
about 4.6 s per UI, with the near-end waveform within 5 mV and the far end within 0.3 mV of the
finer run. At the fast corner (−40 C) KLU then failed to find the operating point, because the
dynamic nodes leak too little to be defined. A 1e12 ohm shunt on every node (``rshunt``) lets it
converge.

Characterisation edges were taken while vdrv settled
-----------------------------------------------------

The first characterisation run took the segment's rising edge 20 UI after the clocks started.
vdrv was still climbing from its level with the clocks stopped (0.80 to 0.84 V at typical), so the
level of the other eleven segments moved under the edge, and vdrv moved by 22 mV between the edge
and the end of the run (``model``, typical). The edges now start 40 UI after the clocks, where
vdrv moves by 1.0 mV over the rest of the run (``model``, typical). The run is 74 UI instead of
the 56 UI planned.

The near-end level of a segment ripples at the UI rate
------------------------------------------------------

One segment's near-end step does not settle to a flat level. It ripples between 16 and 46 mV in
every UI around a mean of 34 mV, with its low point at the handover between pulse generators
(``model``, typical). Two versions of the model broke on this. Taking the level before an edge as a
constant made the step cross half height at the window edge itself, so the edge check failed. Carrying
the ripple through the channel by differentiating the near end, filtering and integrating again
left an integration constant from the filtered ripple, and the far-end step of a segment came out
at 13 mV instead of 30 mV. The characterisation now repeats the last 4 UI before each edge as its
baseline, and the link continues each edge with its settled ripple and filters it as a pulse that
returns to zero one record later, where the two ripples cancel.

The segment search stopped at the under-equalised end of its dither
--------------------------------------------------------------------

The first search kept the allocation of the last of its four settled windows. On the 14 dB
channel the far end's pre sign is positive at pre 0 (the residual pre-cursor is 3 to 5 mV
against a step of about 14 mV for one segment), and with pre 1 the post sign turns negative at
post 3. Because pre and post move in the same window, the search settles into a diagonal dither
between pre 0, post 2 and pre 1, post 3, and which end it kept depended on the parity of the
settled windows. The logic case ``training_14db`` (logic bench, typical, model) ended at pre 0,
post 2. The peak-distortion eye of the link model at that allocation is 58 mVppd at typical and
49 mVppd at slow, against 122 and 98 at pre 1, post 3 and 148 and 121 at pre 0, post 4 (link
model cursors, typical and slow, a hand run outside any bench). In twelve noise seeds of a
Python replay of the rule around the model's far end (hand runs, not kept), the old rule ended at pre 0, post 2 in two
of them at typical and in seven at slow.

Moving pre and post in alternate windows was tried first. It ended at pre 2, post 2 in 15 of 16
replays (eye 60 mVppd at typical), so it was dropped. The search now keeps, of its four settled
windows, the allocation with the most tap segments and then the most post segments, because the
under-equalised end of a dither closes the eye much more than the over-equalised end opens it.
The same replays then end at pre 1, post 3 or pre 0, post 4 at both corners, and the logic cases
``training_14db`` and ``training_14db_slow`` (logic bench, model) end at post 3 or 4.

The netlisting check passed a missing symbol
--------------------------------------------

The Makefile searched the netlist for "symbol not found" to stop on a symbol that xschem could
not find. With ``-q`` xschem prints nothing and exits 0 in that case. It writes
``l_s_d(): Symbol not found: sg13g2_pr/missing_device.sym`` to its log only, and leaves the
comment ``*  M2 -  missing_device  IS MISSING !!!!`` in place of the device, so the old check kept
a netlist with a device missing (``tests/cases/build_missing_symbol.sch``, run through the old
rule). The rule now asks xschem for a log with ``-l`` and searches both the log and the netlist,
and a log that is missing fails too. ``tests/test_build.py`` runs the rule on that case and on a
good schematic.

The planned MUX width was short of the crossed case
---------------------------------------------------

The plan sized the MUX device at about 5 um by 0.4 um for the gate at vdd − 0.12 V at ss,
1.14 V and 105 C with rppd at its best case. In that case the regulated segment current is
0.81 mA (vdd / rppd is 1.04 of typical), and a 5 um device carries 0.62 mA at a 1.02 V gate and a
0.80 V drain (hand DC runs of the device alone, schematic). The MUX device is now 7 um in four
1.75 um fingers, which needs a 0.99 V gate there, and the 1:4 replica in driver_bias is one of
those fingers. Its gate is about 40 % larger than the plan's, so the pulse node is heavier
than the plan's 35 fF.

The first driver bias loops had no gain at the slow corner
----------------------------------------------------------

The error amplifier is a five-transistor stage with its input pair at the replica's drain level
(0.7 vdd), so its tail sits near 0.47 V and its output must stay above about 0.65 V. The first
cuts drove the pass device's gate diode from an NMOS transconductor, which needed the amplifier's
output between 0.40 V (clocks stopped) and 0.95 V (slow corner running). The input pair went
into triode at one end or the other, the loop gain fell to 4 to 20 dB, and the segment current
moved by up to 18 % between the stopped and the running load (loop broken at the replica gate,
hand AC runs at every corner, with the running load modelled as 470 ohm to 0.3 V and the
precharge return as 1.58 kohm from vdd). A PMOS transconductor into an NMOS mirror now pulls
the gate diode, and a 12 kohm lift resistor on the gate node keeps the mirror's current range
narrow. The amplifier then stays between 0.6 and 0.9 V, and the loop gain is 24 to 42 dB except
at the crossed case while running (13 dB).

The integrator traded phase margin against settling
---------------------------------------------------

With a 2 pF integrating capacitor (zero near 40 MHz) the loop crosses at 79 MHz at typical and
142 MHz at fast, and the phase margin at fast with the clocks stopped was 33 degrees (same hand
AC runs). With 4 pF (zero near 20 MHz) the margin is at least 48 degrees at every corner, but
the settling after the clocks start slowed from 26 UI to 43 UI at typical, and at the slow corner
vdrv had not settled within the 64 UI of the ``driver_bias`` bench (slow). The crossover spreads
from 7 MHz (crossed case) to 139 MHz (fast) because the pass device is in triode at the slow
corners and saturated at the fast one.

A node named vdd beside the vdd parameter
-----------------------------------------

In the first ``driver_bias`` bench the IP supply node was called ``vdd``, the same name as the
corner's parameter. ngspice then left the output stage's loads unconnected (out_n at 0 V and
1.2 mA from the supply, operating point at typical) while the driver bias itself biased
correctly. The cause is that ngspice replaces a node named like a parameter of the deck on an
instance line of more than 100 nodes, and the output stage's line has 105. The IP supply node of
that bench is ``vdd_ip``; for a deck that holds ``tamseg_tx`` the datasheet's section "Ports of
the transmitter" gives the rule.

Measures with param expressions failed on a second pass
-------------------------------------------------------

``.meas tran NAME param='...'`` lines evaluated once with the right value and then printed
``failed`` in the same run when the deck ran its analysis from ``.control``, so the sign-off
read no value. The ``driver_bias`` bench measures in ``.control`` and prints its figures with
``echo``.

The calibration's high check never failed
-----------------------------------------

With the MUX gate on vdrv the low level is 0.70 vdd at every corner, and at code 0 the replica's
low side clears the old ref_low (0.64 vdd) by 0.06 vdd. The old ref_high (0.945 vdd) was above
the replica's high side at every code, so a calibration that walked upward could take Z_high
to 37 ohm at typical and 32 ohm at fast (``pullup_sweep``, typical and fast). ref_high is now
0.918 vdd, which fails at code 12 to 13 at every corner while Z_high is still 41.8 ohm or more,
and passes code 0 by 20 to 26 mV. ref_low is now 0.70 vdrv, a divider from the MUX gate level,
which sits 0.16 V above the MUX device's V_DSAT at every corner.

vdrv still moved after 40 UI at the slow corner
-----------------------------------------------

With the edges 40 UI after the clocks, vdrv moved by 31 mV over the rest of the characterisation
at the slow corner (``model``, slow), and the rising and falling steps of the segment differed by
12 %. The edges now wait the lane's 64 UI of start-up, and the run is 98 UI. vdrv still moves by
19 mV after that at slow (3.4 mV at typical), so the two steps differ by 7 % there. The model
takes their mean, so each edge is within about 4 % of the level the lane settles to.

The pulse generator's clamp let the wider MUX device conduct at fast
--------------------------------------------------------------------

With the MUX device at 7 um by 0.4 um and its gate driven from vdrv, the MUX carried 5.7 % of its
on current at the end of the precharge at the fast corner (``pulse``, fast), against a 5 % row.
Its on current now sits at the regulated I_seg while the clamp (3 um at L = 0.3 um) still held
the node at 0.39 V. The clamp is now a copy of the MUX device (7 um in four fingers, L = 0.4 um),
so its diode voltage follows the MUX threshold, and the figure is 1.7 % at fast, 0.6 % at typical
and 0.3 % at slow (``pulse``).

The pulse edges lost their lead against vdrv
--------------------------------------------

vdrv runs at 0.84, 0.92 and 0.79 V (``pulse``, typical, slow, fast), so the output PMOS has a
third less gate drive than it had from vdd, and it only turns on once its gate has fallen from
vdd to about vdrv less its threshold, 70 % of the gate swing. With the first generator on the
new node the rise from the precharge level took 75, 83 and 66 ps and the rising edge led the
falling one by 4.5, 12.9 and 0.8 ps (``pulse``, typical, slow, fast). The two MUX gates then
crossed near the device threshold at each handover.

The width row bounds the lead, because the width at half height is 1 UI plus the lead. The lead
spreads with the corner (largest at slow), so it can be at most about 37 ps at slow. We tried
the following in scratch runs of ``pulse`` and ``segment_pulses`` with vdrv from bench sources at
0.844, 0.915 and 0.788 V:

* a larger output device alone (10 um), which sped the rise to 54 and 48 ps (typical, fast) but
  left the lead at 8 and −4 ps,
* a stronger gate pull-down (2 to 3.5 um) against the pull-up that ends the pulse, which sets the
  lead but spread it from 16 ps at fast to 58 ps at slow, over the width row,
* the gate's high level at vdrv, which reversed the spread (lead of 114 to 168 ps at fast, 5 to
  83 ps at slow), because the pull-up and the series device then only see vdrv,
* parking the gate at vdrv in the UI before the window and lifting it to vdd after the window,
  which is kept.

The parking path is three 0.5 um PMOS from vdrv in series, on while ph_a and ph_b are low and d
is 1, so it never fights the gate pull-up. It shortens the rise delay most at fast, where vdrv
is lowest, and narrows the lead to 13, 25 and 37 ps (``pulse``, fast, typical, slow). The gate
charge it returns to vdrv is spent by the next pulse in the same UI, so vdrv still sources on
average (1.2 fC per generator and UI at fast).

The handover dip is still deep. The higher of the two gates falls to 0.56, 0.63 and 0.48 V at
the handover, and the segment current swings by 73, 55 and 97 % of its mean (``segment_pulses``,
typical, slow, fast), against 18 and 32 % in the first lane.
This stays open as a bandwidth cost. A faster rise needs a larger output device again, which the
energy below does not allow.

The pulse generators spend 1.6 pJ/bit
-------------------------------------

The larger output device and gate drivers raise the lane's share of the pulse generators to 1.59
pJ/bit at typical (``pulse``, typical: 23.8 fC per generator and UI from vdd and 3.9 fC from
vdrv), against 1.2 pJ/bit in the plan, and 1.60, 1.50 and 1.72 pJ/bit in ``segment_pulses`` at
typical, slow and fast. The first generator on the new node drew 1.21 pJ/bit (``pulse``,
typical). This stays open against the plan's budget.

vdrv sags at the slow corner once the clocks run
------------------------------------------------

At the slow corner vdrv sits at 0.918 V with the clocks held and falls to a 0.866 V mean over the
last 16 UI of the 64-UI ``driver_bias`` run, still moving, with 33 mV of ripple. The on device of
the static output-stage copy then carries 0.578 mA against the 0.65 mA budget, and the switching
stage's mean segment current is only 0.260 mA (``driver_bias``, slow). At typical the same bench
gives 16 mV of ripple and settles in 43 UI, and at fast 9.9 mV and 28 UI. The loop crosses at
only 17 to 18 MHz at the slow corner (hand AC runs), so the proportional part of the loop
leaves a large error after the load step and the 20 MHz integrator takes it back slowly. The
mean current also shows that the pulses do not reach vdrv for most of the UI at the slow corner
with the 7 um MUX gate. This is open: the generator's output device must be resized for the new
gate, and the loop needs more gain at the slow corners without losing margin at fast.

The strongarm's kickback shifts the high check by 10 to 25 mV
-------------------------------------------------------------

In the calibration sweep of the ``zout`` bench the transistor strongarm fails the high check while
the DC margin at its inputs is still clearly positive. At typical it fails from code 2 with
+18.9 mV at its inputs (+22.9 mV at code 0), at slow from code 6 with +9.9 mV, and at fast it
fails already at code 0 with +25.2 mV. The low check passes at every code and corner with over
160 mV of margin. The model's comparator takes a decision against a margin of more than 5 mV as a
garbled sweep, so the logic finds no code at typical and the ``zout`` bench fails there.

The cause is kickback through unequal source impedances. In the high check inp sees the ref_high
divider (about 3.55 kohm) and inn sees the replica's high node (about 1.16 kohm). The clock edge
kicks both inputs by 50 to 100 mV, and during regeneration their difference swings to about
-7 mV at 0.6 ns after the edge with +13.5 mV at DC (``zout`` run, typical, with the first set of
references). The strongarm alone at a common mode of 1.13 V, in a hand run with the inputs
stepped by 1 mV a cycle, turns over at -1 mV from ideal sources and at 0 mV with 3.55 kohm on
both inputs, but at +18 mV with 3.55 kohm on inp and 1.16 kohm on inn.

The shift is seven code steps at typical against the two that the design review allows for the
comparator (R3). It needs a fix in the replica, such as equal source impedances at both
comparator inputs in each check, or a cap_cmim on inp and inn large enough to hold the kick well
under a code step. It is open.

Kickback fix in the replica, and what the first attempt did
-----------------------------------------------------------

We first put a cap_cmim of 2 to 4 pF on each of the four source nodes (low, high, ref_low and
ref_high) so that the strongarm's kick would land on held nodes. That made it worse. The kick
charge then decays with the divider's own time constant (7 ns on ref_high, 40 ns on ref_low), so
its mean current left a 2.5 mV difference between the input just before the decision and the DC
margin, and the inputs kept drifting by about 20 mV while the clock was high. At typical the
strongarm left q at 0.77 V a quarter period after the edge at code 16, and at fast the transient
stopped with a time step too small on the replica's high node (calibration sweep of the ``zout``
deck, hand runs).

The fix that stays is two rppd resistors in series with the replica nodes, ahead of their
transmission gates: 2.4 kohm on the high node, which brings its 1.16 kohm up to the 3.55 kohm of
ref_high, and 8.8 kohm on the low node, to about the 10 kohm of ref_low. Both inputs now see the
same impedance in each check and the kick cancels. The high check now turns over between the DC
margins below, against +18.9 mV at typical, +9.9 mV at slow and +25.2 mV at fast before.

======== ============================ ============================ ==========
Corner   Last passing margin (mV)     First failing margin (mV)    Settle (mV)
======== ============================ ============================ ==========
typical  +2.12 (code 11)              +0.34 (code 12)              0.42
slow     +1.75 (code 11)              +0.14 (code 12)              1.8
fast     +3.66 (code 12)              +1.63 (code 13)              0.13
======== ============================ ============================ ==========

The low check keeps at least 160 mV of margin. These are hand runs of the calibration deck with
the driver_bias cell as committed before this change. At fast the threshold may still sit up to
3.7 mV from zero, under two code steps.

The impedance deck fell back to gmin stepping
---------------------------------------------

The impedance deck held 48 pulse generators in a static window. Their dynamic nodes made every
DC level step fall back to gmin stepping at slow and fast, about an hour a run. The deck now
holds 13 copies of the output stage, copy k wired for level k with the open MUX gates on vdrv
and the rest on vss, so one DC point a code solves every level. A hand run takes about 25 CPU
seconds at typical and at slow. vdrv then sits at the driver_bias operating point with the clocks
stopped (0.846 V at typical and 0.917 V at slow) and not at its running value. With mismatch
each copy draws its own output stage, which gives 13 output-stage samples for each mismatch
sample.

The calibration transient stopped during a decision at typical
---------------------------------------------------------------

With the series resistors in the replica and the driver_bias cell then in the working tree, the
calibration transient of the ``zout`` bench stopped at typical 2.4 ns after the clock edge of
check 6 with a time step too small (reported on the driver_bias reference node, whose level had
not moved). A 1e12 ohm rshunt or a 1 ns step limit each got through the whole sweep. We kept the
1 ns limit because it adds no conductance to the circuit and costs about 15 % more time. The
bench then gave 47.23 ohm to 50.98 ohm at pu_code 0 with 0.10 mV of settling error (``zout``,
typical).

The driver bias bench starved the generators of data at the slow corner
-----------------------------------------------------------------------

Each main stream of the ``driver_bias`` bench came from a ``sg13g2_buf_2`` and fed twelve
tap_select pass gates with the generators behind them. At the slow corner the stream took about
1 ns to move, so a bit that had changed reached its generator late. The pulse then opened 330 ps
after ph_a rose, against 141 ps in the ``pulse`` bench, and generators whose bit had changed
often missed their window altogether. The switching stage carried a mean of 0.283 mA per segment
against 0.585 mA through the static copy, and because the load on vdrv changed from UI to UI its
UI means wandered by 30 to 40 mV (``driver_bias``, slow). The ripple of 44.5 mV and the missing
settling that we blamed on the loop and on the 7 um MUX gate came mostly from this. In the lane
the retimer drives each stream with a 24 um / 12 um inverter, so the bench now uses
``sg13g2_buf_16``. With it the stage mean is 0.635 mA at slow (``driver_bias``, slow, with the
new loop below).

The driver bias loop was slowed by its integrator
-------------------------------------------------

After the clocks start, the error amplifier's output must move by about 0.1 V at the slow
corner, and it charged the 4 pF integrator capacitor from a 20 uA tail. That alone took about
20 ns, about 50 UI. A smaller capacitor or a larger tail raised the crossover at fast, where the
phase margin was only 48 degrees. Most of the lost phase at fast was in the amplifier itself:
the 8 um / 0.5 um mirror had a pole of a few hundred MHz, and the 16 um input pair loaded the sense
node. We made the mirror 4 um / 0.25 um and the pair 4 um / 1 um, which bought about 15 degrees
at fast, and spent it on a 40 uA tail (MTAIL doubled), a 2 pF capacitor and 2.5 kohm in RZ. The
reservoir went from 18 to 27 pF for the ripple. The hand AC runs (loop broken at the replica
gate, running and stopped loads) give:

=========  ==================  ==================  ==================  ==================
state      typical             slow                fast                crossed
=========  ==================  ==================  ==================  ==================
before     73 MHz, 75 deg      18 MHz, 108 deg     139 MHz, 48 deg     7 MHz, 113 deg
running    70 MHz, 72 deg      28 MHz, 89 deg      129 MHz, 60 deg     13 MHz, 100 deg
stopped    37 MHz, 55 deg      20 MHz, 58 deg      67 MHz, 49 deg      20 MHz, 61 deg
=========  ==================  ==================  ==================  ==================

The first row is the running load with the old loop. Other attempts in the same hand runs, each
judged by the worst phase margin and by a closed-loop load step from the stopped to the running
load at the slow corner:

* a 320 um pass device, which doubled the slow crossover but halved the gate pole and left
  24 degrees at fast,
* the same with MGATE doubled, which kept the margin but gained little at slow,
* a beta-multiplier bias for the tail, which held the tail current within 20 % over the corners
  but cost four more devices for about the same result as the doubled tail,
* less lift current at the pass gate, which lowered the loop gain with the clocks stopped,
* 1.4 and 1.5 pF integrators, which settled faster but left 32 to 42 degrees at fast with the
  clocks stopped.

With the loop fixed the slow sag was still about 20 mV, and the static copy carried 0.644 mA at
slow against 0.796 mA at typical (``driver_bias``). R_ref is therefore 1.6 % smaller, which sets
I_seg about 2 % over the plan's 0.78 mA at typical.

=================  ========  ========  ========  ========
``driver_bias``    typical   slow      fast      crossed
=================  ========  ========  ========  ========
I_seg (mA)         0.808     0.653     0.955     0.789
stage mean (mA)    0.790     0.635     0.923     0.795
headroom (mV)      347       232       463       164
ripple (mV)        10.1      25.6      8.3       26.5
settling (UI)      34        49        19        48
stopped (mV)       343       209       462       136
=================  ========  ========  ========  ========

The crossed case is the slow corner with rppd at 234 ohm per square. The ripple row is still
missed at the slow corner and in the crossed case. Typical shows that the UI-rate sawtooth on
27 pF is about 10 mV, and at slow vdrv is still outside the 1 % band in the first UI of the
ripple window, so most of the 25.6 mV is likely the tail of the settling. A faster tail needs
the integrator zero higher, which the phase margin at fast with the clocks stopped (49 degrees)
does not allow with this amplifier.

Residual shift of the high check in the signoff runs
----------------------------------------------------

With the driver_bias cell of the working tree at the time (vdrv held at 0.856 V at typical), the
``zout`` bench puts the high check's threshold between the DC margins in this table. It is
above zero at every corner, so a small part of the kick or an offset of the strongarm remains,
and it sits over the 2.6 mV that we aimed for at typical and fast.

======== ========================== ==========================
Corner   Last passing margin (mV)   First failing margin (mV)
======== ========================== ==========================
typical  +4.08                      +2.33
slow     +2.36                      +0.76
fast     +3.66                      +1.63
======== ========================== ==========================

Of ten mismatch samples at typical, the worst (sample 5) turns over between +5.89 mV and
+4.07 mV, about three code steps. In every run the logic stops at pu_code 0, where the high
check keeps more than 20 mV of margin, so the impedance rows do not depend on the shift. A
somewhat larger series resistor on the high node should center the threshold. It has not been
tried.

The whole transmitter's operating point took 5 CPU minutes
------------------------------------------------------------

With the driver bias and the retimed pulse generators, Newton iteration, gmin stepping and source
stepping all failed on the whole transmitter, and only ngspice's final transient operating point
found it, after about 285 CPU s at typical. The lane, characterisation and de-emphasis decks now go
straight to the transient operating point (``optran 0 0 0 1n 200n 0``), which finds the same vdrv
within 5 uV in about 60 CPU s at typical, slow and fast (hand runs of the characterisation deck
with ``op`` in place of ``tran``). The transient itself still costs about 9 CPU s per UI at
typical, twice the first lane's, so a lane run of 227 UI takes about 45 CPU minutes there (a hand
run of the ``lane`` bench's typical deck).

A reference resistor slip stopped the calibration sweep
-------------------------------------------------------

The model bench needs a planted slip in a cell that closes the model's eye, so that its timing
margin misses the 0.15 UI row. We first drew the driver bias reference resistor RREF4 ten times
too long (137 um for 13.7 um). The replica then sinks a tenth of its current, vdrv runs at 0.58 V
instead of about 0.86 V, and the segment's near-end step falls from 40.05 to 7.73 mV (``model``,
typical, the step read by hand from the characterisation's edges). The bench printed no margin,
though. With vdrv that low the replica's low node sits at 1.16 V against 0.32 V on ref_low, and
the calibration transient stopped with "Timestep too small" at 2.409 us, in the low check of
pu_code 23 about 2 ns after a comparator clock edge. The 23 codes before it passed with the same
inputs, and a hand rerun of the same deck stopped at the same point, so we take it for ngspice
losing a strongarm that is driven far outside its input range. A bench that stops catches
nothing, and any slip in the driver bias that cuts the current lowers vdrv in the same way.

The slip that is kept draws the output stage's MUX devices 0.7 um wide for 7 um on both sides.
vdrv and the calibration sweep are left as they are, every segment steers about a tenth of its
current, and the bench runs to its end with the eye closed at every corner:

==================  ==============  =================  ==================  =======
``model`` run       near step (mV)  main cursor (mV)   timing margin (UI)  CPU (s)
==================  ==============  =================  ==================  =======
clean, typical      40.05           118.59             0.500               942
slip, typical       4.51            13.14              0                   1016
slip, slow          3.68            10.67              0                   961
slip, fast          5.47            15.89              0                   999
==================  ==============  =================  ==================  =======

Note that with the eye closed the bench prints a negative ISI cost (−15.00 mV at typical),
because the statistical height it subtracts is clipped at zero.

The ripple window lay in the settling tail
------------------------------------------

The ``driver_bias`` bench ran 64 UI after the clocks started and took the running mean, the ripple,
the copy's current and the settling reference over UI 48 to 64. At the slow corner vdrv was still
climbing there, so the ripple row read the end of the settling as well as the UI-rate sawtooth.
The lane sends data only after its 64 UI of start-up, so the bench now runs 80 UI and takes all of
these over UI 64 to 80. The circuit is the one of the note above. Each cell of the table gives the
old window and then the new one (``driver_bias``, the crossed case is the slow corner with
``--at rsh_rppd=234.0``).

=================  ==============  ==============  ==============  ==============
``driver_bias``    typical         slow            fast            crossed
=================  ==============  ==============  ==============  ==============
ripple (mV)        10.1 / 8.5      25.6 / 14.5     8.3 / 8.2       26.5 / 16.0
settling (UI)      34 / 35         49 / 58         19 / 19         48 / 57
I_seg (mA)         0.808 / 0.811   0.653 / 0.675   0.955 / 0.955   0.789 / 0.813
stage mean (mA)    0.790 / 0.792   0.635 / 0.660   0.923 / 0.923   0.795 / 0.822
headroom (mV)      347 / 346       232 / 221       463 / 463       164 / 152
=================  ==============  ==============  ==============  ==============

The ripple row now passes at every corner and in the crossed case. At the slow corner the 14.5 mV
is a sawtooth of 8.1 to 8.3 mV in every UI on a mean that still rises by 6.3 mV across the window
(a hand run of the same deck at slow with vdrv written out, which gives 25.4 mV over the old
window). The settling figure grows because its reference is now the later and higher level. At the
slow corner every UI mean is within 1 % of it from UI 58 on, so the settling row keeps 6 UI of
margin there, and vdrv still moves by about 0.3 mV a UI at the end of the run.

The pulse is too wide at the slow corner with rppd at its best case
-------------------------------------------------------------------

With rppd at its best case the regulated segment current is about a fifth higher, and at the slow
corner vdrv rises from 0.928 to 1.002 V (``pulse``, slow and slow with ``--at rsh_rppd=234.0``).
The output device then turns on earlier and off later. The rise delay falls from 139 to 130 ps
and the fall delay grows from 178 to 182 ps, so the lead grows from 39 to 52 ps and the width at
half height is 1.130 UI against the 1.1 UI of its row. The slow corner itself gives 1.097 UI.

The gate of the output device is not parked at vdrv when the window opens, at any corner. After
ph_b falls, enable_p rises through two 0.5 um PMOS in series, and 100 ps before ph_a rises it has
reached only 0.69 V at slow (0.97 V at typical and 1.19 V at fast). MGE therefore holds the gate
near vdd against the park path, and 50 ps before ph_a rises the gate sits at 1.14, 1.14 and
1.10 V (slow, typical, fast) against vdrv at 0.93, 0.86 and 0.80 V (hand runs of the ``pulse``
deck with the generator's nodes written out). The output device turns on once its gate has
fallen from there to vdrv less its threshold, which comes sooner the higher vdrv is.

We tried single changes to both sides of the generator in hand runs of the ``pulse`` and
``segment_pulses`` decks of these runs. The last column is the segment's mean current and its
peak-to-peak swing as a fraction of the mean (``segment_pulses``, slow).

==========================  ==========  =====  =======  =====  ==========  ==============
Change                      slow, bcs   slow   typical  fast   fast, wcs   slow segment
==========================  ==========  =====  =======  =====  ==========  ==============
none                        1.130       1.097  1.065    1.035  1.004       0.672 mA, 47 %
MGE 3.5 um                  1.092       1.058  1.045    1.022  0.991       0.646 mA, 73 %
MGE 4 um                    1.057       1.022           1.012  0.981       0.621 mA, 97 %
MNS 6 um                    1.091       1.056  1.034    1.008  0.973       0.644 mA, 72 %
MED 3.6 um                  1.088       1.053  1.047    1.024  0.993       0.641 mA, 78 %
MEA and MEB 1 um            1.166       1.136  1.076    1.040  1.009
MEA, MEB 1 um, MGE 4.5 um   1.104       1.075  1.034    1.011  0.981       0.661 mA, 60 %
==========================  ==========  =====  =======  =====  ==========  ==============

The first five columns are the width at half height in UI. The bcs and wcs columns are the slow
and fast corners with rppd at 234 and 286 ohm per square. MED also adds 4.4 fF to each
generator's ph_b pin, which the clock buffer was not sized for.

Every change that brings the crossed case under 1.1 UI shortens the overlap at the locked corners
as well, and the segment's mean current at slow falls to 0.62 to 0.66 mA with a deeper dip at
each handover (the typical swing goes from 67 % to between 81 % and 96 %). We kept none of them,
since each is a weaker design at the locked corners for the sake of one crossed case. A park path
that works (MEA and MEB at 1 um) widens the pulse at the slow corner to 1.136 UI, so the slow
corner meets its row today only because the park does not act there. The width at the crossed
case stays open. It needs a lead that tracks vdrv less, which no single device change here gives.

Calibration and impedance at the running point
----------------------------------------------

The design review's case D1 asks for the impedance at the running point, while the ``zout``
bench held the open MUX gates on vdrv from the driver bias with the clocks stopped. The bench
now first runs the driver bias with the lane's twelve segments, clock buffers and output stage on
vdrv and the clocks running, as the ``driver_bias`` bench does, and then holds vdrv at the mean
of the last 16 UI by a source in the calibration and impedance decks. Three things failed on the
way.

With vdrv held, the calibration transient stopped with a time step too small at slow, 6.6 ns
after the comparator clock edge of the high check of code 24, and at fast 1.4 ns after the edge
of the low check of code 18. ngspice named the pull-up bias's code nodes both times. Ten times
the Newton iterations per time point (itl4 = 100) stopped at the same point. A 1e12 ohm shunt,
set after the DC sweep, got slow through but not fast. At fast a 0.5 ns step limit on top of it
got through, and so did a 1e9 ohm shunt alone. The deck now has the 1e12 ohm shunt and the
0.5 ns limit. In hand runs of the bench's decks every change that got through gave the same
decisions, and at typical the same as without any change.

The held decks first kept the driver bias, unloaded, ahead of the pull-up bias, replica and
comparator, so that a mismatch sample would draw those three alike in every deck. In sample 1
at typical the impedance deck then sat in gmin stepping at its first point for over 4 CPU
minutes, and the same deck without the driver bias finished in 12 s. The held decks now leave
the driver bias out, and the running deck places it after the three shared blocks. Every deck
prints one device's threshold shift in each shared block, and the bench compares them.

The transient with the 48 generators is the costly part. 64 UI with the ``driver_bias`` bench's
10 ps step limit took 507 CPU s at typical. A 40 ps limit gave the same mean within 1 uV in
372 s, and 100 ps saved only 6 % more, because the error control holds the steps near 17 ps
anyway. The run lasts 80 UI and averages UI 64 to 80, like the ``driver_bias`` bench, except at
typical and fast. There it stops 1 to 2 UI after vdrv has settled and been averaged for 16 UI
(52 and 37 UI), and it is repeated over 80 UI if vdrv has not settled before its last 16 UI.
The short runs read about 3 mV low (0.8501 V at typical against 0.8529 V over UI 48 to 64, and
0.7943 V at fast against 0.7970 V), which moved the impedance by 0.05 ohm at most. The fast
corner at 105 C and 1.14 V took the repeat and cost 749 CPU s in its two running decks.

=======================  ================  ================  ================
``zout``                 typical           slow              fast
=======================  ================  ================  ================
vdrv running (V)         0.8501            0.9194            0.7943
run, settled (UI)        52, 31            80, 58            37, 17
impedance (ohm)          47.32 to 50.98    52.22 to 56.29    42.67 to 46.05
pu_code                  0                 0                 0
running deck (CPU s)     334               333               276
whole bench (CPU s)      394               387               324
=======================  ================  ================  ================

The same bench with vdrv stopped gave 47.23 to 50.98 ohm at typical in 48 CPU s. Two mismatch
samples at typical give 47.25 to 51.08 ohm and 47.21 to 51.14 ohm, both at pu_code 0 with vdrv
at 0.8555 and 0.8557 V. The CPU time of one run varies by about 20 % with the load of the
machine (268 and 334 s for the running deck in two runs at typical).

A closed eye printed a negative ISI cost
----------------------------------------

The negative ISI cost of a closed eye, met with the MUX width slip above, is mended. The budget now caps the noise cost at the main
cursor, which noise closes on its own when its tail is larger, so every cost of a closed eye is
zero or positive (``tests/test_model_budget.py``, a tenth of the segment step).

Output stage layout
-------------------

The output stage is drawn by ``layout/output_stage.tcl`` with the kit's Magic generators. Each
side has two MUX rows of 96 fingers and four pull-up rows, with the drains of a row collected
on Metal3 and Metal4 straps over it. The figures below come from the extracted layout, in the
``stage`` bench of ``signoff/output_stage.toml``, and not from the schematic.

Pull-up rows too far from an n-well tie
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing failed DRC rule LU.a, which allows at most 20 um from P+ active in an n-well
to an n-well tie, at 8 places in pull-up rows 1 and 2. The ring procedure had been given the
coordinates of the outer side alone, so the ntap ring of each half was a single strip at its
outer end, up to 38 um from the fingers near the centre. The ring now has its bottom, top and
outer sides on each half and is closed by the mirror image at the centre, which puts every
pull-up finger within 8 um of a tie.

Output node wiring near its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing that passed DRC and LVS gave 739.97 fF in the ``stage`` bench at typical.
That meets the 800 fF limit, but the wiring of out_p alone was 249 fF, close to the 260 fF that
the schematic's 539 fF leaves, with 108 fF of it to vdd and 94 fF to vss. Two choices of the
drawing made most of the part that could be avoided. The vss and vdd rails between the rows
had a Metal3 layer 0.35 um beside the Metal3 out straps (47 fF), and the out trunk was a
Metal5 plate over the whole side, over the rails and the n-well (11 fF).

The rails are now on Metal1 and Metal2 only and wider, so that each trunk keeps 12 um of metal
(vss 6.1 and 6.0 um, vdd two rails of 3.1 and 3.0 um). The out trunk is a 12 um Metal5 spine
over the middle of the rows with a Metal5 strap down from the load, and the gate straps run
beyond the poly contacts, away from the ends of the drain contacts. The out_p wiring is now
188.5 fF. The whole signoff run gives 690.46, 696.79 and 689.98 fF at typical, slow and fast.

Most of what is left lies in the finger rows themselves. From the kit's Magic coefficients we
estimate about 38 fF for the Metal1 of the pull-up drain contacts beside their source
contacts, 0.30 um apart, and 20 fF for the same in the MUX rows, 0.50 um apart. The fringe from
the drain contacts to the gates adds 16 fF to pu_g and 17.5 fF to down_p.

Capacitance bench with its supply floating
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures above were taken with the supply of the ``stage`` bench floating. The bench named
its supply node ``vdd``, and in the deck that signoff runs, which ends in a ``.param`` line of
100 spare parameters, ngspice read that node on the 105-node instance line of the output stage
as a separate node ``{vdd}``. The two loads and the pull-up sources then sat on a node of their
own between out_p and out_n (2.94 mA flowed from out_n to out_p through both loads in an
operating point of the run deck, and none from the supply). The same deck by hand, without the
spare parameters, connects the node. The bench's supply node is now named ``supply``, and the
loads draw 6.86 mA from it at typical. With the loads tied to the supply the whole signoff run
of ``signoff/output_stage.toml`` gives 617.97, 627.85 and 612.41 fF at typical, slow and fast.
The lane and the other transmitter decks name their supplies ``vdd_ip``, ``supply`` or
``vdd_dut`` on wide instance lines, and their command benches write their own decks without the
spare parameters.

Schematic faults of a drawn block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two planted circuit faults were slips in the output stage's schematic: the out_p load drawn ten
times too long (caught by ``zout_high``) and the MUX devices drawn a tenth of their width
(caught by ``timing_margin``). Once the output stage has its layout in ``signoff/tamseg.toml``,
every bench that holds it simulates the extraction, and a slip in the schematic alone no longer
reaches a simulation. Those faults now belong to the drawing, where LVS catches any difference
from the schematic, and the layout fault stands for them there. The circuit faults moved to
blocks that are still simulated from their schematics: the clock buffer's output PMOS drawn a
tenth of its width (``tests/faults/clock_drive_slip.patch``, 272.9 ps against 60 ps in a
``signoff sim`` of ``clock_buffer`` at typical on a patched copy) and a slip in the pulse
generator for the model row.

The pulse generator slip for the model row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench's timing margin hardly moves while a slip weakens the segment, and then falls
to zero within a small further loss, once noise has closed the statistical eye. Scaling the
edges of the MPO run below in the model gives 0.30 UI at 0.6 of its step and zero at 0.5, so a
slip that only shrinks the pulse has to bring the near-end step from 40 mV down to about 11 mV
at typical. The bench also stops when the rising step crosses half height 1.5 UI or later after
its window opens (0.97 UI on the clean design at typical). A slip that shrinks the pulse by
opening it late therefore stops the bench before it closes the eye.

Each slip below was drawn on both sides of the generator. The step is the segment's near-end
step, and the margin is ``timing_margin_ui``.

=========================  =======  ===============================================  =========
Slip                       Corner   ``model`` run                                    Margin
=========================  =======  ===============================================  =========
MPO 1.2 um for 12 um       typical  ran to its end, step 21.36 mV                    0.492 UI
MPO 1.2 um for 12 um       slow     ran to its end, step 15.87 mV                    0.398 UI
MNE 0.24 um for 2.4 um     typical  stopped, half height crossed at 1.50 UI          none
MGE 0.3 um for 3 um        typical  ran to its end, step 71.03 mV                    0 UI
MGE 0.3 um for 3 um        slow     stopped, half height crossed at 2.14 UI          none
MGE 0.3 um for 3 um        fast     ran to its end, step 66.96 mV                    0.375 UI
=========================  =======  ===============================================  =========

The MNE run's edges give a step of 7.96 mV, which would have closed the eye. Other slips went
no further than the block benches at typical, where the clean generator gives a segment mean
of 0.791 mA (``segment_pulses``) and a pulse that rises 99 ps after ph_a (``pulse``):

=========================  =====================  ==========================================
Slip                       Segment mean (mA)      Pulse
=========================  =====================  ==========================================
MPO 1.3 um long            0.268                  rises 436 ps after ph_a, 0.47 UI wide
MNA 0.24 um for 2.4 um     0.315                  rises 277 ps after ph_a, 0.58 UI wide
MNA 1.3 um long            0.548                  rises 226 ps after ph_a, 0.82 UI wide
MPO as sg13_hv_pmos        0.570                  rises in 137 ps (20-80 %)
RW 3.6 um long             0.870                  precharge 0.43 V, pre-cursor 1 %
MEB 1.3 um long            0.035                  none measurable
MGE 30 um for 3 um         0.034                  none measurable
=========================  =====================  ==========================================

The slip that is kept draws MGE a tenth of its width (``tests/faults/pulse_end_width_slip.patch``).
The weak MGE lifts the output device's gate so slowly that each pulse runs on into the next UI.
The width at half height is 2.04, 2.50 and 1.65 UI at typical, slow and fast (``pulse``), against
1.07 UI on the clean design at typical, so every bit leaks into the one after it. At typical the
logic's allocation (pre 2, post 2) leaves a peak-distortion height of -53.17 mV and no
statistical eye. At slow the first UI of the rising step reaches only 24.6 of its 74.5 mV, and
the bench stops on the crossing check. The fault is therefore caught at typical alone.

The flow under make -j
----------------------

The first CI run with the flow bench (a clean clone of 7bd5688) failed it: the stock flow's make
stopped with "No rule to make target ... 2_1_floorplan.sdc" at once. ``make test`` runs pytest
beside the two sign-off runs with ``make -j2``, and MAKEFLAGS passed from that make through
signoff to ``flow/run_flow.py`` and on to the stock flow, whose makefile is not written for
parallel jobs. The same script passed from a shell (``make flow``) because nothing set
MAKEFLAGS there. ``flow/run_flow.py`` now removes MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEFILES from
the flow's environment.

In the same CI run the lane bench at typical and fast ran past its 90-minute time-out. The lane
at slow took 923 CPU s of characterisation and 2811 CPU s of transient, and the machine carried
up to eleven ngspice runs on eight cores for most of the run, because hand runs of the retimer
sweep went on beside CI. The time-out is now 150 minutes.

The pulse generator slip in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of 7bd5688 the fault ``pulse_end_width_slip`` was not counted as caught. Its model
bench gave 0 UI of timing margin at typical, but stopped at slow on the characterisation's check
of the rising step (2.14 UI after its window opens), and signoff reads a corner that gives no
value as an error of the row rather than as a catch. The fault stays in and stands in
``signoff/pending`` until a slip is found that moves the margin under 0.15 UI at one corner
without stopping the bench at another.

The lane could not start from its running point by .ic alone
------------------------------------------------------------

The lane should start with the driver bias where the bench's own characterisation left it,
so that its start-up does not wait for vdrv to settle from the stopped clocks. The
characterisation ends with vdrv at 0.8534 V and the integrator node of the error amplifier at
0.7227 V at typical, against 0.8557 V and 0.7541 V with the clocks stopped, and from the stopped
point vdrv dips by 33 mV once the clocks start and takes about 40 UI to come back. Three ways of
starting from the running point failed in hand runs of the characterisation deck at typical:

- ``.ic`` with the transient operating point (``optran 0 0 0``), which the decks use because
  Newton, gmin and source stepping fail on the whole transmitter: ngspice ignores the ``.ic``
  lines there, and a small RC deck showed the same.
- ``.ic`` with Newton iteration and gmin and source stepping from no first guess: gmin and
  source stepping failed after 3 CPU minutes, as without ``.ic``.
- ``tran ... uic`` with every node voltage of the stopped operating point and vdrv set to its
  running value: the devices' internal nodes cannot take an ``.ic`` ("IC on non-existent
  node") and start at 0 V, so the supply drew 600 mA in the first UI and vdrv was thrown to
  0.94 V before it fell to 0.81 V.

What works is Newton iteration from a ``.nodeset`` of every node of the stopped operating point,
with ``.ic`` on vdrv and the amplifier's two integrator nodes: it converged in 11 iterations and
the transient starts with vdrv at the value held. The lane bench therefore finds the stopped
operating point of its own deck once with the transient op, and starts the transient from it
with the characterisation's running values held. The stopped operating point replaces the
transient op that the lane's transient used to run, so it costs no more. With the lean retimer
this Newton iteration failed as well, and the start now pins most of the transmitter (next
notes).

Newton from the stopped point failed after the retimer redraw
-------------------------------------------------------------

With the 148-device retimer the lane's Newton iteration from a ``.nodeset`` of its stopped
operating point no longer converged at typical (``signoff sim`` of the lane at 3ff8cae). ngspice
then fell back on the transient op, which drops the held ``.ic`` lines, and the lane started from
the clocks stopped (``running_start = 0``, vdrv 0.8566 V against 0.8531 V held). With the pads'
common mode moved as well, the transient op itself failed, and so did Newton with gmin stepping,
and Newton with a tenfold iteration limit had not converged after 13 CPU minutes. Floating
dynamic nodes make the lane's DC problem nearly singular with the clocks held.

Pinning every node of the stopped point with ``.ic`` made Newton converge at once, but the first
time step failed: the printed point carries seven digits, so the forcing conductances drove
megaamperes through the channel's inductors between pinned nodes, and the MIM capacitors' inner
nodes of the pads and of vdrv's reservoir held their stopped values against the moved or held
terminal. The lane now pins the transmitter and the pads only, and leaves the channel, the ESD
cells and the driver bias (apart from its three held states) to Newton, which converges in a
few iterations from the moved point.

The stopped operating point spent its time on the channel
---------------------------------------------------------

The lane's stopped operating point took 176 to 196 CPU s a corner in the CI run of 280209c,
while the characterisation's own transient op, on the same transmitter without the channel,
took about 300 Newton iterations and 18 s. The op of the lane deck took 3,102 iterations with
360 rejected steps (``rusage`` of a hand run of its deck at typical), its 50 steps of 4 ns
fighting the channel's LC ladder. An op of 100 ns took as long, because ngspice takes at most a
50th of the op's run as its step, so it ran 50 steps of 2 ns. The stopped point now replaces the channel by its
DC resistance, 12.013 ohm a leg, which gives the transmitter the same DC load, and the lane's
Newton iteration places the linear ladder itself. At typical the stopped point then took 25 CPU s
and the lane read 90.13 mVppd, 0.875 UI, no errors, latency 21 UI and 9.355 pJ/bit, against
90.13, 0.875, 0, 21 and 9.354 in the CI run (``signoff sim`` of the lane at typical of 11a2aee
with this change), and the bench took 1,891 CPU s with fewer runs beside it.

A start-up held for 2 UI kicked vdrv and the common mode
--------------------------------------------------------

Started from the running point with 24 UI of start-up, the lane read 93.47 mVppd, 0.8594 UI and
9.393 pJ/bit against 90.18 mVppd, 0.875 UI and 9.334 pJ/bit from the clocks stopped with 64 UI
(``signoff sim`` of the lane at typical, both on the 148-device retimer). In the 2 UI before the
first clock edge the driver bias lifted vdrv by 20 mV and the pads, held, sent a common-mode dip
of 0.15 V down the channel, which came back at the near end after 32 UI. The model's own eye
also moved by 5 mV between 24 and 32 UI of start-up, because the edges' tails reach back over
the constant bits ahead of the stream. The PRBS lane now holds its clocks for 100 ps only and
compares its bits after 40 UI, which reads 90.13 mVppd, 0.875 UI and 9.354 pJ/bit.

Held clocks in the characterisation did not shorten its wait
------------------------------------------------------------

The characterisation waits 64 UI for vdrv before it takes its edges. Holding its clocks as the
lane does (ph2 and ph3 high) made the dip of vdrv after the first edge deeper at slow, 72 mV
against 61 mV, and vdrv was still 10 mV from its end value at 64 UI (``signoff sim`` of the model
bench at slow). The driver bias's loop, not the stopped state, sets the wait, so the
characterisation keeps its clocks and its 64 UI.

A step limit that did not bind
------------------------------

The transmitter decks ran with a 10 ps step limit, and the median step of the lane at typical
was exactly 10 ps (48.6 time points a UI, a hand count on the lane waveform of the ``lane``
bench). The error control, not the limit, then held the step: with a 20 ps limit the same deck
took 41.9 time points a UI, and only reltol 3e-3 with the 20 ps limit brought it to 29.2 time
points and 113 Newton iterations a UI, against 49.7 and 180. The choice was made against a
reference run (``benches/step_study.py``, results in the datasheet).

ngspice reports elapsed time
----------------------------

The ``zout`` bench printed 7.98 s a UI of "Transient analysis time" for its running deck, while
the process itself used 6.7 CPU s a UI by its resource usage. This ngspice build measures its
analysis times as elapsed time. The command benches print CPU time from the operating system,
and the deck benches print ngspice's analysis time under its own name (``analysis_s``).

The running deck of the impedance bench carried twelve tap_selects
------------------------------------------------------------------

The ``zout`` bench runs the driver bias with the lane's 48 pulse generators to find vdrv at its
running point, and it fed them through twelve segments, tap_select included. tap_select draws
nothing from vdrv and was half the deck's devices. The generators now take the main streams from
the same buffers, with the tap_selects' gate and wire load on each stream line. At typical
vdrv ran at 0.8498 V both ways, the impedance was 47.38 to 51.04 ohm both ways, and the running
deck took 118 CPU s instead of 364 (with reltol 3e-3 as well, ``signoff sim`` at typical without
samples). A run that had not settled 16 UI before its end used to be repeated over 80 UI; it
now fails, and the bench prints how many UI of its window were still settling.

The channel ladder would not coarsen as it stood
------------------------------------------------

The channel's two ladders (1,647 sections a leg of 4 ps, the loss of eight sections lumped into
one, 13,223 equations) cost about 0.5 CPU s a UI on their own, about a tenth of a lane UI once the
transmitter got cheaper. Longer sections failed the ladder's check against the line at 8 GHz
(0.5 dB at most): 5 ps sections in groups of eight lost 0.80 dB more than the line, 6 ps 1.28 dB and
8 ps 6.0 dB. The lumped loss was the cause. Its series part sat in a series arm, and its highest
dielectric branch, which acts as a plain capacitor in the band, was lumped with it, so the error
grew with the square of the section delay. The series loss now sits between two halves of the node
capacitor and the capacitance of that branch is spread over the group, and the ladder uses 7 ps
sections with the loss lumped every six (942 sections a leg, 8,867 equations). Loss sites more than
about 42 ps apart resonated near 10 GHz and were 1.5 to 1.9 dB off the line there, and four fit
poles instead of five broke the fit's own checks, so both were left as they are.

The new ladder's pulse response (400 ps, ngspice with a 1 ps step) is within 0.76 % of the peak of
the inverse FFT of the line's S21 (0.56 % before), SDD21 is −13.997 dB at 1.25 GHz and the flight
time is unchanged at 6.584 ns. The channel alone then costs 0.44 to 0.62 of what it did, at the
same time points a UI (hand runs of the channel with a PRBS7 source at 10 and 20 ps step limits).
In the test's own deck, whose 5 ps step adds about as much error as the sections, the response is
1.25 % off the peak (0.91 % before), inside that test's 5 % limit.

A mismatch sample stopped the calibration transient
---------------------------------------------------

In the CI run of commit 22c3585 the ``zout`` bench stopped in mismatch sample 6 at typical: its
calibration transient ended at 1.847 us with "Timestep too small", trouble with node
``xrep.select_b``, with vdrv held at 0.8511 V. The sample passed in earlier CI runs, whose running
deck still held the tap_selects and so drew its mismatch differently and gave a different vdrv.
With the transient's 0.5 ns step limit at 0.3 ns or 0.25 ns the same deck ran to its end (hand
runs of the sample's own deck). The whole ``zout`` bench with a 0.25 ns limit (``signoff sim`` at
the three corners with ten samples) then passed sample 6 and stopped in sample 5 in the same way.

The stop came 4.2 ns after the clock edge of the high check of code 17, as q fell, and every
stop we made by hand fell on a decision that flips q. At ngspice's default trtol (7) and chgtol
(1e-14 C) the step stayed near its limit until the flip had begun. In a run of the same deck at a
0.48 ns limit that got through, q went from 1.21 V to 0.08 V between two accepted points 0.42 ns
apart. Newton then had to find the flipped comparator, SR latch and synchroniser in one step. It
often failed and got through at an eighth of the step (up to four steps of exactly an eighth of
the limit a run, at limits from 0.1 to 0.7 ns). Now and then its iterate ran off to where
the device models return NaN (ngspice reports the NaN with ``ngdebug`` set), and ngspice starts
each shorter retry from the last iterate, so every retry failed down to the smallest step. The
node named in the stop is only the first one the convergence check meets, which is why it changed
from run to run (``xrep.select_b``, ``code[0]``, ``code[1]``, ``select``). Which flip failed was a
matter of chance. 300 Newton iterations a point stopped at the same point, while a 0.48 ns limit,
Sparse in place of KLU or 1 fF more on select_b moved the stop or removed it. chgtol at 1e-16 C
alone got sample 6 through but stopped sample 5 at a 0.45 ns limit.

The calibration transient now runs with trtol at 1 and chgtol at 1e-16 C. The step then follows the
comparator's regeneration down to about 20 ps before q moves, and the decks of samples 5 and 6 ran
to their end at eight limits from 0.25 to 0.7 ns with no step cut to an eighth. ``signoff sim`` of
``zout`` at commit 65cbd2b finished at the three corners and in all ten samples, with pu_code 0 and
the impedances of the CI run of 22c3585 wherever that run finished (47.21 to 47.47 ohm and 51.13 to
51.27 ohm over the samples, sample 6 at 47.41 and 51.23 ohm). One decision changed. The high check
of code 11 in sample 7, with a DC margin of +2.17 mV, now passes. The old deck fails it at a 0.5 ns
limit and passes it at 0.1 ns, so the old result came from the long steps. The transient takes
about 2.5 times the time points (24,137 against 9,571 at typical), and the bench spends 106 to 149
CPU s a run outside its running deck instead of 49 to 63 s.

The lean retimer's first cuts
-----------------------------

The retimer was redrawn with 148 devices in place of 252: transmission-gate first and select
latches, no clocked keepers (every storage node is rewritten within 4 UI, and at slow no node moved
more than 84 mV toward mid-rail over the walking-one run), a weak keeper on each stream node and one
stream inverter driving both output chains. Three first cuts failed. An 8/4 um stream inverter with
a 6/3 um pre-driver left d4_b settling 340 ps after ph k+2 at slow (319 ps before) and setup fell to
1.147 UI, so both became 12/6 um (309 ps, 1.223 UI). Select gates of 0.3/0.3 um left the mux moving
when the stream latch opened, so they stay 0.6/0.6 um. A 0.3 um NMOS in the first latch, gated two
inversions after the clk8 pin, let a late word through at a launch of -1.5125 ns at fast (10 window
errors), which a 2.4/1.2 um second clk8 inverter and a 0.15 um NMOS mended. With the lean cell the
``retimer`` rows hold or improve at the three corners (setup 1.450, 1.223, 1.598 UI and hold 1.454,
1.641, 1.322 UI at typical, slow and fast, ``signoff sim`` of commit e30e38f) and the launch window
of ``benches/retimer_window.sp`` is 50 ps wider on the late side at every corner. The lane has not
been run with it.

The calibration transient's cost
--------------------------------

With trtol at 1 the calibration transient of all 64 checks took 24,137 time points and 92,256
Newton iterations at typical, 75 CPU s alone and about 115 in a CI run, in each of the 22 runs
that make it (three lanes, three model benches and their fault, thirteen impedance runs). Three
settings were run on the decks of the CI run of 280209c. The default trtol with chgtol at 1e-16 C
alone took 43 % fewer iterations and finished all 16 decks (three lanes, three corners and ten
samples of ``zout``), but it failed the high check of code 11 in sample 7 at +2.17 mV again, the
decision that the long steps had turned before. A 1 ns limit at the default trtol ran on five of
the decks before the trial was stopped, which judges nothing. trtol at 1 with a 2 ns or
5 ns limit had not finished after four minutes, against 75 s at 0.5 ns. So the step control stays, and the transient decides fewer
checks: both checks of code 0, where the logic's loop starts, and every check within 16 mV of zero,
where the strongarm's threshold and its kick can turn a decision. The other checks take their
DC margin's sign, and a decided check 10 mV or more from zero that goes against its margin stops
the sweep, because the threshold would then lie outside the band. On the 17 decks of that CI run
(three lanes, three corners and ten samples of ``zout``) the band's 20 or 21 checks gave every
decision of the 64-check runs, and ``signoff sim`` of ``zout`` at typical gave the same table,
code and impedances (47.38 and 51.04 ohm) in 159 CPU s instead of 251.

Looser tolerances and smoother clocks bought little
---------------------------------------------------

Three more settings of the lane deck of the step study agree with its 5 ps reference: a 30 ps
limit at reltol 3e-3, and a 20 ps limit at reltol 5e-3 and 1e-2 (datasheet, Simulation cost).
They took 102 to 106 Newton iterations a UI against 113 for the chosen setting, 6 to 9 % fewer,
because the sources' breakpoints, not the error control, now set most steps: every clock edge is
a breakpoint, after which ngspice starts again from a short step. The 20 ps limit and reltol 3e-3
stay, since the study compares the lane alone and the characterisation's edges, which the model
reads, would take the looser setting too. Clocks drawn as a smooth function of time with no
breakpoints (a hyperbolic tangent of a sine, through the same kit buffers) took 640 time points
and 2,601 iterations over the first 30 UI of the characterisation deck against 809 and 2,991,
13 % fewer iterations, which would not pay for changing every bench's clocks.

The wiring check's start from guesses alone fell back to the transient op
-------------------------------------------------------------------------

The wiring check (the lane deck with a single 1) took its stopped operating point on the
channel's DC resistance and gave every node of it to Newton iteration as a guess only. With the
clocks held the precharged nodes have no unique point, so Newton failed, and the transient op
ran from the clocks stopped for 70 CPU s (414 CPU s for the bench, ``signoff sim`` of polarity at
typical). Pinned at that point as the lane is, with the pads kept where it left them, the bench
took 330 CPU s and read the same sign.

One start-up for four allocations read the first one low
---------------------------------------------------------

With the four de-emphasis allocations in one run after 24 UI of start-up, the first block's
transition level read 245.1 mV against 248.3 to 248.6 mV in the later blocks. Post 1 matched
its own run of the four-run bench (1.488 dB) while posts 2 to 4 read about 0.045 dB above theirs,
so the blocks did not sit on the same vdrv (``signoff sim`` of deemph at typical, against the CI
run of 280209c). With 40 UI of start-up, the lane's, the first block reads
247.8 mV and every block sits on a settled vdrv (1.525, 3.470, 5.959 and 9.462 dB).

The tap words launched on the rising edge of clk8 reached the retimers late at slow
-----------------------------------------------------------------------------------

tamseg_ctrl launched its pre, main and post words from rising-edge flip-flops. Routed, they
reached the ports about 1.1 ns after the rising clk8 edge at slow, 0.6 ns of it the block's own
clock tree, while the retimer keeps every stream bit 1 UI clear of its window only up to a launch
of about 0.7 ns there. The flow's setup slack at slow was −0.514 ns (CI run of d65cad8). The words
now leave on the falling edge, from rising-edge flip-flops on an inverted clk8, and reach the same
retimer window. The SDC bounds them per corner against the rising edge (latest) and the falling
edge (earliest). In a ``signoff sim`` run of the flow bench (commit d978d2e) the tap words have
1.103 ns of setup slack and 0.859 ns of hold slack at slow, and the block's worst setup slack at
slow is 0.090 ns, on an input path into the segment search.

The pulse generator slip stopped the model bench at slow
---------------------------------------------------------

The characterisation stopped the model bench when the segment's rising step crossed half height
1.5 UI or more after its window opened, when its rising and falling steps differed by more than
20 %, and when either step went the wrong way. Those are figures of the circuit, and a bench
that stops on them catches nothing. With the pulse generator slip the step crossed half height
2.14 UI after its window opened at slow, the bench stopped there, and the fault was not counted
although typical gave 0 UI (CI run of d65cad8).

The bench now prints the steps, their mismatch and each edge's half-height crossing
(``rise_step_mv``, ``fall_step_mv``, ``step_mismatch_pct``, ``rise_crossing_ui``,
``fall_crossing_ui``) and goes on to the model's eyes. A segment that does not step up for a 1
and down for a 0 gives a closed statistical eye and 0 UI of margin. The bench still stops on a
run that misses the edges or holds a value that is not finite. The lane likewise prints a closed
transistor eye and leaves out the model's error against it, and the wiring check prints a sign
of 0 when the near end moves less than 50 mV.

The clean design prints the same model figures as before at typical, and with the slip every
corner runs to its end (``signoff sim`` of ``model`` on 5eabaae and on a patched copy of it).
The eye height is the model's peak-distortion height:

===============  ==================  ===============  ==================  =======
``model`` run    rise crossing (UI)  eye height (mV)  timing margin (UI)  CPU (s)
===============  ==================  ===============  ==================  =======
clean, typical   0.977               68.36            0.5078              238
slip, typical    1.107               −13.78           0                   238
slip, slow       2.134               −153.64          0                   253
slip, fast       0.822               37.65            0.375               224
===============  ==================  ===============  ==================  =======

At fast the pulse ends soon enough for the eye to stay open, so the fault is caught at typical
and slow.

A cold lift from resistor ratios also raised the crossed case
-------------------------------------------------------------

The switching stage's mean segment current read 0.621 mA at slow and -40 C while its static copy
read 0.694 mA (``signoff sim`` of driver_bias before the change), because the pulsed devices lose
current at every handover and lose most where they run closest to threshold. A target that
follows the ratio of rhigh to rppd (tc1 of -2300 and 170 ppm/K) rises in the cold, but the
crossed case of the headroom and pulse-width rows moves only rppd to its best case and leaves
rhigh and rsil at their worst, so that ratio is highest there and vdrv and the pulse width rise
with it. A replica gate held 0.13 of a PMOS diode's V_SG under vdrv lifted the cold case too, but
that drop was only 3 mV larger at slow and -40 C than at typical (55 mV), so it worked as a
fixed offset and took four devices (DC operating points of the driver bias alone, by hand, with
470 ohm on vdrv). The replica's gate now sits on a tap at 0.929 of vdrv, which does the same
with two resistors and lifts the MUX devices most where their current rises fastest with the
gate. The hot slow corner, whose devices have the lowest gm/I, gains least, so typical had to
rise a little to keep it over 0.65 mA. The mean now reads 0.667 mA at slow and -40 C, 0.659 mA
at slow and 0.803 mA at typical, and the crossed pulse is 1.129 UI wide against 1.130 before
(``signoff sim`` of driver_bias and pulse).

The fast corner's word bounds miss with ff transistors, hot and at low supply
-----------------------------------------------------------------------------

With the tap words launched from the falling edge of clk8, the ``retimer`` bench runs the walking
one and zero at the latest and the earliest launch of its corner's window (``make retimer-window``,
0.97 and −1.52 ns at fast). At ff, 1.14 V and 105 C (``signoff sim`` of ``retimer`` at fast with
``--at temp=105 --at vdd=1.14``, commit 113a189) the earliest launch gave 19 window errors and
−0.039 UI of setup, and the latest launch gave 0.894 UI of setup. The slower transistors move the
window in by 30 ps at the earliest end and 50 ps at the latest (−1.49 and 0.92 ns there), while the
bounds come from the fast corner alone. At the earliest end clk8's falling edge reaches the retimer
0.170 ns after its source edge against 0.139 ns at fast (the sweep's runs at −1.49 and −1.52 ns), so
the first latch closes on the previous word 30 ps later and the new word gets in while it is still
open. The logic's arrival at that case has not been timed, so it is open whether the routed words
reach those launches there. The fast bounds are now the inner ones of the two windows (0.92 and
−1.49 ns, −1.406 ns at the pins), so the benches at fast launch at −1.49 ns and the SDC holds the
routed words to them at the fast corner. The slow-and-cold case holds at the slow corner's bounds
(setup 1.025 UI, hold 1.612 UI).

The lane at slow loses far-end eye at the retimer's latest launch
-----------------------------------------------------------------

With the words launched at the slow corner's latest bound (0.78 ns, where the retimer keeps every
stream bit 1.022 UI clear of its window) the slow lane had 0 errors, but its far-end eye fell to
63.74 mVppd and 0.734 UI against the model's 76.79 mVppd, so the model row failed at 20.49 %
(``signoff sim`` of ``lane`` at slow, commit c75831a). The same lane with only the slow launch
changed by hand gave 76.90 mVppd, 0.859 UI and 0.09 % at 0.60 ns, and 73.50 mVppd, 0.844 UI and 4.6
% at 0.70 ns. The near-end eye stayed at 164.3 mVppd in all three, and the model, which takes a
single edge from the characterisation, hardly moved (76.79 to 76.97 mVppd). So a launch that meets
the retimer's 1 UI margins still costs the transistor lane far-end eye at slow, and the retimer
bench alone cannot set the latest bound there. At typical the lane at 0.89 ns gave 87.84 mVppd and
1.71 % (90.13 mVppd and 0.5 % at 0.60 ns in the CI run of d65cad8). The cause in the segment has not
been found. The slow corner's latest bound is now 0.60 ns, where the lane keeps the eye and the
model agreement of every earlier run, and the SDC holds the routed words to it. The routed logic's
words arrive about 0.3 ns before the rising edge at slow, so the tighter bound costs it nothing.

Model channel overflows on shorter lengths
------------------------------------------

When the channel's sections were lengthened from 4 to 7 ps, the ladder's cut-off fell from 80 to
45 GHz, inside the link model's FFT band. A channel shorter than about 0.78 of the 14 dB one still
passes more than the model's cut-off level at 20 GHz, so the model computes its transfer over the
whole band, and there each section multiplies the ladder's ABCD by more than 2 until the products
overflow. Link.from_characterisation at a length scale of 0.7 or 0.5714 (8 dB) gave a NaN pulse.
The cascade is now scaled back to a largest entry of 1 after every arm and its factor kept as a
logarithm, so the transfer underflows to zero past the cut-off. At 8 and 11 dB the model's pulse
is the pulse of scikit-rf's S21 of the line within 2 % of its peak (``tests/test_model.py``).

Run lengths chosen by the corner's name stopped the impedance bench at ff, hot and low supply
---------------------------------------------------------------------------------------------

The impedance bench's running run lasted 37 UI at any corner named fast, and the
characterisation sent its step at bit 36 there, because vdrv settles in 19 UI at the fast
corner. With ff transistors at 1.14 V and 105 C vdrv needs 46 UI, so the bench stopped with "vdrv
did not settle within 1 % of its mean in 37 UI" and printed no impedance (``signoff sim`` of
``zout`` there at da9c895, 49 CPU s). At slow the 80-UI run passed the 1 % band but took its mean
at 0.9214 V while vdrv still rose by about 0.3 mV a UI, against 0.9255 V at the end of the lane's
longer characterisation.

Both runs now pause every few UI and go on until the four 4-UI means of vdrv over the last 16 UI
lie within 1 mV of each other (``model/settling.py``). The characterisation pauses before each
word that could carry its step, and sends the step by altering the pre word sources. At commit
3a8e63b the impedance bench ran 76 UI at ff, 1.14 V, 105 C (42.68 to 46.70 ohm, vdrv 0.8696 V,
103 CPU s) and 108 UI at slow (52.17 to 56.37 ohm, vdrv 0.9255 V, 119 CPU s against 95 s). The
characterisation's step went out at bit 56 at fast and at bit 64 at typical, against 36 and 48
before, because vdrv's tail still moved by more than 1 mV over 16 UI at the old bits. That costs
about 65 CPU s at fast and 50 s at typical for each characterisation.

A lane that missed its running start went on from the stopped point
-------------------------------------------------------------------

The lane compared vdrv alone at its first time point with the running point it held, and on a
miss printed a note and went on from the stopped operating point, from which vdrv needs about 60
UI at slow against the lane's 40 UI of start-up. At fast the stopped and running vdrv differ by
only 1.7 mV while the amplifier's states differ by 26 to 29 mV, so the check could pass a
fallback. The lane now writes vdrv, ``xbias.zero`` and ``xbias.amp``, compares all three with
the held values within 1 mV and prints ``start_missed``, which the row ``lane_running_start``
holds at 0, with every other figure still printed. The row ``lane_vdrv_settling`` holds vdrv's
settling within the 40 UI of start-up. At typical and slow all three states started 0.000 mV from
the held values and vdrv settled after 4 and 6 UI (``signoff sim`` of ``lane``, commits 3a8e63b
and d4018d3, 1,050 and 1,216 CPU s). At ss, 1.14 V, 105 C with rppd at its best case, where the
fallback had been seen with vdrv at 1.004 V against 0.9938 V, the lane now started from its
running point (vdrv 0.9948 V, every state 0.000 mV off) and read 0 errors, 87.20 mVppd and
0.875 UI with vdrv settled after 4 UI (commit 5e3fa56, 1,192 CPU s). Its characterisation sent
the step at bit 112 and drifted 0.97 mV after it. Why Newton converged there this time was not
looked into, so a fallback can still happen, and the row then fails.

The impedance transient read low while vdrv settled and with a coarse step at fast
----------------------------------------------------------------------------------

The first run of ``benches/zout_transient.py`` at slow (``signoff sim`` of ``zout_transient``, the
tree of commit d195c1b before it was committed), with its windows from 64 UI after the clocks
start, read the low side at 47.24 ohm against 52.24 ohm quasi-static. vdrv was still settling
there, and out_n follows vdrv almost one for one, so out_n moved 2.4 mV every 4 UI across the
windows and the mean of the windows on either side of the step missed the step's baseline. With the
windows from 120 UI it read 52.19 ohm. At fast the same deck with the running deck's 40 ps step
limit read 40.45 against 42.61 ohm (``make zout-transient`` on commit b427628). Both outputs spike
by 0.1 to 0.2 V at every handover, and the step control fell into a pattern that moved 4-UI means
of out_n by up to 7 mV. The same deck at a 10 ps limit, run by hand, gave 42.54 ohm with steady
means. The bench now starts its windows at 120 UI and runs at a 10 ps limit.

The eye monitor ranks pre 0, post 3 above pre 0, post 4
-------------------------------------------------------

The first climb took a neighbour as better when its monitor was more than 2 mV higher. A replay of
that rule around the model's far end (``python -m tb.replay`` with ``--losses 14 --tie-mv 2``, 20
noise seeds at each corner, the rule in Python rather than the logic) ended at pre 0, post 3 in 5
of 20 runs at typical, 3 at slow and 10 at fast, 17.9 to 19.2 mV of worst-case height below pre 0,
post 4. Without noise a PRBS7 window reads 51, 44 and 57 mV at pre 0, post 3 against 50, 44 and
56 mV at pre 0, post 4 (typical, slow, fast), because it has no run longer than seven bits and
hardly sees the long post-cursor tail that the fourth post segment removes, while one window's
monitor moves by about 1.3 mV rms with 2 mV rms of noise. Monitors within 4 mV are now a tie,
which goes to more tap segments. The same replay with 4 mV ends at the best allocation in 59 of
those 60 runs (fast, seed 16, ends at pre 0, post 3), and the 30 training runs of the logic bench
end at the best allocation.

The climb ended at its centre when its moves ran out
----------------------------------------------------

After its sixth move the climb probed one more round and then kept its centre, even where a
neighbour had won that round and was better. A round's best was taken to beat the centre, but the
tie band does not chain. A neighbour within 4 mV with more segments wins a round, a later one
within 4 mV of it with still more segments wins again, and that one can lie under the centre. The
climb moves there anyway. In a scratch search over two million random fixed landscapes of the
twelve allocations (the rule in Python), no climb reached six moves in any other way. With window
noise it can also get there by reading a former centre higher. The logic case
``search_move_limit_keeps_round_best`` (clean windows only at pre 2, post 2 at 20 mV, pre 1, post
1 at 27 mV and pre 0, post 2 at 24 mV) swings between the first two. With the logic of commit
2bfd6ba it ended at pre 2, post 2 with train_fail, where pre 1, post 1 passes. The climb now ends
at the better of the centre and the round's best, and train_fail is judged on that window. That
case and ``search_move_limit_keeps_centre``, where the round's best loses to the centre, pass on
commit 338e7a4 (``make logic``). The move to a round's best that loses to its centre is unchanged,
so in such a landscape the climb still spends its moves swinging.

The impedance sweep at ss and −40 C found a wrong point at one code
-------------------------------------------------------------------

Recorded again with the run lengths that follow vdrv, the ``zout`` bench at the slow corner and
−40 C stopped with "code 8 level 0: output resistance −1.02e+03 ohm is not positive"
(``signoff sim`` of ``zout`` with ``--at temp=-40`` at commit 3a8e63b, 266 CPU s for two runs).
Its running run ended at 72 UI with vdrv at 0.8618 V, and with vdrv held there the impedance
deck's DC sweep put out_p of level 0 at 0.831 V at code 8 against 0.793 and 0.796 V at codes 7
and 9, and the probe current lowered it by 36 mV. The same deck run by hand with vdrv at 0.8625 V
gave a positive probe step at every code and level. The DC sweep, whose log shows dynamic
gmin stepping at −40 C, can therefore land on another solution at one code for a change of vdrv
under 1 mV.

The wrong point came from the deck, not from a second state of the circuit. At code 8, probe
point 0, every output level of the run's table sat at its code-31 value and the replica's inputs
at the high check's pair. A hand run of the bench's own deck (its header, netlist and vdrv) that
also wrote out the bench nodes read code[3] at 2.28 V, the other code bits and select at 1.14 V,
and the comparator clock's source at 0.57 V. From code 7 to code 8 four of the five code bits
change, so Newton did not converge within the sweep's iteration limit and ngspice 45 went on with
gmin stepping. There it loaded the deck's PWL and pulse sources at a time of 1 s, the value of the
probe sweep that the DC sweep keeps as its time, rather than at zero. The PWLs of the
calibration's transient were then past their last step, all high, and 1 s is a whole number of
comparator clock periods, which puts that source halfway up its edge. A dc value given ahead of
the PWL did not change it, and plain DC sources stayed right. With vdrv at 0.8625 V Newton had
converged at code 8, so the fallback did not occur.

The impedance deck has no transient, so its register sources and the comparator clock are now
plain sources at 0, and the sweep's decoders alone set the code. The bench also prints the
figures of a probe that gives no positive impedance, with the reason on its error output, rather
than stopping. At ss and −40 C the sweep still falls back to gmin stepping at three points, and
it now reads 51.49 to 55.53 ohm at pu_code 0 with vdrv at 0.8618 V after 72 UI. Every probe
rise lies between 1.14 and 4.06 mV, and out_p of level 0 climbs 1.54 to 1.72 mV a code
(``signoff sim`` of ``zout`` with ``--at temp=-40`` at commit 1d216de, schematic with the
extracted output stage, 135 CPU s). At typical the impedance table is the same, byte for byte,
as before the change (47.24 to 51.04 ohm). The calibration's own DC sweep carried the
transient's PWL sources too, though it needed no gmin stepping in these runs. It now holds the
same plain sources, and at typical its table, the impedance table and the codes are the same,
byte for byte, as before (``signoff sim`` of ``zout`` at typical and at typical, 1.14 V, 105 C,
on 06e13a8 and with the change).

The impedance deck's DC sweep jumps at code 8 at slow and cold
--------------------------------------------------------------

At slow and −40 C the ``zout`` bench stopped with "code 8 level 0: output resistance −1.02e+03
ohm is not positive" (``signoff sim`` of ``zout`` with ``--corner slow --at temp=-40``, tree of
commit 2d1ee21). Its impedance deck sweeps the codes in order, each from the last point. At code
8, where four code bits flip at once, the point without the probe current landed about 38 mV above
its neighbours on both outputs of every level (0.831 and 1.057 V at level 0, against 0.793 and
1.023 V at code 7), and the point with the probe came back to the neighbours' solution, so the
probe's rise came out negative. Codes 7 and 9 read normally. The same case passed at commit
da9c895 (51.49 to 55.53 ohm), when the running run held vdrv at 0.8622 V rather than the settled
0.8618 V, which points to the sweep's numerics rather than to the circuit. It is not
fixed. The bench stops on it because the impedance cannot be read, and the calibration sweep before
it had finished (low-check margin 174.6 mV at code 0).

This is the fault of the note before, whose cause and fix are given there. At commit
1d216de the same case reads 51.49 to 55.53 ohm with vdrv at 0.8618 V.

The high check turned over up to 6.3 mV above its margin in a mismatch sample
-----------------------------------------------------------------------------

With vdrv at its running value the ``zout`` bench put the high check's turnover (between the
largest failing and the smallest passing DC margin of its code table) at 0.53 to 2.29 mV at
typical, and at 3.92 to 6.00 mV and 4.55 to 6.30 mV in mismatch samples 1 and 4, against the
5.2 mV (two code steps) that design review case R3 allows for the comparator (``signoff sim`` of
``zout`` at typical with its ten samples, commit da9c895).

We found the cause in hand runs of the bench's own calibration deck, with the code held near the
turnover and a series source on inp that stepped the high check's margin by 0.5 mV a check. With
ideal sources the strongarm of the typical run turned over at 0 to 0.5 mV, and the same with
3.5 kohm on both inputs, but at 2.0 to 2.5 mV with 5.76 kohm on inp and 5.41 kohm on inn. Those
are the replica's own source impedances in the high check at code 14 (an ac run of the replica,
transmission gates included), and on the replica itself the strongarm also turned over at 2.0 to
2.5 mV. The series resistor of the high node had been sized for a node of 1.16 kohm, but RLH
beside RRX and the low side makes about 0.8 kohm, so the clock kick still pulled inp further down
than inn. In sample 4 the strongarm's own offset was 2 to 3 mV and the imbalance added the rest
(5.0 to 5.5 mV on the replica).

RSH is now 10.4 um (2.76 kohm), which brings inn to within 10 ohm of inp at code 14 (it is 0.2 kohm
higher at code 0 and 0.2 kohm lower at code 31, where the check is far from zero). A first value of
10.35 um gave the same turnovers within one code (-4.45 to 4.54 mV over the samples), but with it
the impedance deck at slow and -40 C stopped on a wrong point at code 12 (output resistance -662
ohm), and in hand runs that deck went wrong at code 8 with 10.3 um. That was the deck's own DC
sweep, whose cause and fix are given under "The impedance sweep at ss and -40 C found a wrong point
at one code", not the replica. The turnovers are now as follows (``signoff sim`` of ``zout`` after a
merge of main with running runs that follow vdrv's settling, commit 91f2a3f). The hand runs at 0.25
mV steps were made with 10.35 um before that merge.

===========================  ======================  ============================
Run                          Code table (mV)         Hand run, 10.35 um (mV)
===========================  ======================  ============================
typical                      -1.85 to -0.12          -0.25 to 0
slow                         -0.54 to 1.05           0 to 0.25
fast                         -1.63 to 0.28           -1.00 to -0.75
ten samples at typical       -4.42 to 3.57           -3.75 to 3.00
ff, 1.14 V, 105 C            -0.32 to 1.52
===========================  ======================  ============================

Before that merge (commit c903dbd) the other crossed cases of the ``zout`` bench turned over at
-0.93 to 0.54 mV (slow, -40 C), -0.55 to 0.93 mV (ss with rppd at its best case) and -1.64 to
0.38 mV (ff with rppd at its worst case), at pu_code 0 as before, while ff at 1.14 V and 105 C
stopped before its calibration because vdrv had not settled in the bench's 37 UI at the fast
corner.

The low check is left as it was. Its inputs see 13.3 to 13.8 kohm on inp against 17.0 kohm on
inn at typical, but it keeps more than 140 mV of margin at code 0 at every corner. The
``strongarm`` bench does not hold the replica, so its figures are unchanged.

The packaged lane's first transient stopped at its initial point
----------------------------------------------------------------

The first deck of the lane with bond wires and the decap cell (slow, built by hand with the
characterisation of the slow lane on 2bfd6ba) took its stopped operating point with the package
in place. The transient op ends while the bond wires' current is still rising, so it left
7.5 mV across each inductor, and the lane's start pinned both ends of them at those voltages.
The initial point then forced 7.5e7 A through the vdd wire and ngspice stopped with "Timestep
too small". The packaged lane now takes its stopped point with the ideal supply, as the lane does,
and leaves the die's vdd and the package's nodes to Newton iteration with guesses only, so the
bond wires start with the IP's own current (0 mV off the running point in ``make lane-supply`` on
a3eb3e7).

The lane at ff, 1.14 V, 105 C fell back on the stopped point
------------------------------------------------------------

The lane's transient starts from an operating point that Newton iteration finds, with ``.ic``
lines that pin the transmitter at its stopped point, hold the driver bias's three slow states at
the characterisation's running values and move the pads to the running common mode, and with
``.nodeset`` guesses for the rest. Only Newton honours the ``.ic`` lines. When it fails, ngspice
runs the transient op, which drops them, and the run starts from the clocks stopped. That
happened with ff transistors at 1.14 V and 105 C (design review, case G4). ``signoff sim`` of
``lane`` there at commit 2bfd6ba started with xbias.zero 59.15 mV and vdrv 6.06 mV from the held
values, vdrv settled after 43 UI with an excursion of 67.93 mV, and the rows
``lane_running_start`` and ``lane_vdrv_settling`` failed.

Hand runs of that bench's own deck to its first time point showed which part of the start stops
Newton.

=================================================================  ==========================
Start                                                              Newton
=================================================================  ==========================
as the bench wrote it                                              failed
the three states held at their stopped values                      failed
the driver bias's other nodes pinned at the stopped point as well  failed
pads at the stopped common mode, states held or stopped            converged in 7 iterations
pads moved, no guess on the pads' followers                        converged in 6 iterations
pads moved, guesses on the near pads' capacitor nodes only         converged
pads moved, guesses on the far pads and the receiver only          failed
=================================================================  ==========================

The guesses on the far end (rx_p, rx_n and the far pads' capacitor nodes), which the bench took
from the stopped point moved by the common-mode shift (22.5 mV at this case), are what stopped
Newton. At the three corners the shift is 65 to 427 mV and Newton converged with the same kind
of guesses, so the size of the move is not the cause, and why they fail at this case alone was
not found. They are not needed, because the channel, the pads' capacitors and the far end are
linear and carry no common-mode current at DC, so Newton places them from the pinned pads. The
lane now gives them no guess. Started that way, the lane decks of commit 2bfd6ba at typical, slow
and fast (8 Newton iterations each) and hand runs at ss, 1.14 V, −40 C also converged. The lane
at ff, 1.14 V, 105 C is recorded in the crossed corners.

The model read the slow and cold eye 15 % high against a lane that started elsewhere
------------------------------------------------------------------------------------

The model takes the bits before the stream to repeat its first bit, so it predicts the far end of
a channel that has carried that bit for ever. The transistor lane started from its stopped point
instead. With ss transistors at 1.14 V and −40 C (design review, case G5) the pads began at their
stopped difference of 309 mV, because the retimers' held state sends ones and the stage then
draws more current than when running, while the stream began with six zeros, for which the model
gives −118 mV at the channel's DC. The transmitter also sent its held ones for the 6 UI of its
pipeline. The channel's slow tail carried that history into the compared bits. On the same bits,
the far end less the model's fell from about 75 mV at the first bit to 12 mV at bit 40, where the
compared bits start, and 2 mV at bit 100, and it lifted the early zeros that set the transistor
eye (84.74 against 97.41 mVppd, ``signoff sim`` of ``lane`` at commit 2bfd6ba). The lane's own near
end, passed through the channel's near-to-far transfer, gave its far end within 1 mV on 4-UI
means, so the channel model was not at fault.

The stream now starts in the PRBS's run of seven ones, which the held retimers also send, and the
pads start at the running common mode and at the difference that the model gives a run of ones at
the channel's DC (``start_difference_mv``, 117.7 mV there). Hand runs of the same lane with its
characterisation and codes gave the following, and ``signoff sim`` of ``lane`` there at commit
2343273 repeated the last row to the digit.

===========================================================  ==========  ==========  =========
Start                                                        Transistor  Model       Error
                                                             (mVppd)     (mVppd)     (%)
===========================================================  ==========  ==========  =========
stopped difference, stream from the PRBS's start (2bfd6ba)   84.74       97.41       14.96
pads at +118 mV, the sign of the held ones                   87.14       97.41       11.77
pads at −118 mV, the model's level of the first bit          88.79       97.41       9.71
stream from the run of seven ones, pads at +117.7 mV         87.28       96.84       10.96
===========================================================  ==========  ==========  =========

With the new start the slow drift of the far end against the model is gone (under 3 mV from the
first bit on). What remains is a pattern-dependent difference of about ±5 mV, which lowers the
worst ones and raises the worst zeros. Part of it is the edge. A characterisation run with all
twelve segments on the step (the bench's own deck with every segment on pre, by hand) gives the
same settled level per segment (35.40 mV) but an edge about 10 ps later (half-height crossing at
1.346 against 1.321 UI), and the model with those edges reads 94.01 mVppd instead of 96.84, so
about 3 mV of the 9.6 mV. vdrv is not the cause either, because the characterisation sent its
step at bit 72 with vdrv's 4-UI means within 0.84 mV of each other and vdrv drifted 0.60 mV after
it. The rest was not found. The model keeps the one-segment edges, because
a change there moves every corner's model figures and the timing margin row, which were not
rerun for it.

At the three corners the new start leaves the rows met and moves the model's error up by 0.6 to
2 points, because the old start's history had partly offset the model's own excess there
(``signoff sim`` of ``lane`` at commit 9bb4e7a against 2bfd6ba).

==========  ========================  ========================  ======================
Corner      Transistor eye (mVppd)    Model eye (mVppd)         Model error (%)
==========  ========================  ========================  ======================
typical     99.15 (100.31)            104.87 (104.14)           5.77 (3.82)
slow        85.10 (85.21)             89.86 (89.01)             5.59 (4.45)
fast        114.32 (114.07)           117.38 (116.40)           2.68 (2.04)
==========  ========================  ========================  ======================

Every run had 0 errors in 127 bits, all three held states 0.000 mV from the running point and
vdrv settled after 4, 6 and 4 UI. The pads started at 90.1, 78.8 and 100.7 mV against stopped
differences of 168.5, 101.9 and 235.0 mV. The wiring check (``signoff sim`` of ``polarity`` at
typical, commit 9bb4e7a) found its start by Newton iteration as well and read sign 1 in 254 CPU s.

The summed MUX current dips at every handover
---------------------------------------------

The ``handover`` bench adds the MUX currents of two adjacent generators of one segment, from the
middle of one pulse to the middle of the next, and divides by the on current. With the present
generator the sum falls to 0.702, 0.559 and 0.340 of on at slow, typical and fast and rises to
1.214, 1.312 and 1.408, and the crossed case (slow, rppd at 234 ohm per square) gives 0.969 and
1.143 (``signoff sim`` of ``handover`` on 698d933, whose generator is that of 2bfd6ba). The rows
ask for 0.8 to 1.25.

The closing edge of window k is the opening edge of window k+1. At typical the incoming gate falls
from 1.17 V, not from vdrv, and takes 80 ps to reach 0.1 V, so the output PMOS turns on about 60 ps
after ph_b crosses half supply. Its falling gate pulls the incoming pulse node from 0.27 to 0.15 V,
and the outgoing gate's rise lifts the outgoing node from 0.865 to 0.960 V, which alone gives 1.34
of on before the incoming device conducts. The incoming node then rises from 0.43 to 0.71 V in
35 ps and needs another 50 ps to reach 0.85 V, while the outgoing one falls from 0.86 to 0.43 V
in 25 ps. The MUX device conducts 3 % of on at 0.48 V and 48 % at 0.71 V, so the current rises far
more slowly than it falls.

We shifted the outgoing current in time in a hand run of the deck at typical and read the sum at
each shift, and compared the runs below at slow and fast. With these edges the sum reaches 0.8 only where the width at half height is 1.10, 1.115 and 1.095
UI (typical, slow, fast), at the limit of the width row, and the outgoing node's lift keeps the
maximum at 1.30 to 1.40 whatever the lead. The edges themselves have to change, not only their
timing. The following were tried in hand runs of the ``handover`` deck with the changed netlist
(minimum / maximum of the sum, and the width at half height in UI):

================================  ==============  ==============  ==============  ===========
Change                            typical         slow            fast            crossed
================================  ==============  ==============  ==============  ===========
none                              0.56 / 1.31     0.70 / 1.21     0.34 / 1.41     0.97 / 1.14
  width                           1.067           1.098           1.037           1.130
MPO 16 um, MNA, MNE 3.2 um,       0.48 / 1.37     0.34 / 1.26     0.28 / 1.49     0.58 / 1.18
MGE 4 um, MNS 6 um
MGE 2 um                          0.92 / 1.28     1.00 / 1.36     0.64 / 1.35     1.00 / 1.58
  width                           1.130           1.200           1.079           1.231
MNA, MNE 3.6 um                   0.93 / 1.37     1.00 / 1.26     0.71 / 1.39     1.00 / 1.50
  width                           1.127           1.167           1.083           1.198
RW 16 um (higher precharge)       0.75 / 1.30     0.83 / 1.20     0.58 / 1.40
  width                           1.096           1.119           1.076
3.4 fF from enable to p,          0.77 / 1.15     0.83 / 1.33     0.59 / 1.07     0.86 / 1.54
MEA, MEB, MGA, MGB, MGD 1 um
  width                           1.135           1.212           1.084           1.241
direct pull-down, see below       0.82 / 1.21     0.83 / 1.19     0.72 / 1.25     0.87 / 1.14
  width                           1.096           1.090           1.082           1.082
================================  ==============  ==============  ==============  ===========

A larger output device with stronger gate drive made the incoming node's dip deeper (0.06 V at
typical), and the sum fell further. Timing alone and a higher precharge lengthen the overlap,
which widens the pulse at every corner. A capacitor from enable to the
pulse node took back most of the outgoing node's lift (0.82 V against 0.92 V at fast), but it
loads enable, which then rose too late at slow, and it lifted the precharge.

The last design (commit 36191b6) changed the edges. An inverter of enable supplied from vdrv
drives a 6 um pull-down on each pulse node that ends the pulse without the foot, so the fall is
fast at slow and the end comes later where vdrv is lowest. A 5 um PMOS with source and drain on
the pulse node and its gate on enable takes back the charge that the output devices put on the
node as the gate rises. MPO is 16 um, MNA 3 um, MNE 6 um and MGE 7 um (both in two fingers), MED
3 um, MEA and MEB 1.3 um so that enable still rises before the window at slow, MNB 4 um and RW
10 um. It met both handover rows at typical, slow and the crossed case, and the width rows at
every corner including the crossed one (1.082 UI). At fast the sum still fell to 0.72. The
``driver_bias`` bench on that commit, however, gave 0.642 mA of segment current at slow against
0.65 mA and 24.3 mV of vdrv ripple against 20 mV (``signoff sim`` of ``driver_bias``, slow),
against 0.659 mA and 13.8 mV for the present generator (CI run of e7c3330). Hand runs with a 3 um pull-down, or a
1.5 um inverter and a 4 um pull-down, kept 0.652 and 0.665 mA but still gave 22.3 and 21.8 mV.
The design also cost energy: the generators' share rose from 1.61 to 2.79 pJ/bit at typical
(``pulse``), and the clock pins grew from 9.5 to 11.5 fF (ph_a) and from 28.6 to 30.0 fF (ph_b)
per generator, which takes a lane phase net to about 690 fF against the 640 fF that the clock
buffer was sized for. It was not kept, because it misses two rows that the present design meets.

The present generator stays, and ``handover_current`` and ``handover_overshoot`` stay open. A
design that meets them has to bring the sum to 0.8 at fast, where the pulse (1.082 UI) is still
shorter than its edges need, and keep vdrv's ripple and the slow segment current. The design of 36191b6
drew 10.0 and 14.9 fC per generator and UI from vdrv at typical and slow, against 4.19 and 6.61
for the present generator (``pulse``), through the inverter on vdrv and the pull-down fighting
the output PMOS before its gate has risen. vdrv then settles later (62 UI at slow against 57), and
most of the ripple figure is that settling. In a hand run of the ``driver_bias`` deck at slow
with the 1.5 um inverter and 4 um pull-down, vdrv moved by at most 13.6 mV within each 4 UI of the
row's window, while its 4-UI mean still rose from 0.905 to 0.917 V across it. A design that meets
the handover rows has to draw no more from vdrv than the present one.
