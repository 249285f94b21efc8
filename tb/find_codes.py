"""Pull-up code and segment allocation that tamseg_ctrl finds around the model of one corner."""

import argparse
import hashlib
import json
import sys
from pathlib import Path

from tb.simulate import BUILD, SimulationError, read_results, run_cocotb

KEYS = ("pu_code", "cal_done", "cal_fail", "pre", "post", "train_done", "train_fail",
        "seg_tap", "seg_sign", "windows", "trace")


class FindCodesError(Exception):
    pass


def build_folder(out):
    """One folder for each output file, so that corners run side by side keep apart."""
    digest = hashlib.sha1(str(Path(out).resolve()).encode()).hexdigest()[:12]
    return BUILD / "find_codes" / digest


def find_codes(characterisation, out, calibrate_only=False, offset_v=0.0):
    characterisation = Path(characterisation).resolve()
    out = Path(out).resolve()
    if not characterisation.is_file():
        raise FindCodesError(f"no characterisation {characterisation}")
    if out.exists():
        out.unlink()
    environment = {"TAMSEG_FIND_CHARACTERISATION": str(characterisation),
                   "TAMSEG_FIND_OUT": str(out),
                   "TAMSEG_FIND_CALIBRATE_ONLY": "1" if calibrate_only else "0",
                   "TAMSEG_FIND_OFFSET_V": repr(float(offset_v))}
    build_dir = build_folder(out)
    results = run_cocotb("tb.find_codes_run", build_dir, extra_env=environment)
    outcome = read_results(results).get("find_codes")
    if outcome is None:
        raise FindCodesError(f"the run left no result, see {build_dir}")
    passed, message = outcome
    if not passed:
        raise FindCodesError(f"the run failed: {message} (see {build_dir / 'sim.log'})")
    try:
        codes = json.loads(out.read_text())
    except (OSError, ValueError) as error:
        raise FindCodesError(f"the run wrote no readable codes: {error}") from error
    missing = [key for key in KEYS if key not in codes]
    if missing:
        raise FindCodesError("codes without " + " ".join(missing))
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--characterisation", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--calibrate-only", action="store_true",
                        help="reset and calibration alone; needs only the calibration part")
    parser.add_argument("--offset-v", type=float, default=0.0, help="comparator input offset")
    args = parser.parse_args()
    codes = find_codes(args.characterisation, args.out, args.calibrate_only, args.offset_v)
    print(f"pu_code = {codes['pu_code']}")
    print(f"cal_fail = {int(codes['cal_fail'])}")
    if not args.calibrate_only:
        print(f"pre = {codes['pre']}")
        print(f"post = {codes['post']}")
        print(f"train_fail = {int(codes['train_fail'])}")
        print(f"windows = {codes['windows']}")


if __name__ == "__main__":
    try:
        main()
    except (FindCodesError, SimulationError) as error:
        print(f"find_codes failed: {error}", file=sys.stderr)
        sys.exit(1)
