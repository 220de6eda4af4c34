import argparse
import json
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from cases import all_cases

MODULES = ["tsu_tx", "tsu_rx", "tsu_prbs_check", "tsu_occupancy", "tsu_train", "tsu_regs", "tsu_logic"]
ENDS = 16
PROCESSES = 2


def sources():
    files = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise SystemExit(f"missing RTL: {', '.join(missing)}")
    return files


def build(top, build_dir, parameters, always):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build_dir.mkdir(parents=True, exist_ok=True)
    runner.build(sources=sources() + ([ROOT / "tb" / "tsu_bench.sv"] if top == "tsu_bench" else []),
                 hdl_toplevel=top, parameters=parameters, build_dir=build_dir, timescale=("1ps", "1ps"),
                 always=always, log_file=build_dir / "build.log")
    return runner


def simulate(top, parameters, module, build_dir, folder, environment):
    runner = build(top, build_dir, parameters, always=False)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    runner.test(test_module=module, hdl_toplevel=top, build_dir=build_dir, test_dir=folder,
                extra_env={**environment, "TSU_RESULTS": str(results), "PYTHONPATH": str(ROOT / "tb")},
                results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    if not results.is_file():
        raise RuntimeError(f"{module} wrote no results in {folder}; see {folder / 'sim.log'}")
    return json.loads(results.read_text())


def main():
    parser = argparse.ArgumentParser(description="Runs the logic's testbench on the link model and prints its figures.")
    parser.add_argument("--cases", default="", help="comma-separated case names (default: every case)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when a case misses as well")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    wall = time.time()

    bench_build = args.out / "bench_build"
    reset_build = args.out / "reset_build"
    build("tsu_bench", bench_build, {"ENDS": ENDS}, always=True)
    build("tsu_logic", reset_build, {}, always=True)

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
                                        args.out / f"process{process}", environment))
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

    failures = 0
    for case in cases:
        entry = results.get(case.name)
        if entry is None:
            failures += 1
            print(f"case {case.name}: miss, not run")
            continue
        failures += entry["result"] != "pass"
        print(f"case {case.name}: {entry['result']}, {entry['cycles']} cycles, {entry['detail']}")
    if reset is not None and reset["ports"]:
        print(f"unknown after reset: {' '.join(reset['ports'])}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    if reset is not None:
        print(f"reset_unknown_bits = {reset['unknown']}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"wall_s = {time.time() - wall:.0f}")
    for message in failed_runs:
        print(f"error: {message}", file=sys.stderr)
    return 1 if failed_runs or (args.strict and failures) else 0


if __name__ == "__main__":
    sys.exit(main())
