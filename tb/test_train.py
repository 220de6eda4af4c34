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
    bench = Bench(dut)
    await bench.reset([0])
    weight_only = os.environ.get("TSU_WEIGHT_ONLY", "0") == "1"
    bench.attach([Link(pulses, int(os.environ.get("TSU_SEED", "1")), far_phase=float(os.environ["TSU_FAR_PHASE"]),
                       clock_phase=float(os.environ.get("TSU_CLOCK_PHASE", "0")), far_silent=weight_only)])
    cocotb.start_soon(bench.drive())
    cocotb.start_soon(bench.follow_codes())
    long = int(os.environ.get("TSU_CTLE_LONG", "1"))
    bench.control[0] = (CTLE_LONG if long else 0) | RP_RESET | (WEIGHT_ONLY if weight_only else 0)
    await bench.write_control([0])
    failures, cycles = [], 0
    for attempt in range(ATTEMPTS):
        if attempt:
            await bench.write_control([0], extra=RESTART)
        outcome = (await bench.wait_trained([0], LIMIT))[0]
        if outcome is None:
            record = dict(trained=False, failure=None, cycles=cycles + LIMIT, attempts=attempt + 1, failures=failures,
                          reason="no result within the cycle limit")
            break
        cycles += outcome[0]
        if outcome[1]["trained"]:
            codes = (await bench.registers())[0]
            trim = (await bench.read(CODES))[0] >> 16 & 0x7
            record = dict(trained=True, cycles=cycles, attempts=attempt + 1, failures=failures, weight=codes["weight"],
                          taps=codes["taps"], half=codes["half"], thresholds=codes["thresholds"], delay=codes["delay"],
                          hyb_rp=trim, ctle_long=long, weight_only=weight_only)
            break
        failures.append(f"{outcome[1]['failure']:#04x}")
        record = dict(trained=False, failure=failures[-1], cycles=cycles, attempts=attempt + 1, failures=failures)
    Path(os.environ["TSU_RESULTS"]).write_text(json.dumps(record, indent=1) + "\n")
