#!/usr/bin/env python3
"""Output impedance testbench: single-ended impedance over the swing at the code the logic finds."""

import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import UI, BenchError, environment  # noqa: E402
from model import calibration  # noqa: E402
from model.calibration import CODES, CalibrationError  # noqa: E402
from model.characterisation import FORMAT  # noqa: E402
from model.ngspice import transient_cost  # noqa: E402
from model.zout import RECEIVER_OHMS, ImpedanceError, ImpedanceTable  # noqa: E402

TABLE = "zout_codes.txt"


def write_characterisation(path, env, sweep):
    """The calibration part, with the corner's header, as the logic's code search reads it."""
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"missing environment: {name}")
    data = {"format": FORMAT,
            "corner": env["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(env["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "source": "schematic",
            "ui_s": UI,
            "calibration": sweep.calibration()}
    path.write_text(json.dumps(data, indent=1) + "\n")


def read_codes(path):
    try:
        codes = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no readable codes in {path}: {error}") from error
    if not isinstance(codes, dict):
        raise BenchError(f"{path} does not hold an object")
    code = codes.get("pu_code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise BenchError(f"{path}: pu_code {code!r} is not a code")
    for key in ("cal_done", "cal_fail"):
        if not isinstance(codes.get(key), bool):
            raise BenchError(f"{path}: {key} is {codes.get(key)!r}, not true or false")
    return codes


def find_codes(run_dir, characterisation):
    """Run the logic around the comparator model of this sweep, calibration alone."""
    out = run_dir / "codes.json"
    command = [sys.executable, "-m", "tb.find_codes", "--characterisation", str(characterisation),
               "--out", str(out), "--calibrate-only"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = run_dir / "find_codes.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()[-1]
        raise BenchError(f"the logic's code search failed ({last}), see {log}")
    return read_codes(out)


def impedance_table(vdd, levels, probe_dv, current=calibration.PROBE_AMPS, receiver=RECEIVER_OHMS):
    """The impedance table and, where a probe gives no positive impedance, the reason.

    A bad output still gives its figures then, from the same ratios without their checks, so
    that its row fails on the figure. Levels or probes that are not finite stop the bench.
    """
    try:
        return ImpedanceTable.from_probes(vdd, levels, probe_dv, current, receiver), None
    except ImpedanceError as error:
        levels = np.asarray(levels, dtype=float)
        probe_dv = np.asarray(probe_dv, dtype=float)
        readable = (levels.ndim == 3 and levels.shape[2] == 2 and probe_dv.shape == levels.shape
                    and np.all(np.isfinite(levels)) and np.all(np.isfinite(probe_dv)) and current > 0)
        if not readable:
            raise
        rise_p, rise_n = probe_dv[..., 0], probe_dv[..., 1]
        through = (rise_n - rise_p) / receiver
        with np.errstate(divide="ignore", invalid="ignore"):
            z_n = rise_n / (current - through)
            z_p = rise_p / through
        z_n[~np.isfinite(z_n)] = np.inf
        z_p[~np.isfinite(z_p)] = np.inf
        return ImpedanceTable(vdd, z_p, z_n, levels[..., 0], levels[..., 1]), str(error)


def write_table(path, sweep, table):
    """One row a code. A decision the transient made is marked t; the others take the sign of
    their DC margin, which lies more than the calibration's band from zero."""
    header = ("code low_pass high_pass low_margin_mv high_margin_mv z_min z_max z_low z_high "
              "v_low v_high v_sd vdrv")
    lines = [header]
    simulated = sweep.simulated if sweep.simulated is not None else np.ones(sweep.decisions.shape, dtype=bool)
    for code in range(CODES):
        row = table.row(code)
        low = f"{sweep.decisions[code, 0]}{'t' if simulated[code, 0] else ' '}"
        high = f"{sweep.decisions[code, 1]}{'t' if simulated[code, 1] else ' '}"
        lines.append(
            f"{code:4d} {low:>8} {high:>9} "
            f"{sweep.margins[code, 0] * 1e3:13.2f} {sweep.margins[code, 1] * 1e3:14.2f} "
            f"{row['z_min']:5.1f} {row['z_max']:5.1f} {row['z_low']:5.1f} {row['z_high']:6.1f} "
            f"{row['v_low']:5.3f} {row['v_high']:6.3f} {row['v_sd']:4.3f} {sweep.vdrv[code]:5.3f}")
    path.write_text("\n".join(lines) + "\n")
    return lines


def main():
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])

    # vdrv as the running lane holds it, then calibration and impedance at that value
    running = calibration.running_point(run_dir, env)
    running_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    sweep = calibration.sweep(run_dir, env, impedance=True, running=running)
    table, fault = impedance_table(sweep.vdd, sweep.levels, sweep.probe_dv)
    if fault:
        print(f"zout bench: {fault}", file=sys.stderr)
    lines = write_table(run_dir / TABLE, sweep, table)

    characterisation = run_dir / "calibration.json"
    write_characterisation(characterisation, env, sweep)
    codes = find_codes(run_dir, characterisation)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # the table goes to the log as well, without "=" so that no line reads as a figure
    print("\n".join(lines))
    z_min, z_max = table.extremes(codes["pu_code"])
    print(f"min_ohm = {z_min:.2f}")
    print(f"max_ohm = {z_max:.2f}")
    print(f"pu_code = {codes['pu_code']}")
    print(f"cal_fail = {int(codes['cal_fail'])}")
    print(f"settle_mv = {sweep.settle_error * 1e3:.3f}")
    print(f"calibration_transient_checks = {int(sweep.simulated.sum())}")
    print(f"vdrv_running_v = {running.vdrv:.4f}")
    print(f"vdrv_run_ui = {running.uis}")
    print(f"vdrv_settle_ui = {running.settle_ui}")
    print(f"vdrv_window_unsettled_ui = {max(0, running.settle_ui - (running.uis - calibration.RUN_WINDOW_UIS))}")
    print(f"vdrv_window_spread_mv = {running.spread * 1e3:.3f}")
    print(f"rppd_sheet_ohm = {running.sheet_ohm:.1f}")
    print(f"running_cpu_s = {running_cpu:.0f}")
    running_uis = calibration.RUN_START / UI + running.uis
    print(f"running_cpu_s_per_ui = {running_cpu / running_uis:.2f}")
    cost = transient_cost(run_dir / calibration.RUNNING_LOG, running_uis)
    for name, value in cost.items():
        print(f"running_{name} = {value:.2f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CalibrationError, ImpedanceError) as error:
        print(f"zout bench failed: {error}", file=sys.stderr)
        sys.exit(1)
