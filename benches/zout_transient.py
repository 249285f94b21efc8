#!/usr/bin/env python3
"""Output impedance with the clocks running, from a current step at the pad, against the quasi-static figure."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.pullup_transient import commit, read_figures  # noqa: E402
from benches.zout import find_codes, write_characterisation  # noqa: E402
from model import calibration  # noqa: E402
from model.calibration import (LEVELS, RUN_START, SEGMENTS, SELECT_LOAD, STREAM_WIRE, UI,  # noqa: E402
                               CalibrationError)
from model.measure import MeasurementError, read_wrdata  # noqa: E402
from model.ngspice import BenchError, environment, run_bench, run_ngspice, write_spiceinit  # noqa: E402
from model.zout import ImpedanceError, ImpedanceTable, far_side_impedance, side_impedance  # noqa: E402

DECK = "zout_transient.sp"
WAVE = "zout_transient.txt"
LEVEL = 12                  # every segment pulling out_n low: out_n at its lowest, out_p at its highest
STEP_AMPS = 0.5e-3          # into out_n, about 20 mV against a 0.47 V swing
STEP_EDGE = 50e-12
TOLERANCE_OHM = 2.0
# Every UI each output spikes by 0.1 to 0.2 V at the handover. With the running deck's 40 ps limit
# the step control fell into a pattern that moved a 4-UI mean of out_n by up to 7 mV at fast and
# read the low side 2.2 ohm under the quasi-static figure. A 10 ps limit holds the means steady
# to 0.1 mV and gave 0.07 ohm, at 2.5 times the time.
STEP_LIMIT = 10e-12
TABLE = ROOT / "doc" / "zout_transient.csv"
CORNERS = ("slow", "fast")
FIGURES = ("pu_code", "level", "step_ma", "low_side_ohm", "low_side_quasi_ohm", "low_side_difference_ohm",
           "high_side_ohm", "high_side_quasi_ohm", "high_side_difference_ohm", "low_level_v",
           "low_level_quasi_v", "high_level_v", "high_level_quasi_v", "vdrv_transient_v", "vdrv_running_v")

# Windows in UI after the clocks start, each a whole number of the generators' 4-UI pattern. The
# step rises and falls 2 UI before the window that follows it, and the mean of the windows on
# either side of the step takes out a steady drift. vdrv comes within 1 % of its running value
# 57 UI after the start at slow, but out_n follows vdrv nearly one for one, and 64 UI in it still
# moved 2.4 mV every 4 UI, which put 5 ohm of error into the low side. By 120 UI it moves under
# 0.1 mV every 4 UI.
WINDOW_UIS = 16
BEFORE = 120
STEP_ON = BEFORE + WINDOW_UIS
DURING = STEP_ON + 2
STEP_OFF = DURING + WINDOW_UIS
AFTER = STEP_OFF + 2
END = AFTER + WINDOW_UIS


def window(start_ui):
    return RUN_START + start_ui * UI, RUN_START + (start_ui + WINDOW_UIS) * UI


def deck(header, netlist, vdd, code, level=LEVEL, amps=STEP_AMPS):
    """The running deck of the driver bias with constant data at one output level, the code on
    the pull-up, and a current step into out_n."""
    if not 0 <= level < LEVELS:
        raise BenchError(f"level {level} is not an output level")
    if not 0 <= code < calibration.CODES:
        raise BenchError(f"{code} is not a pull-up code")
    on, off = RUN_START + STEP_ON * UI, RUN_START + STEP_OFF * UI
    t_stop = RUN_START + END * UI
    lines = [*calibration.deck_head("output impedance with the clocks running", header, netlist, vdd),
             "",
             *calibration.held_calibration_lines(code),
             "",
             *calibration.running_clock_lines(vdd)]

    # Segments below the level take a stream held high and its complement held low, the others
    # the reverse. Every line feeds one input of each segment, as a main stream line does.
    lines += ["", f"* streams held for level {level}"]
    for stream in range(4):
        for name, value in (("high", vdd), ("low", 0)):
            lines += [f"v{name}{stream} {name}_src{stream} 0 {value}",
                      f"xsrc_{name}{stream} {name}{stream} {name}_src{stream} vdd_bench 0 sg13g2_buf_16",
                      f"cw_{name}{stream} {name}{stream} 0 {STREAM_WIRE}",
                      f"cw_select_{name}{stream} {name}{stream} 0 {SELECT_LOAD}"]
    lines += ["", "* twelve segments' generators, generator k on ph k and ph k+1"]
    for segment in range(SEGMENTS):
        true, complement = ("high", "low") if segment < level else ("low", "high")
        for k in range(4):
            index = 4 * segment + k
            lines.append(f"xgen{index} {true}{k} {complement}{k} ph{k} ph{(k + 1) % 4} dn{index} dp{index} "
                         f"vdrv vdd 0 pulse_generator")
    lines += [*calibration.stage_lines("output stage, pads, receiver and the current step"),
              f"istep 0 out_n pwl(0 0 {on:.5e} 0 {on + STEP_EDGE:.5e} {amps:g} "
              f"{off:.5e} {amps:g} {off + STEP_EDGE:.5e} 0)",
              "",
              ".save v(vdrv) v(out_p) v(out_n)",
              *calibration.control_head(),
              "option rshunt=1e12",
              "option reltol=3e-3",
              f"tran 1p {t_stop:.5e} 0 {STEP_LIMIT:g}",
              "rusage all",
              f"wrdata {WAVE} v(vdrv) v(out_p) v(out_n)",
              'echo "sweep done"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def window_mean(t, v, start, stop):
    """Time average of v from start to stop, by the trapezoid rule on the simulator's points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasurementError("the waveform has no usable samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("the waveform's time does not increase")
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-9):
        raise MeasurementError(f"the window {start:.4e} to {stop:.4e} s lies outside the run, "
                               f"{t[0]:.4e} to {t[-1]:.4e} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def step_response(t, out_p, out_n):
    """Rise of (out_p, out_n) for the step: the mean while it is on, less the mean of the
    windows before and after it."""
    rises = []
    for v in (out_p, out_n):
        before, during, after = (window_mean(t, v, *window(start)) for start in (BEFORE, DURING, AFTER))
        rises.append(during - (before + after) / 2)
    return tuple(rises)


def step_impedance(t, out_p, out_n, amps=STEP_AMPS):
    """(out_p, out_n) single-ended impedance from the step into out_n, the receiver taken out."""
    rise_p, rise_n = step_response(t, out_p, out_n)
    try:
        return far_side_impedance(rise_p, rise_n), side_impedance(rise_n, rise_p, amps)
    except ImpedanceError as error:
        raise MeasurementError(f"the step gives no impedance: {error}") from error


def collect(runs, table=TABLE):
    """One row for each corner and side, from the runs' printed figures."""
    lines = [f"# output impedance with the clocks running against the zout bench's quasi-static figure; "
             f"make zout-transient (benches/zout_transient.py) at commit {commit()}, extracted output stage",
             "corner,pu_code,level,side,level_v,transient_ohm,quasi_static_ohm,difference_ohm,within_2_ohm"]
    worst = 0.0
    for corner in CORNERS:
        figures = read_figures(Path(runs) / corner / "command.log", FIGURES)
        for side in ("low", "high"):
            difference = figures[f"{side}_side_difference_ohm"]
            worst = max(worst, abs(difference))
            lines.append(f"{corner},{figures['pu_code']:.0f},{figures['level']:.0f},{side},"
                         f"{figures[f'{side}_level_v']:.4f},{figures[f'{side}_side_ohm']:.2f},"
                         f"{figures[f'{side}_side_quasi_ohm']:.2f},{difference:.2f},"
                         f"{'yes' if abs(difference) <= TOLERANCE_OHM else 'no'}")
    Path(table).write_text("\n".join(lines) + "\n")
    return lines, worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--collect", type=Path, help="write the committed table from the runs in this folder")
    arguments = parser.parse_args()
    if arguments.collect:
        lines, worst = collect(arguments.collect)
        print("\n".join(lines[1:]))
        print(f"largest difference {worst:.2f} ohm against {TOLERANCE_OHM:.0f} ohm; {TABLE}")
        return
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])

    # quasi-static: the zout bench's own method and code
    running = calibration.running_point(run_dir, env)
    sweep = calibration.sweep(run_dir, env, impedance=True, running=running)
    table = ImpedanceTable.from_probes(sweep.vdd, sweep.levels, sweep.probe_dv,
                                       current=calibration.PROBE_AMPS)
    characterisation = run_dir / "calibration.json"
    write_characterisation(characterisation, env, sweep)
    code = find_codes(run_dir, characterisation)["pu_code"]

    # the same level and code with the clocks running
    write_spiceinit(run_dir)
    (run_dir / DECK).write_text(deck(header, netlist, vdd, code))
    run_ngspice(run_dir, run_dir / DECK)
    wave = read_wrdata(run_dir / WAVE, ["v(vdrv)", "v(out_p)", "v(out_n)"])
    t = wave["time"]
    z_p, z_n = step_impedance(t, wave["v(out_p)"], wave["v(out_n)"])
    quasi_p, quasi_n = float(table.z_p[code, LEVEL]), float(table.z_n[code, LEVEL])
    vdrv = window_mean(t, wave["v(vdrv)"], *window(BEFORE))
    low = window_mean(t, wave["v(out_n)"], *window(BEFORE))
    high = window_mean(t, wave["v(out_p)"], *window(BEFORE))

    print(f"pu_code = {code}")
    print(f"level = {LEVEL}")
    print(f"step_ma = {STEP_AMPS * 1e3:.3f}")
    print(f"low_side_ohm = {z_n:.2f}")
    print(f"high_side_ohm = {z_p:.2f}")
    print(f"low_side_quasi_ohm = {quasi_n:.2f}")
    print(f"high_side_quasi_ohm = {quasi_p:.2f}")
    print(f"low_side_difference_ohm = {z_n - quasi_n:.2f}")
    print(f"high_side_difference_ohm = {z_p - quasi_p:.2f}")
    worst = max(abs(z_n - quasi_n), abs(z_p - quasi_p))
    print(f"worst_difference_ohm = {worst:.2f}")
    print(f"within_tolerance = {int(worst <= TOLERANCE_OHM)}")
    print(f"low_level_v = {low:.4f}")
    print(f"high_level_v = {high:.4f}")
    print(f"low_level_quasi_v = {float(table.v_n[code, LEVEL]):.4f}")
    print(f"high_level_quasi_v = {float(table.v_p[code, LEVEL]):.4f}")
    print(f"vdrv_transient_v = {vdrv:.4f}")
    print(f"vdrv_running_v = {running.vdrv:.4f}")
    drift = window_mean(t, wave["v(vdrv)"], *window(AFTER)) - vdrv
    print(f"vdrv_drift_mv = {drift * 1e3:.3f}")


if __name__ == "__main__":
    run_bench(main, "zout transient", CalibrationError, ImpedanceError)
