#!/usr/bin/env python3
"""tamseg_ctrl through the stock OpenROAD flow: routing violations, slack, the tap words' slack and power."""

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

# power of the routed block in data mode
POWER_CORNER = "typical"
BIT_RATE = 2.5e9
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.MULTILINE)
DATA_REGISTERS = re.compile(r"^data_registers (\S+) = (\d+)$", re.MULTILINE)
LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
GROUP_HEADER = re.compile(r"(\w+)\s*\(([^()]*)\)\s*$")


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


def power_groups(text):
    """Total power in W of each group of a report_power, which must add up to its total."""
    rows = {}
    for name, *values in POWER_ROW.findall(text):
        if name in rows:
            raise ValueError(f"{name} twice in the power report")
        try:
            rows[name] = [float(value) for value in values]
        except ValueError as error:
            raise ValueError(f"unreadable power row {name}: {error}") from error
    missing = [name for name in POWER_GROUPS + ("Total",) if name not in rows]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the power report")
    for name, (internal, switching, leakage, total) in rows.items():
        if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
            raise ValueError(f"the {name} row's parts do not add up to its total")
    total = rows["Total"][3]
    if abs(sum(rows[name][3] for name in POWER_GROUPS) - total) > 1e-3 * abs(total) + 1e-12:
        raise ValueError("the groups do not add up to the total")
    if not total > 0:
        raise ValueError(f"total power {total} W")
    return {name: rows[name][3] for name in POWER_GROUPS + ("Total",)}


def liberty_groups(text):
    """(keyword, argument, start, end, parent) of every group of a Liberty text, end past its brace."""
    groups, stack = [], []
    last = 0
    for token in LIBERTY_TOKEN.finditer(text):
        if token.group() == "{":
            header = GROUP_HEADER.search(text, last, token.start())
            if header is None:
                raise ValueError(f"a group without its header at character {token.start()}")
            groups.append([header.group(1), header.group(2).strip().strip('"'), header.start(), None,
                           stack[-1] if stack else None])
            stack.append(len(groups) - 1)
            last = token.end()
        elif token.group() == "}":
            if not stack:
                raise ValueError(f"an unmatched brace at character {token.start()}")
            groups[stack.pop()][3] = token.end()
            last = token.end()
    if stack:
        raise ValueError("the Liberty text ends inside a group")
    return [tuple(group) for group in groups]


def without_default_power(text):
    """The Liberty text less every internal_power group without a when condition on a pin that has
    state-dependent groups for the same related pin, and the number of groups taken out."""
    groups = liberty_groups(text)
    children = {}
    for index, group in enumerate(groups):
        children.setdefault(group[4], []).append(index)

    def attributes(index):
        start, end = groups[index][2], groups[index][3]
        inner = text[text.index("{", start) + 1:end - 1]
        for child in reversed(children.get(index, [])):
            offset = text.index("{", start) + 1
            inner = inner[:groups[child][2] - offset] + inner[groups[child][3] - offset:]
        return inner

    removed = []
    for index, (keyword, _, _, _, _) in enumerate(groups):
        if keyword != "pin":
            continue
        powers = {}
        for child in children.get(index, []):
            if groups[child][0] != "internal_power":
                continue
            own = attributes(child)
            related = re.search(r'\brelated_pin\s*:\s*"?([^";]+)', own)
            key = related.group(1).strip() if related else None
            powers.setdefault(key, []).append((child, re.search(r"\bwhen\s*:", own) is not None))
        for entries in powers.values():
            if any(when for _, when in entries):
                removed += [child for child, when in entries if not when]
    kept, last = [], 0
    for child in sorted(removed, key=lambda index: groups[index][2]):
        kept.append(text[last:groups[child][2]])
        last = groups[child][3]
    kept.append(text[last:])
    return "".join(kept), len(removed)


def power(build, results, env, liberty, name):
    """Power of each group of the routed block at POWER_CORNER with one Liberty, in W."""
    log = build / f"power_{name}.log"
    report = build / f"power_{name}.rpt"
    env = dict(env,
               TAMSEG_TIMING_CORNER=POWER_CORNER,
               FLOW_LIBERTY=str(liberty),
               FLOW_DATABASE=str(results / "6_final.odb"),
               FLOW_SDC=str(SDC.resolve()),
               FLOW_SPEF=str(build / f"6_final_{POWER_CORNER}.spef"),
               FLOW_POWER_REPORT=str(report))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "flow/power.tcl"], log, env)
    counts = DATA_REGISTERS.findall(text)
    if not counts or any(int(count) == 0 for _, count in counts):
        fail(f"the data path's registers were not all found, see {log}")
    if not report.is_file():
        fail(f"{report} is missing")
    try:
        return power_groups(report.read_text(errors="replace"))
    except ValueError as error:
        fail(f"{report}: {error}")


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

    # Power in data mode at typical. OpenSTA adds a pin's default internal power, the group without
    # a when condition, to its state-dependent groups, although Liberty takes the default only in
    # a state that no condition covers. Every flip-flop's clock pin has both, so the block is also
    # reported with a copy of the Liberty that holds the state-dependent groups alone.
    liberty = Path(env["FLOW_HOME"], "platforms", PLATFORM, "lib", LIBERTY[POWER_CORNER])
    try:
        stated, removed = without_default_power(liberty.read_text())
    except (OSError, ValueError) as error:
        fail(f"{liberty}: {error}")
    stated_liberty = build / f"{POWER_CORNER}_state_dependent.lib"
    stated_liberty.write_text(stated)
    reported = power(build, results, env, liberty, POWER_CORNER)
    state_dependent = power(build, results, env, stated_liberty, f"{POWER_CORNER}_state_dependent")
    for group in ("Total", "Clock", "Sequential", "Combinational"):
        figures[f"power_{group.lower()}_{POWER_CORNER}_mw"] = f"{reported[group] * 1e3:.3f}"
    figures[f"power_{POWER_CORNER}_pj_per_bit"] = f"{reported['Total'] / BIT_RATE * 1e12:.3f}"
    figures[f"power_state_dependent_{POWER_CORNER}_mw"] = f"{state_dependent['Total'] * 1e3:.3f}"
    figures[f"power_state_dependent_{POWER_CORNER}_pj_per_bit"] = \
        f"{state_dependent['Total'] / BIT_RATE * 1e12:.3f}"
    notes.append(f"note: power at {POWER_CORNER} with clk8 at 312.5 MHz, static inputs and the data path's "
                 f"registers switching as flow/power.tcl sets them; {removed} default internal power "
                 f"groups left out of the state-dependent Liberty")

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
