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
 word ──► tamseg_ctrl (RTL, not built yet) ──pre, main, post words──► retimer ×3 ──4-UI streams──┐
 clk8 312.5 MHz ─► clock_buffer                                                                  │
 ph0..ph3 625 MHz ─► clock_buffer ×4 ────────────────────────────────┐                           │
                                                                      ▼                           ▼
                      12 × segment (tap_select + 4 × pulse_generator) ──down_n, down_p──► output_stage
 pu_code ─► pullup_bias ──pu_g──► output_stage, replica ──► strongarm ──► cal_result
                     out_p, out_n ─► pad_esd ─► channel (14 dB at 1.25 GHz) ─► pad_esd ─► 100 ohm
```

## Results

Every figure below comes from the schematic (xschem leaf cells with hand-written SPICE above
them) simulated in ngspice, unless the row says otherwise. Nothing is extracted from a layout
yet. The run column names the bench and corner.

| figure | value | limit | run | source |
|---|---|---|---|---|
| PRBS7 bit errors through pads and channel | 0, 0, 0 | 0 | `lane`, typical, slow, fast | schematic |
| bits compared in each run | 127 | at least 127 | `lane`, each corner | schematic |
| far-end eye height | 80.5, 50.9, 115.5 mVppd | 50 at every corner, on the extracted output stage | `lane`, typical, slow, fast | schematic |
| far-end eye width | 0.859, 0.859, 0.875 UI | 0.55 | `lane`, typical, slow, fast | schematic |
| energy per bit | 7.49 pJ/bit | 18 (stretch 10), typical | `lane`, typical | schematic |
| latency, bench word to receiver | 21, 22, 21 UI | | `lane`, typical, slow, fast | schematic |
| a single 1 at the near end | positive (+282 mV) | positive | `polarity`, typical | schematic |
| channel SDD21 at 1.25 GHz | −14.00 dB | −14.0 ± 0.2 dB | `tests/test_channel.py` | channel model |

The lane figures come from `signoff run signoff/tamseg.toml` on the commit that added this
table. The eye rows of the specification ask for the extracted output stage, which is not drawn
yet, so these eye figures are from the schematic and count only as a first cut. The slow-corner
eye has under 1 mV of margin, because the segment current follows the corner (see
`doc/failures.rst`). The eye plots `doc/eye_typical.png` and `doc/eye_slow.png` are drawn by
`benches/plot_eye.py` from the `lane.txt` that those runs leave in their run folders.

The lane runs with the segment allocation pre 0, main 8, post 4 and pu_code 0 set by hand,
because the logic that trains them is not built yet. Every row of the specification that is not
met or not built yet is listed in `signoff/pending`, which CI prints.

## Running it

Set up the Python environment, netlist the cells and run the lane at the typical corner:

    make lane

Run the tests and the sign-off as CI does (`.ci/run` calls this):

    make test

The project needs ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and
`signoff`, the project's sign-off tool. The last line that `signoff run` prints is its verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols |
| `netlist/` | hand-written SPICE levels: `segment.spice` and `lane.spice` |
| `channel/` | the channel generator and the generated `channel.spice` |
| `benches/` | ngspice testbenches and the lane testbench script |
| `model/` | waveform measurements and the PRBS7 reference |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest for the measurements and the channel; inputs in `tests/cases/` |
| `doc/` | datasheet, design review table, design failures and plots |
