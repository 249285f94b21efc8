"""Reading and checking a corner's characterisation file."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FORMAT = 1
MIN_TRACE_UI = 16
CODES = 32


class CharacterisationError(Exception):
    """A characterisation file is missing, garbled or lacks what is asked of it."""


@dataclass(frozen=True)
class Calibration:
    codes: np.ndarray
    low_pass: np.ndarray
    high_pass: np.ndarray
    low_margin_v: np.ndarray
    high_margin_v: np.ndarray


@dataclass(frozen=True)
class Characterisation:
    path: Path
    corner: str
    process: str
    vdd: float
    temp: float
    source: str
    ui_s: float
    dt_s: float
    rise_v: np.ndarray
    fall_v: np.ndarray
    segment_v: float
    pu_code: int
    calibration: Calibration | None

    def require_calibration(self) -> Calibration:
        if self.calibration is None:
            raise CharacterisationError(
                f"{self.path} has no calibration sweep, so the comparator cannot be modelled")
        return self.calibration


def _field(data, key, where):
    if key not in data:
        raise CharacterisationError(f"{where}: no '{key}'")
    return data[key]


def _number(data, key, where, positive=False):
    value = _field(data, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"{where}: '{key}' is not a finite number ({value!r})")
    if positive and value <= 0:
        raise CharacterisationError(f"{where}: '{key}' must be positive, not {value}")
    return float(value)


def _trace(data, key, where):
    values = _field(data, key, where)
    if not isinstance(values, list) or not values:
        raise CharacterisationError(f"{where}: '{key}' is not a non-empty list")
    try:
        trace = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise CharacterisationError(f"{where}: '{key}' holds a value that is not a number") from error
    if trace.ndim != 1 or not np.all(np.isfinite(trace)):
        raise CharacterisationError(f"{where}: '{key}' holds a value that is not finite")
    return trace


def _calibration(data, where):
    codes = _field(data, "codes", where)
    if codes != list(range(CODES)):
        raise CharacterisationError(f"{where}: codes must be 0 to {CODES - 1} in order")
    lists = {}
    for key in ("low_pass", "high_pass"):
        values = _field(data, key, where)
        if not isinstance(values, list) or len(values) != CODES or any(v not in (0, 1) for v in values):
            raise CharacterisationError(f"{where}: '{key}' must be {CODES} values of 0 or 1")
        lists[key] = np.array(values, dtype=bool)
    for key in ("low_margin_v", "high_margin_v"):
        trace = _trace(data, key, where)
        if trace.size != CODES:
            raise CharacterisationError(f"{where}: '{key}' has {trace.size} values, not {CODES}")
        lists[key] = trace
    return Calibration(np.arange(CODES), **lists)


def read(path) -> Characterisation:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise CharacterisationError(f"{path} does not hold an object")

    where = str(path)
    if data.get("format") != FORMAT:
        raise CharacterisationError(f"{where}: format {data.get('format')!r}, this model reads {FORMAT}")
    corner = _field(data, "corner", where)
    process = _field(data, "process", where)
    source = _field(data, "source", where)
    for key, value in (("corner", corner), ("process", process), ("source", source)):
        if not isinstance(value, str) or not value:
            raise CharacterisationError(f"{where}: '{key}' is not a name")
    ui = _number(data, "ui_s", where, positive=True)

    # edges
    edges = _field(data, "edges", where)
    if not isinstance(edges, dict):
        raise CharacterisationError(f"{where}: 'edges' is not an object")
    dt = _number(edges, "dt_s", where + " edges", positive=True)
    rise = _trace(edges, "rise_v", where + " edges")
    fall = _trace(edges, "fall_v", where + " edges")
    for name, trace in (("rise_v", rise), ("fall_v", fall)):
        if trace.size * dt < MIN_TRACE_UI * ui * (1 - 1e-9):
            raise CharacterisationError(
                f"{where}: '{name}' is {trace.size * dt / ui:.1f} UI long, at least {MIN_TRACE_UI} needed")

    levels = _field(data, "levels", where)
    if not isinstance(levels, dict):
        raise CharacterisationError(f"{where}: 'levels' is not an object")
    segment_v = _number(levels, "segment_v", where + " levels", positive=True)

    # A swapped or inverted pair of edges would turn every cursor round.
    settle = max(1, int(round(4 * ui / dt)))
    if np.mean(rise[-settle:]) <= 0 or np.mean(fall[-settle:]) >= 0:
        raise CharacterisationError(f"{where}: the rising edge must settle positive and the falling negative")

    pu_code = _field(data, "pu_code_characterised", where)
    if isinstance(pu_code, bool) or not isinstance(pu_code, int) or not 0 <= pu_code < CODES:
        raise CharacterisationError(f"{where}: 'pu_code_characterised' is not a code ({pu_code!r})")

    calibration = None
    if "calibration" in data:
        if not isinstance(data["calibration"], dict):
            raise CharacterisationError(f"{where}: 'calibration' is not an object")
        calibration = _calibration(data["calibration"], where + " calibration")

    return Characterisation(
        path=path, corner=corner, process=process,
        vdd=_number(data, "vdd", where, positive=True), temp=_number(data, "temp", where),
        source=source, ui_s=ui, dt_s=dt, rise_v=rise, fall_v=fall, segment_v=segment_v,
        pu_code=pu_code, calibration=calibration)
