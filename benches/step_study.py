#!/usr/bin/env python3
"""Transient step limit and tolerances of the lane deck against a fine reference run."""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import FIGURE_VECTORS, PRBS_START, STARTUP_UI, lane_figures, main_stream  # noqa: E402
from model.measure import read_wrdata  # noqa: E402
from model.ngspice import UI, BenchError, run_bench, run_ngspice, transient_cost  # noqa: E402

# name: step limit and options; the first is the reference
SETTINGS = {
    "reference": ("5p", "reltol=1e-4"),
    "step10": ("10p", ""),
    "step20": ("20p", ""),
    "step20_reltol3m": ("20p", "reltol=3e-3"),
    "step40_reltol3m": ("40p", "reltol=3e-3"),
    "step30_reltol3m": ("30p", "reltol=3e-3"),
    "step20_reltol5m": ("20p", "reltol=5e-3"),
    "step20_reltol10m": ("20p", "reltol=1e-2"),
}

# agreement with the reference that a setting must keep
HEIGHT_V = 1e-3
WIDTH_UI = 1 / 64
ENERGY_FRACTION = 0.01

TRAN = re.compile(r"^tran 1p (\S+) 0 \S+$", re.MULTILINE)


def variant(deck_text, step, options):
    found = TRAN.search(deck_text)
    if not found:
        raise BenchError("the lane deck has no 'tran 1p STOP 0 STEP' line")
    text = TRAN.sub(f"tran 1p {found.group(1)} 0 {step}", deck_text)
    text = re.sub(r"^option reltol=\S+\n", "", text, flags=re.MULTILINE)
    if options:
        text = text.replace("option klu\n", f"option klu\noption {options}\n", 1)
    return text, float(found.group(1))


def supply(deck_text):
    found = re.search(r"^vddip vdd_ip 0 (\S+)$", deck_text, re.MULTILINE)
    if not found:
        raise BenchError("the lane deck has no vddip source")
    return float(found.group(1))


def run(source, folder, name, step, options, cpu=None, startup_ui=STARTUP_UI, first_edge=PRBS_START):
    """Run one setting in its folder, or with cpu given, measure the run already in folder."""
    text, t_stop = variant((source / "lane.sp").read_text(), step, options)
    if cpu is None:
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / ".spiceinit", folder / ".spiceinit")
        (folder / "lane.sp").write_text(text)
        cpu = run_ngspice(folder, folder / "lane.sp")
        (folder / "cpu_s.txt").write_text(f"{cpu:.1f}\n")
    uis = t_stop / UI
    cost = transient_cost(folder / "lane.log", uis)
    bits = round((t_stop - first_edge) / UI)
    wave = read_wrdata(folder / "lane.txt", list(FIGURE_VECTORS))
    eye, near_eye, energy = lane_figures(wave, main_stream("prbs", bits), supply(text), startup_ui,
                                        first_edge)
    return {"name": name, "step": step, "options": options or "default", "height_mv": eye.eye_height * 1e3,
            "width_ui": eye.eye_width_ui, "errors": eye.errors, "latency_ui": eye.latency_ui,
            "energy_pj": energy * 1e12, "cpu_s_per_ui": cpu / uis, **cost}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lane_run", type=Path, help="folder of a lane bench run (lane.sp and .spiceinit)")
    parser.add_argument("--out", type=Path, required=True, help="folder for the runs and the table")
    parser.add_argument("--only", nargs="*", choices=list(SETTINGS), help="settings to run")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--startup-ui", type=int, default=STARTUP_UI,
                        help="start-up of the lane deck before its compared bits")
    parser.add_argument("--first-edge-ps", type=float, default=PRBS_START * 1e12,
                        help="first clock edge of the lane deck (800 before the running start)")
    parser.add_argument("--reuse", action="store_true", help="measure settings already run in --out again")
    parser.add_argument("--measured", nargs=3, metavar=("SETTING", "FOLDER", "CPU_S"),
                        help="a setting already run in FOLDER, with the CPU seconds its bench printed")
    args = parser.parse_args()

    names = args.only or list(SETTINGS)
    measured = {}
    if args.measured:
        measured[args.measured[0]] = (Path(args.measured[1]), float(args.measured[2]))
    for name in names:
        done = args.out / name / "cpu_s.txt"
        if name not in measured and args.reuse and done.is_file():
            measured[name] = (done.parent, float(done.read_text()))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = []
        for name in names:
            folder, cpu = measured.get(name, (args.out / name, None))
            futures.append(pool.submit(run, args.lane_run, folder, name, *SETTINGS[name], cpu, args.startup_ui,
                                       args.first_edge_ps * 1e-12))
        rows = [future.result() for future in futures]

    reference = rows[0] if rows[0]["name"] == "reference" else None
    header = ("setting    step  options       height_mV  width_UI  errors  latency  energy_pJ  "
              "CPU_s/UI  points/UI  iter/UI  agrees")
    lines = [header]
    for row in rows:
        agrees = "-"
        if reference is not None and row is not reference:
            agrees = "yes" if (abs(row["height_mv"] - reference["height_mv"]) <= HEIGHT_V * 1e3
                               and abs(row["width_ui"] - reference["width_ui"]) <= WIDTH_UI + 1e-9
                               and row["errors"] == reference["errors"]
                               and row["latency_ui"] == reference["latency_ui"]
                               and abs(row["energy_pj"] / reference["energy_pj"] - 1) <= ENERGY_FRACTION) else "no"
        lines.append(f"{row['name']:<16} {row['step']:>4} {row['options']:<12} {row['height_mv']:9.2f} "
                     f"{row['width_ui']:9.4f} {row['errors']:7d} {row['latency_ui']:8d} {row['energy_pj']:10.3f} "
                     f"{row['cpu_s_per_ui']:9.2f} {row['points_per_ui']:10.1f} {row['iterations_per_ui']:8.1f}  {agrees}")
    (args.out / "step_study.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    run_bench(main, "step study")
