#!/usr/bin/env python3
"""Pull-up calibration on transistors with tamseg_ctrl closing the loop through d_cosim."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402
from model.calibration import CODES, REGISTER_OHMS, CalibrationError  # noqa: E402
from model.measure import MeasurementError, read_wrdata  # noqa: E402
from model.ngspice import BenchError, environment, run_bench, run_ngspice, write_spiceinit  # noqa: E402
from model.zout import ImpedanceError, ImpedanceTable  # noqa: E402

WRAPPER = ROOT / "benches" / "pullup_cosim.sv"
IMAGE = "ctrl.vvp"
DECK = "pullup_loop.sp"
WAVE = "pullup_loop.txt"
CHECKS = "pullup_checks.txt"
TABLE = ROOT / "doc" / "pullup_transient.csv"
CHECK_TABLE = ROOT / "doc" / "pullup_transient_checks.csv"
FIGURES = ("vdrv_running_v", "vdrv_held_v", "low_margin_code0_mv", "high_margin_code0_mv", "checks", "pu_code",
           "cal_done", "cal_fail", "rule_code", "rule_agrees", "sweep_code", "sweep_agrees",
           "low_margin_stop_mv", "high_margin_stop_mv", "min_ohm", "max_ohm", "low_side_ohm",
           "high_side_ohm", "min_ohm_code0", "max_ohm_code0")
TOP_CODE = CODES - 1

CLK8_PERIOD = 3.2e-9
PERIOD = 16 * CLK8_PERIOD           # comparator period of the logic, 51.2 ns
RESET_RELEASE = 10e-9
EDGE = 60e-12
LOGIC_DELAY = 100e-12               # clock to output of the logic and its bridges
# The logic's decision reads the comparator through its two-flop synchroniser, so it sees q as it
# was two clk8 cycles before cal_clk falls. q is read a little before that.
SYNC_LEAD = 2 * CLK8_PERIOD + 0.5e-9
MARGIN_LEAD = 1e-9
CHECK_COLUMNS = ["check", "code", "select", "decision", "input_mv", "dc_margin_mv"]

# Outputs of the wrapper, most significant bit of its vector first
OUTPUTS = ["pu4", "pu3", "pu2", "pu1", "pu0", "sel", "calclk", "done", "fail"]


@dataclass
class Check:
    code: int
    select: int
    decision: int
    difference: float           # v(inp) - v(inn) just before the comparator clock rises


@dataclass
class Outcome:
    checks: list
    code: int
    done: int
    fail: int


def compile_logic(run_dir):
    """The logic's RTL in its wrapper, as a vvp image for Icarus inside ngspice."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(Path(run_dir) / IMAGE),
               "-s", "tamseg_pullup_cosim", str(WRAPPER), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start iverilog: {error}") from error
    (Path(run_dir) / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the logic: {(result.stderr or result.stdout).strip()}")


def stop_time():
    """Long enough for every check of every code. Once cal_done rises the logic stops the
    comparator clock, so the rest of the run costs little."""
    return RESET_RELEASE + (2 * CODES + 2) * PERIOD


def deck(header, netlist, vdd, vdrv, t_stop):
    """Pull-up bias, replica and strongarm as in the calibration deck, with tamseg_ctrl driving the
    code, the check select and the comparator clock, and reading the comparator."""
    bits = " ".join(OUTPUTS)
    analog = " ".join(f"{name}_a" for name in OUTPUTS)
    lines = [*calibration.deck_head("pull-up calibration with tamseg_ctrl in the loop", header, netlist, vdd),
             "",
             "* vdrv held at its running value",
             f"vrunning vdrv 0 {vdrv:.6f}",
             "",
             "* clk8 and reset from the bench",
             f"vclk8 clk8_a 0 pulse(0 {vdd} {CLK8_PERIOD / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{CLK8_PERIOD / 2 - EDGE:.4e} {CLK8_PERIOD:.4e})",
             f"vrst rst_a 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd})",
             "",
             "* tamseg_ctrl in Icarus",
             # XSPICE bridges default to 1 ns delays and edges, so every one is set here. The
             # input bridge has a 2 mV band, so q mid-flip is unknown only for a moment.
             f".model to_logic adc_bridge(in_low={vdd / 2 - 1e-3:.4f} in_high={vdd / 2 + 1e-3:.4f} "
             "rise_delay=1e-12 fall_delay=1e-12)",
             f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
             f"t_rise={EDGE:.3e} t_fall={EDGE:.3e})",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{IMAGE}"] delay={LOGIC_DELAY:.3e}',
             "aclk8 [clk8_a rst_a q] [clk8 rst_n result] to_logic",
             f"actrl [clk8 rst_n result] [{bits}] logic",
             f"aout [{bits}] [{analog}] to_analog",
             "",
             "* register outputs"]
    for bit in range(5):
        lines.append(f"rcode{bit} code[{bit}] pu{bit}_a {REGISTER_OHMS}")
    lines += [f"rselect select sel_a {REGISTER_OHMS}",
              "",
              "* pull-up bias, replica and comparator",
              f"xpub {calibration.bus('code', 4)} {calibration.bus('pu_g', 4)} vdd 0 pullup_bias",
              f"xrep {calibration.bus('pu_g', 4)} select vdrv inp inn vdd 0 replica",
              "xcmp inp inn cal_clk q vdd 0 strongarm",
              "xbuf_cal_clk cal_clk calclk_a vdd_bench 0 sg13g2_buf_4",
              "",
              "* first flop of the logic's synchroniser as the load on q",
              "xsync sync q_clk q vdd_bench vdd_bench 0 sg13g2_dfrbpq_1",
              "vsync_clk q_clk 0 0",
              "",
              f".save v(q) v(inp) v(inn) v(cal_clk) {' '.join(f'v({name})' for name in analog.split())}",
              *calibration.control_head(),
              # the settings of the calibration's own transient, for the same reasons
              "option method=gear",
              "option rshunt=1e12",
              "option trtol=1 chgtol=1e-16",
              f"tran 20p {t_stop:.5e} 0 {calibration.TRAN_STEP:g}",
              "rusage all",
              f"wrdata {WAVE} v(q) v(inp) v(inn) v(cal_clk) {' '.join(f'v({name})' for name in analog.split())}",
              'echo "sweep done"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising):
    """Times at which v crosses level upwards (or downwards), interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def logic_level(t, v, at, vdd, name):
    value = float(np.interp(at, t, v))
    if 0.1 * vdd < value < 0.9 * vdd:
        raise BenchError(f"{name} is {value:.3f} V at {at * 1e9:.2f} ns, not at a rail")
    return int(value > vdd / 2)


def read_checks(wave, vdd):
    """Every check the logic made, in order, and where the loop ended.

    A check is one period of cal_clk: the code and select are read as it rises, the decision
    as the logic's synchroniser reads it before cal_clk falls. The loop has ended once done is
    high, and only checks that began before then count.
    """
    t = np.asarray(wave["time"], dtype=float)
    if t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise BenchError("the loop's waveform has no usable time axis")
    for name, values in wave.items():
        if not np.all(np.isfinite(values)):
            raise BenchError(f"the loop's waveform holds a value of {name} that is not finite")
    rises = crossings(t, wave["v(cal_clk)"], vdd / 2, True)
    falls = crossings(t, wave["v(cal_clk)"], vdd / 2, False)
    done_rises = crossings(t, wave["v(done_a)"], vdd / 2, True)
    if done_rises.size == 0:
        raise BenchError(f"cal_done never rose within the run of {t[-1] * 1e9:.0f} ns")
    end = done_rises[0]

    checks = []
    for rise in rises[rises < end]:
        later = falls[falls > rise]
        if later.size == 0:
            raise BenchError(f"cal_clk rose at {rise * 1e9:.2f} ns and never fell")
        fall = later[0]
        code = sum(logic_level(t, wave[f"v(pu{bit}_a)"], rise, vdd, f"pu_code[{bit}]") << bit
                   for bit in range(5))
        select = logic_level(t, wave["v(sel_a)"], rise, vdd, "cal_select")
        decision = logic_level(t, wave["v(q)"], fall - SYNC_LEAD, vdd, "q")
        before = rise - MARGIN_LEAD
        difference = float(np.interp(before, t, wave["v(inp)"]) - np.interp(before, t, wave["v(inn)"]))
        checks.append(Check(code, select, decision, difference))

    settle = end + 2 * CLK8_PERIOD
    if settle > t[-1]:
        raise BenchError("the run ends before the logic's outputs settle after cal_done")
    code = sum(logic_level(t, wave[f"v(pu{bit}_a)"], settle, vdd, f"pu_code[{bit}]") << bit
               for bit in range(5))
    done = logic_level(t, wave["v(done_a)"], settle, vdd, "cal_done")
    fail = logic_level(t, wave["v(fail_a)"], settle, vdd, "cal_fail")
    return Outcome(checks, code, done, fail)


def follow_rule(checks):
    """The code at which the calibration's rule stops on these decisions, and whether it fails.

    The loop starts at code 0 and checks low, then high, at each code. It steps up while only the
    low check fails, stops at the first code that passes both, and fails with the code back at 0
    when the high check fails or the top code passes neither.
    """
    code = 0
    low = None
    for index, check in enumerate(checks):
        select = index % 2
        if check.code != code or check.select != select:
            raise BenchError(f"check {index} was code {check.code} select {check.select}, "
                             f"where the rule puts code {code} select {select}")
        if check.decision not in (0, 1):
            raise BenchError(f"check {index} has the decision {check.decision!r}")
        if select == 0:
            low = check.decision
            continue
        finished = index == len(checks) - 1
        if low and check.decision:
            stop = (code, False)
        elif not check.decision or code == TOP_CODE:
            stop = (0, True)
        else:
            if finished:
                raise BenchError(f"the checks end at code {code} where the rule steps on")
            code += 1
            continue
        if not finished:
            raise BenchError(f"the rule stops at check {index}, and {len(checks) - index - 1} more follow")
        return stop
    raise BenchError(f"the checks end after {len(checks)} checks, before the rule stops")


def rule_on_sweep(decisions):
    """The stop of the rule on the calibration sweep's decisions of every code."""
    decisions = np.asarray(decisions)
    if decisions.shape != (CODES, 2):
        raise BenchError(f"the sweep's decisions have shape {decisions.shape}, not ({CODES}, 2)")
    checks = []
    for code in range(CODES):
        low, high = (int(value) for value in decisions[code])
        checks += [Check(code, 0, low, 0.0), Check(code, 1, high, 0.0)]
        if high == 0 or low == 1 or code == TOP_CODE:
            break
    return follow_rule(checks)


def read_figures(log, names):
    """The figures a run printed as "name = value", each exactly once."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {log}: {error}") from error
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{log} prints {name} {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise BenchError(f"{log}: {name} is {found[0]!r}, not a number") from error
    return figures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise BenchError("cannot read the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def collect(run_dir, table=TABLE, check_table=CHECK_TABLE):
    """The run's figures and its checks, as the two committed tables."""
    run_dir = Path(run_dir)
    figures = read_figures(run_dir / "command.log", FIGURES)
    try:
        rows = [line.split() for line in (run_dir / CHECKS).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read the checks: {error}") from error
    if not rows or rows[0] != CHECK_COLUMNS or any(len(row) != len(CHECK_COLUMNS) for row in rows):
        raise BenchError(f"{run_dir / CHECKS} is not a table of the loop's checks")
    if len(rows) - 1 != figures["checks"]:
        raise BenchError(f"{run_dir / CHECKS} holds {len(rows) - 1} checks, the run printed {figures['checks']:.0f}")
    source = (f"make pullup-transient (benches/pullup_transient.py) at commit {commit()}, "
              f"{run_dir.name} corner, extracted output stage")
    lines = [f"# pull-up loop with tamseg_ctrl through d_cosim; {source}", "figure,value"]
    lines += [f"{name},{figures[name]:g}" for name in FIGURES]
    Path(table).write_text("\n".join(lines) + "\n")
    lines = [f"# the loop's checks, DC margin of the same code and check beside each; {source}",
             ",".join(CHECK_COLUMNS)]
    lines += [",".join(row) for row in rows[1:]]
    Path(check_table).write_text("\n".join(lines) + "\n")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vdrv-offset-mv", type=float, default=0.0,
                        help="vdrv held this far above its running value")
    parser.add_argument("--collect", type=Path, help="write the committed tables from this run's folder")
    arguments = parser.parse_args()
    if arguments.collect:
        figures = collect(arguments.collect)
        print(f"pu_code {figures['pu_code']:.0f} after {figures['checks']:.0f} checks, "
              f"{figures['min_ohm']:.2f} to {figures['max_ohm']:.2f} ohm; {TABLE}, {CHECK_TABLE}")
        return
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])

    # the zout method at the condition: running vdrv, then the sweep and impedance held there
    running = calibration.running_point(run_dir, env)
    held = running.vdrv + arguments.vdrv_offset_mv * 1e-3
    running.vdrv = held
    sweep = calibration.sweep(run_dir, env, impedance=True, running=running)
    table = ImpedanceTable.from_probes(sweep.vdd, sweep.levels, sweep.probe_dv,
                                       current=calibration.PROBE_AMPS)
    sweep_code, sweep_fail = rule_on_sweep(sweep.decisions)

    # the loop with the logic in it
    compile_logic(run_dir)
    write_spiceinit(run_dir)
    (run_dir / DECK).write_text(deck(header, netlist, vdd, held, stop_time()))
    run_ngspice(run_dir, run_dir / DECK)
    try:
        wave = read_wrdata(run_dir / WAVE, ["v(q)", "v(inp)", "v(inn)", "v(cal_clk)",
                                            *(f"v({name}_a)" for name in OUTPUTS)])
    except MeasurementError as error:
        raise BenchError(str(error)) from error
    outcome = read_checks(wave, vdd)

    lines = [" ".join(CHECK_COLUMNS)]
    for index, check in enumerate(outcome.checks):
        dc = sweep.margins[check.code, check.select] * 1e3
        lines.append(f"{index:5d} {check.code:4d} {check.select:6d} {check.decision:8d} "
                     f"{check.difference * 1e3:8.2f} {dc:12.2f}")
    (run_dir / CHECKS).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # a sequence against the rule stops here, after the checks are written
    rule_code, rule_fail = follow_rule(outcome.checks)

    row = table.row(outcome.code)
    start = table.row(0)
    print(f"vdrv_held_v = {held:.4f}")
    print(f"vdrv_running_v = {held - arguments.vdrv_offset_mv * 1e-3:.4f}")
    print(f"low_margin_code0_mv = {sweep.margins[0, 0] * 1e3:.2f}")
    print(f"high_margin_code0_mv = {sweep.margins[0, 1] * 1e3:.2f}")
    print(f"checks = {len(outcome.checks)}")
    print(f"pu_code = {outcome.code}")
    print(f"cal_done = {outcome.done}")
    print(f"cal_fail = {outcome.fail}")
    print(f"rule_code = {rule_code}")
    print(f"rule_fail = {int(rule_fail)}")
    print(f"rule_agrees = {int(rule_code == outcome.code and rule_fail == bool(outcome.fail))}")
    print(f"sweep_code = {sweep_code}")
    print(f"sweep_agrees = {int(sweep_code == outcome.code and sweep_fail == bool(outcome.fail))}")
    print(f"low_margin_stop_mv = {sweep.margins[outcome.code, 0] * 1e3:.2f}")
    print(f"high_margin_stop_mv = {sweep.margins[outcome.code, 1] * 1e3:.2f}")
    print(f"min_ohm = {row['z_min']:.2f}")
    print(f"max_ohm = {row['z_max']:.2f}")
    print(f"low_side_ohm = {row['z_low']:.2f}")
    print(f"high_side_ohm = {row['z_high']:.2f}")
    print(f"min_ohm_code0 = {start['z_min']:.2f}")
    print(f"max_ohm_code0 = {start['z_max']:.2f}")


if __name__ == "__main__":
    run_bench(main, "pull-up transient", CalibrationError, ImpedanceError)
