"""Synthetic characterisations with a known shape, for the model's tests."""

import json

import numpy as np

UI = 400e-12
DT = UI / 64
SEGMENT_V = 0.04
DELAY = 60e-12


def edge(tau, length_ui=18, amplitude=SEGMENT_V):
    time = np.arange(length_ui * 64) * DT
    return amplitude * (1 - np.exp(-np.maximum(time - DELAY, 0) / tau))


def characterisation(rise_tau=40e-12, fall_tau=40e-12, calibration=None, **changes):
    data = {"format": 1, "corner": "typical", "process": "tt", "vdd": 1.2, "temp": 25,
            "source": "synthetic", "ui_s": UI,
            "edges": {"dt_s": DT, "rise_v": list(edge(rise_tau)), "fall_v": list(-edge(fall_tau))},
            "levels": {"segment_v": SEGMENT_V}, "pu_code_characterised": 0}
    if calibration is not None:
        data["calibration"] = calibration
    data.update(changes)
    return data


def calibration(low_margins, high_margins):
    return {"codes": list(range(32)),
            "low_pass": [int(m > 0) for m in low_margins], "high_pass": [int(m > 0) for m in high_margins],
            "low_margin_v": list(low_margins), "high_margin_v": list(high_margins)}


def write(path, data):
    path.write_text(json.dumps(data))
    return path
