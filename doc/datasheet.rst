tamseg datasheet
================

tamseg is a 2.5 Gb/s NRZ transmitter slice for the host link of an accelerator, on IHP SG13G2
1.2 V CMOS. It takes three 8-bit tap words at 312.5 MHz (pre, main and post), retimes them with
four 625 MHz phases into 4-UI streams, and sends them through a twelve-segment FFE whose
segments each pick a tap and a sign. Each segment cuts its streams into 1-UI pulses with
precharged pulse generators. The pulses drive a stackless quarter-rate 4:1 MUX that is the input
stage of a tailless CML driver on rppd loads, with binary-weighted pull-up current sources beside
the loads.

The MUX gates are driven to a regulated rail vdrv rather than to the supply, so the segment
current no longer follows the corner. After reset the control logic (tamseg_ctrl) calibrates the
pull-up current against a replica and a StrongARM comparator, then searches the segment
allocation with the far end's error reports, then sends data. This revision describes the lane at
three corners with the output stage drawn and extracted and the other blocks on schematics, with
the codes that tamseg_ctrl finds around the link model, and the logic through the stock
place-and-route flow.

Operation
---------

The unit interval is 400 ps. Phase ph k is high from UI k to k+2 of every four, and clk8 is high
for the first four UI of every eight. tamseg_ctrl launches its tap words on the falling clk8
edge, and a word launched there is caught by the retimer's first latch, which is transparent
while clk8 is high from the next rising edge on and closes at the falling edge after it, and its bits 4 to 7 by a second latch
(transparent while clk8 is low). Stream latch k is transparent while ph k+2 is high, and takes bit
k from the first latch and then bit k+4 from the second, chosen by a select that is clk8 delayed
by k+1 UI. Bit k therefore leaves in pulse window k+4 and bit k+4 in window k+8, with the stream
stable for at least 1 UI on each side of its window.

Pulse generator k of a segment fires while ph k is high and ph k+1 is low. During the UI before
its window the pulse node is precharged through an rppd to a level held by a diode clamp near the
MUX device's threshold, and in the window it is pulled to vdrv. Generator k's p output
drives down_n[4s+k], which pulls out_n low, so a 1 makes out_p − out_n positive. At any moment
each segment has exactly one of its eight MUX devices on, so the driver current is steered and not
switched.

Segments are allocated as a thermometer code, pre first, then post, then main. The pre and post
segments run with sign 1, which inverts their stream and gives the FFE its negative taps.

Handover
--------

The edge that closes window k of a segment opens window k+1. On it the outgoing generator drops
enable through MED, MGE lifts its output PMOS's gate, and MNS pulls the pulse node to ground
through the foot, while the incoming generator pulls its gate low through MNA and MNE and its
pulse node rises from the precharge to vdrv. The rising path is one stage shorter, so the incoming
node crosses half height first, 26.9 ps ahead at typical (39.2 ps at slow, 14.9 ps at fast). The
MUX current follows its gate only above the device's threshold, about 0.46 V at typical, so a
lead at half height does not by itself hold the segment's current. The closing edge also lifts
the outgoing node above vdrv through the output devices, and the opening edge pulls the incoming
node down by a similar amount.

The ``handover`` bench runs two adjacent generators of one segment on their lane phases and
clock buffers, with vdrv from driver_bias, each output into a MUX device with its drain at the
nominal low output level. It hands over p to p, p to n, n to n and n to p, and for each it takes
the sum of the four MUX currents from 200 ps after the outgoing node crosses half of vdrv on its
way up to 200 ps after the incoming one does, as a fraction of the on current. The on current is
the mean of that sum over the middle 200 ps of both pulses. The rows hold the lowest and the
highest value of the four handovers between 0.8 and 1.25.

The generator does not meet them yet (``signoff sim`` of ``handover`` on 698d933, generator of
2bfd6ba; ``pulse`` with the same generator). The four handovers agree within 0.02, and the table
gives the p to p handover for the crossing and the time under 0.9. The CI run of d1e4458 gave the lowest and
highest sums within 0.001 of these at every corner and at the crossed case.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Slow, rppd 234 ohm/sq
     - Row
   * - summed current, lowest (of on)
     - 0.559
     - 0.702
     - 0.340
     - 0.969
     - at least 0.8
   * - summed current, highest (of on)
     - 1.312
     - 1.214
     - 1.408
     - 1.143
     - at most 1.25
   * - the two currents cross at (of on)
     - 0.28
     - 0.36
     - 0.18
     - 0.49
     -
   * - time under 0.9 of on (ps)
     - 68
     - 69
     - 71
     - 0
     -
   * - outgoing node, on the edge and at its peak (V)
     - 0.865, 0.960
     - 0.932, 1.007
     - 0.812, 0.920
     - 1.001, 1.065
     -
   * - incoming node, on the edge and at its lowest (V)
     - 0.273, 0.147
     - 0.217, 0.125
     - 0.320, 0.187
     - 0.244, 0.164
     -
   * - pulse width at half height (UI)
     - 1.067
     - 1.097
     - 1.037
     - 1.129
     - 0.9 to 1.1
   * - MUX current while precharged, of its on current
     - 0.57 %
     - 0.27 %
     - 1.66 %
     - 0.40 %
     - at most 5 %
   * - pulse generators' share of the energy (pJ/bit)
     - 1.61
     - 1.51
     - 1.73
     - 1.58
     -

A redesign with a pull-down on each pulse node driven by an inverter of enable from vdrv, and a
dummy PMOS on enable that takes back the closing edge's charge (commit 36191b6), gave 0.82 / 1.21,
0.83 / 1.19, 0.72 / 1.25 and 0.87 / 1.14 (lowest / highest, typical, slow, fast, crossed case),
1.096, 1.090, 1.082 and 1.082 UI of width, 0.03, 0.003, 3.2 and 0.002 % of off current and 2.79,
2.60, 3.01 and 2.71 pJ/bit for the generators (hand runs of the ``handover`` and ``pulse`` decks
with its netlist). It cut the switching segment current at slow to 0.642 mA and raised the slow
vdrv ripple to 24.3 mV (``signoff sim`` of ``driver_bias`` on 36191b6), so it was not kept and
the generator above is the one in the design. The design failures give the attempts.

Driver bias
-----------

A MUX device gated to the supply carries a current that spreads about 2.4 to 1 between the fast
and the slow corner. The pulse generators therefore pull the MUX gates up to vdrv, which
driver_bias regulates so that a 1:4 replica of a MUX device, with its drain held at the nominal
low output level by 4 R_ref from vdd, carries (vdd − V_ref) / (4 R_ref), with 4 R_ref = 2.21 kohm. R_ref is an
rppd and V_ref an rppd divider of vdd (0.70 vdd), so the current follows vdd over rppd and the
swing across R_TX follows the supply. The replica's gate sits on an rppd tap at 0.929 of vdrv,
while the MUX devices are gated at the full vdrv. The pulsed devices lose current at every
handover, and lose most where they run closest to threshold (slow and cold), so the tap makes
the loop lift vdrv most there, and the switching stage's mean segment current stays above
0.65 mA at every corner and at the slow corner at −40 C. An amplifier drives the gate of a 160 um PMOS pass device through
a mirror buffer, so the loop settles within 64 UI once the clocks start from a stop
(``driver_bias`` bench, row ``vdrv_settling``). The lane starts from the running point that its
own characterisation reached, so it needs only 40 UI of start-up, and its row
``lane_vdrv_settling`` holds vdrv's settling within them. A
bleeder of two MUX fingers gives vdrv an operating point below vdd with the clocks stopped, and a
27 pF cap_cmim reservoir holds the UI-rate ripple. Every UI exactly one pulse node of each
segment rises, so vdrv supplies the same charge whatever the data.

The output stage has 96 MUX devices of 7 um by 0.4 um (four fingers), sized so that vdrv stays at
least 120 mV under vdd at ss, 1.14 V and 105 C with rppd at its best case. The loads are rppd,
51 ohm per side at typical with both heads.

Calibration and training
------------------------

The pull-up calibration starts at pu_code 0. At each code the strongarm first checks that the
replica's low side is above ref_low (0.70 vdrv, about 0.16 V above the MUX device's saturation
voltage), then that its high side is below ref_high (0.918 vdd). It stops at the first code that
passes both and steps up while only the low check fails. If the high check fails first, the top
code is reached or the time-out expires, cal_fail is set and the code returns to 0, which leaves
the impedance to the loads.

The strongarm's clock edge kicks both of its inputs (80 to 190 mV through 5 kohm over the corners,
``strongarm`` bench), so a check turns over at its DC margin only where both inputs see the same
source impedance. In the high check a series resistor on the replica's high node brings inn to the
5.8 kohm of ref_high (transmission gates included) near the codes where the check turns over. The
turnover then lies within the 5.2 mV that design review case R3 allows for the comparator (two code
steps). The table gives it as the largest failing and the smallest passing margin of the ``zout``
bench's code table (schematic, commit 91f2a3f). The low check keeps more than 140 mV of margin at
code 0 at the three corners, so its inputs are matched less closely (13.3 to 13.8 kohm against 17.0
kohm at typical).

=========================  ==========================================
Run                        High check turnover above its margin (mV)
=========================  ==========================================
typical                    -1.85 to -0.12
slow                       -0.54 to 1.05
fast                       -1.63 to 0.28
ten samples at typical     -4.42 to 3.57
ff, 1.14 V, 105 C          -0.32 to 1.52
=========================  ==========================================

The impedance is measured at the running point. The ``zout`` bench first runs the driver bias
with the lane's 48 pulse generators and output stage on vdrv and the clocks running, then holds
vdrv at the mean of its last 16 UI while the replica is swept, the logic picks the code and the
output stage is measured at 13 levels. The characterisation that the model and the lane train on
sweeps the replica with the driver bias at its own clocks-stopped operating point, about 4 to
12 mV above the running vdrv. Both give pu_code 0 at every corner.

The impedance figures are quasi-static. The ``zout`` bench holds vdrv with a source at the
running mean, wires the MUX gates of the open windows to vdrv and every other gate to vss, and
takes each output's resistance from the DC rise of both outputs for a 100 uA step into out_n,
with the receiver's share taken out. With the clocks running, the on gates fall short of vdrv at
each handover and the precharged gates conduct a little, so ``make zout-transient`` checks the
figure at slow and fast. It runs the driver bias, the 48 pulse generators and the output stage
with the clocks running and every segment pulling out_n (level 12, where out_n is lowest and out_p
highest), and steps 0.5 mA into out_n from 136 to 154 UI after the clocks start. Each output's
rise is its mean over the 16 UI of the step less the mean of the 16-UI windows before and after
it, and the quasi-static figure comes from the same run at the same level and code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output at level 12
     - Clocks running (ohm)
     - Quasi-static (ohm)
     - Difference (ohm)
   * - slow
     - out_n, 0.806 V
     - 51.94
     - 52.17
     - −0.23
   * - slow
     - out_p, 1.019 V
     - 56.34
     - 56.37
     - −0.02
   * - fast
     - out_n, 0.862 V
     - 42.54
     - 42.59
     - −0.04
   * - fast
     - out_p, 1.134 V
     - 46.10
     - 46.11
     - −0.01

Both corners stay within 2 ohm of the quasi-static figure (``make zout-transient`` on commit
db36d6d, extracted output stage, ``doc/zout_transient.csv``). The low level sits 7 mV (slow) and
12 mV (fast) higher with the clocks running, because the pulsed devices carry a little less on
average than the static ones. Each output spikes by up to 0.2 V at every handover, and the
windows average the spikes out.

With I_seg regulated, the specification's range needs no pull-up. The low check's margin at code 0
is the replica's low side less ref_low, from the ``zout`` bench's DC sweep at the running vdrv,
and each code step adds about 2 mV to it. Its smallest value over the corners, the crossed cases
of ``doc/crossed_corners.rst`` and the mismatch samples is 103.5 mV, with ss transistors and rppd
at its best case, where vdrv runs highest (0.9921 V). The high check passes at code 0 by 22.0 to
34.3 mV in the same runs, so the loop stops there in every one of them.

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
two adds a run at 1.14 V, which gave the extra cases at 1.14 V in the table. On that tree the run
at slow and cold stopped in its impedance deck after its calibration sweep had finished, because
the DC sweep jumped at code 8 (design failures, "The impedance sweep at ss and −40 C found a
wrong point at one code"). With the deck's sources fixed it completes, with the same 174.6 mV
margin, and reads 51.49 to 55.53 ohm at code 0 (commit 1d216de).

``make pullup-transient`` shows the loop acting on transistors in a condition that needs the
pull-up. The condition is the typical corner with vdrv held 130 mV above its running value, at
0.9886 V, which is about what the driver bias holds with ss transistors and rppd at its best case
(0.9921 V). It lies outside the specification's range: supply, temperature and process are
inside it, but no corner or crossed case puts typical MUX devices at that gate voltage. The low
check then fails at code 0 by 21.4 mV. tamseg_ctrl itself runs inside the ngspice transient
through XSPICE d_cosim on Icarus, drives pu_code, cal_select and cal_clk into pullup_bias, the
replica and the strongarm on transistors, and reads the strongarm through its synchroniser. The
bench reads every check back from the same transient and confirms that the sequence follows the
rule, and that the rule gives the same code on the DC sweep's decisions.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - checks until cal_done (low, high at each code)
     - 22
   * - low check, code 0 to 9
     - fails, −21.4 to −2.1 mV
   * - high check, code 0 to 10
     - passes, 80.4 to 59.5 mV
   * - stop
     - code 10, both checks pass (low by 0.05 mV), cal_fail 0
   * - impedance over the swing at code 10 (zout method)
     - 43.61 to 49.57 ohm
   * - the same at code 0
     - 43.53 to 51.04 ohm

The figures are from ``make pullup-transient`` on commit db36d6d with the extracted output stage
(``doc/pullup_transient.csv`` and ``doc/pullup_transient_checks.csv``). The low check at code 10
passes by only 0.05 mV, so with comparator offset the loop could stop a code either side. At code
10 the highest figure is 1.5 ohm lower than at code 0, and the lowest moves by 0.08 ohm.

The segment search starts with a sign-sign loop and finishes with a climb on the far end's eye
monitor. For each window the far end reports the sign of the correlation between its slicer error
and the previous decision (residual post-cursor), the same for the next decision (residual
pre-cursor), its error count and its eye monitor. The monitor is the smallest correctly signed
sample at the decision phase in mV, 0 for a window with any error, saturating at 255. The loop
adds the post sign to the post count and the pre sign to the pre count, within pre 0 to 2, post 0
to 4 and pre + post at most 4, and a sign that pushes against a limit counts as settled. After
each change the logic discards reports for ``REPORT_LAG`` cycles, so that every report it uses
covers a window sent wholly with the allocation in force.

Once both signs have settled for four windows in a row (or after 32 windows), the logic sends one
window at each in-bounds allocation within one step of pre and one of post, diagonals included,
moves to the best and repeats until none is better. Fewer errors win first, then a monitor more
than 4 mV higher. Within 4 mV the tie goes to more tap segments and then to more post, because a
PRBS7 window has no run longer than seven bits and so hardly sees the long post-cursor tail that
post segments remove. On the 14 dB channel at typical, for example, pre 0, post 3 reads about
1 mV above pre 0, post 4 without noise, while its worst-case height is 18.5 mV lower. Because
such ties do not chain, the best of a round can lie under the centre it was probed from, and the
climb can then swing between two allocations. After six moves it therefore probes once more and
keeps the better of the centre and that round's best. The ports and registers of tamseg_ctrl are
in ``doc/registers.rst``.

Training succeeds only if the window of the allocation kept was clean with a monitor of at least
``THRESHOLD``, 25 mV at reset. Otherwise train_fail is set and the allocation reached is kept. A
time-out keeps the best window seen and sets train_fail unless that window passes the threshold.
The threshold comes from the model, so that a success always has an open model eye at 1e-12 with
2 mV rms noise and 0.02 UI rms jitter. Over the three characterisations and channels of 0.5 to 1.8
times the 14 dB length (``python -m model.allocations`` with ``--threshold-survey``, in steps of
0.05 and of 0.01 near the largest figure), an allocation where the climb can stop has a closed
eye only where its noise-free monitor is at most 21 mV (fast, 21.4 dB, pre 0, post 4). With 2 mV
rms noise no window in 3,000 read more than 2 mV above its noise-free monitor.

For example, on the 14 dB channel at typical the search starts at pre 0, post 0 and the sign loop
dithers between pre 0, post 2 and pre 1, post 3. The climb starts at pre 0, post 2 (monitor
37 mV), moves to pre 0, post 3 (51 mV) and then to pre 0, post 4 (49 mV, a tie won by more
segments), where it ends after 18 windows (``doc/training_trace.png``, drawn by
``tb/plot_trace.py`` from the codes that ``tb.find_codes`` wrote in the lane bench's typical run
of the CI run of e7c3330; ``make training-trace`` draws the same from the typical fixture).

The logic bench (``.venv/bin/python -m tb.logic_bench`` on commit 30578cc, tamseg_ctrl
in Icarus around the model's far end with 2 mV rms noise) trains at each corner's characterisation
with noise seeds 1 and 2 on channels of five losses, the 14 dB one scaled in length. Each run is
checked against an exhaustive model search of the 12 allowed allocations (``model/allocations.py``).
Every one of the 30 runs ended at the model's best allocation, so also within 2 mV of its
worst-case height, and none succeeded with a closed model eye at 1e-12. The bench took 224 CPU
seconds on one core, and in the CI run of e7c3330 it gave the same 30 of 30 in 169 CPU seconds. The heights in the table are from ``python -m model.allocations`` on the
characterisations of commit 8e53449, which the bench reads.

Beside the training runs the bench has cases of the data path, the register port, the
calibration and the search's own rules, 49 in all. Two of them drive the climb to its move limit
on scripted monitors, one where the last round's best beats the centre and is kept, and one
where it does not and the centre is kept. On commit 338e7a4 the bench (``make logic``) passed
all 49 cases with 0 unknown outputs after reset, again with 30 of 30 training runs at the
model's best allocation, in 182 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Channel at 1.25 GHz
     - Model's best allocation
     - Its worst-case height, typical, slow, fast (mV)
     - Runs
     - At the best
     - train_fail
   * - 8 dB
     - pre 0, post 2
     - 193.8, 167.9, 217.4
     - 6
     - 6
     - 0
   * - 11 dB
     - pre 0, post 3
     - 126.2, 109.2, 141.2
     - 6
     - 6
     - 0
   * - 14 dB
     - pre 0, post 4
     - 84.6, 72.8, 94.6
     - 6
     - 6
     - 0
   * - 17 dB
     - pre 0, post 4
     - 55.3, 47.4, 63.3
     - 6
     - 6
     - 0
   * - 42 dB, no allocation opens
     - pre 0, post 4
     - −83.2, −73.0, −93.0
     - 6
     - 6
     - 6

A replay of the same rule in Python around the same far end, without the logic, over 20 seeds at
each corner and channel (``python -m tb.replay --losses 8 11 14 17 42 --seeds 20`` on the three
characterisations of commit 8e53449) ended at the best allocation in 298 of 300 runs. The two
others were both on the 42 dB channel with seed 11, at typical and at slow, which kept pre 1,
post 3 (5.8 and 5.0 mV lower) with train_fail. No replay succeeded with a closed model eye, and
none failed on the 8 to 17 dB channels. On the characterisations before that commit the replay had
also missed once on the 14 dB channel at fast (seed 16, pre 0, post 3, 19.2 mV lower).

Ports of the transmitter
------------------------

The transmitter top is ``tamseg_tx`` in ``netlist/lane.spice``. In ngspice a deck that holds
``tamseg_tx`` must not define a parameter named ``vdd`` or ``vss`` (in any case), because the
output stage's instance line inside it has more than 100 nodes and ngspice then disconnects that
node, so the stage's loads and pull-up sources hang from a floating node.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pre_word[7:0], main_word[7:0], post_word[7:0]
     - in
     - tap words, bit 0 sent first, launched on the falling edge of clk8
   * - clk8_in
     - in
     - 312.5 MHz word clock
   * - ph_in[3:0]
     - in
     - 625 MHz phases, 90 degrees apart
   * - seg_tap[23:0]
     - in
     - two bits per segment (0 main, 1 pre, 2 post; 3 is taken as main)
   * - seg_sign[11:0]
     - in
     - one bit per segment, 1 inverts the segment's stream
   * - pu_code[4:0]
     - in
     - pull-up current code, 50 uA per step per side at typical
   * - cal_select, cal_clk
     - in
     - replica check select (0 low side, 1 high side) and comparator clock (19.5 MHz)
   * - cal_result
     - out
     - comparator decision, 1 when the selected check passes
   * - out_p, out_n
     - out
     - pads, each with its ESD diodes and 200 fF in all
   * - vdd, vss
     - supply
     - 1.2 V ± 5 %

Performance
-----------

The corners are those of the specification (typical tt, 1.2 V, 25 C; slow ss, 1.14 V, 105 C with
rppd and cap_cmim at worst case; fast ff, 1.26 V, −40 C at best case). "Extracted stage" means
the transmitter with its output stage extracted from the drawing (merged fingers) and every
other block on its schematic. Every figure of this table comes from the CI run of commit
d1e4458 named in the README, on a clean clone beside a copy of shared with an empty HOME.
The channel is the project's own model, and no compliance with a standard is claimed. A
transient run of 127 bits proves no low error rate, and ngspice's devices are silent in
transient, so the bit error rate is given only as the model's estimate (the timing margin at
1e-12).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Run
     - Source
   * - PRBS7 bit errors, 127 bits compared
     - 0
     - 0
     - 0
     - 0
     - ``lane``
     - extracted stage
   * - far-end eye height (mVppd)
     - 99.15
     - 85.10
     - 114.32
     - 50
     - ``lane``
     - extracted stage
   * - far-end eye width at 0 V, the row's (UI)
     - 0.891
     - 0.859
     - 0.891
     - 0.55
     - ``lane``
     - extracted stage
   * - far-end eye width where also open by ±25 mV (UI)
     - 0.594
     - 0.516
     - 0.641
     -
     - ``lane``
     - extracted stage
   * - energy per bit (pJ)
     - 9.533
     - 7.923
     - 11.158
     - 18 at typical (stretch 10)
     - ``lane``
     - extracted stage
   * - model eye height on the same bits (mVppd), error against transistors
     - 104.87, 5.8 %
     - 89.86, 5.6 %
     - 117.38, 2.7 %
     - 20 %
     - ``lane``
     - model
   * - codes found by tamseg_ctrl (pu_code; pre, post)
     - 0; 0, 4
     - 0; 0, 4
     - 0; 0, 4
     -
     - ``lane``, ``model``
     - Icarus around the model
   * - timing margin at 1e-12 (UI), 0.02 UI rms jitter and 2 mV rms noise
     - 0.555
     - 0.539
     - 0.570
     - 0.15
     - ``model``
     - model, estimate
   * - single-ended impedance over the swing after calibration, vdrv running (ohm)
     - 47.24 to 51.04
     - 52.17 to 56.37
     - 42.58 to 46.11
     - 40 to 60
     - ``zout``
     - extracted stage
   * - the same, mismatch samples (ohm)
     - 47.05 to 51.27 in 10 of 10
     -
     -
     - 40 to 60
     - ``zout``, samples
     - extracted stage
   * - de-emphasis, 1 to 4 of 12 segments on post (dB)
     - 1.53, 3.47, 5.96, 9.46
     -
     -
     - 1.6, 3.5, 6.0, 9.5 ± 1
     - ``deemph``
     - extracted stage
   * - segment current, switching mean (mA)
     - 0.803
     - 0.659 (0.667 at −40 C)
     - 0.948
     - 0.65 at every corner
     - ``driver_bias``
     - extracted stage
   * - output capacitance of the drawn stage alone (fF)
     - 617.97
     - 627.85
     - 612.41
     - 800
     - ``stage``
     - extracted layout
   * - logic cases around the model, failed, unknown outputs after reset
     - 49, 0, 0
     -
     -
     - 0 failed, 0 unknown
     - ``logic``
     - Icarus and cocotb
   * - channel SDD21 at 1.25 GHz
     - −14.00 dB
     -
     -
     - −14.0 ± 0.2 dB
     - ``tests/test_channel.py``
     - channel model

Block figures (typical, slow, fast), schematic blocks, the driver bias with the extracted
output stage. The driver_bias, pulse and clock_buffer figures are from the CI run of e7c3330,
and they are the same as in the CI run of f906aef.
The near-end swing (``driver``, with the output stage extracted) comes from ``signoff sim
signoff/tamseg.toml driver`` at the three corners on commit f906aef, and the pad capacitance
(``pad``, schematic) from ``signoff sim`` of ``pad`` on commit f884572, whose pad_esd cell is
unchanged since. They have no row, so CI does not run them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench
   * - vdd less vdrv, running (mV)
     - 341
     - 219
     - 456
     - ``driver_bias``
   * - vdrv settling from the clocks' start (UI)
     - 34
     - 57
     - 18
     - ``driver_bias``
   * - vdrv ripple, UI 64 to 80 (mV)
     - 8.7
     - 13.8
     - 8.7
     - ``driver_bias``
   * - near-end swing, all segments on main (mVppd)
     - 503
     - 443
     - 565
     - ``driver``
   * - pulse width at half height (UI)
     - 1.067
     - 1.097
     - 1.037
     - ``pulse``
   * - MUX current while precharged, of its on current
     - 0.57 %
     - 0.27 %
     - 1.66 %
     - ``pulse``
   * - pulse generators' share of the energy (pJ/bit)
     - 1.61
     - 1.51
     - 1.73
     - ``pulse``
   * - clock buffer 20-80 % rise into 640 fF (ps)
     - 40.8
     - 56.4
     - 29.6
     - ``clock_buffer``
   * - pad capacitance at mid-supply (fF)
     - 200
     - 217
     - 183
     - ``pad``

The model's budgets at the allocation the logic finds, pre 0 and post 4 (``model`` bench,
typical, slow, fast, CI run of e7c3330): ISI costs 20.6, 18.5 and 24.5 mV of eye height, 2 mV
rms noise 28.1 mV at 1e-12, random jitter 1.0, 0.5 and 1.0 mV, and the 3 sigma offset of one
phase's MUX devices 6.3, 5.5 and 7.5 mV. In time, ISI and noise cost 0.31, 0.34 and 0.30 UI and
jitter 0.13, 0.12 and 0.13 UI. The bench also prints the segment's steps and each edge's half-height crossing (0.99,
1.30 and 0.76 UI after its window opens), so a slow or inverted segment shows as a figure and the
model's eye closes, rather than the bench stopping.
The characterisation fixtures in ``tests/cases/characterisation_*.json``, which the logic's
cases use, are generated by ``model/characterise.py`` through the ``model`` bench, and each
records the commit of the cells it was made from.

Eye width at ±25 mV, supply current and near-end dips
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every PRBS lane run prints these figures beside its rows, over the same 127 compared bits, and
no row judges them. The row's eye width stays the span of phases where every bit lies on its
side of 0 V. Beside it the lane prints the span, walked from the same best phase, where every 1
also lies above +25 mV and every 0 below −25 mV, half the height limit, so that height and
width can be read together.

The supply figures are taken on the IP's vdd current from the ideal source, over the 127 UI in
which the compared bits leave the near end. The current is sampled every 2 ps and nothing is
filtered, so its peak to peak holds the handover dips and the clock edges together. Its 2.5 GHz
line comes from a DFT over exactly those 127 UI and is given as the peak to peak of that
cosine. vdrv's ripple is its peak to peak over the same window.

The near-end dips are taken on the differential near-end level over every run of three or more
equal bits (16 runs in the PRBS7 period). Each UI from one bit's centre to the next is
searched, the centre being the near-end eye's best phase, and its dip is how far the level
falls toward zero below the lower of the two centre levels. The first and last centres of a run
lie half a UI inside it, away from its transitions. A run's dip is that of its deepest UI, and
the lane prints the largest and the smallest over the runs, and the lowest level reached inside
any run.

The figures before the handover redesign come from the waveforms of ``signoff sim
signoff/tamseg.toml lane --corner typical,slow,fast`` on commit 2bfd6ba, measured by
``benches/lane.py --collect`` on commit a3eb3e7. The far-end height and the row's width are
those that run printed.

.. list-table::
   :header-rows: 1

   * - Figure (lane, 2bfd6ba)
     - Typical
     - Slow
     - Fast
     - Printed as
   * - far-end eye height (mVppd)
     - 100.31
     - 85.21
     - 114.07
     - ``eye_height_mv``
   * - far-end eye width at 0 V, the row's (UI)
     - 0.891
     - 0.859
     - 0.891
     - ``eye_width_ui``
   * - far-end eye width at ±25 mV (UI)
     - 0.578
     - 0.516
     - 0.625
     - ``eye_width_25mv_ui``
   * - IP supply current, peak to peak (mApp)
     - 24.32
     - 16.03
     - 33.43
     - ``supply_ripple_mapp``
   * - its 2.5 GHz line (mApp)
     - 11.86
     - 6.94
     - 18.17
     - ``supply_ui_line_mapp``
   * - near-end dip on runs, largest and smallest (mV)
     - 39.36, 35.26
     - 54.24, 17.35
     - 58.56, 50.91
     - ``near_dip_largest_mv``, ``near_dip_smallest_mv``
   * - lowest near-end level inside a run (mV)
     - 55.00
     - 30.39
     - 52.84
     - ``near_dip_floor_mv``
   * - vdrv ripple (mV)
     - 10.10
     - 11.93
     - 9.33
     - ``vdrv_ripple_mv``

The bit centres of the runs lie at 82 mV or more at slow (93 and 106 mV at typical and fast),
so the level loses up to two thirds of itself once a UI. At slow the dips spread from 17 to
54 mV between runs, while at typical and fast every run dips by about the same.

The same figures from the CI run of d1e4458 follow. The pulse generator is the one above, so
the handover is unchanged, but the PRBS now starts in its run of seven ones (design review, case
G5), so the runs sit at other places of the compared window.

.. list-table::
   :header-rows: 1

   * - Figure (lane, CI run of d1e4458)
     - Typical
     - Slow
     - Fast
   * - far-end eye height (mVppd)
     - 99.15
     - 85.10
     - 114.32
   * - far-end eye width at 0 V, the row's (UI)
     - 0.891
     - 0.859
     - 0.891
   * - far-end eye width at ±25 mV (UI)
     - 0.594
     - 0.516
     - 0.641
   * - IP supply current, peak to peak (mApp)
     - 24.82
     - 16.11
     - 33.36
   * - its 2.5 GHz line (mApp)
     - 12.00
     - 6.94
     - 18.15
   * - near-end dip on runs, largest and smallest (mV)
     - 79.56, 23.89
     - 53.44, 16.54
     - 58.18, 50.89
   * - lowest near-end level inside a run (mV)
     - 19.27
     - 31.62
     - 54.87
   * - vdrv ripple (mV)
     - 10.13
     - 11.77
     - 9.30

At typical one run of the 16 sets the largest dip. It is the run of four ones at compared bits
117 to 120, whose level falls from 99 to 19 mV in the UI before its last bit, while the other 15
runs dip by 24 to 48 mV. Its cause was not found (a hand reading of that run's waveform with
the measurement code, not a simulation). No row judges these figures, and they will move once
the handover rows are met.

Package supply
~~~~~~~~~~~~~~

Every other bench feeds the IP from an ideal source. ``make lane-supply`` runs the lane at slow
with the IP's vdd and vss through a package of the project's own. Each rail has two bond wires,
each 1.5 mm of 25 um gold taken at 1 nH/mm and 50 mohm/mm with no mutual inductance between the
pair, which gives 0.75 nH and 37.5 mohm a rail. The die holds the decap cell between vdd and vss.
The bench's buffers, the channel and the far-end pads stay on the bench's ground, and the
characterisation and the codes are those of the ideal supply. The bench is ``lane_supply`` in
``signoff/tamseg.toml``, with no row.

.. list-table:: The decap cell (typical values)
   :header-rows: 1

   * - Part
     - Devices
     - Value
     - Sized for
   * - CF
     - 27 cap_cmim, 70 by 70 um
     - 199 pF
     - 0.32 ohm at 2.5 GHz, so the supply current's 2.5 GHz line (7 to 18 mApp of the 16 to
       34 mApp peak to peak) moves vdd − vss by 6 mVpp at most
   * - CD and RD
     - 54 cap_cmim, 70 by 70 um, each through an rppd of 4 by 1.98 um (146 ohm)
     - 398 pF through 2.70 ohm
     - damping the bond wires' resonance with CF (290 MHz and 96 ohm with CF alone), with RD
       about sqrt(1.5 nH / 199 pF); the impedance at the die then peaks at 3.6 ohm near
       220 MHz, computed from the values in this table

The 81 capacitors take 0.40 mm² of MIM, which lies between Metal5 and TopMetal1 and so can sit
over the transmitter's devices.

The run is ``make lane-supply`` (``signoff sim signoff/tamseg.toml lane_supply --corner slow``)
on commit a3eb3e7, 15 minutes of wall time and 928 CPU s. It is set beside the slow lane on the
ideal supply (commit 2bfd6ba, as above). Both windows are the compared bits at the near end.
With the package, the supply current is the one in the bond wire.

.. list-table::
   :header-rows: 1

   * - Figure at slow
     - Ideal supply
     - Package supply
   * - bit errors, 127 bits compared
     - 0
     - 0
   * - far-end eye height (mVppd)
     - 85.21
     - 85.05
   * - far-end eye width at 0 V and at ±25 mV (UI)
     - 0.859, 0.516
     - 0.859, 0.516
   * - vdrv ripple against the die's vss (mV)
     - 11.93
     - 13.94
   * - die's vdd − vss, peak to peak (mVpp)
     -
     - 12.23
   * - its 2.5 GHz line (mVpp)
     -
     - 2.09
   * - lowest die supply (V)
     - 1.14
     - 1.1333
   * - supply current from the source, peak to peak (mApp)
     - 16.03
     - 6.28
   * - energy per bit (pJ)
     - 7.922
     - 7.912
   * - vdrv's largest excursion from its running mean, settling (mV, UI)
     - 14.96, 6
     - 16.72, 4

The bounce at the die is mostly slower than the UI: 9.94 mVpp of the 12.23 lies below
1.25 GHz, where the data pattern's share of the current meets the damped resonance. The die's
vss moves by 42.5 mVpp against the bench's ground and its vdd by 43.3 mVpp, nearly together,
so the vdd and vss wires carry different currents. A scratch run of the packaged lane's first
40 UI at slow, with the wires' currents saved (a deck by hand from the lane of commit a3eb3e7,
not kept), gave them 5.3 and 4.8 mApp and a difference of 3.3 mApp, which is the current that
leaves or enters the die through its pads and its clock and word inputs and returns by the bench's
ground. At 0.75 nH a wire, a few mA changing within an edge are enough for 40 mV. The bench's
clock and word buffers drive the transmitter from that ground, and the lane still read no error.

Energy
------

The lane's energy per bit is vdd times the charge drawn from the transmitter's supply (the
``vddip`` source on the vdd of tamseg_tx) over the 127 compared bits, which start after the
40 UI of start-up and the near end's latency. That supply feeds the clock buffers of the four
phases and of clk8, the three retimers, the driver bias, the twelve segments' tap selects and
pulse generators, the output stage with the current it sends through the channel into the far
end's 100 ohm, the pull-up bias, the replica and its strongarm, and the near-end pads. The lane
holds the strongarm's clock low during data, as tamseg_ctrl does once calibration has ended. With
it held the lane read 9.556 pJ/bit at typical (``signoff sim`` of the lane on 6dd1886, extracted
stage, pre 1 and post 3) against 9.56 with the clock running in the CI run of f906aef, so the
strongarm's clock costs under 0.01 pJ/bit. At pre 0 and post 4 the CI run of e7c3330 read 9.556
pJ/bit as well.

The figure leaves out everything on the bench supply (``vbench``) and the ideal sources. These
are the kit buffers that stand for the phase source and for tamseg_ctrl's outputs, and so
charge the input gates of the clock buffers and retimers, the far-end pads, and the static
register bits. It also leaves out tamseg_ctrl itself and the making of the four 625 MHz phases,
which lie outside the slice.

``flow/run_flow.py`` reports the routed tamseg_ctrl's power with OpenROAD's ``report_power`` at
the typical Liberty and OpenRCX parasitics (``flow/power.tcl``). It assumes the block in data
mode: clk8 at 312.5 MHz through the routed clock tree, the logic sending its own PRBS7, every
input static and the reset released. The serialiser's bytes and the tap words then take 0.5
transitions per clk8 cycle, the PRBS state and the serialiser's high byte 0.25, its phase bit
1, and the other 324 of the 366 flip-flops hold. Note that OpenSTA adds a pin's default internal
power (its group without a ``when`` condition) to its state-dependent groups, while Liberty uses
the default only in a state that no condition covers. Every flip-flop's clock pin has both, so
each idle flip-flop is counted at about twice its clock energy. The script therefore also
reports the block with a copy of the Liberty that holds the state-dependent groups alone (91
default groups left out), and we take that figure.

.. list-table::
   :header-rows: 1

   * - Power at typical, data mode (mW)
     - report_power
     - State-dependent groups alone
   * - clock tree
     - 6.235
     - 6.235
   * - flip-flops
     - 6.593
     - 2.955
   * - other logic
     - 0.253
     - 0.251
   * - total
     - 13.081
     - 9.442
   * - per bit at 2.5 Gb/s (pJ)
     - 5.232
     - 3.777

These come from the ``flow`` bench of the CI run of e7c3330 (the second column's groups from its
``build/flow/power_typical_state_dependent.rpt``). The logic adds about 3.8 pJ/bit to the
transmitter's 9.556, and nearly all of it is clock: the clock tree and the clock pins of
flip-flops that hold their value through data.

Output stage layout
-------------------

The output stage is drawn in Magic by ``layout/output_stage.tcl`` with the kit's device
generators, and ``make layout`` writes its GDS to ``build/layout/`` (with EXTBlock added over the
two rppd loads by ``layout/extblock.py``). The out_n side is the mirror image of the out_p side.
Each side has its 48 MUX devices in two rows of 96 fingers of 1.75 um by 0.4 um, gates facing out
to pins on Metal2 and sources on a vss rail between the rows. The pull-up units sit in four rows
in one n-well with its ntap ring, and each rppd load beside them. The out trunk is a 12 um Metal5
spine over the rows, vss has 6.1 um of Metal1 and 6.0 um of Metal2, and vdd two rails of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - capacitance of out_p at 1.25 GHz, out_p MUX devices on, extracted (fF)
     - 617.97
     - 627.85
     - 612.41
     - 800
   * - area (um²)
     - 5931.4
     -
     -
     -

The figures come from ``signoff run signoff/output_stage.toml`` (kind analog, which also requires
zero DRC errors in the kit's KLayout deck and an LVS match in Magic and Netgen) on commit 2cbd2d6
with the bench's supply node renamed as in commit f2d25f5. Antenna and density rules are not run.
The schematic alone gives 539 fF at typical, so the drawing adds about 80 fF to out_p. The kit's
rppd generator centres the body on its 5 nm grid and draws each load 3.66 um long for 3.655 um,
0.14 % more resistance, which LVS does not compare.

The transmitter benches simulate Magic's extraction with its parallel fingers merged into one
device each (``layout/merge_fingers.py``, ``make extracted``), 1128 fingers as 106 devices with
the same nets, junction areas and 443 capacitors. A run of the ``stage`` bench on both netlists
gave the same capacitance and supply currents to nine digits, in a sixth of the
time. The lane stops with an error if the output stage in its netlist has no extracted wiring,
and prints that wiring (656.3 fF on all nets) as ``stage_wiring_ff``.

Logic implementation
--------------------

``flow/run_flow.py`` takes tamseg_ctrl through the stock OpenROAD flow for ihp-sg13g2 (synthesis
with Yosys, floorplan, placement, clock tree, routing), then times the final database with
OpenROAD once for each corner's Liberty, with a 5 % derate on early and late paths and OpenRCX
parasitics. The flow's own ``make lvs`` fails as installed and is not run. ``flow/constraint.sdc``
holds clk8 at 3.2 ns, and bounds the tap words at each corner by the launch bounds that the
transmitter benches use (table below). The words leave a register stage on the falling edge of
clk8, made of rising-edge flip-flops on an inverted clk8 because the kit has no falling-edge
flip-flop. The latest arrival is a maximum output delay against the rising edge, and the
earliest a minimum output delay with ``-clock_fall`` against the falling edge, with the sign that
fails a word arriving at the falling edge itself. The flow script times each corner with its own
bounds (``TAMSEG_TIMING_CORNER``), and the stock flow repairs against the tightest of the three.

.. list-table::
   :header-rows: 1

   * - Corner
     - Retimer window, latest / earliest (ns)
     - Bound, latest / earliest at the pins (ns)
   * - typical
     - 0.89 / −1.48
     - 0.89 / −1.389
   * - slow
     - 0.78 / −1.42
     - 0.60 / −1.311
   * - fast
     - 0.97 / −1.52
     - 0.92 / −1.406

The window comes from ``make retimer-window`` (``doc/retimer_window.csv``, schematic retimer
and clock buffers): the latest and earliest launch of the word sources, as offsets from the
rising edge of the clk8 source, at which every stream bit stays 1 UI clear of its pulse window
with no window error. The earliest bound is
counted at the retimer's pins, so the bench's kit buffer lies inside the window at both ends. At
slow the lane loses far-end eye above a 0.60 ns launch (63.74 mVppd at 0.78 ns against 76.90 at
0.60 ns, ``signoff sim`` of the lane, extracted stage), so the bound is held there. At fast the window of ff
transistors at 1.14 V and 105 C is narrower (0.92 / −1.49 ns) and is taken. The lane,
characterisation and de-emphasis benches launch at the latest bound at typical and slow and at
the earliest at fast, and the retimer bench checks both bounds at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Typical
     - Fast
     - Limit
   * - routing violations
     - 0
     -
     -
     - 0
   * - worst setup slack of the block (ns)
     - 0.136
     -
     - 1.209
     - 0
   * - worst hold slack of the block (ns)
     - 0.098
     -
     - 0.105
     - 0
   * - tap words' setup slack, captured on the rise of clk8 (ns)
     - 0.896
     - 1.653
     - 1.958
     -
   * - tap words' hold slack, captured on the fall of clk8 (ns)
     - 0.778
     - 0.473
     - 0.271
     -

These come from the CI run of e7c3330 named in the README. The flow script also times the block once more with a copy of the SDC
whose bounds are moved 0.2 ns later, and fails unless the tap words' setup slack moves by
+0.2 ns and their hold slack by −0.2 ns (it read +0.2000 and −0.2000 ns). The worst setup slack
at slow, 0.136 ns, is not on a tap word, whose own setup slack there is 0.896 ns. After synthesis the
block has 2,378 cells, 366 of them flip-flops, and once routed it fills 48 % of its core.

Simulation cost
---------------

Device evaluation (PSP103 through OSDI) is about 90 % of a transmitter transient, so the cost
follows devices times time points times Newton iterations. The transmitter holds the cells below
(counted in the netlists that ``make cells`` and ``make extracted`` write).

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
     - Devices each, before
     - Devices each, now
   * - tap_select
     - 12
     - 156
     - 150
   * - pulse_generator
     - 48
     - 35
     - 35
   * - retimer
     - 3
     - 252
     - 148 (after the CI run of 22c3585, which had 252)
   * - output_stage (extraction, fingers merged)
     - 1
     - 108
     - 108
   * - clock_buffer, driver_bias, pullup_bias, replica, strongarm, pad_esd
     - 5, 1, 1, 1, 1, 2
     - 4, 21, 32, 30, 21, 3
     - the same

tap_select keeps one transmission gate in each path. A 3:1 tap choice followed by a 2:1 sign
swap would need 104 devices, but two gates in series made the data 75 to 90 ps later at the slow
corner, which cut the segment current from 0.62 to 0.56 mA in a segment whose streams arrive
1.2 UI ahead of their window (``doc/failures.rst``). Only the decode became leaner.

The transient settings were chosen against a reference run of the same lane deck at typical
with a 5 ps step limit and reltol 1e-4 (``benches/step_study.py`` on the lane deck of a
``signoff sim`` run at typical of commit 1eba9bd, 64 UI of start-up). A setting must keep the
far-end eye height within 1 mV of the reference, its width within 1/64 UI, the same errors and
latency, and the energy within 1 %.

.. list-table::
   :header-rows: 1

   * - Setting
     - Eye height (mVppd)
     - Eye width (UI)
     - Errors, latency (UI)
     - Energy (pJ/bit)
     - Time points a UI
     - Newton iterations a UI
     - Agrees
   * - reference, 5 ps, reltol 1e-4
     - 90.46
     - 0.8594
     - 0, 21
     - 9.326
     - 105.9
     - 356.4
     -
   * - 10 ps, reltol 1e-3 (before)
     - 90.31
     - 0.8594
     - 0, 21
     - 9.327
     - 49.7
     - 180.1
     - yes
   * - 20 ps, reltol 1e-3
     - 89.98
     - 0.8750
     - 0, 21
     - 9.324
     - 41.9
     - 157.5
     - yes
   * - 20 ps, reltol 3e-3 (chosen)
     - 90.43
     - 0.8750
     - 0, 21
     - 9.323
     - 29.2
     - 112.8
     - yes
   * - 30 ps, reltol 3e-3
     - 90.59
     - 0.8594
     - 0, 21
     - 9.332
     - 26.2
     - 104.9
     - yes
   * - 20 ps, reltol 5e-3
     - 90.77
     - 0.8750
     - 0, 21
     - 9.332
     - 27.3
     - 106.3
     - yes
   * - 20 ps, reltol 1e-2
     - 90.83
     - 0.8750
     - 0, 21
     - 9.335
     - 26.8
     - 102.2
     - yes

The last three rows were run later on the same reference deck (``benches/step_study.py --only
reference step30_reltol3m step20_reltol5m step20_reltol10m --reuse``). They agree too, but save
6 to 9 % of the iterations, because the clock edges' breakpoints now set most steps
(``doc/failures.rst``), so the chosen setting stays.

With a 10 ps limit the median step of the lane was the limit itself, but doubling the limit
removed only a sixth of the time points, because the error control then held the step. The
looser reltol is what removes the rest. The transient operating point now takes 10 ns steps
instead of 1 ns. The impedance bench's running deck keeps its 40 ps limit and takes reltol 3e-3,
and its 48 pulse generators take the main streams directly, because a tap_select draws nothing
from vdrv. The ``driver_bias`` bench takes the lane's settings (at typical its figures moved by
at most 0.2 mV of ripple and 0.05 uA of segment current, ``signoff sim`` before and after).

The lane starts from the running point that its own characterisation reached. The
characterisation's last 4 UI give vdrv, the error amplifier's two integrator nodes and the
pads' common mode. The lane finds the stopped operating point of its own deck once, with the
channel replaced by its DC resistance (12.013 ohm a leg), pins the
transmitter there with the three bias states at their running values, and pins the pads at the
running common mode and at the difference that the model gives a long run of the stream's first
bit at the channel's DC. The stream starts in the PRBS's run of seven ones, which the held
retimers also send, so the channel starts from the history that the model assumes. Newton
iteration places the channel, the pads' capacitors and the far end, which are linear and carry no
common-mode current at DC, around the moved pads from no guess of their own, because guesses
there made Newton fail at ff, 1.14 V, 105 C (design failures, "The lane at ff, 1.14 V, 105 C fell
back on the stopped point"). Its clocks are held for only 100 ps, as in the UI before
their first edge (ph2 and ph3 high). vdrv is within 1 % of its running value after 4 UI, and
the compared bits start after 40 UI, because the edges' tails reach that far back over the
constant bits ahead of the stream. Against the start from the clocks stopped with 64 UI of
start-up it read 90.13 against 90.18 mVppd, 0.875 and 0.875 UI, no errors, latency 21 UI both,
and 9.354 against 9.334 pJ/bit (``signoff sim`` of the lane at typical, uncommitted start on the
148-device retimer against 3ff8cae), which is the step study's agreement. The lane's transient is
193 UI instead of 223. The ``driver_bias`` bench still starts from the clocks stopped and
holds the settling row.

The characterisation sends its step once vdrv has settled from the clocks' start, that is once
its 4-UI means over the last 16 UI lie within 1 mV (design review, case F1). It pauses before
each word that could carry the step and sends it at the first that passes: bit 104 at slow, 64 at
typical and 56 at fast, runs of 142, 102 and 94 UI, after which vdrv drifts 0.41, 0.32 and
0.05 mV (``signoff sim`` of ``model`` at slow and fast and of ``lane`` at typical, commit
3a8e63b). The impedance bench's running run pauses every 4 UI from 32 UI on in the same way and
ran 108, 44 and 76 UI at slow, fast and ff, 1.14 V, 105 C. The
calibration's transient decides both checks of code 0 and the checks within 16 mV of zero, about
20 of the 64, and the rest take their DC margin's sign, guarded at 10 mV (``doc/failures.rst``).
The de-emphasis bench runs its four allocations one after another in one run, each read 8 UI
after its registers change, after one start-up of 40 UI, instead of four runs of 24 UI of
start-up each. The wiring check starts pinned at its stopped operating point, found on the
channel's DC resistance as the lane's is.

The channel keeps its RLGC ladder with 7 ps sections instead of 4 ps, which cut its equations
from 13,223 to 8,867 with its pulse response still within 0.76 % of the peak of the inverse FFT
of its S21 (``doc/failures.rst``).

Each deck at typical, before and after. CPU s a UI are CPU time from the operating system
divided by the simulated UI. They were measured with other runs beside them on the eight cores,
which makes one run up to about 1.5 times slower, so the time points and iterations are the
better comparison.

.. list-table::
   :header-rows: 1

   * - Deck (UI)
     - Time points a UI, before / after
     - Newton iterations a UI, before / after
     - CPU s a UI, before / after
   * - lane (227 / 193)
     - 49.7 / 30.1
     - 180.1 / 114.1
     - 13.18 / 6.93
   * - characterisation (98 / 86)
     - 46.6 / 27.1
     - 166.9 / 102.2
     - 11.17 / 5.59
   * - zout running deck (54.5 at typical)
     - 28.95 / 19.43
     - 111.7 / 78.9
     - 6.68 / 1.87
   * - de-emphasis (four decks of 70 / one of 218)
     - 47.1 / 27.5
     - 169.2 / 106.2
     - 11.67 / 5.97

The "before" column comes from ``signoff sim`` runs at typical of commit 1eba9bd (lane,
``zout`` without samples, ``deemph``), and the "after" column from the CI run of d65cad8 named
in the README. In that run a lane bench took 1,837 to 1,971 CPU s: the characterisation 446 to
533, its calibration and the logic's code search about 48, the stopped operating point 33 to 35
and the lane's transient 1,221 to 1,442. In the CI run of 280209c before it, with the
characterisation's full wait, the calibration's 64 checks and the stopped operating point on the
channel's ladder, they took 2,049 to 2,380 CPU s. The de-emphasis bench took 1,302 CPU s instead of
1,759, and each ``zout`` run 147 to 189 instead of 230 to 273.

Plots
-----

Each plot in ``doc/`` is generated and committed with the make target that draws it.

.. list-table::
   :header-rows: 1

   * - Plot
     - Content
     - Generator
   * - ``channel_loss.png``
     - SDD21 of the channel model
     - ``make channel`` (``channel/gen_channel.py``)
   * - ``eye_typical.png``, ``eye_slow.png``, ``eye_fast.png``
     - far-end eye of the transistor lane, extracted stage, 127 bits after start-up (CI run of d1e4458)
     - ``make eyes RUNS=...`` (``benches/plot_eye.py`` on the ``lane.txt`` of each corner's run)
   * - ``training_trace.png``
     - the segment search around the model at typical (CI run of e7c3330, lane bench at typical)
     - ``tb/plot_trace.py --codes`` on that run's ``codes.json``, or ``make training-trace`` from the fixture
   * - ``bathtub.png``
     - the model's bathtub at typical, pre 0 and post 4, the allocation that tamseg_ctrl finds there
     - ``make bathtub`` (``benches/plot_bathtub.py``)
   * - ``output_stage_layout.png``
     - the drawn output stage
     - ``make layout-plot`` (``layout/plot_layout.py``)

What changed from the original design
-------------------------------------

The technique comes from Zhang, Zhang and Tao, "Design of a Configurable Segmented FFE High-Speed
SerDes Transmitter", Semiconductor Optoelectronics, 2024, which describes a 56 Gb/s NRZ and
112 Gb/s PAM-4 transmitter in 28 nm CMOS. tamseg keeps its segment allocation by selecting data,
its precharged 1-UI pulse generator, its stackless 4:1 MUX as the input stage of a tailless CML
driver, and its pull-up current sources beside the loads. The following changed.

* The rate is 2.5 Gb/s with quarter-rate clocks at 625 MHz, because SG13G2's 130 nm devices and
  the host link need no more.
* There are 12 equal segments in one bank instead of three banks of six, so the taps are set in
  steps of 1/12.
* The T-coil of the paper's driver section is gone, because the kit has no inductor model.
  Bandwidth comes from a small driver and a pad budget of 200 fF.
* The paper's precharge is a weak pull-up against a stronger pull-down. Here the precharge current
  comes from an rppd and a diode-connected device at the MUX's own channel length clamps the
  level, because a ratioed fight cost about 9 fC per bit and a PMOS-fed ramp spread from 0.21 to
  0.55 V over the corners (scratch runs of those versions, not kept).
* The paper fine-tunes the tap weights with the driver's bias voltage. tamseg uses such a bias to
  hold the segment current across corners instead: the first lane pulled the MUX gates to the
  supply, and its segment current spread from 0.40 to 0.96 mA between the slow and the fast
  corner, which left the slow far-end eye with under 1 mV of margin. The regulated vdrv brings
  that spread to 0.66 to 0.95 mA of switching mean, at the cost of a bias cell, MUX devices about three times wider
  (so that vdrv keeps 120 mV of headroom at the worst crossed case) and pulse generators retimed
  for the larger gate (1.6 pJ/bit against 1.2 planned). The change and its review are in
  ``doc/design_review.rst`` (cases D1 to D5).
* The pull-up current is calibrated by a replica at 1:24 with a StrongARM comparator, checked on
  both the low and the high side. The replica is 1:24 rather than 1:12 to keep its standing
  current small (about 0.2 pJ/bit).
* The segment allocation is found by a sign-sign search on far-end error reports rather than set
  by hand, so the coarse taps follow the channel.
