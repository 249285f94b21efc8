"""Merging the parallel fingers of the extracted output stage."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

EXTRACTED = """* output_stage, extracted by Magic
.subckt output_stage down_p[0] pu_g[0] out_p vdd vss
X0 out_p down_p[0] vss vss sg13_lv_nmos ad=0.3325p pd=2.13u as=0.3325p ps=2.13u w=1.75u l=0.4u
X1 vss down_p[0] out_p vss sg13_lv_nmos ad=0.4p pd=2.6u as=0.2p ps=1.2u w=1.75u l=0.4u
X2 out_p pu_g[0] vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.2u
X3 vdd out_p vss rppd l=3.66u w=20u
C0 out_p vss 1.5f
.ends output_stage
"""


def junction(lines, net, model):
    """Total drain/source area and perimeter on net over the devices of model."""
    area = perimeter = 0.0
    for line in lines:
        match = merge_fingers.MOS.match(line)
        if not match or match.group(6) != model:
            continue
        _, drain, _, source, _, _, rest = match.groups()
        params = merge_fingers.parameters(rest)
        count = int(params.get("m", "1"))
        for side, name in ((drain, "d"), (source, "s")):
            if side == net:
                area += count * merge_fingers.value(params[f"a{name}"])
                perimeter += count * merge_fingers.value(params[f"p{name}"])
    return area, perimeter


def test_parallel_fingers_become_one_device_with_the_same_junctions():
    lines = EXTRACTED.splitlines()
    merged, fingers, devices = merge_fingers.merge(lines)
    assert (fingers, devices) == (3, 2)
    nmos = [line for line in merged if "sg13_lv_nmos" in line]
    assert len(nmos) == 1 and nmos[0].startswith("X0 out_p down_p[0] vss vss") and nmos[0].endswith("m=2")
    for net in ("out_p", "vss"):
        before = junction(lines, net, "sg13_lv_nmos")
        after = junction(merged, net, "sg13_lv_nmos")
        assert after == pytest.approx(before)


def test_other_lines_and_the_subcircuit_stay():
    merged, _, _ = merge_fingers.merge(EXTRACTED.splitlines())
    assert "X3 vdd out_p vss rppd l=3.66u w=20u" in merged
    assert "C0 out_p vss 1.5f" in merged
    assert merged[-1] == ".ends output_stage"
    assert merged.index("C0 out_p vss 1.5f") < merged.index(".ends output_stage")
