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
reports. The datasheet is `doc/datasheet.rst`.

## Results

The output stage is drawn (`layout/output_stage.tcl`) and every transmitter bench simulates its
extraction, with the other blocks on their schematics; the source column says "extracted stage"
for those figures. Model figures come from the link model characterised on the same netlists,
and the logic's from Icarus and the stock OpenROAD flow. The run column names the bench, and the
paragraph below the table names the run.

| figure | typical | slow | fast | limit | run | source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, 127 bits compared | 0 | 0 | 0 | 0 | `lane` | extracted stage |
| far-end eye height (mVppd) | 89.48 | 77.23 | 103.12 | 50 | `lane` | extracted stage |
| far-end eye width (UI) | 0.875 | 0.859 | 0.875 | 0.55 | `lane` | extracted stage |
| energy per bit (pJ) | 9.56 | 7.93 | 11.17 | 18 at typical (stretch 10) | `lane` | extracted stage |
| model eye height on the same bits (mVppd), error against transistors | 91.10, 1.8 % | 77.46, 0.3 % | 102.50, 0.6 % | 20 % | `lane` | model |
| codes found by tamseg_ctrl (pu_code; pre, post) | 0; 1, 3 | 0; 1, 3 | 0; 1, 3 | | `lane`, `model` | Icarus around the model |
| timing margin at 1e-12 (UI), 0.02 UI rms jitter and 2 mV rms noise | 0.508 | 0.484 | 0.523 | 0.15 | `model` | model, estimate |
| single-ended impedance over the swing after calibration, vdrv running (ohm) | 47.29 to 51.04 | 52.24 to 56.37 | 42.61 to 46.11 | 40 to 60 | `zout` | extracted stage |
| the same, mismatch samples (ohm) | 47.10 to 51.27 in 10 of 10 | | | 40 to 60 | `zout`, samples | extracted stage |
| de-emphasis, 1 to 4 of 12 segments on post (dB) | 1.53, 3.47, 5.96, 9.46 | | | 1.6, 3.5, 6.0, 9.5 ± 1 | `deemph` | extracted stage |
| segment current, switching mean (mA) | 0.803 | 0.659 (0.667 at −40 C) | 0.948 | 0.65 at every corner | `driver_bias` | extracted stage |
| word launch of the benches (ns from the rising clk8 edge) | 0.89 | 0.60 | −1.49 | inside the retimer's window | `retimer`, `lane` | schematic |
| output capacitance of the drawn stage alone (fF) | 617.97 | 627.85 | 612.41 | 800 | `stage` | extracted layout |
| logic cases around the model, failed, unknown outputs after reset | 19, 0, 0 | | | 0 failed, 0 unknown | `logic` | Icarus and cocotb |
| routing violations; setup and hold slack at slow and fast (ns) | 0; 0.090, 0.071 (slow), 1.181, 0.109 (fast) | | | 0; 0 | `flow` | OpenROAD, 5 % derate |
| channel SDD21 at 1.25 GHz | −14.00 dB | | | −14.0 ± 0.2 dB | `tests/test_channel.py` | channel model |
| CPU time of the lane bench (min) | 17.5 | 16.8 | 18.1 | 35 | `lane` | |

Every figure of the table comes from one CI run: `.ci/run` on a clean clone of commit f906aef
beside a copy of shared with an empty HOME, with nothing else running on the machine. It took
28 minutes of wall time on eight cores, within the 60-minute budget, and 153 CPU minutes in
all. Its verdicts were `SIGNOFF OPEN tamseg` (spec 42 of 43, with the one failing row on the
pending list, and every planted fault caught) and `SIGNOFF PASS output_stage` (DRC zero, LVS
matched, layout fault caught), and pytest passed (380 tests). Its spec phase took 19 minutes and
its faults phase 9. The machines that run CI here differ about twofold in speed (the CI of
d65cad8 took 55 minutes and 280 CPU minutes on a slower one), so CPU figures are compared as
ratios within one run. A second `.ci/run` in the same way on commit 2f95170, after the retimer
bench's deck writer was shared with its window sweep and the documents were updated, gave every
row's figure exactly as before, in 28 minutes of wall time and 151.5 CPU minutes, with the same
verdicts.

tamseg_ctrl launches its tap words on the falling edge of clk8, so its own clock tree no longer
makes them late at slow, and the SDC bounds them at each corner by the same launch window that
the transmitter benches use. The retimer bench checks both ends of that window at every corner,
and the lane, model and de-emphasis benches launch at the end that binds: the latest at typical
and slow and the earliest at fast. The driver bias now holds the switching stage's mean segment
current rather than its static copy above 0.65 mA, including the slow corner at −40 C, and the
model bench prints a bad segment's figures instead of stopping, so the planted pulse-generator
slip is caught (0 UI of timing margin at typical and slow). The datasheet gives the launch
window, the flow's slack of the tap words and each change's failure notes.

Every row of the specification that is not met or not built yet is listed in `signoff/pending`,
which CI prints. The one failing row is the pulse width at slow with rppd at its best case
(1.129 UI against 1.1 UI, a crossed case of the project's own, with six recorded attempts). The
other items are the replica's high check, the CPU total, and the parts still to build: the eye
monitor and climb for training, the model's channel at shorter lengths, the pull-up and
impedance cross-checks, run lengths that follow vdrv's settling, the lane's start check, the
fixtures from the extracted stage, the energy figure's scope and the lane's eye plot. The plots
in `doc/` are the channel loss (`channel_loss.png`), the lane's eyes on the extracted stage from
the CI run of f906aef (`eye_typical.png`, `eye_slow.png`, `eye_fast.png`), the training trace at
typical (`training_trace.png`), the model's bathtub at typical (`bathtub.png`) and the drawn
output stage (`output_stage_layout.png`), each with its generator named in the datasheet.

## Running it

Set up the Python environment, netlist the cells, draw and extract the output stage and run the
lane at the typical corner:

    make lane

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
