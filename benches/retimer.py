#!/usr/bin/env python3
"""Retimer testbench: benches/retimer.sp with the words launched at each bound of the corner's window."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cost import deck_cost  # noqa: E402
from model.ngspice import BenchError, environment, run_bench, run_ngspice, word_window, write_spiceinit  # noqa: E402

DECK = ROOT / "benches" / "retimer.sp"
BOUNDS = ("latest", "earliest")
LAUNCH_LINE = re.compile(r"^\.param launch=\S+$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
FIGURES = ("window_errors", "windows", "setup_margin_ui", "hold_margin_ui")


def launched_deck(deck, head, launch):
    """A retimer deck's text with head after its title and its launch parameter set to launch."""
    title, _, body = deck.read_text().partition("\n")
    if len(LAUNCH_LINE.findall(body)) != 1:
        raise BenchError(f"{deck} must hold exactly one '.param launch=' line")
    body = LAUNCH_LINE.sub(f".param launch={launch}", body)
    return "\n".join([title, *head, body])


def read_figures(log_path, names):
    """The "name = value" figures of a retimer run's log, with every one of names present."""
    figures = {name: float(value) for name, value in FIGURE.findall(log_path.read_text(errors="replace"))}
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{log_path} prints no {' '.join(missing)}")
    return figures


def deck_text(env, launch):
    head = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    return launched_deck(DECK, head, f"{launch * 1e12:.1f}p")


def run(folder, env, launch):
    """Figures and analysis seconds of one walking-one run."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / "retimer.sp"
    deck.write_text(deck_text(env, launch))
    run_ngspice(folder, deck)
    figures = read_figures(folder / "retimer.log", FIGURES)
    cpu, per_ui = deck_cost((folder / "retimer.log").read_text(errors="replace"), deck.read_text())
    if per_ui is None:
        raise BenchError(f"{deck} holds no single fixed-length transient")
    return figures, cpu, per_ui


def main():
    env = environment()
    window = word_window(env["SIGNOFF_CORNER"])
    run_dir = Path(env["SIGNOFF_DIR"])

    results = {}
    for bound in BOUNDS:
        launch = getattr(window, bound)
        figures, cpu, per_ui = run(run_dir / bound, env, launch)
        results[bound] = figures, cpu, per_ui
        print(f"launch_{bound}_ns = {launch * 1e9:.3f}")
        for name in FIGURES:
            print(f"{name}_{bound} = {figures[name]:.6g}")

    # the rows judge the worse bound
    print(f"window_errors = {sum(figures['window_errors'] for figures, _, _ in results.values()):.0f}")
    print(f"setup_margin_ui = {min(figures['setup_margin_ui'] for figures, _, _ in results.values()):.6g}")
    print(f"hold_margin_ui = {min(figures['hold_margin_ui'] for figures, _, _ in results.values()):.6g}")
    cpu = sum(cpu for _, cpu, _ in results.values())
    per_ui = max(per_ui for _, _, per_ui in results.values())
    print(f"analysis_s = {cpu:.2f}")
    print(f"analysis_s_per_ui = {per_ui:.3f}")


if __name__ == "__main__":
    run_bench(main, "retimer")
