#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC_TESTS = ROOT / "tests" / "logic"
sys.path[:0] = [str(ROOT), str(LOGIC_TESTS)]

from dayguard.plant import PlantError, PlantParameters  # noqa: E402
from harness import controller_parameters  # noqa: E402

RTL = ROOT / "rtl" / "pll_ctrl.sv"
BENCH_TOP = LOGIC_TESTS / "pll_ctrl_bench.sv"
RESET_BENCH = LOGIC_TESTS / "reset_tb.sv"
TOOLS = ("iverilog", "vvp")


class BenchError(RuntimeError):
    """A simulation that could not run to its end."""


def work_folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    folder = base / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# RESET TEST

def reset_test(folder):
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode or len(found) != 1:
        raise BenchError(f"reset test did not finish (exit {run.returncode}), see {folder / 'reset.log'}")
    return int(found[0])


# COCOTB

def cocotb_run(folder, module, params, params_path=None):
    from cocotb_tools.runner import get_runner

    build = folder / f"build_{module}"
    results = folder / f"{module}.jsonl"
    report = folder / f"{module}.xml"
    for stale in (results, report):
        stale.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL, BENCH_TOP], hdl_toplevel="pll_ctrl_bench", build_dir=build,
                     parameters=controller_parameters(params), timescale=("1ps", "1ps"), build_args=["-g2012"],
                     always=True, log_file=folder / f"{module}_build.log")
        runner.test(test_module=module, hdl_toplevel="pll_ctrl_bench", build_dir=build, test_dir=build,
                    results_xml=str(report), timescale=("1ps", "1ps"), log_file=folder / f"{module}.log",
                    extra_env={"LOGIC_RESULTS": str(results), "LOGIC_PARAMS": str(params_path or "")})
    except Exception as error:
        raise BenchError(f"{module}: the simulation did not run: {error}") from error

    if not report.exists():
        raise BenchError(f"{module}: no result file, see {folder / (module + '.log')}")
    tests = ElementTree.parse(report).getroot().iter("testcase")
    broken = [test.get("name") for test in tests if test.find("failure") is not None or test.find("error") is not None]
    records = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    names = [test.get("name") for test in ElementTree.parse(report).getroot().iter("testcase")]
    if broken or len(records) != len(names) or not names:
        raise BenchError(f"{module}: {len(records)} of {len(names)} cases finished, broken {broken}, "
                         f"see {folder / (module + '.log')}")
    return records


def summary(records):
    failures = 0
    misses = []
    for record in records:
        failed = [check for check in record["checks"] if not check["passed"]]
        failures += len(failed)
        print(f"{record['case']:28s} {'pass' if not failed else 'MISS'}  {len(record['checks'])} checks")
        for check in failed:
            misses.append(f"{record['case']}: {check['check']} ({check['detail']})")
    if misses:
        print("Listed misses:")
        for miss in misses:
            print(f"  {miss}")
    return failures


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl around the cycle-level plant, and its reset test")
    parser.add_argument("--sequence", metavar="PARAMS.json", help="run only the lock sequence with these plant "
                        "parameters")
    arguments = parser.parse_args()

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        sys.exit(f"logic: {', '.join(missing)} not found")
    folder = work_folder()

    try:
        if arguments.sequence:
            params = PlantParameters.from_json(arguments.sequence)
            records = cocotb_run(folder, "sequence", params, Path(arguments.sequence).resolve())
            summary(records)
            figures = records[0]["figures"]
            print(f"lock_time_us = {figures['lock_time_us']:.3f}")
            print(f"relock_time_us = {figures['relock_time_us']:.3f}")
            return

        unknown = reset_test(folder)
        records = cocotb_run(folder, "cases", PlantParameters())
    except (BenchError, PlantError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")

    failures = summary(records)
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
