"""Deck pieces, environment and ngspice runs shared by the transistor benches."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# bench timing
UI = 400e-12
EDGE = 60e-12
START = 2 * UI              # first clk8 and ph0 edge at the bench sources


class WordWindow(NamedTuple):
    latest: float
    earliest: float
    pin_delay: float
    binds: str

    @property
    def earliest_at_pins(self):
        return self.earliest + self.pin_delay


# Tap word launch window, in seconds from the rising edge of the clk8 source: the latest and
# earliest passing ramp start of the word sources, and their delay through the kit buffer to the
# retimer's pins (doc/retimer_window.csv, made by make retimer-window). The logic launches on the
# falling edge of clk8, so the earliest bound is negative, and every transmitter bench launches
# its words at the side that binds at its corner.
WORD_WINDOWS = {
    "typical": WordWindow(latest=0.89e-9, earliest=-1.48e-9, pin_delay=0.091e-9, binds="latest"),
    "slow": WordWindow(latest=0.78e-9, earliest=-1.42e-9, pin_delay=0.109e-9, binds="latest"),
    "fast": WordWindow(latest=0.97e-9, earliest=-1.52e-9, pin_delay=0.077e-9, binds="earliest"),
}

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DRAWN_CELL = "output_stage"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# Transient of the transmitter decks. The step limit and reltol were chosen against a run with a
# 5 ps limit and reltol 1e-4 (benches/step_study.py). KLU's operating point finds the dynamic
# nodes singular at -40 C, where they leak so little, so every node has 1e12 ohm to ground, far
# below anything the measurement sees.
MAX_STEP = "20p"
# The transient op's step. With the clocks held the precharged nodes only drift, so the point is
# not unique. ngspice takes at most a 50th of the op's run as its step, so this runs 50 steps of
# 4 ns. They took two thirds of the time of 200 steps of 1 ns on the lane deck and moved no node
# by more than 18 mV, while 30 ns of 1 ns steps took as long and left MUX gates 0.43 V away.
OPTRAN_STEP = "10n"
SETTINGS = ("set wr_singlescale", "set wr_vecnames", "option klu", "option reltol=3e-3",
            "option rshunt=1e12")
# Singular-matrix warnings while the operating point is found are harmless, so only these fail a run
FAILURES = re.compile(r"^[ \t]*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"no simulations run|unknown subckt|too (few|many) parameters|"
                      r"unable to open|is not a valid .* line|no such command|undefined parameter",
                      re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# A bench that shows its progress sets a callable here, taking a deck's name, the simulated time
# and the deck's stop time. ngspice then prints its reference value, about four times a CPU second.
_progress = None
REFERENCE = re.compile(r"^\s*Reference value\s*:\s*(\S+)")
TRANSIENT_START = "Initial Transient Solution"
STOP_TIME = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def report_progress(callback):
    """Send the transient time of every later run to callback(deck, time, stop), or stop with None."""
    global _progress
    _progress = callback


def environment(*extra):
    """The run's SIGNOFF_* settings, checked, with any extra names a bench needs."""
    names = ENVIRONMENT + extra
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file: {env[name]}")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    return env


# Launch bounds of the benches and of the SDC: the retimer's window, narrowed where another run
# needs less. At slow the lane loses far-end eye above a 0.60 ns launch although the retimer keeps
# its 1 UI margins up to 0.78 ns (design failures, "The lane at slow loses far-end eye at the
# retimer's latest launch"). At fast the window of ff transistors at 1.14 V and 105 C lies inside
# the fast corner's, so its bounds and pin delay are taken (design failures, "The fast corner's
# word bounds miss with ff transistors, hot and at low supply").
NARROWED = {
    "slow": {"latest": 0.60e-9},
    "fast": {"latest": 0.92e-9, "earliest": -1.49e-9, "pin_delay": 0.084e-9},
}


def word_window(corner):
    """The launch bounds of a corner, or of the corner a crossed case (slow_temp_-40) is named after."""
    base = corner if corner in WORD_WINDOWS else corner.split("_", 1)[0]
    if base not in WORD_WINDOWS:
        raise BenchError(f"no word launch window for the corner {corner}")
    return WORD_WINDOWS[base]._replace(**NARROWED.get(base, {}))


def word_launch(corner):
    """The launch of the transmitter benches' words at this corner: the bound that binds there."""
    window = word_window(corner)
    return getattr(window, window.binds)


def step_pwl(levels, times, digits=4):
    """PWL points of a line that holds levels[0] from t = 0 and takes levels[j] from times[j - 1],
    each step lasting EDGE. The times are printed with digits decimals."""
    if len(times) != len(levels) - 1:
        raise BenchError(f"{len(levels)} levels need {len(levels) - 1} step times, not {len(times)}")
    points = [(0.0, levels[0])]
    for previous, level, t in zip(levels, levels[1:], times):
        if level == previous:
            continue
        if t <= points[-1][0]:
            raise BenchError(f"a step at {t * 1e9:.3f} ns starts before the one ahead of it has ended")
        points += [(t, previous), (t + EDGE, level)]
    return " ".join(f"{t:.{digits}e} {v:.4g}" for t, v in points)


def word_pwl(bits, vdd, launch, start=START):
    """PWL points of one word-bit line: a new value at each launch, held for 8 UI.

    Word w is launched at launch from the clk8 edge at start + 8 w UI. Word 0 holds from t = 0,
    also where a negative launch would put its edge earlier.
    """
    if start + 8 * UI + launch <= EDGE:
        raise BenchError(f"a launch of {launch * 1e9:.3f} ns puts word 1 before the run starts")
    times = [start + word * 8 * UI + launch for word in range(1, len(bits))]
    return step_pwl([vdd * value for value in bits], times)


def bus(name, high):
    return " ".join(f"{name}[{i}]" for i in range(high, -1, -1))


def includes(env, *extra):
    """Kit header, cell netlists and the hand netlists of the transmitter."""
    paths = (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT / "netlist" / "segment.spice",
             ROOT / "netlist" / "lane.spice", *extra)
    return [f".include {path}" for path in paths]


def transient(t_stop, output, vectors, from_nodeset=False):
    """Save and write only the named vectors, from a transient of the whole transmitter.

    With from_nodeset the operating point is found by Newton iteration from the deck's .nodeset
    lines, which honours its .ic lines, and by the transient operating point only if that fails.
    """
    vectors = " ".join(vectors)
    return [f".save {vectors}",
            ".control",
            *SETTINGS,
            "option numdgt=7",
            # Newton, gmin and source stepping all fail on the whole transmitter and cost
            # about 4 CPU minutes before the transient op finds the point, so go straight there.
            f"optran {int(from_nodeset)} 0 0 {OPTRAN_STEP} 200n 0",
            f"tran 1p {t_stop:.4e} 0 {MAX_STEP}",
            "rusage all",
            f"wrdata {output} {vectors}",
            ".endc",
            ".end"]


def operating_point(output):
    """Control lines that find the deck's operating point and print every node voltage."""
    return [".control",
            *SETTINGS,
            "option numdgt=7",
            f"optran 0 0 0 {OPTRAN_STEP} 200n 0",
            "op",
            f"print all > {output}",
            ".endc",
            ".end"]


def read_operating_point(path):
    """Node voltages of a printed operating point, without device-internal nodes and branch currents."""
    values = {}
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the operating point: {error}") from error
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or "#" in name or not name:
            continue
        try:
            values[name] = float(value)
        except ValueError as error:
            raise BenchError(f"{path}: cannot read '{line.strip()}'") from error
    if not values:
        raise BenchError(f"{path} holds no node voltage")
    return values


def start_lines(nodeset, initial):
    """.nodeset lines for every node of an operating point and .ic lines for the nodes held."""
    guesses = [f"v({name})={value:.7g}" for name, value in nodeset.items() if name not in initial]
    held = [f"v({name})={value:.7g}" for name, value in initial.items()]
    return ([".nodeset " + " ".join(guesses[i:i + 6]) for i in range(0, len(guesses), 6)]
            + [".ic " + " ".join(held[i:i + 6]) for i in range(0, len(held), 6)])


def write_spiceinit(run_dir):
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    if _progress is None:
        lines.append("set norefvalue")
    for name in OSDI:
        path = osdi / name
        if not path.is_file():
            raise BenchError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    (Path(run_dir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(run_dir, deck):
    """Run the deck in batch mode with its log beside it, and return ngspice's CPU seconds."""
    log = Path(run_dir) / f"{Path(deck).stem}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    command = ["ngspice", "-b", Path(deck).name]
    with open(log, "w") as handle:
        try:
            if _progress is None:
                returncode = subprocess.run(command, cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT,
                                            env=dict(os.environ, PDK="ihp-sg13g2")).returncode
            else:
                returncode = _follow(command, run_dir, Path(deck), handle)
        except OSError as error:
            raise BenchError(f"cannot start ngspice: {error}") from error
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}, see {log}")
    found = FAILURES.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0].strip()
        raise BenchError(f"ngspice reported '{line}', see {log}")
    return cpu


def _follow(command, run_dir, deck, handle):
    """Run ngspice with its output through this process: the reference values go to the progress
    callback once the transient has started, and every other line to the log."""
    found = STOP_TIME.search(Path(run_dir, deck.name).read_text(errors="replace"))
    try:
        stop = float(found.group(1)) if found else None
    except ValueError:
        stop = None
    started = False
    with subprocess.Popen(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          env=dict(os.environ, PDK="ihp-sg13g2"), text=True, errors="replace") as process:
        # text mode splits the reference value's carriage returns into lines of their own
        for line in process.stdout:
            reference = REFERENCE.match(line)
            if reference is None:
                handle.write(line)
                started = started or line.startswith(TRANSIENT_START)
                continue
            try:
                time = float(reference.group(1))
            except ValueError:
                continue
            if started:
                _progress(deck.stem, time, stop)
    return process.returncode


def transient_cost(log, uis):
    """Time points and Newton iterations per UI of the transient in an ngspice log with rusage."""
    text = Path(log).read_text(errors="replace")
    counts = {}
    for name in ("Transient timepoints", "Transient iterations"):
        found = re.findall(rf"^{name} = ([0-9.eE+-]+)", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{log} reports no '{name}'")
        counts[name] = float(found[-1])
    if uis <= 0:
        raise BenchError(f"a run of {uis} UI has no cost per UI")
    return {"points_per_ui": counts["Transient timepoints"] / uis,
            "iterations_per_ui": counts["Transient iterations"] / uis}


def run_bench(main, name, *errors):
    """Call main, and turn a bench's own failures into one line on stderr and exit status 1."""
    try:
        main()
    except (BenchError, MeasurementError, *errors) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)


def capacitance(text):
    """A SPICE value such as 2.4f, 2.4fF or 2.4e-15, in farad."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(text)
    number, unit = float(match.group(1)), match.group(2).lower()
    if not unit:
        return number
    if unit[0] not in SCALE:
        raise ValueError(text)
    return number * SCALE[unit[0]]


def drawn_wiring(netlist, cell=DRAWN_CELL):
    """Wiring capacitance of the drawn cell in the run's netlist.

    The schematic of the output stage holds no capacitor, and its extraction holds its wiring
    as capacitors, so a netlist without any is the schematic and the lane stops on it.
    """
    total, inside, found = 0.0, False, False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) >= 4:
            try:
                total += capacitance(words[3])
            except ValueError as error:
                raise BenchError(f"cannot read the capacitor {words[0]} of {cell}: {line}") from error
    if not found:
        raise BenchError(f"{netlist} holds no {cell}")
    if total <= 0:
        raise BenchError(f"the {cell} in {netlist} is its schematic; the lane needs the extracted layout")
    return total
