#!/usr/bin/env python3
"""Model bench: characterise the corner on transistors, then the link model's eyes and budgets."""

import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, characterisation, characterise, eye  # noqa: E402
from model.link import Link, LinkError, check_allocation  # noqa: E402
from model.measure import MeasurementError, measure_eye  # noqa: E402
from model.ngspice import BenchError, transient_cost  # noqa: E402
from model.prbs import prbs7  # noqa: E402

# Allocation used until the logic's search can run on the model
FIXED_PRE = 0
FIXED_POST = 4
PRBS_BITS = 127
PRBS_START_UI = 16


class ModelBenchError(Exception):
    pass


def read_codes(path):
    """Allocation from the codes the logic found, checked before use."""
    try:
        codes = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelBenchError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelBenchError(f"{path} is not JSON: {error}") from error
    if not isinstance(codes, dict):
        raise ModelBenchError(f"{path} does not hold an object")
    missing = [key for key in ("pre", "post", "train_done", "train_fail") if key not in codes]
    if missing:
        raise ModelBenchError(f"{path}: no {', '.join(missing)}")
    try:
        check_allocation(codes["pre"], codes["post"])
    except LinkError as error:
        raise ModelBenchError(f"{path}: {error}") from error
    return codes


def find_codes(run_dir, characterisation_path):
    """Run the logic's search around the model, or return None where it is not built."""
    if not (ROOT / "tb" / "find_codes.py").is_file():
        return None
    out = run_dir / "codes.json"
    log = run_dir / "find_codes.log"
    with open(log, "w") as handle:
        result = subprocess.run([sys.executable, "-m", "tb.find_codes", "--characterisation",
                                 str(characterisation_path), "--out", str(out)],
                                cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelBenchError(f"tb.find_codes exited with {result.returncode}, see {log}")
    return read_codes(out)


def prbs_eye(link, pre, post):
    """The model's eye on the PRBS7 bits that the lane compares, measured as the lane does."""
    bits = np.resize(prbs7(127), PRBS_START_UI + PRBS_BITS + 40)
    t, wave = link.predict(bits, pre, post)
    return measure_eye(t, wave, bits, 0.0, link.ui, PRBS_START_UI, PRBS_BITS, (0, 32))


def main():
    env = characterise.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]

    data, spice_cpu = characterise.characterise(run_dir, env)
    path = run_dir / f"characterisation_{corner}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    characterise.print_edge_figures(data["edge_figures"])
    print(f"vdrv_drift_mv = {data['vdrv_drift_v'] * 1e3:.2f}")
    print(f"characterise_step_bit = {data['step_bit']}")
    print(f"segment_near_mv = {data['levels']['segment_v'] * 1e3:.2f}")

    # A segment that does not step the way it was sent leaves every cursor with the wrong sign,
    # so the statistical eye is closed at every phase. The model is not built from it, because
    # its characterisation file holds a rising edge that settles positive.
    if not characterise.steps_are_signed(data["edge_figures"]):
        print(f"stat_eye_height_mv = {0:.2f}")
        print(f"timing_margin_ui = {0:.4f}")
        print(f"timing_margin_mismatch_ui = {0:.4f}")
        print_cost(run_dir, data, spice_cpu)
        return
    link = Link(characterisation.read(path))

    codes = find_codes(run_dir, path)
    if codes is None:
        pre, post = FIXED_PRE, FIXED_POST
        print(f"note: tb.find_codes is not built yet, so the allocation is fixed at pre {pre}, post {post}")
    else:
        pre, post = codes["pre"], codes["post"]
        print(f"note: allocation found by the logic on the model, train_done {codes['train_done']}, "
              f"train_fail {codes['train_fail']}")
    if "calibration" not in data:
        print("note: the characterisation has no calibration sweep")

    # mismatch: the MUX devices of one phase, from the kit's coefficients
    width, length = budget.mux_device_size(env["SIGNOFF_NETLIST"])
    sigma = budget.offset_sigma(link.step_settled, width, length)
    offset = budget.SIGMAS * sigma
    costs = budget.budget(link, pre, post, offset)
    lane_like = prbs_eye(link, pre, post)

    print(f"note: timing margin is the statistical eye width at {eye.BER:g}, an estimate assuming "
          f"{eye.JITTER_UI} UI rms random jitter, {eye.NOISE_V * 1e3:g} mV rms noise and random data")
    print(f"note: mismatch is {budget.SIGMAS} sigma of the far-end offset of one phase's 24 MUX devices "
          f"({width:g} um by {length:g} um), kit Pelgrom coefficients with gm/ID of {budget.GM_OVER_ID:g} /V")
    print(f"pre = {pre}")
    print(f"post = {post}")
    print(f"allocation_from_logic = {0 if codes is None else 1}")
    print(f"segment_far_mv = {link.step_settled * 1e3:.2f}")
    print(f"flight_ui = {link.flight_ui:.2f}")
    print(f"main_cursor_mv = {costs.main_mv:.2f}")
    print(f"eye_height_mv = {costs.pd_height_mv:.2f}")
    print(f"eye_width_ui = {costs.pd_width_ui:.4f}")
    print(f"prbs_eye_height_mv = {lane_like.eye_height * 1e3:.2f}")
    print(f"prbs_eye_width_ui = {lane_like.eye_width_ui:.4f}")
    print(f"stat_eye_height_mv = {costs.height_mv:.2f}")
    print(f"timing_margin_ui = {costs.timing_margin_ui:.4f}")
    print(f"timing_margin_mismatch_ui = {costs.timing_with_mismatch_ui:.4f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    for name in ("noise", "isi", "jitter", "mismatch"):
        print(f"cost_{name}_mv = {getattr(costs, name + '_mv'):.2f}")
    for name in ("isi_noise", "jitter", "mismatch"):
        print(f"cost_{name}_ui = {getattr(costs, name + '_ui'):.4f}")
    print_cost(run_dir, data, spice_cpu)


def print_cost(run_dir, data, spice_cpu):
    uis = data["run_ui"]
    cost = transient_cost(run_dir / "characterise.log", uis)
    print(f"spice_cpu_s = {spice_cpu:.0f}")
    print(f"characterise_cpu_s_per_ui = {spice_cpu / uis:.2f}")
    print(f"characterise_points_per_ui = {cost['points_per_ui']:.1f}")
    print(f"characterise_iterations_per_ui = {cost['iterations_per_ui']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {usage:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, characterisation.CharacterisationError, MeasurementError,
            LinkError, eye.EyeError, budget.BudgetError, ModelBenchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
