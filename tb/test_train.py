import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import cocotb

from bench import CODES, CTLE_LONG, RP_RESET, Bench
from model.link import Link
from model.pulses import load

LIMIT = 60000
RESTART = 1
WEIGHT_ONLY = 1 << 12
# bring-up is started again after a failure code, twice at most, as the link's firmware does
ATTEMPTS = 3


@cocotb.test()
async def train_once(dut):
    pulses = load(os.environ["TSU_PULSES"])
    phases = [float(phase) for phase in os.environ.get("TSU_CLOCK_PHASE", "0").split(",")]
    ends = list(range(len(phases)))
    bench = Bench(dut)
    await bench.reset(ends)
    weight_only = os.environ.get("TSU_WEIGHT_ONLY", "0") == "1"
    seed, far_phase = int(os.environ.get("TSU_SEED", "1")), float(os.environ["TSU_FAR_PHASE"])
    bench.attach([Link(pulses, seed, far_phase=far_phase, clock_phase=phase, far_silent=weight_only) for phase in phases])
    cocotb.start_soon(bench.drive())
    cocotb.start_soon(bench.follow_codes())
    long = int(os.environ.get("TSU_CTLE_LONG", "1"))
    for e in ends:
        bench.control[e] = (CTLE_LONG if long else 0) | RP_RESET | (WEIGHT_ONLY if weight_only else 0)
    await bench.write_control(ends)
    records = [None] * len(ends)
    failures, cycles = [[] for _ in ends], [0] * len(ends)
    for attempt in range(ATTEMPTS):
        waiting = [e for e in ends if records[e] is None]
        if not waiting:
            break
        if attempt:
            await bench.write_control(waiting, extra=RESTART)
        outcomes = await bench.wait_trained(waiting, LIMIT)
        registers = await bench.registers()
        trims = await bench.read(CODES)
        for e, outcome in zip(waiting, outcomes):
            if outcome is None:
                records[e] = dict(trained=False, failure=None, cycles=cycles[e] + LIMIT, attempts=attempt + 1,
                                  failures=failures[e], reason="no result within the cycle limit")
                continue
            cycles[e] += outcome[0]
            if outcome[1]["trained"]:
                codes = registers[e]
                records[e] = dict(trained=True, cycles=cycles[e], attempts=attempt + 1, failures=failures[e],
                                  weight=codes["weight"], taps=codes["taps"], half=codes["half"],
                                  thresholds=codes["thresholds"], delay=codes["delay"], hyb_rp=trims[e] >> 16 & 0x7,
                                  ctle_long=long, weight_only=weight_only)
                continue
            failures[e].append(f"{outcome[1]['failure']:#04x}")
            if attempt == ATTEMPTS - 1:
                records[e] = dict(trained=False, failure=failures[e][-1], cycles=cycles[e], attempts=attempt + 1,
                                  failures=failures[e])
    for record, phase in zip(records, phases):
        record["clock_phase"] = phase
    Path(os.environ["TSU_RESULTS"]).write_text(json.dumps(records, indent=1) + "\n")
