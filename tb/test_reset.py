import json
import os
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, Timer

RTL = Path(__file__).resolve().parents[1] / "rtl" / "tsu_logic.sv"


def output_ports():
    """Output names of tsu_logic, from its port list."""
    text = RTL.read_text()
    header = text[text.index("module tsu_logic"):text.index(");")]
    names = re.findall(r"output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", header)
    if not names:
        raise RuntimeError(f"no output port found in {RTL}")
    return names


@cocotb.test()
async def reset_unknowns(dut):
    cocotb.start_soon(Clock(dut.tx_clk2g, 500, unit="ps").start())
    await Timer(170, unit="ps")
    cocotb.start_soon(Clock(dut.rx_clk2g, 500, unit="ps").start())

    # inputs idle, reset held with both clocks running, then released
    dut.rst_n.value = 0
    for name in ("rxd", "bus_valid", "bus_write", "bus_address", "bus_wdata", "far_trained", "far_request",
                 "far_acknowledge"):
        getattr(dut, name).value = 0
    await ClockCycles(dut.tx_clk2g, 16)
    dut.rst_n.value = 1
    await ClockCycles(dut.tx_clk2g, 32)
    await ReadOnly()

    unknown, bits, report = 0, 0, []
    for name in output_ports():
        value = str(getattr(dut, name).value).lower()
        count = sum(value.count(c) for c in "xz")
        unknown += count
        bits += len(value)
        if count:
            report.append(f"{name}={value}")
    Path(os.environ["TSU_RESULTS"]).write_text(json.dumps(dict(unknown=unknown, bits=bits, ports=report)) + "\n")
