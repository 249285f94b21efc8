"""Deck pieces, environment and ngspice runs shared by the transistor benches."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# bench timing
UI = 400e-12
EDGE = 60e-12
START = 2 * UI              # first clk8 and ph0 edge at the bench sources
LAUNCH = 0.6e-9             # word bits leave the bench at the SDC's latest tap word arrival

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DRAWN_CELL = "output_stage"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FAILURE_MARKERS = ("\nError", "Timestep too small", "simulation(s) aborted", "no simulations run")


class BenchError(Exception):
    pass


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


def word_pwl(bits, vdd):
    """PWL points of one word-bit line: a new value at each clk8 launch, held for 8 UI."""
    points = [(0.0, vdd * bits[0])]
    for word, value in enumerate(bits):
        t = START + word * 8 * UI + LAUNCH
        previous = points[-1][1]
        level = vdd * value
        if level != previous:
            points.append((t, previous))
            points.append((t + EDGE, level))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def bus(name, high):
    return " ".join(f"{name}[{i}]" for i in range(high, -1, -1))


def includes(env, *extra):
    """Kit header, cell netlists and the hand netlists of the transmitter."""
    paths = (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT / "netlist" / "segment.spice",
             ROOT / "netlist" / "lane.spice", *extra)
    return [f".include {path}" for path in paths]


def transient(t_stop, output, vectors):
    """Save and write only the named vectors, from a transient of the whole transmitter."""
    vectors = " ".join(vectors)
    return [f".save {vectors}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            "option klu",
            # At -40 C the dynamic nodes leak so little that KLU's operating point finds
            # them singular. 1e12 ohm to ground is far below anything the measurement sees.
            "option rshunt=1e12",
            # Newton, gmin and source stepping all fail on the whole transmitter and cost
            # about 4 CPU minutes before the transient op finds the point, so go straight there.
            "optran 0 0 0 1n 200n 0",
            f"tran 1p {t_stop:.4e} 0 10p",
            "rusage all",
            f"wrdata {output} {vectors}",
            ".endc",
            ".end"]


def write_spiceinit(run_dir):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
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
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    # singular-matrix warnings while the operating point is found are harmless
    for marker in FAILURE_MARKERS:
        if marker in text:
            raise BenchError(f"ngspice reported '{marker.strip()}', see {log}")
    return cpu


def transient_cost(log, uis):
    """Time points and Newton iterations per UI of the transient in an ngspice log with rusage."""
    text = Path(log).read_text(errors="replace")
    counts = {}
    for name in ("Transient timepoints", "Transient iterations", "Transient analysis time"):
        found = re.findall(rf"^{name} = ([0-9.eE+-]+)", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{log} reports no '{name}'")
        counts[name] = float(found[-1])
    if uis <= 0:
        raise BenchError(f"a run of {uis} UI has no cost per UI")
    return {"points_per_ui": counts["Transient timepoints"] / uis,
            "iterations_per_ui": counts["Transient iterations"] / uis,
            "tran_cpu_s_per_ui": counts["Transient analysis time"] / uis}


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
