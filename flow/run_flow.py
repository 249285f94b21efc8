#!/usr/bin/env python3
"""tamseg_ctrl through the stock OpenROAD flow, with its routing violations, its slack and its tap words' slack."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

CORES = 2
PLATFORM = "ihp-sg13g2"
DESIGN = "tamseg_ctrl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# the block's own rows are judged at slow and fast only
BLOCK_CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^(setup|hold)_slack = (-?\d+\.\d+)$", re.MULTILINE)

# tap word bounds
SDC = Path("flow/constraint.sdc")
BOUND_TABLE = re.compile(r"^set tap_bounds \{\n(.*?)^\}$", re.MULTILINE | re.DOTALL)
BOUND_ROW = re.compile(r"^(\s*)(\w+)(\s+)(-?\d+\.\d+)(\s+)(-?\d+\.\d+)\s*$")
BOUND_CORNERS = {"typical", "slow", "fast"}
SHIFT_NS = 0.2
SHIFT_TOLERANCE_NS = 0.001
SHIFT_CORNER = "slow"

# tap word paths in report_checks -format full_clock_expanded
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.MULTILINE)
TAP_ENDPOINT = re.compile(r"^Endpoint: (pre|main|post)_word\[\d\] \(output port", re.MULTILINE)
CLOCK_EDGE = re.compile(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+clock clk8 \((rise|fall) edge\)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
CHECKS = {"max": "setup", "min": "hold"}
CAPTURE_EDGE = {"setup": "rise", "hold": "fall"}


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        print("\n".join(log.read_text(errors="replace").splitlines()[-30:]), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def route_violations(logs, reports):
    metrics = logs / "5_2_route.json"
    drc = reports / "5_route_drc.rpt"
    for path in (metrics, drc):
        if not path.is_file():
            fail(f"{path} is missing")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        fail(f"{metrics} has no count of routing violations")
    listed = drc.read_text().count("violation type:")
    if listed != value:
        fail(f"{metrics} counts {value} routing violations and {drc} lists {listed}")
    return value


def shifted_bounds(text, shift):
    """The SDC text with every tap word bound of its table moved later by shift ns."""
    table = BOUND_TABLE.search(text)
    if table is None:
        raise ValueError("no tap_bounds table")
    rows = []
    corners = set()
    for line in table.group(1).splitlines():
        row = BOUND_ROW.match(line)
        if row is None:
            raise ValueError(f"unreadable tap_bounds row: {line!r}")
        indent, corner, gap, latest, space, earliest = row.groups()
        if corner in corners:
            raise ValueError(f"corner {corner} twice in tap_bounds")
        corners.add(corner)
        rows.append(f"{indent}{corner}{gap}{float(latest) + shift:.4f}{space}{float(earliest) + shift:.4f}")
    if corners != BOUND_CORNERS:
        raise ValueError(f"tap_bounds has corners {sorted(corners)}, not {sorted(BOUND_CORNERS)}")
    return text[:table.start(1)] + "\n".join(rows) + "\n" + text[table.end(1):]


def tap_slack(text):
    """{"setup": (slack, edge), "hold": (slack, edge)} of the tap words' report, edge the capture edge of clk8."""
    paths = text.split("Startpoint:")[1:]
    if len(paths) != 2:
        raise ValueError(f"{len(paths)} paths, not one setup and one hold")
    figures = {}
    for path in paths:
        kind = PATH_TYPE.search(path)
        endpoint = TAP_ENDPOINT.search(path)
        arrival = path.find("data arrival time")
        slack = SLACK.search(path)
        if kind is None or endpoint is None or arrival < 0 or slack is None:
            raise ValueError("a path without its type, tap word endpoint, arrival or slack")
        edge = CLOCK_EDGE.search(path, arrival)
        if edge is None:
            raise ValueError("a path without its capture edge")
        check = CHECKS[kind.group(1)]
        if check in figures:
            raise ValueError(f"two {check} paths")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ValueError(f"slack {value} marked {slack.group(2)}")
        figures[check] = (value, edge.group(1))
    return figures


def slack(corner, build, results, env, sdc=SDC, name=None):
    name = name or corner
    log = build / f"slack_{name}.log"
    tap_report = build / f"tap_words_{name}.rpt"
    env = dict(env,
               TAMSEG_TIMING_CORNER=corner,
               FLOW_LIBERTY=str(Path(env["FLOW_HOME"], "platforms", PLATFORM, "lib", LIBERTY[corner])),
               FLOW_DATABASE=str(results / "6_final.odb"),
               FLOW_SDC=str(Path(sdc).resolve()),
               FLOW_RCX_RULES=str(Path(env["FLOW_HOME"], "platforms", PLATFORM, "rcx_patterns.rules")),
               FLOW_SPEF=str(build / f"6_final_{name}.spef"),
               FLOW_REPORTS=str(build / f"timing_{name}.rpt"),
               FLOW_TAP_REPORT=str(tap_report))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "flow/slack.tcl"], log, env)
    figures = dict(FIGURE.findall(text))
    if set(figures) != {"setup", "hold"}:
        fail(f"no setup and hold slack in {log}")
    for check, value in figures.items():
        if abs(float(value)) > 1e3:
            fail(f"{check} slack at {name} is {value}: nothing was timed")
    if not tap_report.is_file():
        fail(f"{tap_report} is missing")
    try:
        taps = tap_slack(tap_report.read_text(errors="replace"))
    except ValueError as error:
        fail(f"{tap_report}: {error}")
    for check, (_, edge) in taps.items():
        if edge != CAPTURE_EDGE[check]:
            fail(f"tap words' {check} at {name} is captured on the {edge} of clk8, not the {CAPTURE_EDGE[check]}")
    return figures, taps


def main():
    if not Path("rtl/tamseg_ctrl.sv").is_file():
        fail("run from the project root")
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")

    build = Path("build/flow").resolve()
    shutil.rmtree(build, ignore_errors=True)
    home = build / "home"
    home.mkdir(parents=True)

    # The tools get a home of their own so that no user setting reaches them. Yosys's abc hangs
    # under a long TMPDIR.
    env = dict(os.environ, HOME=str(home), TMPDIR="/tmp")

    # Under make -j (make test runs pytest beside signoff) MAKEFLAGS reaches this script, and
    # the stock flow's own make then builds its steps out of order and stops.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES"):
        env.pop(name, None)

    # synthesis to final report and GDS
    # The flow's own `make lvs` fails as installed, so the flow stops at its final report and GDS.
    run(["make", "-C", env["FLOW_HOME"],
         f"DESIGN_CONFIG={Path('flow/config.mk').resolve()}",
         f"WORK_HOME={build}",
         f"NUM_CORES={CORES}",
         "finish"],
        build / "flow.log", env)

    logs = build / "logs" / PLATFORM / DESIGN / "base"
    reports = build / "reports" / PLATFORM / DESIGN / "base"
    results = build / "results" / PLATFORM / DESIGN / "base"
    figures = {"route_violations": route_violations(logs, reports)}

    # slack, one corner's Liberty and bounds at a time
    notes = []
    taps = {}
    for corner in LIBERTY:
        block, taps[corner] = slack(corner, build, results, env)
        if corner in BLOCK_CORNERS:
            for check, value in block.items():
                figures[f"{check}_slack_{corner}_ns"] = value
        for check, (value, edge) in taps[corner].items():
            figures[f"tap_{check}_slack_{corner}_ns"] = f"{value:.4f}"
        notes.append(f"note: tap words at {corner} take setup on the {taps[corner]['setup'][1]} of clk8 "
                     f"and hold on the {taps[corner]['hold'][1]}")

    # The bounds are moved later in a copy of the SDC, and the tap words' slack must follow them
    # exactly, so that a bound that the timer ignores or applies to the wrong edge is caught.
    shifted_sdc = build / "constraint_shifted.sdc"
    try:
        shifted_sdc.write_text(shifted_bounds(SDC.read_text(), SHIFT_NS))
    except ValueError as error:
        fail(f"{SDC}: {error}")
    _, shifted = slack(SHIFT_CORNER, build, results, env, sdc=shifted_sdc, name=f"{SHIFT_CORNER}_shifted")
    moved = {check: shifted[check][0] - taps[SHIFT_CORNER][check][0] for check in CHECKS.values()}
    figures["tap_setup_moved_ns"] = f"{moved['setup']:.4f}"
    figures["tap_hold_moved_ns"] = f"{moved['hold']:.4f}"

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    for note in notes:
        print(note)

    # later bounds give setup more room and hold less
    expected = {"setup": SHIFT_NS, "hold": -SHIFT_NS}
    for check, value in moved.items():
        if abs(value - expected[check]) > SHIFT_TOLERANCE_NS:
            fail(f"tap words' {check} slack at {SHIFT_CORNER} moved {value:.4f} ns when the bounds moved "
                 f"{SHIFT_NS} ns, not {expected[check]:.4f}")


if __name__ == "__main__":
    main()
