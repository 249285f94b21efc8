"""Pull-up calibration sweep of the replica and strongarm on transistors."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.measure import MeasurementError, read_wrdata

CODES = 32
LEVELS = 13                 # 0 to 12 segments pulling out_n low
SEGMENTS = 12
UI = 400e-12
PERIOD = 128 * UI           # strongarm clock of the logic, 19.5 MHz
EDGE = 60e-12
REGISTER_OHMS = "1k"        # source resistance of a register output
PROBE_FREQUENCY = 1e6

# Wire-load estimates placed on the nets this bench builds
VDRV_WIRE = "200f"
PULSE_WIRE = "10f"
OUTPUT_WIRE = "50f"

# The decision is read a quarter period after the clock rises and the inputs 1 ns before it
READ_DELAY = PERIOD / 4
MARGIN_LEAD = 1e-9

# The input difference in the transient must match the DC margin this closely, or the
# replica has not settled within the half period between a code change and the decision.
SETTLE_TOLERANCE = 2e-3

LOG = "calibration.log"
WAVE = "calibration.txt"


class CalibrationError(Exception):
    """The sweep could not run, or its output cannot be read."""


@dataclass
class Sweep:
    """Everything one run of the deck gives, indexed by code, level and side."""

    vdd: float
    margins: np.ndarray         # (CODES, 2) v(inp) - v(inn), select 0 and 1
    decisions: np.ndarray       # (CODES, 2) strongarm q, 1 when inp > inn
    settle_error: float         # largest difference of the transient input from the DC margin
    levels: np.ndarray | None   # (CODES, LEVELS, 2) DC v(out_p), v(out_n)
    vdrv: np.ndarray | None     # (CODES, LEVELS)
    probes: np.ndarray | None   # (CODES, LEVELS, 2 probed sides, 2 nodes) complex, p then n

    def calibration(self):
        """The calibration part of the characterisation JSON."""
        return {"codes": list(range(CODES)),
                "low_pass": [int(value) for value in self.decisions[:, 0]],
                "high_pass": [int(value) for value in self.decisions[:, 1]],
                "low_margin_v": [float(value) for value in self.margins[:, 0]],
                "high_margin_v": [float(value) for value in self.margins[:, 1]]}


def sweep(run_dir, env, impedance=False):
    """Run the calibration deck once in run_dir and return the calibration part.

    env holds SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD as signoff sets them. With
    impedance=True the output stage, its pulse generators and pads join the same deck, and
    the whole Sweep is returned, so that the impedance table and the decisions come from one
    set of devices (one mismatch sample).
    """
    run_dir = Path(run_dir)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not env.get(name)]
    if missing:
        raise CalibrationError("missing environment: " + " ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise CalibrationError(f"{name} names no file: {env[name]}")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError as error:
        raise CalibrationError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']}") from error
    if not vdd > 0:
        raise CalibrationError(f"supply {vdd} is not positive")

    write_spiceinit(run_dir)
    (run_dir / "calibration.sp").write_text(
        deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, impedance))
    run_ngspice(run_dir, "calibration.sp", LOG)

    text = (run_dir / LOG).read_text(errors="replace")
    result = read_sweep(text, run_dir / WAVE, vdd, impedance)
    return result if impedance else result.calibration()


# Deck

def check_time(index):
    """Rising clock edge at which check index (2 code + select) is decided."""
    return (index + 1) * PERIOD


def step_pwl(values, vdd):
    """PWL of a register bit that takes values[j] half a period before check j."""
    points = [(0.0, vdd * values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            t = check_time(index) - PERIOD / 2
            points += [(t, vdd * values[index - 1]), (t + EDGE, vdd * values[index])]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def bus(name, high):
    return " ".join(f"{name}[{i}]" for i in range(high, -1, -1))


def deck(header, netlist, vdd, impedance):
    checks = 2 * CODES
    codes = [index // 2 for index in range(checks)]
    selects = [index % 2 for index in range(checks)]
    t_stop = check_time(checks - 1) + PERIOD / 2

    title = "calibration sweep" + (" and output impedance" if impedance else "")
    lines = [f"* tamseg {title}",
             f".include {header}",
             f".include {netlist}",
             "",
             "* supplies",
             f"vddip vdd 0 {vdd}",
             f"vbench vdd_bench 0 {vdd}",
             "",
             "* driver bias",
             "xdriver_bias vdrv vdd 0 driver_bias",
             f"cw_vdrv vdrv 0 {VDRV_WIRE}",
             "",
             "* pull-up code and check select from the logic's registers",
             "* A DC source in series with each PWL lets the operating-point loop step the code",
             "* while the transient steps it in time. The PWL is 0 at t = 0."]
    for bit in range(5):
        values = [(code >> bit) & 1 for code in codes]
        lines += [f"vcode_dc{bit} code_dc[{bit}] 0 dc 0",
                  f"vcode{bit} code_src[{bit}] code_dc[{bit}] pwl({step_pwl(values, vdd)})",
                  f"rcode{bit} code[{bit}] code_src[{bit}] {REGISTER_OHMS}"]
    lines += ["vselect_dc select_dc 0 dc 0",
              f"vselect select_src select_dc pwl({step_pwl(selects, vdd)})",
              f"rselect select select_src {REGISTER_OHMS}",
              "",
              "* pull-up bias, replica and comparator",
              f"xpub {bus('code', 4)} {bus('pu_g', 4)} vdd 0 pullup_bias",
              f"xrep {bus('pu_g', 4)} select vdrv inp inn vdd 0 replica",
              "xcmp inp inn cal_clk q vdd 0 strongarm",
              "",
              "* comparator clock through a kit buffer, first edge at one period",
              f"vcal_clk cal_clk_src 0 pulse(0 {vdd} {PERIOD - EDGE / 2:.5e} {EDGE:.3e} {EDGE:.3e} "
              f"{PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})",
              "xbuf_cal_clk cal_clk cal_clk_src vdd_bench 0 sg13g2_buf_4",
              "",
              "* first flop of the logic's synchroniser",
              "xsync sync q_clk q vdd_bench vdd_bench 0 sg13g2_dfrbpq_1",
              "vsync_clk q_clk 0 0"]
    if impedance:
        lines += output_stage_lines(vdd)
    saved = ["v(q)", "v(inp)", "v(inn)", "v(cal_clk)", "v(vdrv)"]
    if impedance:
        saved += ["v(out_p)", "v(out_n)"]
    lines += ["",
              ".save " + " ".join(saved),
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              # The dynamic nodes of the pulse generators leak little at -40 C, and 1e12 ohm
              # to ground keeps the operating point defined without loading anything measured.
              "option rshunt=1e12",
              "let code = 0",
              "let bit_level = 0",
              f"while const.code < {CODES}"]
    for bit in range(5):
        lines += [f"  let const.bit_level = (floor(const.code / {2 ** bit}) - 2 * floor(const.code / {2 ** (bit + 1)})) * {vdd}",
                  f"  alter vcode_dc{bit} dc = $&const.bit_level"]
    for select in (0, 1):
        lines += [f"  alter vselect_dc dc = {vdd * select}",
                  "  op",
                  "  let vin_p = v(inp)",
                  "  let vin_n = v(inn)",
                  f'  echo "margin $&const.code {select} $&vin_p $&vin_n"']
    lines.append("  alter vselect_dc dc = 0")
    if impedance:
        lines += level_loop(vdd)
    lines += ["  let const.code = const.code + 1",
              "end",
              "",
              "* the logic's sequence in time, from code 0",
              *(f"alter vcode_dc{bit} dc = 0" for bit in range(5)),
              f"tran 20p {t_stop:.5e} 0 1n",
              f"wrdata {WAVE} v(q) v(inp) v(inn) v(cal_clk)",
              'echo "sweep done"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def output_stage_lines(vdd):
    """Output stage with its 48 pulse generators held in one UI, pads and receiver."""
    lines = ["",
             "* phases held in the window of generator 0: ph0 and ph3 high, ph1 and ph2 low",
             f"vph_high ph_high 0 {vdd}",
             "vph_low ph_low 0 0"]
    for phase, source in enumerate(("ph_high", "ph_low", "ph_low", "ph_high")):
        lines.append(f"xbuf_ph{phase} ph[{phase}] {source} vdd_bench 0 sg13g2_buf_4")

    lines += ["", "* segment data from kit buffers standing in for tap_select"]
    for segment in range(SEGMENTS):
        lines += [f"vd{segment} d_src[{segment}] 0 dc 0",
                  f"vdb{segment} d_b_src[{segment}] 0 dc {vdd}",
                  f"xbuf_d{segment} d[{segment}] d_src[{segment}] vdd_bench 0 sg13g2_buf_2",
                  f"xbuf_d_b{segment} d_b[{segment}] d_b_src[{segment}] vdd_bench 0 sg13g2_buf_2"]

    lines += ["", "* pulse generators, generator k of a segment opens on ph k and closes on ph k+1"]
    for segment in range(SEGMENTS):
        for phase in range(4):
            index = 4 * segment + phase
            lines += [f"xgen{index} d[{segment}] d_b[{segment}] ph[{phase}] ph[{(phase + 1) % 4}] "
                      f"down_n[{index}] down_p[{index}] vdrv vdd 0 pulse_generator",
                      f"cw_dn{index} down_n[{index}] 0 {PULSE_WIRE}",
                      f"cw_dp{index} down_p[{index}] 0 {PULSE_WIRE}"]

    lines += ["",
              "* output stage, pads, near-end receiver and the small-signal probes",
              f"xdrv {bus('down_n', 47)} {bus('down_p', 47)} {bus('pu_g', 4)} out_p out_n vdd 0 output_stage",
              f"cw_outp out_p 0 {OUTPUT_WIRE}",
              f"cw_outn out_n 0 {OUTPUT_WIRE}",
              "xpad_p out_p vdd 0 pad_esd",
              "xpad_n out_n vdd 0 pad_esd",
              "rrx out_p out_n 100",
              "iprobe_p 0 out_p dc 0 ac 0",
              "iprobe_n 0 out_n dc 0 ac 0"]
    return lines


def level_loop(vdd):
    """Control lines for one code: every output level, each side probed alone."""
    lines = []
    for level in range(LEVELS):
        if level:
            segment = level - 1
            lines += [f"  alter vd{segment} dc = {vdd}", f"  alter vdb{segment} dc = 0"]
        lines += ["  op",
                  "  let level_p = v(out_p)",
                  "  let level_n = v(out_n)",
                  "  let level_vdrv = v(vdrv)",
                  f'  echo "level $&const.code {level} $&level_p $&level_n $&level_vdrv"']
        for side in ("p", "n"):
            lines += [f"  alter iprobe_{side} acmag = 1",
                      f"  ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                      "  let re_p = real(v(out_p))",
                      "  let im_p = imag(v(out_p))",
                      "  let re_n = real(v(out_n))",
                      "  let im_n = imag(v(out_n))",
                      f'  echo "probe $&const.code {level} {side} $&re_p $&im_p $&re_n $&im_n"',
                      f"  alter iprobe_{side} acmag = 0"]
    for segment in range(SEGMENTS):
        lines += [f"  alter vd{segment} dc = 0", f"  alter vdb{segment} dc = {vdd}"]
    return lines


# Running

def write_spiceinit(run_dir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CalibrationError("PDK_ROOT is not set")
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise CalibrationError(f"no OSDI models under {pdk_root}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {path}" for path in osdi]
    (Path(run_dir) / ".spiceinit").write_text("\n".join(lines) + "\n")


FAILURES = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                      r"no simulations run|unknown subckt|too (few|many) parameters|"
                      r"unable to open|is not a valid .* line|no such command|undefined parameter",
                      re.IGNORECASE | re.MULTILINE)


def run_ngspice(run_dir, deck_name, log_name):
    log = Path(run_dir) / log_name
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, stdout=handle,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        except OSError as error:
            raise CalibrationError(f"cannot start ngspice: {error}") from error
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise CalibrationError(f"ngspice exited with {result.returncode}, see {log}")
    found = FAILURES.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0].strip()
        raise CalibrationError(f"ngspice reported '{line}', see {log}")


# Reading

def _numbers(fields, count, number, line):
    if len(fields) != count:
        raise CalibrationError(f"log line {number}: {len(fields)} fields, {count} expected: {line!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise CalibrationError(f"log line {number}: {error}: {line!r}") from error
    if not all(np.isfinite(values)):
        raise CalibrationError(f"log line {number}: value is not finite: {line!r}")
    return values


def _index(value, size, what, number):
    if value != int(value) or not 0 <= value < size:
        raise CalibrationError(f"log line {number}: {what} {value} out of range")
    return int(value)


def parse_log(text, impedance):
    """The margin, level and probe lines that the deck echoes, checked complete.

    Returns (margins, levels, vdrv, probes) as Sweep holds them; the last three are
    None without impedance.
    """
    margins = np.full((CODES, 2), np.nan)
    levels = np.full((CODES, LEVELS, 2), np.nan)
    vdrv = np.full((CODES, LEVELS), np.nan)
    probes = np.full((CODES, LEVELS, 2, 2), np.nan, dtype=complex)
    done = False

    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        tag = fields[0]
        if tag == "margin":
            code, select, inp, inn = _numbers(fields[1:], 4, number, line)
            code = _index(code, CODES, "code", number)
            select = _index(select, 2, "select", number)
            margins[code, select] = inp - inn
        elif tag == "level":
            code, level, out_p, out_n, rail = _numbers(fields[1:], 5, number, line)
            code = _index(code, CODES, "code", number)
            level = _index(level, LEVELS, "level", number)
            levels[code, level] = (out_p, out_n)
            vdrv[code, level] = rail
        elif tag == "probe":
            if len(fields) != 8 or fields[3] not in ("p", "n"):
                raise CalibrationError(f"log line {number}: garbled probe line: {line!r}")
            side = "pn".index(fields[3])
            code, level, rp, ip, rn, i_n = _numbers(fields[1:3] + fields[4:], 6, number, line)
            code = _index(code, CODES, "code", number)
            level = _index(level, LEVELS, "level", number)
            probes[code, level, side] = (complex(rp, ip), complex(rn, i_n))
        elif line.strip() == "sweep done":
            done = True

    if not done:
        raise CalibrationError("the run did not reach its end")
    missing = np.argwhere(np.isnan(margins))
    if missing.size:
        code, select = missing[0]
        raise CalibrationError(f"no margin for code {code} select {select}")
    if not impedance:
        return margins, None, None, None
    for name, table in (("level", levels), ("vdrv", vdrv), ("probe", probes)):
        missing = np.argwhere(np.isnan(table))
        if missing.size:
            raise CalibrationError(f"no {name} for code {missing[0][0]} level {missing[0][1]}")
    return margins, levels, vdrv, probes


def read_decisions(t, q, inp, inn, vdd):
    """The strongarm's decision at each check and the input difference just before it."""
    checks = 2 * CODES
    times = np.array([check_time(index) for index in range(checks)])
    if t[0] > 0 or t[-1] < times[-1] + READ_DELAY:
        raise CalibrationError(f"the transient ends at {t[-1]:.3e} s, before the last decision")
    sampled = np.interp(times + READ_DELAY, t, q)
    undecided = np.flatnonzero((sampled > 0.1 * vdd) & (sampled < 0.9 * vdd))
    if undecided.size:
        index = undecided[0]
        raise CalibrationError(f"q is {sampled[index]:.3f} V at check {index} (code {index // 2}, "
                               f"select {index % 2}), not at a rail")
    decisions = (sampled > vdd / 2).astype(int).reshape(CODES, 2)
    before = times - MARGIN_LEAD
    difference = (np.interp(before, t, inp) - np.interp(before, t, inn)).reshape(CODES, 2)
    return decisions, difference


def read_sweep(text, wave_path, vdd, impedance):
    margins, levels, vdrv, probes = parse_log(text, impedance)
    try:
        wave = read_wrdata(wave_path, ["v(q)", "v(inp)", "v(inn)"])
    except MeasurementError as error:
        raise CalibrationError(str(error)) from error
    decisions, difference = read_decisions(wave["time"], wave["v(q)"], wave["v(inp)"],
                                           wave["v(inn)"], vdd)
    settle_error = float(np.max(np.abs(difference - margins)))
    if settle_error > SETTLE_TOLERANCE:
        code, select = np.unravel_index(np.argmax(np.abs(difference - margins)), margins.shape)
        raise CalibrationError(
            f"the comparator inputs differ from their DC margin by {settle_error * 1e3:.1f} mV "
            f"at code {code} select {select}, so they had not settled before the decision")
    return Sweep(vdd, margins, decisions, settle_error, levels, vdrv, probes)
