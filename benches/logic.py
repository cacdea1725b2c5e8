#!/usr/bin/env python3
"""Logic bench"""

import argparse
import os
import re
import shutil
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, BENCHES)

from kit import cpu_seconds  # noqa: E402


class BenchError(Exception):
    pass


def read_results(path):
    """Cases and failures from a cocotb results file as a list of (name, passed)."""
    if not os.path.isfile(path):
        raise BenchError(f"no results file {path}: the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is garbled: {error}") from error
    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"results file {path} holds a case without a name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        cases.append((name, not failed))
    if not cases:
        raise BenchError(f"results file {path} holds no case")
    return cases


def follow(path, stop, pattern=re.compile(r"running \S+ \(\d+/\d+\)|\S+ (passed|failed)\b")):
    """Prints the case lines of the simulator log while it grows."""
    while not os.path.exists(path) and not stop.is_set():
        time.sleep(0.5)
    if not os.path.exists(path):
        return
    with open(path, errors="replace") as handle:
        while True:
            line = handle.readline()
            if not line:
                if stop.is_set():
                    return
                time.sleep(0.5)
                continue
            if "cocotb.regression" in line:
                match = pattern.search(line)
                if match:
                    print(f"  {match.group(0).strip()}", flush=True)


def run(run_dir, cases=None):
    """Builds the RTL and runs the cocotb cases in run_dir; returns the results file."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on the PATH")
    try:
        import cocotb_tools.runner  # noqa: F401
        import logic_env
    except ImportError as error:
        raise BenchError(f"cocotb cannot be imported: {error}") from error

    os.makedirs(run_dir, exist_ok=True)
    results = os.path.join(run_dir, "results.xml")
    if os.path.exists(results):
        os.remove(results)

    # Build and run the cases
    print(f"building the RTL in {run_dir}", flush=True)
    runner = logic_env.build(os.path.join(run_dir, "sim_build"))
    log = os.path.join(run_dir, "cocotb.log")
    if os.path.exists(log):
        os.remove(log)
    print(f"running the cases, simulator log in {log}", flush=True)
    path = os.pathsep.join([ROOT, BENCHES, os.environ.get("PYTHONPATH", "")])
    stop = threading.Event()
    progress = threading.Thread(target=follow, args=(log, stop), daemon=True)
    progress.start()
    try:
        runner.test(test_module="logic_cases", hdl_toplevel=logic_env.TOP, test_dir=run_dir,
                    build_dir=os.path.join(run_dir, "sim_build"), results_xml=results, seed=1,
                    extra_env={"PYTHONPATH": path, "LOGIC_RUN_DIR": run_dir}, log_file=log,
                    test_filter=None if not cases else "|".join(re.escape(case) for case in cases))
    finally:
        stop.set()
        progress.join()
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    parser.add_argument("--case", action="append", help="run only the cases named (development)")
    args = parser.parse_args()
    run_dir = os.path.abspath(args.dir)

    try:
        results = run(run_dir, args.case)
        cases = read_results(results)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # the runner raises plain exceptions when a tool fails
        print(f"logic bench error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    # Report the cases
    for name, passed in cases:
        print(f"case {name}: {'passed' if passed else 'FAILED'}")
    failures = sum(1 for _, passed in cases if not passed)
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
