"""Training trace at one corner: tap counts, errors and eye monitor of the windows the search used."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tb.find_codes import FindCodesError, build_folder, find_codes  # noqa: E402
from tb.simulate import SimulationError  # noqa: E402

FIELDS = ("window", "pre", "post", "errors", "monitor")
PHASES = ("sign", "climb")


class TraceError(Exception):
    pass


def read_trace(codes):
    """Columns of the trace in a codes dictionary, checked."""
    trace = codes.get("trace") if isinstance(codes, dict) else None
    if not isinstance(trace, list) or not trace:
        raise TraceError("the codes hold no trace")
    columns = {name: [] for name in FIELDS + ("phase",)}
    for index, entry in enumerate(trace):
        for name in FIELDS:
            value = entry.get(name) if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, int):
                raise TraceError(f"trace entry {index} has no whole number '{name}'")
            columns[name].append(value)
        if entry.get("phase") not in PHASES:
            raise TraceError(f"trace entry {index} has no phase of {PHASES}")
        columns["phase"].append(entry["phase"])
    if any(b <= a for a, b in zip(columns["window"], columns["window"][1:])):
        raise TraceError("trace windows do not increase")
    if "climb" in columns["phase"] and "sign" in columns["phase"][columns["phase"].index("climb"):]:
        raise TraceError("a sign-loop window follows the climb")
    return columns


def plot(codes, out, title):
    columns = read_trace(codes)
    figure, (counts, errors) = plt.subplots(2, 1, sharex=True, figsize=(7.2, 3.8), dpi=90)
    counts.step(columns["window"], columns["post"], where="post", marker="o", markersize=3, label="post")
    counts.step(columns["window"], columns["pre"], where="post", marker="s", markersize=3, label="pre")
    if isinstance(codes.get("pre"), int) and isinstance(codes.get("post"), int):
        end = columns["window"][-1] + 1
        counts.plot([end], [codes["post"]], "*", color="tab:blue", markersize=9, label="post kept")
        counts.plot([end], [codes["pre"]], "*", color="tab:orange", markersize=9, label="pre kept")
    counts.set_ylabel("segments")
    counts.set_ylim(-0.3, 4.6)
    counts.legend(loc="center left", bbox_to_anchor=(1.10, 0.5), fontsize=7)
    counts.set_title(title, fontsize=9)
    errors.plot(columns["window"], columns["errors"], marker="o", markersize=3, color="tab:red", label="errors")
    errors.set_ylabel("errors")
    errors.set_xlabel("far-end window (256 bits)")
    errors.xaxis.get_major_locator().set_params(integer=True)
    monitor = errors.twinx()
    monitor.plot(columns["window"], columns["monitor"], marker="^", markersize=3, color="tab:green",
                 label="eye monitor")
    monitor.set_ylabel("eye monitor (mV)")
    monitor.set_ylim(bottom=0)
    errors.set_ylim(-0.5, max(1, max(columns["errors"])) * 1.15)
    errors.legend(handles=errors.get_lines() + monitor.get_lines(), loc="center left",
                  bbox_to_anchor=(1.10, 0.5), fontsize=7)

    # the climb's windows on a shaded ground
    if "climb" in columns["phase"]:
        first = columns["window"][columns["phase"].index("climb")]
        for axis in (counts, errors):
            axis.axvspan(first - 0.5, columns["window"][-1] + 1.5, color="0.9", zorder=0)
        counts.text(first, 4.55, "climb", fontsize=7, va="top")
        counts.text(columns["window"][0], 4.55, "sign loop", fontsize=7, va="top")
    for axis in (counts, errors):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--codes", type=Path, help="codes JSON written by find_codes")
    source.add_argument("--characterisation", type=Path, help="run find_codes on this first")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    if args.characterisation:
        codes_path = build_folder(args.out) / "codes.json"
        codes_path.parent.mkdir(parents=True, exist_ok=True)
        codes = find_codes(args.characterisation, codes_path)
        name = args.characterisation.stem.replace("characterisation_", "")
    else:
        try:
            codes = json.loads(args.codes.read_text())
        except (OSError, ValueError) as error:
            raise TraceError(f"cannot read {args.codes}: {error}") from error
        name = args.codes.stem
    final = f"pre {codes.get('pre')}, post {codes.get('post')}"
    if codes.get("train_fail"):
        final += ", train_fail"
    plot(codes, args.out, f"segment search around the model, {name}: {final}")


if __name__ == "__main__":
    try:
        main()
    except (TraceError, FindCodesError, SimulationError) as error:
        print(f"plot_trace failed: {error}", file=sys.stderr)
        sys.exit(1)
