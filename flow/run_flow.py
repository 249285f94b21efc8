#!/usr/bin/env python3
"""tamseg_ctrl through the stock OpenROAD flow, with its routing violations and slack at slow and fast."""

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
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE = re.compile(r"^(setup|hold)_slack = (-?\d+\.\d+)$", re.MULTILINE)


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


def slack(corner, build, results, env):
    log = build / f"slack_{corner}.log"
    env = dict(env,
               FLOW_LIBERTY=str(Path(env["FLOW_HOME"], "platforms", PLATFORM, "lib", LIBERTY[corner])),
               FLOW_DATABASE=str(results / "6_final.odb"),
               FLOW_SDC=str(Path("flow/constraint.sdc").resolve()),
               FLOW_RCX_RULES=str(Path(env["FLOW_HOME"], "platforms", PLATFORM, "rcx_patterns.rules")),
               FLOW_SPEF=str(build / f"6_final_{corner}.spef"),
               FLOW_REPORTS=str(build / f"timing_{corner}.rpt"))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "flow/slack.tcl"], log, env)
    figures = dict(FIGURE.findall(text))
    if set(figures) != {"setup", "hold"}:
        fail(f"no setup and hold slack in {log}")
    for name, value in figures.items():
        if abs(float(value)) > 1e3:
            fail(f"{name} slack at {corner} is {value}: nothing was timed")
    return figures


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

    # slack, one corner's Liberty at a time
    for corner in LIBERTY:
        for name, value in slack(corner, build, results, env).items():
            figures[f"{name}_slack_{corner}_ns"] = value

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    main()
