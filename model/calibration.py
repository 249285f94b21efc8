"""Pull-up calibration sweep of the replica and strongarm on transistors, and vdrv at its running point."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.measure import MeasurementError, read_wrdata
from model import settling
from model.ngspice import run_ngspice, step_pwl, write_spiceinit

CODES = 32
LEVELS = 13                 # 0 to 12 segments pulling out_n low
SEGMENTS = 12
UI = 400e-12
PERIOD = 128 * UI           # strongarm clock of the logic, 19.5 MHz
EDGE = 60e-12
REGISTER_OHMS = "1k"        # source resistance of a register output
PROBE_AMPS = 100e-6        # into out_n, moves it by about 4 mV
# A 5 ns step limit let the transient stop with a time step too small during a decision at
# typical, and with vdrv held at its running value a 1 ns limit still stopped at fast, so the
# step is held to 0.5 ns.
TRAN_STEP = 0.5e-9

# The DC sweep steps a state and, within it, a probe point. In the calibration deck a code's
# states are its two checks. The impedance deck has one state a code, since it holds all 13 output
# levels at once, and two probe points, without and with the probe current into out_n.
PROBES = 2

# Shared blocks, whose devices must be drawn alike in every deck of one mismatch sample. A
# deck with the driver bias on vdrv places it ahead of them, and the running deck after them,
# because the decks that hold vdrv leave it out.
SHARED = {"xpub": "pullup_bias", "xrep": "replica", "xcmp": "strongarm"}
DRIVER_BIAS = {"xdriver_bias": "driver_bias"}

# Wire-load estimates placed on the nets this bench builds
VDRV_WIRE = "300f"

# The decision is read a quarter period after the clock rises and the inputs 1 ns before it
READ_DELAY = PERIOD / 4
MARGIN_LEAD = 1e-9

# The transient decides only the checks that the DC margin leaves in doubt: both checks of
# code 0, where the logic's loop starts, and every check whose DC margin lies within BAND_V of
# zero, where the strongarm's threshold and its kick can turn a decision (the turnovers of the
# full sweeps lay 0.8 to 5.5 mV above the DC margin). Every other check takes the sign of its
# margin. That holds only while the strongarm's threshold lies well inside the band, so a
# decided check GUARD_V or more from zero that goes against its margin stops the sweep. All 64
# checks took 75 CPU s at typical; the band holds about 18.
BAND_V = 16e-3
GUARD_V = 10e-3

# The input difference in the transient must match the DC margin this closely, or the
# replica has not settled within the half period between a code change and the decision.
# Code 15 to 16 settles slowest, about 1.3 mV short at typical, far from its decision.
SETTLE_TOLERANCE = 5e-3

# Running point: the lane's clocks start one nanosecond in, and vdrv is the mean of the last 16
# UI. The run pauses every RUN_STEP_UIS from RUN_FIRST_UIS on and ends at the first pause where
# vdrv has settled (model/settling.py), so it lasts as long as vdrv's own recovery needs. vdrv
# settles from the clocks' start in 19 to 58 UI at the three corners and 46 UI at ff, 1.14 V,
# 105 C (driver bias bench), and the slow corner's recovery carries a long tail after that.
# The phases and streams are those of the driver bias testbench.
RUN_START = 1e-9
RUN_FIRST_UIS = 32
RUN_STEP_UIS = 4
RUN_LIMIT_UIS = 200
RUN_WINDOW_UIS = settling.WINDOW_UIS
SETTLE_BAND = 0.01
# A 40 ps step limit gives the running mean of a 10 ps limit within 1 uV at typical, and
# takes 27 % less time. Larger limits gain little more, because the error control holds the
# steps near 17 ps anyway.
RUN_MAX_STEP = 40e-12
PHASES = [(1, 1.37e-9), (0, 0.97e-9), (0, 1.37e-9), (1, 0.97e-9)]   # (held level, first edge)
STREAMS = [(1.37e-9, 1.54e-9, 3.2e-9), (1.77e-9, 3.14e-9, 4.8e-9), (2.17e-9, 3.14e-9, 6.4e-9),
           (2.57e-9, 4.74e-9, 8e-9)]                               # (first edge, top, period)
PHASE_WIRE = "150f"
RETIMER_CLOCK_PINS = "44f"
STREAM_WIRE = "100f"
PULSE_WIRE = "10f"
# each stream line into twelve segments: about 16 fF of tap_select's on and off gates and 10 fF
# of wire to the generators for each segment
SELECT_LOAD = "320f"

LOG = "calibration.log"
DC_LOG = "calibration_dc.log"
TABLE = "calibration_dc.txt"
WAVE = "calibration.txt"
IMPEDANCE_LOG = "impedance.log"
IMPEDANCE_TABLE = "impedance_dc.txt"
RUNNING_LOG = "running.log"
RUNNING_WAVE = "running.txt"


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
    vdrv: np.ndarray | None     # (CODES,) as the impedance deck held it
    probe_dv: np.ndarray | None  # (CODES, LEVELS, 2) rise of out_p, out_n for PROBE_AMPS into out_n
    draws: dict | None = None    # shared devices' threshold shift, the same in every deck
    simulated: np.ndarray | None = None   # (CODES, 2) True where the transient decided the check

    def calibration(self):
        """The calibration part of the characterisation JSON."""
        part = {"codes": list(range(CODES)),
                "low_pass": [int(value) for value in self.decisions[:, 0]],
                "high_pass": [int(value) for value in self.decisions[:, 1]],
                "low_margin_v": [float(value) for value in self.margins[:, 0]],
                "high_margin_v": [float(value) for value in self.margins[:, 1]]}
        if self.simulated is not None:
            part["low_simulated"] = [int(value) for value in self.simulated[:, 0]]
            part["high_simulated"] = [int(value) for value in self.simulated[:, 1]]
        return part


@dataclass
class RunningPoint:
    """vdrv with the lane's clocks running, from one transient of the driver bias and its load."""

    vdrv: float                 # mean over the last RUN_WINDOW_UIS
    uis: int                    # UI of running clocks
    settle_ui: int              # last UI whose mean lies outside SETTLE_BAND of vdrv
    spread: float               # of the 4-UI means over the last RUN_WINDOW_UIS
    sheet_ohm: float            # rppd sheet resistance of the run
    draws: dict


def inputs(env):
    """Header, netlist and supply from the environment that signoff sets."""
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
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd


def sweep(run_dir, env, impedance=False, running=None):
    """Run the calibration deck in run_dir and return the calibration part.

    env holds SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD as signoff sets them. With
    impedance=True a second deck adds one output stage a level, with its pads and receiver,
    after the same instances, and the whole Sweep is returned. With a RunningPoint both decks
    hold vdrv at its running value, and their draws must match those of the running deck.
    """
    run_dir = Path(run_dir)
    header, netlist, vdd = inputs(env)
    vdrv = None if running is None else running.vdrv
    probes = []
    if running is not None:
        probes = draw_probes(netlist, SHARED)
    elif impedance:
        probes = draw_probes(netlist, {**DRIVER_BIAS, **SHARED})
    write_spiceinit(run_dir)
    # the DC sweep first, whose margins choose the checks of the transient
    (run_dir / "calibration_dc.sp").write_text(deck(header, netlist, vdd, False, probes, vdrv))
    run_ngspice(run_dir, run_dir / "calibration_dc.sp")
    finished(run_dir / DC_LOG)
    checks = transient_checks(margins_from(read_table(run_dir / TABLE, False)))
    (run_dir / "calibration.sp").write_text(deck(header, netlist, vdd, False, probes, vdrv, checks))
    run_ngspice(run_dir, run_dir / "calibration.sp")
    result = read_sweep(run_dir, vdd)
    draws = {}
    if probes:
        draws = read_draws((run_dir / DC_LOG).read_text(errors="replace"), probes)
        same_draws(draws, read_draws((run_dir / LOG).read_text(errors="replace"), probes),
                   "the calibration's DC deck", "its transient deck")
    if running is not None:
        shared = {name: running.draws.get(name) for name in draws}
        same_draws(shared, draws, "the running deck", "the calibration deck")
    if not impedance:
        return result.calibration()

    # The transient of the decisions costs about 0.1 s a step with the output stage in the
    # deck, so the stage is swept in a deck of its own. The decks place the same blocks
    # first, so a mismatch sample draws them alike, and the draws are compared to prove it.
    (run_dir / "impedance.sp").write_text(deck(header, netlist, vdd, True, probes, vdrv))
    run_ngspice(run_dir, run_dir / "impedance.sp")
    finished(run_dir / IMPEDANCE_LOG)
    second = read_draws((run_dir / IMPEDANCE_LOG).read_text(errors="replace"), probes)
    same_draws(draws, second, "the calibration deck", "the impedance deck")
    table = read_table(run_dir / IMPEDANCE_TABLE, True)
    result.levels, result.vdrv, result.probe_dv = outputs_from(table)
    result.draws = draws
    return result


def running_point(run_dir, env):
    """Run the driver bias with the lane's 48 pulse generators on vdrv and its clocks running,
    until vdrv has settled."""
    run_dir = Path(run_dir)
    header, netlist, vdd = inputs(env)
    probes = draw_probes(netlist, {**SHARED, **DRIVER_BIAS})
    write_spiceinit(run_dir)
    (run_dir / "running.sp").write_text(running_deck(header, netlist, vdd, probes))
    run_ngspice(run_dir, run_dir / "running.sp")
    point = read_running(run_dir, probes)
    if point.spread > settling.BAND_V:
        raise CalibrationError(f"vdrv had not settled after {point.uis} UI: its 4-UI means spread "
                               f"{point.spread * 1e3:.2f} mV over the last {RUN_WINDOW_UIS} UI, "
                               f"see {run_dir / RUNNING_WAVE}")
    return point


def same_draws(first, second, first_name, second_name):
    if first != second:
        changed = sorted(name for name in set(first) | set(second) if first.get(name) != second.get(name))
        raise CalibrationError(f"{first_name} and {second_name} drew different devices "
                               f"({', '.join(changed)}), so their results do not belong together")


def draw_probes(netlist, blocks):
    """One device parameter of each block, named as ngspice prints it."""
    text = Path(netlist).read_text(errors="replace")
    probes = []
    for instance, cell in blocks.items():
        body = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends", text)
        if not body:
            raise CalibrationError(f"{netlist} holds no subcircuit {cell}")
        device = re.search(r"(?im)^(x\w+) .* (sg13_lv_[np]mos)\b", body.group(0))
        if not device:
            raise CalibrationError(f"subcircuit {cell} has no MOS device without a bus index")
        name, model = device.group(1).lower(), device.group(2)
        probes.append(f"@n.{instance}.{name}.n{model}[delvto]")
    return probes


def read_running(run_dir, probes):
    """The running point from the log and waveform of the running deck."""
    run_dir = Path(run_dir)
    finished(run_dir / RUNNING_LOG)
    text = (run_dir / RUNNING_LOG).read_text(errors="replace")
    uis = read_run_uis(text)
    try:
        wave = read_wrdata(run_dir / RUNNING_WAVE, ["v(vdrv)"])
    except MeasurementError as error:
        raise CalibrationError(str(error)) from error
    vdrv, settle_ui = running_mean(wave["time"], wave["v(vdrv)"], uis)
    try:
        spread = settling.spread(wave["time"], wave["v(vdrv)"], RUN_START + uis * UI)
    except MeasurementError as error:
        raise CalibrationError(str(error)) from error
    return RunningPoint(vdrv, uis, settle_ui, spread, read_sheet(text), read_draws(text, probes))


def read_run_uis(text):
    found = re.findall(r"(?m)^run_uis = (\S+)\s*$", text)
    if len(found) != 1:
        raise CalibrationError(f"the run printed its length {len(found)} times, not once")
    try:
        uis = int(float(found[0]))
    except ValueError as error:
        raise CalibrationError(f"run length {found[0]!r} is not a number") from error
    if uis != float(found[0]) or not RUN_FIRST_UIS <= uis <= RUN_LIMIT_UIS:
        raise CalibrationError(f"a run of {found[0]} UI is not one of the running deck's pauses")
    return uis


def read_sheet(text):
    found = re.findall(r"(?m)^rppd_sheet = (\S+)\s*$", text)
    if len(found) != 1:
        raise CalibrationError(f"the run printed the rppd sheet resistance {len(found)} times, not once")
    try:
        sheet = float(found[0])
    except ValueError as error:
        raise CalibrationError(f"rppd sheet resistance {found[0]!r} is not a number") from error
    if not 100 < sheet < 1000:
        raise CalibrationError(f"rppd sheet resistance {sheet} ohm is not a sheet resistance of rppd")
    return sheet


def running_mean(t, v, uis):
    """Mean of vdrv over the last RUN_WINDOW_UIS of a run of uis UI, and the UI after which
    every UI mean stays within SETTLE_BAND of it (0 to uis, or uis + 1 if it never does)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise CalibrationError("the running waveform has no usable samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CalibrationError("the running waveform holds a value that is not finite")
    if not RUN_WINDOW_UIS <= uis <= RUN_LIMIT_UIS:
        raise CalibrationError(f"a run of {uis} UI does not hold the {RUN_WINDOW_UIS}-UI mean")
    end = RUN_START + uis * UI
    if t[0] > RUN_START or t[-1] < end * (1 - 1e-9):
        raise CalibrationError(f"the running waveform covers {t[0]:.3e} to {t[-1]:.3e} s, "
                               f"not {RUN_START:.3e} to {end:.3e} s")

    window = RUN_START + (uis - RUN_WINDOW_UIS) * UI
    running = settling.mean(t, v, window, end)
    settle = 0
    for ui in range(uis):
        start = RUN_START + ui * UI
        if abs(settling.mean(t, v, start, start + UI) - running) > SETTLE_BAND * running:
            settle = ui + 1
    if settle == uis:
        settle += 1
    return running, settle


def read_draws(text, probes):
    draws = {}
    for probe in probes:
        found = re.search(rf"(?m)^{re.escape(probe)} = (\S+)\s*$", text)
        if not found:
            raise CalibrationError(f"the run did not print {probe}")
        try:
            draws[probe] = float(found.group(1))
        except ValueError as error:
            raise CalibrationError(f"{probe} is not a number: {found.group(1)}") from error
    return draws


# Deck

def transient_checks(margins):
    """(code, select) of each check that the transient decides, in the order it decides them."""
    checks = [(0, 0), (0, 1)]
    for code in range(1, CODES):
        for select in (0, 1):
            if abs(margins[code, select]) < BAND_V:
                checks.append((code, select))
    return checks


def all_checks():
    """Both checks of every code, code by code."""
    return [(index // 2, index % 2) for index in range(2 * CODES)]


def check_time(index):
    """Rising clock edge at which check index (2 code + select) is decided."""
    return (index + 1) * PERIOD


def register_pwl(values, vdd):
    """PWL of a register bit that takes values[j] half a period before check j."""
    times = [check_time(index) - PERIOD / 2 for index in range(1, len(values))]
    return step_pwl([vdd * value for value in values], times, digits=5)


def register_wave(values, vdd, held):
    """A register's steps for the transient, or 0 in the DC sweeps.

    The impedance deck and the calibration's DC sweep run no transient, so they carry no source
    that depends on time. Where a DC sweep falls back to gmin stepping, ngspice 45 loads PWL and
    pulse sources at the time it keeps from the last point, the probe value taken as seconds, even
    with a dc value given.
    At ss and -40 C that put every register at its last step (code 31, select 1) into code 8.
    """
    return "0" if held else f"pwl({register_pwl(values, vdd)})"


def bus(name, high):
    return " ".join(f"{name}[{i}]" for i in range(high, -1, -1))


def grid(impedance):
    """(states per code, probe points) of the DC sweep."""
    return (1, PROBES) if impedance else (2, 1)


def level_nodes(level):
    return f"out_p_{level}", f"out_n_{level}"


def level_columns():
    return [f"v({node})" for level in range(LEVELS) for node in level_nodes(level)]


def deck(header, netlist, vdd, impedance, probes=(), vdrv=None, checks=None):
    """Impedance deck, the calibration's DC sweep, or with checks, the calibration's transient
    of those checks. vdrv=None leaves vdrv on the driver bias, with the clocks stopped, and a
    value holds it there by a source. The three place the same instances in the same order."""
    transient = not impedance and checks is not None
    checks = checks or all_checks()
    codes = [code for code, _ in checks]
    selects = [select for _, select in checks]
    t_stop = check_time(len(checks) - 1) + PERIOD / 2
    per_code, points = grid(impedance)

    title = ("output impedance at every pull-up code" if impedance
             else f"calibration transient of {len(checks)} checks" if transient else "calibration sweep")
    lines = [*deck_head(title, header, netlist, vdd),
             "",
             *driver_bias_lines(vdrv),
             "",
             "* sweep state and probe point",
             "vstate state 0 dc 0",
             "vpoint point 0 dc 0",
             f"bcode code_value 0 v = floor((v(state) + 0.5) / {per_code})",
             f"bsub sub_value 0 v = v(state) - {per_code} * v(code_value)",
             "",
             "* pull-up code and check select from the logic's registers",
             *(["* The sweep's decoders alone set them, through sources held at 0."] if not transient else
               ["* Each PWL steps the transient and sits on a bench source held at 0."])]
    for bit in range(5):
        values = [(code >> bit) & 1 for code in codes]
        lines += [f"bcode_dc{bit} code_dc[{bit}] 0 v = {vdd} * (floor((v(code_value) + 0.25) / {2 ** bit})"
                  f" - 2 * floor((v(code_value) + 0.25) / {2 ** (bit + 1)}))",
                  f"vcode{bit} code_src[{bit}] code_dc[{bit}] {register_wave(values, vdd, not transient)}",
                  f"rcode{bit} code[{bit}] code_src[{bit}] {REGISTER_OHMS}"]
    select = "0" if impedance else f"{vdd} * (v(sub_value) > 0.5)"
    lines += [f"bselect_dc select_dc 0 v = {select}",
              f"vselect select_src select_dc {register_wave(selects, vdd, not transient)}",
              f"rselect select select_src {REGISTER_OHMS}",
              "",
              "* pull-up bias, replica and comparator",
              f"xpub {bus('code', 4)} {bus('pu_g', 4)} vdd 0 pullup_bias",
              f"xrep {bus('pu_g', 4)} select vdrv inp inn vdd 0 replica",
              "xcmp inp inn cal_clk q vdd 0 strongarm",
              "",
              *(["* comparator clock through a kit buffer, held low",
                 "vcal_clk cal_clk_src 0 0"] if not transient else
                ["* comparator clock through a kit buffer, first edge at one period",
                 f"vcal_clk cal_clk_src 0 pulse(0 {vdd} {PERIOD - EDGE / 2:.5e} {EDGE:.3e} {EDGE:.3e} "
                 f"{PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})"]),
              "xbuf_cal_clk cal_clk cal_clk_src vdd_bench 0 sg13g2_buf_4",
              "",
              "* first flop of the logic's synchroniser",
              "xsync sync q_clk q vdd_bench vdd_bench 0 sg13g2_dfrbpq_1",
              "vsync_clk q_clk 0 0"]
    if impedance:
        lines += output_stage_lines(vdd)
    saved = ["v(state)", "v(point)", "v(inp)", "v(inn)", "v(vdrv)"]
    if impedance:
        saved += level_columns()
    elif transient:
        saved = ["v(q)", "v(inp)", "v(inn)", "v(cal_clk)"]
    lines += ["",
              ".save " + " ".join(saved),
              *control_head()]
    if not transient:
        lines += [
              # No rshunt here, unlike the lane: at the slow corner it made every level step of
              # the sweep fall back to gmin stepping, about ten times the time.
              # Each point starts from the last one, so only the first needs a full operating point.
              (f"dc vpoint 0 {points - 1} 1 vstate 0 {CODES * per_code - 1} 1" if impedance
               else f"dc vstate 0 {CODES * per_code - 1} 1"),
              *(f"print {probe}" for probe in probes),
              f"wrdata {IMPEDANCE_TABLE if impedance else TABLE} " + " ".join(saved)]
    else:
        lines += [
              # Trapezoidal steps stopped this transient with a time step too small near a
              # decision at typical, so it integrates by Gear's method.
              "option method=gear",
              # With vdrv held at its running value the slow corner also stopped, 6 ns after
              # a clock edge. A 1e12 ohm shunt gets through; the DC sweep runs without it,
              # since it sends the sweep into gmin stepping.
              "option rshunt=1e12",
              # q swings rail to rail in about 0.25 ns at a decision, and at the default trtol and
              # chgtol the steps stayed at 0.1 to 0.5 ns into the flip. Newton then had to find the
              # flipped state in one step, now and then overshot to where the device models give
              # NaN, and ngspice began every shorter retry from there. With these two the steps
              # come down to about 20 ps before q moves.
              "option trtol=1 chgtol=1e-16",
              f"tran 20p {t_stop:.5e} 0 {TRAN_STEP:g}",
              *(f"print {probe}" for probe in probes),
              f"wrdata {WAVE} v(q) v(inp) v(inn) v(cal_clk)"]
    lines += ['echo "sweep done"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def driver_bias_lines(vdrv):
    if vdrv is None:
        return ["* driver bias",
                "xdriver_bias vdrv vdd 0 driver_bias",
                f"cw_vdrv vdrv 0 {VDRV_WIRE}"]
    # An unloaded driver bias beside the source kept the impedance deck of a mismatch sample
    # in gmin stepping for minutes, so the deck leaves it out.
    return ["* vdrv held at its running value",
            f"vrunning vdrv 0 {vdrv:.6f}"]


def deck_head(title, header, netlist, vdd):
    return [f"* tamseg {title}",
            f".include {header}",
            f".include {netlist}",
            "",
            "* supplies",
            f"vddip vdd 0 {vdd}",
            f"vbench vdd_bench 0 {vdd}"]


def control_head():
    return [".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            "option klu"]


def held_calibration_lines(code=0):
    """Pull-up bias at a fixed code, replica and comparator, with the comparator clock stopped."""
    lines = [f"* pull-up bias at code {code}, replica and comparator, clock stopped"]
    lines += [f"rcode{bit} code[{bit}] {'vdd' if (code >> bit) & 1 else '0'} {REGISTER_OHMS}" for bit in range(5)]
    return lines + [f"rselect select 0 {REGISTER_OHMS}",
                    f"xpub {bus('code', 4)} {bus('pu_g', 4)} vdd 0 pullup_bias",
                    f"xrep {bus('pu_g', 4)} select vdrv inp inn vdd 0 replica",
                    "xcmp inp inn cal_clk q vdd 0 strongarm",
                    "vcal_clk cal_clk 0 0"]


def running_clock_lines(vdd):
    """The driver bias on vdrv and the four phases, held mid UI 0 until their first edges."""
    lines = ["* driver bias",
             "xdriver_bias vdrv vdd 0 driver_bias",
             f"cw_vdrv vdrv 0 {VDRV_WIRE}",
             "",
             "* phases held mid UI 0, which opens generator 0 of every segment, then started"]
    for phase, (held, edge) in enumerate(PHASES):
        start, end = (vdd, 0) if held else (0, vdd)
        lines += [f"vph{phase} ph_src{phase} 0 pulse({start} {end} {edge:.4e} {EDGE:.3e} {EDGE:.3e} "
                  f"{2 * UI - EDGE:.4e} {4 * UI:.4e})",
                  f"xsrc_ph{phase} ph_in{phase} ph_src{phase} vdd_bench 0 sg13g2_buf_4",
                  f"xclk{phase} ph_in{phase} ph{phase} vdd 0 clock_buffer",
                  f"cw_ph{phase} ph{phase} 0 {PHASE_WIRE}",
                  f"cret_ph{phase} ph{phase} 0 {RETIMER_CLOCK_PINS}"]
    return lines


def stage_lines(comment="output stage, pads and receiver"):
    """Pulse node wires, then the output stage on them with its pads and the 100 ohm receiver."""
    lines = ["", "* pulse nodes to the MUX gates"]
    for index in range(4 * SEGMENTS):
        lines += [f"cw_dn{index} dn{index} 0 {PULSE_WIRE}", f"cw_dp{index} dp{index} 0 {PULSE_WIRE}"]
    down_n = " ".join(f"dn{index}" for index in range(4 * SEGMENTS - 1, -1, -1))
    down_p = " ".join(f"dp{index}" for index in range(4 * SEGMENTS - 1, -1, -1))
    return lines + ["",
                    f"* {comment}",
                    f"xstage {down_n} {down_p} {bus('pu_g', 4)} out_p out_n vdd 0 output_stage",
                    "xpad_p out_p vdd 0 pad_esd",
                    "xpad_n out_n vdd 0 pad_esd",
                    "rrx out_p out_n 100"]


def running_deck(header, netlist, vdd, probes=()):
    """Pull-up bias, replica and comparator as in the calibration deck, then the driver bias
    and the lane's 48 pulse generators and output stage on vdrv, with the clocks held until
    RUN_START."""
    lines = [*deck_head("vdrv with the clocks running", header, netlist, vdd),
             "",
             "* rppd sheet resistance of the run",
             "vsheet sheet 0 {rsh_rppd}",
             "",
             *held_calibration_lines(),
             "",
             *running_clock_lines(vdd)]
    lines += ["",
              "* main streams, each with its own period, from buffers as strong as the retimer's"]
    for stream, (edge, top, period) in enumerate(STREAMS):
        shape = f"{edge:.4e} {EDGE:.3e} {EDGE:.3e} {top:.4e} {period:.4e}"
        lines += [f"vmain{stream} main_src{stream} 0 pulse(0 {vdd} {shape})",
                  f"vmain_b{stream} main_b_src{stream} 0 pulse({vdd} 0 {shape})",
                  f"xsrc_main{stream} main{stream} main_src{stream} vdd_bench 0 sg13g2_buf_16",
                  f"xsrc_main_b{stream} main_b{stream} main_b_src{stream} vdd_bench 0 sg13g2_buf_16",
                  f"cw_main{stream} main{stream} 0 {STREAM_WIRE}",
                  f"cw_main_b{stream} main_b{stream} 0 {STREAM_WIRE}"]
    # The generators take the main streams straight from the buffers. A segment's tap_select
    # draws nothing from vdrv and holds half the deck's devices, so the deck leaves it out and
    # puts its wire and gate load on each stream line.
    lines += ["",
              "* twelve segments' generators on the main streams, generator k on ph k and ph k+1"]
    for stream in range(4):
        lines += [f"cw_select_main{stream} main{stream} 0 {SELECT_LOAD}",
                  f"cw_select_main_b{stream} main_b{stream} 0 {SELECT_LOAD}"]
    for segment in range(SEGMENTS):
        for k in range(4):
            index = 4 * segment + k
            lines.append(f"xgen{index} main{k} main_b{k} ph{k} ph{(k + 1) % 4} dn{index} dp{index} "
                         f"vdrv vdd 0 pulse_generator")
    lines += [*stage_lines(),
              "",
              ".save v(vdrv) v(sheet)",
              *control_head(),
              # The dynamic nodes leak little at -40 C, and without a shunt KLU's operating
              # point is singular there, as in the driver bias testbench.
              "option rshunt=1e12",
              "option reltol=3e-3",
              *settling_run_lines(),
              "rusage all",
              *(f"print {probe}" for probe in probes),
              "let sheet_ohm = v(sheet)[0]",
              'echo "rppd_sheet = $&sheet_ohm"',
              f"wrdata {RUNNING_WAVE} v(vdrv)",
              'echo "sweep done"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def settling_run_lines():
    """The running transient, paused every RUN_STEP_UIS from RUN_FIRST_UIS on and ended at the
    first pause where vdrv has settled, or at RUN_LIMIT_UIS. It prints its length in UI."""
    first = RUN_START + RUN_FIRST_UIS * UI
    limit = RUN_START + RUN_LIMIT_UIS * UI
    return ["let run_uis = " + str(RUN_FIRST_UIS),
            f"let run_end = {first:.6e}",
            "let run_settled = 0",
            f"stop when time > {first:.6e}",
            f"tran 1p {limit:.6e} 0 {RUN_MAX_STEP:g}",
            "dowhile run_settled = 0",
            *("  " + line for line in settling.control_lines("v(vdrv)", "run_end")),
            f"  if vdrv_spread <= {settling.BAND_V:g} | run_uis >= {RUN_LIMIT_UIS}",
            "    let run_settled = 1",
            "  else",
            f"    let run_uis = run_uis + {RUN_STEP_UIS}",
            f"    let run_end = run_end + {RUN_STEP_UIS * UI:.6e}",
            "    delete all",
            "    stop when time > $&run_end",
            "    resume",
            "  end",
            "end",
            'echo "run_uis = $&run_uis"']


def output_stage_lines(vdd):
    """One output stage for each level, with its pads, receiver and probe.

    Copy k has segments 0 to k-1 pulling out_n and the rest pulling out_p, each through the MUX
    device of its first pulse generator, whose gate is wired to vdrv. Every other MUX gate is
    wired to vss. A generator's on output device holds its gate at vdrv with no gate current,
    so at DC the wire gives the same gate voltage without the generators' floating nodes, which
    sent every level step into gmin stepping at slow and fast.
    """
    lines = ["",
             "* one output stage a level, gates of open windows on vdrv and the rest on vss",
             "* With mismatch every copy draws its own output stage and pads, so one sample holds",
             "* 13 output-stage draws against the single stage of the transmitter."]
    for level in range(LEVELS):
        out_p, out_n = level_nodes(level)
        down_n = ["0"] * (4 * SEGMENTS)
        down_p = ["0"] * (4 * SEGMENTS)
        for segment in range(SEGMENTS):
            if segment < level:
                down_n[4 * segment] = "vdrv"
            else:
                down_p[4 * segment] = "vdrv"
        gates = " ".join(reversed(down_n)) + " " + " ".join(reversed(down_p))
        lines += ["",
                  f"* level {level}",
                  f"xdrv{level} {gates} {bus('pu_g', 4)} {out_p} {out_n} vdd 0 output_stage",
                  f"xpad_p{level} {out_p} vdd 0 pad_esd",
                  f"xpad_n{level} {out_n} vdd 0 pad_esd",
                  f"rrx{level} {out_p} {out_n} 100",
                  f"bprobe{level} 0 {out_n} i = {PROBE_AMPS:g} * (v(point) > 0.5)"]
    return lines


# Reading

def read_table(path, impedance):
    """The DC sweep as written by wrdata, checked against the grid it must cover.

    Returns a dict of arrays shaped (codes, states per code, probe points) for each column.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CalibrationError(f"cannot read {path}: {error}") from error
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise CalibrationError(f"{path} is empty")

    header = rows[0]
    names = ["v(state)", "v(point)", "v(inp)", "v(inn)", "v(vdrv)"]
    if impedance:
        names += level_columns()
    missing = [name for name in names if name not in header]
    if missing:
        raise CalibrationError(f"{path}: no column for {', '.join(missing)}")

    per_code, points = grid(impedance)
    states = CODES * per_code
    body = rows[1:]
    if len(body) != states * points:
        raise CalibrationError(f"{path}: {len(body)} rows, the sweep has {states * points} points")
    values = np.empty((len(body), len(header)))
    for row, fields in enumerate(body):
        if len(fields) != len(header):
            raise CalibrationError(f"{path} line {row + 2}: {len(fields)} fields, header has {len(header)}")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError as error:
            raise CalibrationError(f"{path} line {row + 2}: {error}") from error
    if not np.all(np.isfinite(values)):
        raise CalibrationError(f"{path}: a value is not finite")

    # the probe point runs fastest
    table = {name: values[:, header.index(name)].reshape(CODES, per_code, points) for name in names}
    expected_state = np.repeat(np.arange(states), points).reshape(CODES, per_code, points)
    expected_point = np.tile(np.arange(points), states).reshape(CODES, per_code, points)
    if (np.max(np.abs(table["v(state)"] - expected_state)) > 1e-6
            or np.max(np.abs(table["v(point)"] - expected_point)) > 1e-6):
        raise CalibrationError(f"{path}: the rows are not the sweep's grid in order")
    return table


def margins_from(table):
    """v(inp) - v(inn) of each code at both checks."""
    difference = table["v(inp)"][:, :, 0] - table["v(inn)"][:, :, 0]
    return difference.copy()


def outputs_from(table):
    """Levels and the probe's voltage rises shaped (code, level, side), and vdrv of each code."""
    out_p = np.stack([table[f"v(out_p_{level})"][:, 0, :] for level in range(LEVELS)], axis=1)
    out_n = np.stack([table[f"v(out_n_{level})"][:, 0, :] for level in range(LEVELS)], axis=1)
    levels = np.stack([out_p[:, :, 0], out_n[:, :, 0]], axis=-1)
    vdrv = table["v(vdrv)"][:, 0, 0].copy()
    probe_dv = np.stack([out_p[:, :, 1] - out_p[:, :, 0], out_n[:, :, 1] - out_n[:, :, 0]], axis=-1)
    return levels, vdrv, probe_dv


def read_decisions(t, q, inp, inn, vdd, checks):
    """The strongarm's decision at each of the transient's checks and the input difference
    just before it, one value a check."""
    times = np.array([check_time(index) for index in range(len(checks))])
    if t[0] > 0 or t[-1] < times[-1] + READ_DELAY:
        raise CalibrationError(f"the transient ends at {t[-1]:.3e} s, before the last decision")
    sampled = np.interp(times + READ_DELAY, t, q)
    undecided = np.flatnonzero((sampled > 0.1 * vdd) & (sampled < 0.9 * vdd))
    if undecided.size:
        index = undecided[0]
        code, select = checks[index]
        raise CalibrationError(f"q is {sampled[index]:.3f} V at check {index} (code {code}, "
                               f"select {select}), not at a rail")
    decisions = (sampled > vdd / 2).astype(int)
    before = times - MARGIN_LEAD
    difference = np.interp(before, t, inp) - np.interp(before, t, inn)
    return decisions, difference


def merge_decisions(margins, checks, decided):
    """Decisions of every check: the transient's where it ran, the margin's sign elsewhere.

    A decided check GUARD_V or more from zero that goes against its margin shows a threshold
    outside the band, which the margin's sign cannot stand in for.
    """
    decisions = (margins > 0).astype(int)
    simulated = np.zeros(margins.shape, dtype=bool)
    for (code, select), decision in zip(checks, decided):
        margin = margins[code, select]
        if abs(margin) >= GUARD_V and decision != int(margin > 0):
            raise CalibrationError(
                f"the strongarm decided {decision} at code {code} select {select} against a DC margin "
                f"of {margin * 1e3:.1f} mV, so the checks outside the {BAND_V * 1e3:.0f} mV band "
                f"cannot take their margin's sign")
        decisions[code, select] = decision
        simulated[code, select] = True
    return decisions, simulated


def finished(log):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise CalibrationError(f"cannot read {log}: {error}") from error
    if not re.search(r"(?m)^sweep done\s*$", text):
        raise CalibrationError(f"the run did not reach its end, see {log}")


def read_sweep(run_dir, vdd):
    """Margins and decisions of the calibration deck's run."""
    run_dir = Path(run_dir)
    finished(run_dir / DC_LOG)
    finished(run_dir / LOG)
    margins = margins_from(read_table(run_dir / TABLE, False))
    checks = transient_checks(margins)

    try:
        wave = read_wrdata(run_dir / WAVE, ["v(q)", "v(inp)", "v(inn)"])
    except MeasurementError as error:
        raise CalibrationError(str(error)) from error
    decided, difference = read_decisions(wave["time"], wave["v(q)"], wave["v(inp)"],
                                         wave["v(inn)"], vdd, checks)
    settle = np.abs(difference - np.array([margins[code, select] for code, select in checks]))
    settle_error = float(settle.max())
    if settle_error > SETTLE_TOLERANCE:
        code, select = checks[int(np.argmax(settle))]
        raise CalibrationError(
            f"the comparator inputs differ from their DC margin by {settle_error * 1e3:.1f} mV "
            f"at code {code} select {select}, so they had not settled before the decision")
    decisions, simulated = merge_decisions(margins, checks, decided)
    return Sweep(vdd, margins, decisions, settle_error, None, None, None, simulated=simulated)
