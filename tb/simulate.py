"""Builds tamseg_ctrl for Icarus and runs cocotb test modules on it."""

import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "work" / "logic"
SEED = 1


class SimulationError(Exception):
    pass


def check_tools():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from error
    if not RTL:
        raise SimulationError(f"no SystemVerilog under {ROOT / 'rtl'}")


def run_cocotb(test_module, build_dir, testcase=None, extra_env=None, log_name="sim.log"):
    """Run the cocotb tests of test_module in build_dir; returns the results XML path."""
    check_tools()
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.xml"
    if results.exists():
        results.unlink()

    # The runner hands this process's sys.path to the simulator as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"COCOTB_LOG_LEVEL": "WARNING",
                   # pytest's assertion rewriting would recompile scipy on every import
                   "COCOTB_REWRITE_ASSERTION_FILES": ""}
    environment.update(extra_env or {})

    runner = get_runner("icarus")
    log = build_dir / log_name
    # Under pytest the runner stops on a failed case by itself; the callers here judge the results.
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.build(sources=RTL, hdl_toplevel="tamseg_ctrl", build_dir=build_dir, always=True,
                     timescale=("1ns", "1ps"), build_args=["-Wall", "-Wno-timescale"],
                     log_file=build_dir / "build.log")
        runner.test(test_module=test_module, hdl_toplevel="tamseg_ctrl", build_dir=build_dir,
                    testcase=testcase, seed=SEED, extra_env=environment, results_xml=str(results),
                    log_file=log)
    except SystemExit as error:
        raise SimulationError(f"cocotb runner stopped ({error}), see {log}") from error
    except Exception as error:
        raise SimulationError(f"cocotb run failed: {error}, see {log}") from error
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    if not results.is_file():
        raise SimulationError(f"cocotb wrote no results, see {log}")
    return results


def read_results(path):
    """Test names and outcomes from a cocotb results XML: {name: (passed, message)}."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise SimulationError(f"cannot read results {path}: {error}") from error
    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SimulationError(f"a test case without a name in {path}")
        problems = [child for child in case if child.tag in ("failure", "error")]
        skipped = [child for child in case if child.tag == "skipped"]
        if skipped:
            outcomes[name] = (None, "skipped")
        elif problems:
            outcomes[name] = (False, problems[0].get("message") or problems[0].text or problems[0].tag)
        else:
            outcomes[name] = (True, "")
    return outcomes


def main():
    """Run one test module by hand: python -m tb.simulate MODULE [TESTCASE]."""
    module = sys.argv[1]
    testcase = sys.argv[2] if len(sys.argv) > 2 else None
    results = run_cocotb(module, BUILD / "hand" / (testcase or module.split(".")[-1]), testcase=testcase)
    for name, (passed, message) in read_results(results).items():
        print(f"{name}: {'pass' if passed else 'FAIL'} {message}")


if __name__ == "__main__":
    main()
