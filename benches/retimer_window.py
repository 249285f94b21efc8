#!/usr/bin/env python3
"""Launch window of the retimer at each corner, from benches/retimer_window.sp."""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.retimer import launched_deck, read_figures  # noqa: E402
from model.ngspice import BenchError, run_bench, run_ngspice, write_spiceinit  # noqa: E402

DECK = ROOT / "benches" / "retimer_window.sp"
LIMITS = ROOT / "signoff" / "tamseg.limits.toml"
CELLS = ("clock_buffer", "retimer")
TABLE = ROOT / "doc" / "retimer_window.csv"
RUNS = ROOT / "build" / "retimer_window"

# launches in ps from the rising edge of the clk8 source
STEP_PS = 10
COARSE_PS = 100
LATEST_START_PS = 500
EARLIEST_START_PS = -1000
REACH_PS = 1200

FIGURES = ("window_errors", "setup_margin_ui", "hold_margin_ui", "launch_ns", "word_arrival_rise_ns",
           "word_arrival_fall_ns")


def corners():
    try:
        table = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the corners: {error}") from error
    return {corner["name"]: corner for corner in table.get("corner", [])}


def header(corner):
    """The kit's models at one corner, as signoff puts them ahead of its decks."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    res, cap, hbt = (corner.get(name, "typ") for name in ("res", "cap", "hbt"))
    cells = ROOT / "build" / "cells"
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
             f".lib {models / 'cornerMOShv.lib'} mos_{process}",
             f".lib {models / 'cornerRES.lib'} res_{res}",
             f".lib {models / 'cornerCAP.lib'} cap_{cap}",
             f".lib {models / 'cornerHBT.lib'} hbt_{hbt}",
             f".lib {models / 'cornerDIO.lib'} dio_{process}",
             f".include {models / 'sg13g2_bondpad.lib'}",
             f".include {models / 'sg13g2_esd.lib'}",
             f".include {kit / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}",
             *(f".include {cells / f'{cell}.spice'}" for cell in CELLS),
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    for cell in CELLS:
        if not (cells / f"{cell}.spice").is_file():
            raise BenchError(f"no netlist of {cell} (make cells)")
    return lines


def deck_text(corner, launch_ps):
    return launched_deck(DECK, header(corner), f"{launch_ps}p")


def run(name, corner, launch_ps):
    folder = RUNS / name / f"launch_{launch_ps}ps"
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "window.sp").write_text(deck_text(corner, launch_ps))
    run_ngspice(folder, folder / "window.sp")
    figures = read_figures(folder / "window.log", FIGURES)
    figures["passes"] = (figures["window_errors"] == 0 and figures["setup_margin_ui"] >= 1
                         and figures["hold_margin_ui"] >= 1)
    print(f"{name} {launch_ps:+d} ps: errors {figures['window_errors']:.0f}, "
          f"setup {figures['setup_margin_ui']:.3f} UI, hold {figures['hold_margin_ui']:.3f} UI", flush=True)
    return figures


def search(name, corner, start_ps, direction):
    """Last passing launch and its figures, walking out from start_ps until a launch fails.

    The walk goes in coarse steps and then halves the gap between the last pass and the first
    failure down to STEP_PS.
    """
    inside = start_ps
    figures = run(name, corner, inside)
    if not figures["passes"]:
        raise BenchError(f"{name}: the launch of {start_ps} ps, inside the window, fails")
    found = {inside: figures}
    outside = None
    while outside is None:
        launch = inside + direction * COARSE_PS
        if abs(launch - start_ps) > REACH_PS:
            raise BenchError(f"{name}: every launch passes up to {launch - direction * COARSE_PS} ps")
        found[launch] = run(name, corner, launch)
        if found[launch]["passes"]:
            inside = launch
        else:
            outside = launch
    while abs(outside - inside) > STEP_PS:
        launch = inside + direction * STEP_PS * round(abs(outside - inside) / STEP_PS / 2)
        found[launch] = run(name, corner, launch)
        if found[launch]["passes"]:
            inside = launch
        else:
            outside = launch
    return inside, found[inside]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise BenchError("cannot read the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def window(name, corner, pool):
    latest = pool.submit(search, name, corner, LATEST_START_PS, +1)
    earliest = pool.submit(search, name, corner, EARLIEST_START_PS, -1)
    return latest, earliest


def row(name, latest, earliest):
    latest_ps, at_latest = latest
    earliest_ps, at_earliest = earliest
    # The later of the rising and falling arrival, so that both edges of a word arriving at the
    # bound come no earlier than in the passing run.
    arrival = max(at_earliest["word_arrival_rise_ns"], at_earliest["word_arrival_fall_ns"])
    delay = arrival - at_earliest["launch_ns"]
    return {"corner": name, "latest_ns": latest_ps / 1000, "earliest_ns": earliest_ps / 1000,
            "pin_delay_ns": delay, "earliest_at_pins_ns": earliest_ps / 1000 + delay,
            "margin_at_latest_ui": min(at_latest["setup_margin_ui"], at_latest["hold_margin_ui"]),
            "margin_at_earliest_ui": min(at_earliest["setup_margin_ui"], at_earliest["hold_margin_ui"])}


def write_table(rows, path):
    columns = list(rows[0])
    lines = [f"# retimer launch window in ns from the rising edge of the clk8 source; make retimer-window "
             f"(benches/retimer_window.py) at commit {commit()}",
             ",".join(columns)]
    for values in rows:
        lines.append(",".join(values[column] if column == "corner" else f"{values[column]:.3f}"
                              for column in columns))
    path.write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="typical,slow,fast")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--temp", type=float, help="a crossed case: this temperature at every corner")
    parser.add_argument("--vdd", type=float, help="a crossed case: this supply at every corner")
    arguments = parser.parse_args(argv)
    table = corners()
    names = arguments.corners.split(",")
    unknown = [name for name in names if name not in table]
    if unknown:
        raise BenchError(f"no corner named {' '.join(unknown)}")
    cases = {}
    for name in names:
        corner = dict(table[name])
        for key in ("temp", "vdd"):
            value = getattr(arguments, key)
            if value is not None:
                corner[key] = value
                name += f"_{key}_{value:g}"
        cases[name] = corner

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        pending = {name: window(name, corner, pool) for name, corner in cases.items()}
        rows = [row(name, latest.result(), earliest.result()) for name, (latest, earliest) in pending.items()]

    for line in write_table(rows, arguments.table):
        print(line)


if __name__ == "__main__":
    run_bench(main, "retimer window")
