"""Logic bench: every cocotb case of tamseg_ctrl, each in its own simulator run, and the reset test."""

import argparse
import ast
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tb.simulate import BUILD, RTL, ROOT, SimulationError, check_tools, read_results, run_cocotb

CASE_MODULE = "tb.logic_cases"
CASE_FILE = ROOT / "tb" / "logic_cases.py"
RESET_BENCH = ROOT / "tb" / "reset_tb.sv"
FIXTURES = [ROOT / "tests" / "cases" / f"characterisation_{corner}.json" for corner in ("typical", "slow", "fast")]
PARALLEL_RUNS = 2
HEIGHT_TOLERANCE_MV = 2.0

# Cases that fail today and stay in, each with its figures. They are printed and counted apart
# from failed_cases.
LISTED_MISSES = {}


class BenchError(Exception):
    pass


def case_names(path=CASE_FILE):
    """Names of the functions in a cocotb test module that carry @cocotb.test()."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except (OSError, SyntaxError) as error:
        raise BenchError(f"cannot read the cases in {path}: {error}") from error
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb cases in {path}")
    return names


def run_case(name):
    """(passed, message) of one case, run alone in its own build folder."""
    build_dir = BUILD / "cases" / name
    try:
        results = run_cocotb(CASE_MODULE, build_dir, testcase=name)
        outcomes = read_results(results)
    except SimulationError as error:
        return False, f"did not run: {error}"
    if name not in outcomes:
        return False, f"did not run: no result for it in {results}"
    if len(outcomes) != 1:
        return False, f"did not run alone: {sorted(outcomes)}"
    passed, message = outcomes[name]
    if passed is None:
        return False, "did not run: skipped"
    return passed, message


def training_runs(text):
    """The training_run records that the training cases print, in order."""
    runs = []
    for line in text.splitlines():
        if not line.startswith("training_run "):
            continue
        try:
            run = json.loads(line[len("training_run "):])
            figures = (run["case"], list(run["kept"]), list(run["best"]), float(run["kept_height_mv"]),
                       float(run["best_height_mv"]), bool(run["kept_open"]), bool(run["train_fail"]))
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"unreadable training record: {line!r} ({error})") from error
        if len(figures[1]) != 2 or len(figures[2]) != 2:
            raise BenchError(f"a training record without two tap counts: {line!r}")
        runs.append(run)
    return runs


def training_summary(runs):
    """Runs, those that kept the model's best allocation, those within the height tolerance of it,
    and those that succeeded with a closed model eye."""
    return {"training_runs": len(runs),
            "training_at_best": sum(run["kept"] == run["best"] for run in runs),
            "training_within_2mv": sum(run["kept_height_mv"] >= run["best_height_mv"] - HEIGHT_TOLERANCE_MV
                                       for run in runs),
            "training_closed_success": sum(not run["kept_open"] and not run["train_fail"] for run in runs)}


def parse_reset_output(text):
    """unknown_outputs and output_bits printed by the reset test."""
    figures = {}
    for key in ("output_bits", "unknown_outputs"):
        found = re.findall(rf"^{key} = (\d+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the reset test printed {len(found)} lines of {key}")
        figures[key] = int(found[0])
    if figures["output_bits"] == 0:
        raise BenchError("the reset test checked no output bit")
    return figures


def run_reset_test():
    build_dir = BUILD / "reset"
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "reset.vvp"
    log = build_dir / "reset.log"
    with open(log, "w") as handle:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                                   "-s", "tamseg_reset_tb", *map(str, RTL), str(RESET_BENCH)],
                                  stdout=handle, stderr=subprocess.STDOUT)
    if compiled.returncode != 0:
        raise BenchError(f"the reset test did not compile, see {log}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build_dir)
    log.write_text(log.read_text() + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the reset test exited with {result.returncode}, see {log}")
    return parse_reset_output(result.stdout)["unknown_outputs"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="run only these cases")
    parser.add_argument("--jobs", type=int, default=PARALLEL_RUNS, help="simulator runs side by side")
    args = parser.parse_args()
    if args.jobs < 1:
        raise BenchError(f"--jobs must be at least 1, not {args.jobs}")

    # the cases read the committed characterisations, whatever the shell says
    os.environ.pop("TAMSEG_CHARACTERISATIONS", None)
    check_tools()
    missing = [str(path) for path in FIXTURES if not path.is_file()]
    if missing:
        raise BenchError("missing characterisations: " + " ".join(missing))

    names = case_names()
    stale = sorted(set(LISTED_MISSES) - set(names))
    if stale:
        raise BenchError("listed misses that are no case: " + " ".join(stale))
    unknown = sorted(set(args.cases) - set(names))
    if unknown:
        raise BenchError("no such case: " + " ".join(unknown))
    selected = args.cases or names

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = dict(zip(selected, pool.map(run_case, selected)))
    unknown_outputs = run_reset_test()

    for name in selected:
        passed, message = outcomes[name]
        if name not in LISTED_MISSES:
            print(f"case {name}: {'pass' if passed else 'FAIL ' + message}", file=sys.stderr)
    for name in selected:
        passed, message = outcomes[name]
        if name in LISTED_MISSES:
            verdict = "passes now, so it can leave the list" if passed else "FAIL " + message
            print(f"listed miss {name}: {verdict}", file=sys.stderr)
    not_run = [name for name, (passed, message) in outcomes.items() if message.startswith("did not run")]
    failed = sum(1 for name, (passed, _) in outcomes.items() if not passed and name not in LISTED_MISSES)
    listed_failed = sum(1 for name, (passed, _) in outcomes.items() if not passed and name in LISTED_MISSES)
    runs = []
    for name in selected:
        log = BUILD / "cases" / name / "sim.log"
        if log.is_file():
            runs += training_runs(log.read_text(errors="replace"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime

    print(f"cases = {len(selected)}")
    print(f"failed_cases = {failed}")
    print(f"listed_failed = {listed_failed}")
    for key, value in training_summary(runs).items():
        print(f"{key} = {value}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"cpu_s = {cpu:.0f}")
    if not_run:
        raise BenchError("cases that did not run: " + " ".join(not_run))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
