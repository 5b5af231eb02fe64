#!/usr/bin/env python3
"""Logic bench"""

import glob
import json
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import logic_figures as figures  # noqa: E402

TOP = "logic_tb"


def case_names():
    from benches.logic_cases import CASES
    return [name for name, _, _ in CASES]


def simulate(folder, results):
    from cocotb_tools.runner import get_runner

    rtl = os.environ.get("LOGIC_RTL", os.path.join(ROOT, "rtl"))
    sources = sorted(glob.glob(os.path.join(rtl, "*.sv"))) + [os.path.join(ROOT, "benches", "logic_tb.sv")]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder, always=True, build_args=["-g2012"])
    env = {
        "PYTHONPATH": ROOT + os.pathsep + os.environ.get("PYTHONPATH", ""),
        "LOGIC_RESULTS": results,
        "LOGIC_CASES": os.path.join(ROOT, "tests", "cases"),
        "LOGIC_ONLY": os.environ.get("LOGIC_ONLY", ""),
        "COCOTB_LOG_LEVEL": "INFO",
    }
    runner.test(test_module="benches.logic_cases", hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                extra_env=env, seed=1)


def summarise(results, expected):
    # count failed checks, and every case that left no result
    failures, misses = 0, []
    ran = {result["case"] for result in results}
    for name in expected:
        if name not in ran:
            failures += 1
            misses.append(f"{name}: did not run to a result")
    for result in results:
        for check in result["checks"]:
            if not check["passed"]:
                failures += 1
                detail = f" ({check['detail']})" if check["detail"] else ""
                misses.append(f"{result['case']}: {check['name']}{detail}")
    return failures, misses


def start_misses(results, expected, prefix="start "):
    """Start-up cases, each from reset through calibration and the counter's release, that failed a check or left
    no result."""
    starts = [name for name in expected if name.startswith(prefix)]
    passed = {result["case"] for result in results
              if result["case"] in starts and all(check["passed"] for check in result["checks"])}
    return len(starts) - len(passed)


def main():
    started = time.time()
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    results_path = os.path.join(folder, "logic_results.json")
    if os.path.exists(results_path):
        os.remove(results_path)
    print(f"simulating in {folder}", file=sys.stderr)
    # Send the simulator's log to stderr, so that stdout holds only the figures
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        simulate(folder, results_path)
    except Exception as error:  # the figures below still report what ran
        print(f"simulation stopped: {type(error).__name__}: {error}", file=sys.stderr)
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)
    results = []
    if os.path.exists(results_path):
        with open(results_path) as source:
            results = json.load(source)

    only = [name for name in os.environ.get("LOGIC_ONLY", "").split(",") if name]
    expected = only or case_names()
    failures, misses = summarise(results, expected)
    print(f"{len(results)} of {len(expected)} cases ran", file=sys.stderr)
    for result in results:
        passed = sum(check["passed"] for check in result["checks"])
        values = ", ".join(f"{name} {value}" for name, value in result["values"].items())
        print(f"case {result['case']}: {passed} of {len(result['checks'])} checks passed"
              + (f"; {values}" if values else ""), file=sys.stderr)
    for miss in misses:
        print(f"miss: {miss}", file=sys.stderr)

    # print the figures that were measured
    status = 0
    print(f"failures = {failures}")
    starts = [name for name in expected if name.startswith("start ")]
    if starts:
        print(f"cold_start_misses = {start_misses(results, expected)}")
    else:
        print("cold_start_misses not measured: no start-up case was run", file=sys.stderr)
    holds = [name for name in expected if name.startswith("hold ")]
    if holds:
        print(f"quiet_hold_misses = {start_misses(results, expected, 'hold ')}")
    else:
        print("quiet_hold_misses not measured: no hold case was run", file=sys.stderr)
    reset = [result for result in results if result["case"] == "reset" and "unknown_outputs" in result["values"]]
    if reset:
        print(f"unknown_outputs = {reset[0]['values']['unknown_outputs']}")
    else:
        print("unknown_outputs not measured: the reset case left no count", file=sys.stderr)
        status = 1
    errors = [error for result in results for error in result["monitor"]]
    if errors:
        print(f"monitor error over {len(errors)} windows of 2048 cycles, worst {figures.worst(errors):+.1f} ppm",
              file=sys.stderr)
        print(f"monitor_error_ppm = {abs(figures.worst(errors)):.1f}")
    else:
        print("monitor_error_ppm not measured: no 2048-cycle count was read", file=sys.stderr)
        status = 1
    print(f"run_seconds = {time.time() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
