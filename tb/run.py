import argparse
import copy
import json
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from cases import LISTED_MISSES, all_cases

MODULES = ["tsu_tx", "tsu_rx", "tsu_prbs_check", "tsu_occupancy", "tsu_train", "tsu_regs", "tsu_logic"]
ENDS = 16
PROCESSES = 2
BUILD_JOBS = 2

# Only the top level is reached over VPI, so it alone is made public, which keeps the model small.
# The occupancy counter's lag index is widened by its subtraction, which Verilator reports.
VERILATOR_CONFIG = """`verilator_config
public_flat_rw -module "{top}" -var "*"
lint_off -rule WIDTHEXPAND -file "*/rtl/tsu_occupancy.sv"
"""


def sources():
    files = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise SystemExit(f"missing RTL: {', '.join(missing)}")
    return files


BUILT = {}


def build(top, build_dir, parameters, always, simulator="icarus"):
    from cocotb_tools import runner as runners
    runners.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    runner = verilator_runner() if simulator == "verilator" else runners.get_runner(simulator)
    build_dir.mkdir(parents=True, exist_ok=True)
    files = sources() + ([ROOT / "tb" / "tsu_bench.sv"] if top == "tsu_bench" else [])
    options = {}
    if simulator == "verilator":
        config = build_dir / "config.vlt"
        config.write_text(VERILATOR_CONFIG.format(top=top))
        files = [runners.VerilatorControlFile(config)] + files
        # procedural loops stay loops, which keeps the C++ of 16 ends small enough to compile quickly
        options = dict(build_args=["--timing", "-O3", "--unroll-count", "1", "--x-assign", "fast", "--x-initial", "fast"])
        if always:
            (build_dir / top).unlink(missing_ok=True)
    runner.build(sources=files, hdl_toplevel=top, parameters=parameters, build_dir=build_dir,
                 timescale=("1ps", "1ps"), always=always, log_file=build_dir / "build.log", **options)
    BUILT[simulator, Path(build_dir).resolve()] = runner
    return runner


def verilator_runner():
    from cocotb_tools.runner import Verilator

    class Runner(Verilator):
        def _build_command(self):
            commands = super()._build_command()
            commands[0] = [word for word in commands[0] if word != "--public-flat-rw"]
            return commands

    return Runner()


def simulate(top, parameters, module, build_dir, folder, environment, simulator="icarus"):
    # runs share a finished build but not the runner, whose test() keeps each run's settings.
    # OpenBLAS gets one thread, because its idle threads spin between the judging's small products.
    # Assertion rewriting is off: the tests judge without assert, and rewriting every module that the
    # tests import (NumPy and SciPy among them) cost about 5 s of CPU a run.
    built = BUILT.get((simulator, Path(build_dir).resolve()))
    runner = copy.copy(built) if built else build(top, build_dir, parameters, always=False, simulator=simulator)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    report = folder / "results.xml"
    report.unlink(missing_ok=True)
    runner.test(test_module=module, hdl_toplevel=top, build_dir=build_dir, test_dir=folder,
                extra_env={**environment, "TSU_RESULTS": str(results), "PYTHONPATH": str(ROOT / "tb"),
                           "OPENBLAS_NUM_THREADS": "1", "COCOTB_REWRITE_ASSERTION_FILES": ""},
                results_xml=str(report), log_file=folder / "sim.log")
    failed = failed_tests(report)
    if failed:
        raise RuntimeError(f"{module} failed in {', '.join(failed)}; see {folder / 'sim.log'}")
    if not results.is_file():
        raise RuntimeError(f"{module} wrote no results in {folder}; see {folder / 'sim.log'}")
    return json.loads(results.read_text())


def failed_tests(report):
    """Names of the cocotb tests that failed or never finished, from the run's results file."""
    if not report.is_file():
        return ["the whole run (no results file)"]
    failed = []
    for case in ElementTree.parse(report).getroot().iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name", "?"))
    return failed


def main():
    parser = argparse.ArgumentParser(description="Runs the logic's testbench on the link model and prints its figures.")
    parser.add_argument("--cases", default="", help="comma-separated case names (default: every case)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when a case misses that is not a listed miss")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    wall = time.time()

    # the reset test stays on Icarus, which keeps unknown bits that a two-state simulator would hide
    bench_build = args.out / "bench_build"
    reset_build = args.out / "reset_build"
    try:
        build("tsu_bench", bench_build, {"ENDS": ENDS}, always=True, simulator="verilator")
        build("tsu_logic", reset_build, {}, always=True)
    except Exception as error:
        print(f"error: build failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    chosen = [name for name in args.cases.split(",") if name]
    cases = [case for case in all_cases() if not chosen or case.name in chosen]
    unknown = sorted(set(chosen) - {case.name for case in cases})
    if unknown:
        raise SystemExit(f"unknown cases: {', '.join(unknown)}")

    jobs = []
    with ThreadPoolExecutor(PROCESSES) as pool:
        for process in range(PROCESSES):
            if any(case.process == process for case in cases):
                environment = {"TSU_PROCESS": str(process), "TSU_CASES": ",".join(chosen)}
                jobs.append(pool.submit(simulate, "tsu_bench", {"ENDS": ENDS}, "test_logic", bench_build,
                                        args.out / f"process{process}", environment, simulator="verilator"))
        reset_job = pool.submit(simulate, "tsu_logic", {}, "test_reset", reset_build, args.out / "reset", {})
        failed_runs = []
        results = {}
        for job in jobs:
            try:
                results.update(job.result())
            except Exception as error:
                failed_runs.append(str(error))
        try:
            reset = reset_job.result()
        except Exception as error:
            failed_runs.append(str(error))
            reset = None

    failures, listed = 0, 0
    for case in cases:
        entry = results.get(case.name)
        if entry is None:
            failures += 1
            print(f"case {case.name}: not run")
            continue
        line = f"case {case.name}: {entry['result']}, {entry['cycles']} cycles, {entry['detail']}"
        if entry["result"] == "pass":
            print(line)
        elif case.name in LISTED_MISSES:
            listed += 1
            print(f"{line} (listed miss: {LISTED_MISSES[case.name]})")
        else:
            failures += 1
            print(line)
    if reset is not None and reset["ports"]:
        print(f"unknown after reset: {' '.join(reset['ports'])}")

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    if reset is not None:
        print(f"reset_unknown_bits = {reset['unknown']}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    print(f"wall_s = {time.time() - wall:.0f}")
    for message in failed_runs:
        print(f"error: {message}", file=sys.stderr)
    return 1 if failed_runs or reset is None or (args.strict and failures) else 0


def cpu_seconds():
    """User and system CPU time of this process and of every finished child."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


if __name__ == "__main__":
    sys.exit(main())
