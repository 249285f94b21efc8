"""The cocotb side of find_codes: one run through reset, calibration and training."""

import json
import os
from pathlib import Path

import cocotb

from tb.checks import CAL_CYCLES, REPORT_DELAY_UI, SEED, check_codes, follow_search
from tb.harness import WINDOW_BITS, BenchFailure, Harness

TRAIN_CYCLES = 16 * 1024 + 2000
CODES = 32


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def calibration_comparator(path, offset_v):
    """The model's comparator from the calibration part of a characterisation alone."""
    import numpy as np

    from model.characterisation import Calibration
    from model.comparator import Comparator

    try:
        part = json.loads(Path(path).read_text())["calibration"]
        if part["codes"] != list(range(CODES)):
            raise ValueError(f"codes are not 0 to {CODES - 1}")
        passes = {key: np.array(part[key], dtype=int) for key in ("low_pass", "high_pass")}
        margins = {key: np.array(part[key], dtype=float) for key in ("low_margin_v", "high_margin_v")}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchFailure(f"no usable calibration part in {path}: {error!r}") from error
    for key, values in passes.items():
        if values.shape != (CODES,) or not np.isin(values, (0, 1)).all():
            raise BenchFailure(f"{path}: {key} is not {CODES} values of 0 or 1")
    for key, values in margins.items():
        if values.shape != (CODES,) or not np.isfinite(values).all():
            raise BenchFailure(f"{path}: {key} is not {CODES} finite values")
    calibration = Calibration(np.arange(CODES), passes["low_pass"].astype(bool),
                              passes["high_pass"].astype(bool), margins["low_margin_v"],
                              margins["high_margin_v"])
    return Comparator(calibration, offset_v=offset_v)


@cocotb.test()
async def find_codes(dut):
    path = Path(os.environ["TAMSEG_FIND_CHARACTERISATION"])
    out = Path(os.environ["TAMSEG_FIND_OUT"])
    calibrate_only = os.environ.get("TAMSEG_FIND_CALIBRATE_ONLY") == "1"
    comparator = calibration_comparator(path, float(os.environ.get("TAMSEG_FIND_OFFSET_V", "0")))

    far_end = None
    if not calibrate_only:
        from model.far_end import FarEnd
        from model.link import Link
        far_end = FarEnd(Link.from_characterisation(path), window_bits=WINDOW_BITS,
                         report_delay_ui=REPORT_DELAY_UI, noise_v=0.002, seed=SEED)

    h = Harness(dut, comparator=comparator, far_end=far_end)
    await h.start()
    await h.until("cal_done", CAL_CYCLES)
    if not calibrate_only:
        await h.until("train_done", TRAIN_CYCLES)
    await h.cycles(4)
    trace = []
    if not calibrate_only:
        check_codes(h, "find_codes")
        reference = follow_search(h)
        climb_start = reference.climb_start if reference.climb_start is not None else len(h.accepted())
        trace = [dict(entry, phase="sign" if index < climb_start else "climb")
                 for index, entry in enumerate(h.trace())]

    status = h.status()
    if h.allocation is None:
        raise BenchFailure("the segment codes are no allocation")
    pre, post = h.allocation
    codes = {"pu_code": dut.pu_code.value.to_unsigned(),
             "cal_done": status["cal_done"], "cal_fail": status["cal_fail"],
             "pre": pre, "post": post,
             "train_done": status["train_done"], "train_fail": status["train_fail"],
             "seg_tap": bits(dut.seg_tap.value.to_unsigned(), 24),
             "seg_sign": bits(dut.seg_sign.value.to_unsigned(), 12),
             "windows": len(h.received),
             "trace": trace}
    out.write_text(json.dumps(codes, indent=1) + "\n")
