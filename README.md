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

Every figure comes from ngspice on the schematic (xschem leaf cells with hand-written SPICE above
them), from the link model, or from Icarus, as the source column says. Nothing is extracted from a
layout yet, and the eye rows of the specification ask for the extracted output stage, so the eye
figures below count only as schematic figures. The run column names the bench, and the paragraph below the table says which run of it each
figure comes from.

| figure | typical | slow | fast | limit | run | source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, 127 bits compared | 0 | 0 | 0 | 0 | `lane` | schematic |
| far-end eye height (mVppd) | 90.7 | 76.9 | 100.9 | 50, on the extracted stage | `lane` | schematic |
| far-end eye width (UI) | 0.859 | 0.828 | 0.875 | 0.55 | `lane` | schematic |
| energy per bit (pJ) | 9.33 | 7.86 | 10.93 | 18 at typical (stretch 10) | `lane` | schematic |
| model eye height on the same bits (mVppd), error against transistors | 90.4, 0.3 % | 78.2, 1.7 % | 100.5, 0.4 % | 20 % | `lane` | model |
| codes found by tamseg_ctrl (pu_code; pre, post) | 0; 1, 3 | 0; 1, 3 | 0; 1, 3 | | `lane` | Icarus around the model |
| timing margin at 1e-12 (UI), 0.02 UI rms jitter and 2 mV rms noise | 0.500 | 0.484 | 0.523 | 0.15 | `model` | model, estimate |
| single-ended impedance over the swing after calibration, vdrv running (ohm) | 47.3 to 51.0 | 52.2 to 56.3 | 42.7 to 46.1 | 40 to 60 | `zout` | schematic |
| the same, ten mismatch samples (ohm) | 47.2 to 51.3 | | | 40 to 60 | `zout --samples 10` | schematic |
| de-emphasis, 1 to 4 of 12 segments on post (dB) | 1.51, 3.44, 5.94, 9.44 | | | 1.6, 3.5, 6.0, 9.5 ± 1 | `deemph` | schematic |
| segment current (mA) | 0.811 | 0.675 | 0.955 | 0.65 at slow | `driver_bias` | schematic |
| logic cases around the model, failed, unknown outputs after reset | 19, 0, 0 | | | 0 failed, 0 unknown | `logic` | Icarus and cocotb |
| channel SDD21 at 1.25 GHz | −14.00 dB | | | −14.0 ± 0.2 dB | `tests/test_channel.py` | channel model |

All figures come from the CI run of commit f0ab234 on a clean clone. That run passed with SIGNOFF OPEN
(spec 34 of 40 items passed, the six others pending) in 119 minutes of wall time on 8 cores, and
all three planted faults were caught. The wall time is over the 30-minute aim and close to CI's
120-minute limit, mostly the three lane corners and the model bench that the MUX-width fault
reruns at every corner. Every row of the
specification that is not met or not built yet is listed in `signoff/pending`, which CI prints.
Each block's shortest bench was also run once, outside CI, at slow and cold, at fast and hot
with a low supply, and with rppd crossed against the transistors (`doc/crossed_corners.rst`).
The one miss is the pulse width at slow with rppd at its best case, 1.130 UI against 1.1 UI,
which is kept as the row `pulse_width_crossed` and stands in `signoff/pending`.
The plots in `doc/` are the channel loss (`channel_loss.png`), the lane's eyes from that run
(`eye_typical.png`, `eye_slow.png`, `eye_fast.png`), the training trace at typical (`training_trace.png`) and the
model's bathtub at typical (`bathtub.png`), each with its generator named in the datasheet.

## Running it

Set up the Python environment, netlist the cells and run the lane at the typical corner:

    make lane

Run the tests and the sign-off as CI does (`.ci/run` calls this):

    make test

The project needs ngspice, xschem, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 (numpy, scipy, scikit-rf, matplotlib, pytest and cocotb, installed into `.venv` by
make) and `signoff`, the project's sign-off tool. The last line that `signoff run` prints is its verdict,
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
| `rtl/` | tamseg_ctrl in SystemVerilog |
| `tb/` | cocotb cases around the model, the Icarus reset test, the logic bench and `find_codes` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest for the measurements, the model and the build; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, register map, design review table, design failures, crossed corners and plots |
