tamseg datasheet
================

tamseg is a 2.5 Gb/s NRZ transmitter slice for the host link of an accelerator, on IHP SG13G2
1.2 V CMOS. It takes three 8-bit tap words at 312.5 MHz (pre, main and post), retimes them with
four 625 MHz phases into 4-UI streams, and sends them through a twelve-segment FFE whose
segments each pick a tap and a sign. Each segment cuts its streams into 1-UI pulses with
precharged pulse generators. The pulses drive a stackless quarter-rate 4:1 MUX that is the input
stage of a tailless CML driver on rppd loads, with binary-weighted pull-up current sources beside
the loads.

This revision of the datasheet describes the first lane, closed at the typical corner on schematics.
The logic, the link model and the drawn output stage are not built yet.

Operation
---------

The unit interval is 400 ps. Phase ph k is high from UI k to k+2 of every four, and clk8 is high
for the first four UI of every eight. A word launched on a rising clk8 edge is caught by the
retimer's first latch (transparent while clk8 is high) and its bits 4 to 7 by a second latch
(transparent while clk8 is low). Stream latch k is transparent while ph k+2 is high, and takes bit
k from the first latch and then bit k+4 from the second, chosen by a select that is clk8 delayed
by k+1 UI. Bit k therefore leaves in pulse window k+4 and bit k+4 in window k+8, with the stream
stable for at least 1 UI on each side of its window.

Pulse generator k of a segment fires while ph k is high and ph k+1 is low. During the UI before
its window the pulse node is precharged through an rppd to a level held by a diode clamp near the
MUX device's threshold, and in the window it is pulled to the supply. Generator k's p output
drives down_n[4s+k], which pulls out_n low, so a 1 makes out_p − out_n positive. At any moment
each segment has exactly one of its eight MUX devices on, so the driver current is steered and not
switched.

Segments are allocated as a thermometer code, pre first, then post, then main. The pre and post
segments run with sign 1, which inverts their stream and gives the FFE its negative taps.

Ports of the transmitter
------------------------

The transmitter top is ``tamseg_tx`` in ``netlist/lane.spice``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pre_word[7:0], main_word[7:0], post_word[7:0]
     - in
     - tap words, bit 0 sent first, launched on the rising edge of clk8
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

Schematic runs of the ``lane`` bench in ``signoff run signoff/tamseg.toml``: PRBS7 at 2.5 Gb/s through the pads and the channel model
(14 dB at 1.25 GHz), 127 bits compared after 16 UI of start-up, allocation pre 0, main 8, post 4,
pu_code 0. The far end is two pads and a 100 ohm resistor.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - bit errors (127 compared)
     - 0
     - 0
     - 0
     - 0
   * - far-end eye height (mVppd)
     - 80.5
     - 50.9
     - 115.5
     - 50 at slow, on the extracted output stage
   * - far-end eye width (UI)
     - 0.859
     - 0.859
     - 0.875
     - 0.55
   * - energy per bit (pJ)
     - 7.49
     - 5.43
     - 10.30
     - 18 at typical (stretch 10)
   * - latency, bench word to receiver (UI)
     - 21
     - 22
     - 21
     -

Block figures, schematic, from the block benches (typical, slow, fast):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench
   * - segment current I_seg (mA)
     - 0.64
     - 0.40
     - 0.96
     - ``driver``
   * - near-end swing, all segments on main (mVppd)
     - 388
     - 251
     - 555
     - ``driver``
   * - clock buffer 20-80 % rise into 640 fF (ps)
     - 40.8
     - 56.4
     - 29.6
     - ``clock_buffer``
   * - pulse width at half height (UI)
     - 1.083
     - 1.094
     - 1.064
     - ``pulse``
   * - pulse precharge level (V)
     - 0.347
     - 0.268
     - 0.412
     - ``pulse``
   * - comparator offset sigma at 0.65 V, 30 samples (mV)
     - 1.02
     -
     -
     - ``strongarm --samples 30``
   * - pad capacitance at mid-supply (fF)
     - 200
     - 217
     - 183
     - ``pad``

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
* The paper fine-tunes the tap weights with the driver's bias voltage. tamseg has no such bias
  yet, so the MUX gate is pulled to the supply and the segment current follows the corner (0.40 to
  0.96 mA). See the design failures.
* The pull-up current is calibrated by a replica at 1:24 with a StrongARM comparator. The replica
  is 1:24 rather than 1:12 to keep its standing current to 0.18 pJ/bit (370 uA at typical,
  ``pullup_sweep`` bench).
