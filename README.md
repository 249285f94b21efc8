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
| far-end eye height (mVppd) | 90.13 | 76.90 | 100.16 | 50 | `lane` | extracted stage |
| far-end eye width (UI) | 0.875 | 0.859 | 0.875 | 0.55 | `lane` | extracted stage |
| energy per bit (pJ) | 9.35 | 7.92 | 11.00 | 18 at typical (stretch 10) | `lane` | extracted stage |
| model eye height on the same bits (mVppd), error against transistors | 89.68, 0.5 % | 76.97, 0.1 % | 99.64, 0.5 % | 20 % | `lane` | model |
| codes found by tamseg_ctrl (pu_code; pre, post) | 0; 1, 3 | 0; 1, 3 | 0; 1, 3 | | `lane`, `model` | Icarus around the model |
| timing margin at 1e-12 (UI), 0.02 UI rms jitter and 2 mV rms noise | 0.508 | 0.484 | 0.516 | 0.15 | `model` | model, estimate |
| single-ended impedance over the swing after calibration, vdrv running (ohm) | 47.38 to 51.04 | 52.28 to 56.37 | 42.71 to 46.11 | 40 to 60 | `zout` | extracted stage |
| the same, mismatch samples (ohm) | 47.21 to 51.27 in 10 of 10 | | | 40 to 60 | `zout`, samples | extracted stage |
| de-emphasis, 1 to 4 of 12 segments on post (dB) | 1.53, 3.47, 5.96, 9.46 | | | 1.6, 3.5, 6.0, 9.5 ± 1 | `deemph` | extracted stage |
| segment current (mA) | 0.810 | 0.674 | 0.955 | 0.65 at slow | `driver_bias` | extracted stage |
| output capacitance of the drawn stage alone (fF) | 617.97 | 627.85 | 612.41 | 800 | `stage` | extracted layout |
| logic cases around the model, failed, unknown outputs after reset | 19, 0, 0 | | | 0 failed, 0 unknown | `logic` | Icarus and cocotb |
| routing violations; setup and hold slack at slow and fast (ns) | 0; −0.514, 0.092 (slow), 0.117, 0.096 (fast) | | | 0; 0 | `flow` | OpenROAD, 5 % derate |
| channel SDD21 at 1.25 GHz | −14.00 dB | | | −14.0 ± 0.2 dB | `tests/test_channel.py` | channel model |
| CPU time of the lane bench (min) | 31.7 | 30.6 | 32.9 | 35 | `lane` | |

Every figure of the table comes from one CI run: `.ci/run` on a clean clone of commit d65cad8
beside a copy of shared with an empty HOME, with nothing else running on the machine. It took
55 minutes of wall time on eight cores, within the simulation budget's 60 (aim 30), and 280 CPU
minutes in all, over its 240. Its verdicts were `SIGNOFF OPEN tamseg`, with every failing item
on the pending list, and `SIGNOFF PASS output_stage` (DRC zero, LVS matched, layout fault
caught), and pytest passed (335 tests). Its spec phase took 37 minutes, set by the three lane
benches, and its faults phase 17 minutes, most of it the model bench's corners under the planted
pulse-generator slip.

The lane benches took 31.7, 30.6 and 32.9 CPU minutes at typical, slow and fast, within the
35-minute budget. Against the CI run of 280209c (67 minutes of wall time and 337 CPU minutes)
the lane's stopped operating point now takes the channel's DC resistance, the calibration's
transient decides only the checks that its DC margins leave in doubt, the characterisation
sends its step sooner at typical and fast, where vdrv has settled, the de-emphasis bench runs
its four allocations in one run, and the wiring check starts from its stopped point. The lane's
figures are those of that run within 0.04 mVppd, the model's within 0.09 mVppd and one
statistical-eye step of 1/128 UI at fast, and de-emphasis rose by 0.04 to 0.05 dB, because each
allocation is now read after vdrv has settled. The CPU total stays in `signoff/pending`. The
datasheet's section on simulation cost gives where the time goes and the reference run behind
the step limit.

Every row of the specification that is not met or not built yet is listed in `signoff/pending`,
which CI prints. The open items are the flow's setup slack at slow (−0.514 ns, because the logic's
own clock tree delays its tap words, review case S1), the pulse width at slow with rppd at its
best case (1.130 UI against 1.1 UI, a crossed case of the project's own), the replica's high
check, the planted pulse-generator fault, which stops its bench at slow, the simulation
budget's CPU total, and the cases of the later design review that this tree has no fix for yet
(segment current as the switching mean, pull-up and impedance cross-checks, eye-monitor training). The plots in `doc/`
are the channel loss (`channel_loss.png`), the lane's eyes on the extracted stage from the CI run
of d65cad8 (`eye_typical.png`, `eye_slow.png`, `eye_fast.png`), the training trace at typical
(`training_trace.png`), the model's bathtub at typical (`bathtub.png`) and the drawn output stage
(`output_stage_layout.png`), each with its generator named in the datasheet.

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
