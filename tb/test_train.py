import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import cocotb

from bench import CTLE_LONG, RP_RESET, Bench
from model.link import Link
from model.pulses import load

LIMIT = 45000


@cocotb.test()
async def train_once(dut):
    pulses = load(os.environ["TSU_PULSES"])
    bench = Bench(dut)
    await bench.reset([0])
    bench.attach([Link(pulses, int(os.environ.get("TSU_SEED", "1")), far_phase=float(os.environ["TSU_FAR_PHASE"]))])
    cocotb.start_soon(bench.drive())
    cocotb.start_soon(bench.follow_codes())
    bench.control[0] = CTLE_LONG | RP_RESET
    await bench.write_control([0])
    outcome = (await bench.wait_trained([0], LIMIT))[0]
    if outcome is None:
        record = dict(trained=False, failure=None, cycles=LIMIT, reason="no result within the cycle limit")
    elif not outcome[1]["trained"]:
        record = dict(trained=False, failure=f"{outcome[1]['failure']:#04x}", cycles=outcome[0])
    else:
        codes = (await bench.registers())[0]
        record = dict(trained=True, cycles=outcome[0], weight=codes["weight"], taps=codes["taps"], half=codes["half"],
                      thresholds=codes["thresholds"], delay=codes["delay"], hyb_rp=RP_RESET >> 8, ctle_long=1)
    Path(os.environ["TSU_RESULTS"]).write_text(json.dumps(record, indent=1) + "\n")
