#!/usr/bin/env python3
"""Draw the far-end eye of a lane run (the lane.txt it leaves in its run folder)."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from model.measure import measure_eye, read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="lane.txt of a lane run")
    parser.add_argument("png")
    parser.add_argument("--title", default="far-end eye")
    args = parser.parse_args()

    wave = read_wrdata(args.run, ["v(rx_p)", "v(rx_n)"])
    t = wave["time"]
    far = wave["v(rx_p)"] - wave["v(rx_n)"]
    n_bits = lane.STARTUP_UI + lane.COMPARED_BITS + lane.LATENCY_MAX_UI + 2
    sent = lane.main_stream("prbs", n_bits)[1:]
    eye = measure_eye(t, far, sent, lane.PRBS_START, lane.UI, lane.STARTUP_UI, lane.COMPARED_BITS,
                      (0, lane.LATENCY_MAX_UI))

    # two UI per trace, centred on the best phase
    centre = eye.best_phase / 64
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-1, 1, 161)
    for bit in range(lane.STARTUP_UI, lane.STARTUP_UI + lane.COMPARED_BITS):
        times = lane.PRBS_START + (bit + eye.latency_ui + centre + offsets) * lane.UI
        axes.plot(offsets, np.interp(times, t, far) * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.set_xlabel("time from the sampling phase (UI)")
    axes.set_ylabel("out_p - out_n at the receiver (mV)")
    axes.set_title(f"{args.title}: {eye.eye_height * 1e3:.1f} mVppd, {eye.eye_width_ui:.2f} UI, "
                   f"{eye.bits} bits, {eye.errors} errors", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"far-end eye: {args.png}")


if __name__ == "__main__":
    main()
