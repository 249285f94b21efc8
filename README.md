# tamseg

tamseg is one lane of a 2.5 Gb/s NRZ transmitter for an accelerator's host link, on IHP SG13G2
1.2 V CMOS (sg13_lv devices, rppd loads, cap_cmim). Its equaliser is a segmented three-tap FFE:
twelve equal segments each pick the pre, main or post stream and a sign, cut it into 1-UI pulses
with precharged pulse generators, and drive a stackless quarter-rate 4:1 MUX that is itself the
input stage of a tailless CML driver with pull-up current sources. The lane runs from a 16-bit
word at 156.25 MHz to the pad with quarter-rate clocking. The technique follows Zhang, Zhang and
Tao, "Design of a Configurable Segmented FFE High-Speed SerDes Transmitter", Semiconductor
Optoelectronics, 2024.

```
 word ──► tamseg_ctrl (RTL) ──pre, main, post words──► retimer ×3 ──4-UI streams──────────────┐
 clk8 312.5 MHz ─► clock_buffer     │ seg_tap, seg_sign, pu_code                              │
 ph0..ph3 625 MHz ─► clock_buffer ×4 ────────────────────────────────┐                          │
                                                                      ▼                          ▼
                      12 × segment (tap_select + 4 × pulse_generator) ──down_n, down_p──► output_stage
 driver_bias ──vdrv──► pulse generators, replica
 pu_code ─► pullup_bias ──pu_g──► output_stage, replica ──► strongarm ──cal_result──► tamseg_ctrl
                     out_p, out_n ─► pad_esd ─► channel (14 dB at 1.25 GHz) ─► pad_esd ─► 100 ohm
```

The MUX gates rise to a regulated rail vdrv (driver_bias), so the segment current holds across
corners. After reset tamseg_ctrl calibrates the pull-up current against the replica and the
strongarm, then finds the segment allocation with a sign-sign search on the far end's error
reports, followed by a climb on the far end's eye monitor over the neighbouring allocations. The
datasheet is `doc/datasheet.rst`.

## Results

The output stage is drawn (`layout/output_stage.tcl`) and every transmitter bench simulates its
extraction, with the other blocks on their schematics; the source column says "extracted stage"
for those figures. Model figures come from the link model characterised on the same netlists,
and the logic's from Icarus and the stock OpenROAD flow. The run column names the bench, and the
paragraph below the table names the run.

| figure | typical | slow | fast | limit | run | source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, 127 bits compared | 0 | 0 | 0 | 0 | `lane` | extracted stage |
| far-end eye height (mVppd) | 99.15 | 85.10 | 114.32 | 50 | `lane` | extracted stage |
| far-end eye width at 0 V, the row's (UI) | 0.891 | 0.859 | 0.891 | 0.55 | `lane` | extracted stage |
| far-end eye width where also open by ±25 mV (UI) | 0.594 | 0.516 | 0.641 | | `lane` | extracted stage |
| energy per bit (pJ) | 9.533 | 7.923 | 11.158 | 18 at typical (stretch 10) | `lane` | extracted stage |
| model eye height on the same bits (mVppd), error against transistors | 104.87, 5.8 % | 89.86, 5.6 % | 117.38, 2.7 % | 20 % | `lane` | model |
| codes found by tamseg_ctrl (pu_code; pre, post) | 0; 0, 4 | 0; 0, 4 | 0; 0, 4 | | `lane`, `model` | Icarus around the model |
| timing margin at 1e-12 (UI), 0.02 UI rms jitter and 2 mV rms noise | 0.555 | 0.539 | 0.570 | 0.15 | `model` | model, estimate |
| single-ended impedance over the swing after calibration, vdrv running (ohm) | 47.24 to 51.04 | 52.17 to 56.37 | 42.58 to 46.11 | 40 to 60 | `zout` | extracted stage |
| the same, mismatch samples (ohm) | 47.05 to 51.27 in 10 of 10 | | 42.40 to 46.91 in 10 of 10 at 1.14 V, 105 C | 40 to 60 | `zout`, samples | extracted stage |
| de-emphasis, 1 to 4 of 12 segments on post (dB) | 1.53, 3.47, 5.96, 9.46 | | | 1.6, 3.5, 6.0, 9.5 ± 1 | `deemph` | extracted stage |
| segment current, switching mean (mA) | 0.803 | 0.659 (0.667 at −40 C) | 0.948 | 0.65 at every corner | `driver_bias` | extracted stage |
| lane's vdrv settling from its running start (UI) | 4 | 6 | 4 | 40 | `lane` | extracted stage |
| IP supply current, peak to peak and its 2.5 GHz line (mApp) | 24.82, 12.00 | 16.11, 6.94 | 33.36, 18.15 | | `lane` | extracted stage |
| near-end dip on runs of three or more equal bits, largest and smallest of 16 runs (mV) | 79.56, 23.89 | 53.44, 16.54 | 58.18, 50.89 | | `lane` | extracted stage |
| summed MUX current of two adjacent generators through the handover, fraction of on | 0.559 to 1.312 | 0.702 to 1.214 (0.968 to 1.143 with rppd at 234 ohm/sq) | 0.340 to 1.408 | 0.8 to 1.25, open | `handover` | schematic |
| word launch of the benches (ns from the rising clk8 edge) | 0.89 | 0.60 | −1.49 | inside the retimer's window | `retimer`, `lane` | schematic |
| output capacitance of the drawn stage alone (fF) | 617.97 | 627.85 | 612.41 | 800 | `stage` | extracted layout |
| logic cases around the model, failed, unknown outputs after reset | 49, 0, 0 | | | 0 failed, 0 unknown | `logic` | Icarus and cocotb |
| training runs at the model's best allocation (5 channels, 3 corners, 2 seeds) | 30 of 30 | | | within 2 mV of the best | `logic` | Icarus around the model |
| routing violations; setup and hold slack at slow and fast (ns) | 0; 0.049, 0.093 (slow), 1.190, 0.100 (fast) | | | 0; 0 | `flow` | OpenROAD, 5 % derate |
| routed logic's power at typical in data mode (mW) | 9.76 (3.90 pJ/bit) | | | | `flow` | OpenROAD, not in the energy row |
| channel SDD21 at 1.25 GHz | −14.00 dB | | | −14.0 ± 0.2 dB | `tests/test_channel.py` | channel model |
| CPU time of the lane bench (min) | 18.0 | 18.5 | 19.2 | 35 | `lane` | |

Every figure of the table comes from one CI run: `.ci/run` on a clean clone of commit d1e4458
beside a copy of shared with an empty HOME, with nothing else running on the machine. It took
34 min 18 s of wall time on eight cores and 197.3 CPU minutes in all. Its verdicts were
`SIGNOFF OPEN tamseg` (spec 51 of 54, the three failing rows all on the pending list, and every
planted fault caught, 3 of 3) and `SIGNOFF PASS output_stage` (DRC zero, LVS matched, layout
fault caught), and pytest passed (528 tests). Its spec phase took 22 minutes and its faults
phase 11. The machines that run CI here differ about twofold in speed (the CI of d65cad8 took
55 minutes and 280 CPU minutes on a slower one), so CPU figures are compared as ratios within
one run. After d1e4458 the measurements' window check and the tests' ngspice helper were
each put in one place, and a second `.ci/run` on a clean clone of 93d7768, in the same
conditions, gave every row's figure identical to the table, the same verdicts and 528 passed
tests, in 30 min 21 s of wall time and 172.0 CPU minutes.
The latest `.ci/run`, on a fresh clone of 12adef6 in the same conditions with `CI=true`, gave
values identical to the table, the same verdicts and 528 passed tests in 58 min 15 s of wall time
and 335.7 CPU minutes, on a machine about twice as slow (spec phase 39 minutes, faults phase 18);
that CPU total is over the 200 minutes CI is allowed, and stays on the pending list.

signoff's own table calls the transmitter rows "met on the schematic". That is its label for any
bench that still holds a schematic block, and every transmitter bench holds eight or nine of
them. The output stage is in the library of `signoff/tamseg.toml` with its layout key and its
merged extraction, so signoff simulates the extraction, and its note for the lane lists the
other blocks as schematic ("clock_buffer, retimer, tap_select, pulse_generator, driver_bias and
4 more"). The source column here says "extracted stage" for those figures.

The MUX current is now held through each handover as a current. The `handover` bench adds the
MUX currents of two adjacent generators from the middle of one pulse to the middle of the next,
and rows of the project's own hold the sum between 0.8 and 1.25 of the on current. The present
generator does not meet them at the three corners (table above). Six changes were tried, and
the best one met them everywhere but the low side at fast (0.72), but it drew 2.3 times the
charge from vdrv and missed two driver bias rows at slow, so it was not kept (datasheet,
Handover; design failures). The lane now prints the supply current's ripple and the near-end
dips that the handover leaves on runs of equal bits, and the far-end eye width where the eye
is also open by ±25 mV beside the row's width at 0 V. `make lane-supply` runs the lane at slow
with bond wires and the on-die decoupling cell `decap` (0 errors, 85.05 mVppd, 12.23 mVpp of
die supply bounce on commit a3eb3e7). The lane's PRBS now starts in its run of seven ones with
the pads at the model's level of that run, and Newton gets no guesses on the far end. That
gives the running start at ff, 1.14 V, 105 C and brings the model within 10.96 % of the lane at
ss, 1.14 V, −40 C (it was 14.96 %); both cases are recorded in `doc/crossed_corners.rst`. When
the climb stops at its move limit it now keeps the better of its centre and its round's best.
`make lane` shows the bench's progress while it runs.

Training now ends at pre 0, post 4 on the 14 dB channel at every corner, where the sign-sign
search alone kept pre 1, post 3. Once the sign loop settles, tamseg_ctrl sends one window at each
neighbouring allocation and moves to the one with the best eye monitor, and it declares success
only above a monitor threshold that keeps the model's eye open at 1e-12. The logic's cases train
on channels of 8, 11, 14, 17 and 42 dB (the last opened by no allocation) and check the end
against an exhaustive model search. The model's channel now stays finite for shorter lengths.
At the new allocation the far-end eye of the transistor lane is 8 to 11 mVppd larger than at
pre 1, post 3 in the CI run of f906aef.

Run lengths that wait for vdrv now follow its own settling, so the impedance bench also runs at
ff, 1.14 V, 105 C, the case of the lowest impedance, and holds it in rows of the project's own.
A lane that misses its running start now fails its row. The datasheet states the pull-up
calibration's low-check margin at code 0 (at least 103.5 mV over the corners, crossed cases and
samples on commit 2d1ee21, so the specification's range needs no pull-up), shows the loop on
transistors stepping to code 10 with tamseg_ctrl in the transient (`make pullup-transient` on
commit db36d6d, in a condition outside the specification's range), and checks the quasi-static
impedance against a transient with the clocks running at slow and fast (within 0.23 ohm,
`make zout-transient` on commit db36d6d). The replica's high node now matches ref_high's
source impedance, so the high check turns over within 4.5 mV of its margin. `make lane` draws the
far-end eye of its run.

Every row of the specification that is not met is listed in `signoff/pending`, which CI prints.
The failing rows are the pulse width at slow with rppd at its best case (1.129 UI against
1.1 UI, a crossed case of the project's own) and the two handover rows (0.340 and 1.408 of the
on current at fast against 0.8 and 1.25), each with six recorded attempts. The other item is the
CPU total against the plan's 240 minutes, which this machine cannot measure. The plots in `doc/`
are the channel loss (`channel_loss.png`), the lane's eyes on the extracted stage from the CI
run of d1e4458 (`eye_typical.png`, `eye_slow.png`, `eye_fast.png`), the training trace at typical
from the CI run of e7c3330 (`training_trace.png`), the model's bathtub at typical at pre 0, post 4
(`bathtub.png`) and the drawn output stage (`output_stage_layout.png`), each with its generator
named in the datasheet.

## Running it

Set up the Python environment, netlist the cells, draw and extract the output stage and run the
lane at the typical corner:

    make lane

It prints each step of the bench and the transient's UI as the run goes, since signoff shows a
bench's own output only when it ends. `make lane-supply` runs the same lane at slow with the IP's
supply through bond wires and the decap cell (datasheet, Package supply).

Run the tests and the sign-off as CI does (`.ci/run` calls this):

    make test

The project needs ngspice, xschem, Icarus Verilog, Magic, Yosys and OpenROAD with the stock
OpenROAD flow under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, a Python with KLayout's
module in `$PYTHON_EXE`, Python 3.11 (numpy, scipy, scikit-rf, matplotlib, pytest and cocotb,
installed into `.venv` by make) and `signoff`, the project's sign-off tool. `make test` runs
both configurations, `signoff/output_stage.toml` (the drawn output stage) and
`signoff/tamseg.toml` (the lane, the blocks, the model and the logic). The last line that `signoff run` prints is its verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols |
| `netlist/` | hand-written SPICE levels: `segment.spice` and `lane.spice` |
| `channel/` | the channel generator and the generated `channel.spice` |
| `benches/` | ngspice testbenches and the lane testbench script |
| `model/` | the link model (channel, peak distortion, statistical eye, far end, comparator), the corner characterisation and the waveform measurements |
| `layout/` | the Magic script of the output stage, its EXTBlock step, the finger merge of its extraction and its plot |
| `rtl/` | tamseg_ctrl in SystemVerilog |
| `flow/` | tamseg_ctrl through the stock OpenROAD flow: configuration, SDC and the script that prints slack and violations |
| `tb/` | cocotb cases around the model, the Icarus reset test, the logic bench and `find_codes` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest for the measurements, the model and the build; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, register map, design review table, design failures, crossed corners and plots |
