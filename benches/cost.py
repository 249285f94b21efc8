#!/usr/bin/env python3
"""ngspice's analysis time of a deck bench's run, and per UI where the deck is one transient of fixed length.

This ngspice build reports elapsed time, not CPU time, so the figure is CPU time only while the
run has a core to itself."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.ngspice import UI, BenchError, capacitance, run_bench  # noqa: E402

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
TRAN = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def deck_cost(log_text, deck_text):
    """Analysis seconds of the run, and per UI of its transient, or None without one."""
    found = ANALYSIS.findall(log_text)
    if not found:
        raise BenchError("the run's log reports no 'Total analysis time'")
    # each report is the total so far
    cpu = max(float(value) for value in found)
    stops = TRAN.findall(deck_text)
    if len(stops) != 1:
        return cpu, None
    try:
        t_stop = capacitance(stops[0].rstrip("sS"))
    except ValueError:
        return cpu, None
    if t_stop <= 0:
        raise BenchError(f"the transient stops at {stops[0]}")
    return cpu, cpu / (t_stop / UI)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text(errors="replace")
        deck = (folder / "run.sp").read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the run: {error}") from error
    cpu, per_ui = deck_cost(log, deck)
    print(f"analysis_s = {cpu:.2f}")
    if per_ui is None:
        print("note: no single fixed-length transient, so no analysis time per UI")
    else:
        print(f"analysis_s_per_ui = {per_ui:.3f}")


if __name__ == "__main__":
    run_bench(main, "cost")
