#!/usr/bin/env python3
"""Draw the model's bathtub at one corner from its characterisation file."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402
from model.link import Link  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("characterisation", type=Path)
    parser.add_argument("--pre", type=int, default=0)
    parser.add_argument("--post", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "bathtub.png")
    arguments = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    link = Link.from_characterisation(arguments.characterisation)
    corner = link.characterisation.corner
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    cases = [("2 mV noise", eye.NOISE_V, 0.0, "0.6"),
             (f"2 mV noise, {eye.JITTER_UI} UI rms jitter", eye.NOISE_V, eye.JITTER_UI, "C0")]
    for label, noise, jitter, colour in cases:
        result = eye.statistical_eye(link, arguments.pre, arguments.post, noise_v=noise, jitter_ui=jitter)
        # the density's round-off floor is near 1e-17, so nothing under 1e-16 is drawn
        rate = np.where(result.error_rate < 1e-16, np.nan, result.error_rate)
        axes.semilogy(result.phases_ui, rate, color=colour,
                      label=f"{label}: {result.width_ui:.3f} UI at 1e-12")
    axes.axhline(eye.BER, color="C3", linewidth=0.8, linestyle="--")
    axes.set_ylim(1e-16, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the peak-distortion centre (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"model bathtub, {corner} corner, pre {arguments.pre}, post {arguments.post}", fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": None})
    plt.close(figure)


if __name__ == "__main__":
    main()
