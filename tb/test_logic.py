import dataclasses
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge

from bench import (CLEAR_COUNTERS, CTLE_LONG, ERRORS7, FOLLOWER, RP_RESET, SYMBOLS, TRACK_ENABLE, TRACK_NOW, TRACKING,
                   WINDOWS, Bench, residue_volts)
from cases import FAILS, all_cases
from eyes import nearest_mid_range, open_windows
from model.link import Link
from model.pulses import synthetic

BRINGUP_LIMIT = 45000
STEP_WINDOW = 10
CHECK_CYCLES = 2048
MARGIN = 4
RESIDUE_LIMIT = 12e-3
TRACK_WINDOWS = 500
TRACK_INTERVAL = 32
TRACK_LIMIT = 400000


def pulses_for(case):
    options = dict(case.pulses)
    no_echo = options.pop("no_echo", False)
    null_shift = options.pop("null_shift", 0)
    pulses = synthetic(case.corner, case.route, **options)
    if no_echo:
        pulses = dataclasses.replace(pulses, echo=np.zeros_like(pulses.echo))
    if null_shift:
        # more of our own wave at the cursor moves the weight's null up by that many codes
        pulses = dataclasses.replace(pulses, echo=pulses.echo - null_shift * pulses.per_weight)
    return pulses


def skew_code(pulses, ui_fraction):
    slope = (pulses.delay_time[-1] - pulses.delay_time[0]) / (pulses.delay_code[-1] - pulses.delay_code[0])
    return int(round(ui_fraction * pulses.ui / slope)) & 0xFF


def margin_misses(codes):
    misses = []
    if not MARGIN <= codes["weight"] <= 63 - MARGIN:
        misses.append(f"weight {codes['weight']}")
    misses += [f"tap {t}" for t in codes["taps"] if abs(t) > 31 - MARGIN]
    misses += [f"threshold {t}" for t in codes["thresholds"] if abs(t) > 127 - MARGIN]
    if not MARGIN <= codes["delay"] <= 127 - MARGIN:
        misses.append(f"delay {codes['delay']}")
    return misses


def describe(codes):
    return (f"weight {codes['weight']} taps {' '.join(map(str, codes['taps']))} half {codes['half']} "
            f"delay {codes['delay']} thresholds {' '.join(map(str, codes['thresholds']))}")


class Runner:
    def __init__(self, dut):
        self.dut = dut
        self.bench = Bench(dut)
        self.results = {}
        self.running = False

    def record(self, case, passed, cycles, detail):
        self.results[case.name] = dict(result="pass" if passed else "miss", cycles=cycles, detail=detail)
        cocotb.log.info(f"{case.name}: {'pass' if passed else 'miss'}, {cycles} cycles, {detail}")

    async def start(self, cases, links, delays=(), joined=False, extra=()):
        bench = self.bench
        ends = list(range(len(cases)))
        await bench.reset(ends)
        bench.attach(links, delays, joined)
        if not self.running:
            cocotb.start_soon(bench.drive())
            cocotb.start_soon(bench.follow_codes())
            self.running = True
        extra = list(extra) + [0] * (len(cases) - len(extra))
        for e, case in enumerate(cases):
            bench.control[e] = CTLE_LONG | RP_RESET | case.control | extra[e]
        await bench.write_control(ends)
        skews = {}
        for e, case in enumerate(cases):
            if case.skew_ui:
                skews.setdefault(skew_code(links[e].pulses, case.skew_ui), []).append(e)
        for code, group in skews.items():
            await bench.write(TRACKING, (code << 16) | 0x1000, group)
        return ends

    async def settle(self, ends):
        """Waits until no tracking window is open at any of the ends."""
        for _ in range(64):
            states = await self.bench.status()
            if all(states[e]["step"] != STEP_WINDOW for e in ends):
                return
            for _ in range(64):
                await RisingEdge(self.dut.clk1g)
        raise RuntimeError("a tracking window stays open")

    async def prbs_errors(self, ends):
        bench = self.bench
        await bench.write_control(ends, CLEAR_COUNTERS)
        for _ in range(CHECK_CYCLES):
            await RisingEdge(self.dut.clk1g)
        errors, symbols = await bench.read(ERRORS7), await bench.read(SYMBOLS)
        return {e: (errors[e], symbols[e]) for e in ends}

    def judge(self, case, codes, pulses, echo_scale, checks_done):
        misses = []
        if "margins" in case.checks:
            misses += margin_misses(codes)
        if "residue" in case.checks:
            residue = residue_volts(pulses, codes, echo_scale)
            checks_done.append(f"residue {1e3 * residue:.1f} mV")
            if residue > RESIDUE_LIMIT:
                misses.append(f"residue over {1e3 * RESIDUE_LIMIT:.0f} mV")
        if "null" in case.checks and abs(codes["weight"] - pulses.weight_ref) > 2:
            misses.append(f"weight {codes['weight']} against null {pulses.weight_ref}")
        if "forced_half" in case.checks and codes["half"] != 1:
            misses.append("half select not kept on")
        if "mid_window" in case.checks:
            windows = open_windows(pulses, codes, case.far_phase)
            first, last = nearest_mid_range(windows)
            checks_done.append(f"eye {first}..{last}")
            if not first <= codes["delay"] <= last or abs(codes["delay"] - (first + last) / 2) > 3:
                misses.append(f"delay {codes['delay']} off the window {first}..{last} nearest mid-range")
        return misses

    async def bringup_batch(self, cases):
        pulses = [pulses_for(case) for case in cases]
        links = [Link(p, 1 + e, far_phase=case.far_phase, **case.link) for e, (p, case) in enumerate(zip(pulses, cases))]
        ends = await self.start(cases, links, [case.delay_symbols for case in cases])
        outcomes = await self.bench.wait_trained(ends, BRINGUP_LIMIT)
        registers = await self.bench.registers()
        prbs = await self.prbs_errors([e for e, case in enumerate(cases) if "prbs" in case.checks
                                       and outcomes[e] and outcomes[e][1]["trained"]])
        for e, case in enumerate(cases):
            outcome = outcomes[e]
            if outcome is None:
                self.record(case, False, BRINGUP_LIMIT, "time-out of the bench")
                continue
            cycles, state = outcome
            codes = registers[e]
            if case.expect:
                code = state["failure"]
                if case.expect == FAILS:
                    hit = code != 0
                elif case.expect & 0xF:
                    hit = code == case.expect
                else:
                    hit = code & 0xF0 == case.expect
                self.record(case, hit, cycles, f"failure code {code:#04x}" if code else f"trained, {describe(codes)}")
                continue
            if not state["trained"]:
                self.record(case, False, cycles, f"failure code {state['failure']:#04x}")
                continue
            notes = []
            try:
                misses = self.judge(case, codes, pulses[e], case.link.get("echo_scale", 1.0), notes)
            except Exception as error:
                misses = [f"check failed to run: {error}"]
            if e in prbs:
                errors, symbols = prbs[e]
                notes.append(f"{errors} errors in {symbols} symbols")
                if errors or symbols < 16 * CHECK_CYCLES // 2:
                    misses.append(f"{errors} PRBS7 errors in {symbols} symbols")
            case_codes = dict(codes)
            self.results.setdefault("_codes", {})[case.name] = case_codes
            self.record(case, not misses, cycles, "; ".join([describe(codes)] + notes + misses))

    def compare_baselines(self, cases):
        codes = self.results.get("_codes", {})
        for case in cases:
            if "same_weight" not in case.checks or case.name not in codes or self.results[case.name]["result"] != "pass":
                continue
            base = codes.get(case.baseline)
            entry = self.results[case.name]
            if base is None:
                entry["result"] = "miss"
                entry["detail"] += f"; baseline {case.baseline} did not train"
            elif abs(codes[case.name]["weight"] - base["weight"]) > 1:
                entry["result"] = "miss"
                entry["detail"] += f"; weight {codes[case.name]['weight']} against {base['weight']} at the baseline"

    async def tracking(self, case):
        bench = self.bench
        pulses = pulses_for(case)
        ends = await self.start([case], [Link(pulses, 3, far_phase=case.far_phase)])
        outcome = (await bench.wait_trained(ends, BRINGUP_LIMIT))[0]
        if outcome is None or not outcome[1]["trained"]:
            self.record(case, False, outcome[0] if outcome else BRINGUP_LIMIT,
                        f"failure code {outcome[1]['failure']:#04x}" if outcome else "time-out of the bench")
            return
        trained = (await bench.registers())[0]
        await bench.write(TRACKING, TRACK_INTERVAL, ends)
        bench.control[0] |= TRACK_ENABLE
        await bench.write_control(ends)
        invalid = [0]

        def watch():
            if int(self.dut.request.value) & int(self.dut.rx_valid.value) & 1:
                invalid[0] += 1
        bench.monitor = watch
        start = bench.cycles
        windows = 0
        while windows < TRACK_WINDOWS and (bench.cycles - start) // 2 < TRACK_LIMIT:
            for _ in range(4096):
                await RisingEdge(self.dut.clk1g)
            windows = (await bench.read(WINDOWS))[0] & 0xFFFF
        bench.monitor = None
        bench.control[0] &= ~TRACK_ENABLE
        await bench.write_control(ends)
        await self.settle(ends)
        after = (await bench.registers())[0]
        misses = margin_misses(after)
        if windows < TRACK_WINDOWS:
            misses.append(f"only {windows} windows")
        if abs(after["weight"] - trained["weight"]) > 2:
            misses.append(f"weight moved from {trained['weight']} to {after['weight']}")
        misses += [f"tap {j} moved from {a} to {b}" for j, (a, b) in enumerate(zip(trained["taps"], after["taps"]))
                   if abs(a - b) > 2]
        if after["sticky"] & 0x3:
            misses.append(f"sticky flags {after['sticky']:#x}")
        if invalid[0]:
            misses.append(f"data flagged valid in {invalid[0]} window cycles")
        self.record(case, not misses, outcome[0],
                    "; ".join([f"{windows} windows", f"trained {describe(trained)}", f"after {describe(after)}"] + misses))

    async def retrain(self, case):
        bench = self.bench
        ends = await self.start([case], [Link(pulses_for(case), 5, far_phase=case.far_phase)])
        first = (await bench.wait_trained(ends, BRINGUP_LIMIT))[0]
        misses = []
        if first is None or not first[1]["trained"]:
            self.record(case, False, BRINGUP_LIMIT, "first bring-up did not train")
            return
        bench.control[0] &= ~(1 << 2)
        await bench.write_control(ends)
        state = (await bench.status())[0]
        if state["trained"]:
            misses.append("still trained after the write")
        start = bench.cycles
        second = (await bench.wait_trained(ends, BRINGUP_LIMIT))[0]
        if second is None:
            misses.append("did not train again")
        elif not second[1]["trained"]:
            misses.append(f"failure code {second[1]['failure']:#04x} after the write")
        codes = (await bench.registers())[0]
        misses += margin_misses(codes)
        cycles = (bench.cycles - start) // 2
        self.record(case, not misses, cycles, "; ".join([f"retrained in {cycles} cycles", describe(codes)] + misses))

    async def joined(self, case):
        bench = self.bench
        pulses = [pulses_for(case), pulses_for(dataclasses.replace(case, corner="ss_cold"))]
        phases = [case.far_phase, 1.0 - case.far_phase]
        links = [Link(p, 7 + e, far_phase=phase, far_external=True) for e, (p, phase) in enumerate(zip(pulses, phases))]
        ends = await self.start([case, case], links, joined=True, extra=[0, FOLLOWER])
        overlap, invalid = [0], [0]

        def watch():
            request, valid, acknowledge = (int(self.dut.request.value), int(self.dut.rx_valid.value),
                                           int(self.dut.acknowledge.value))
            opened = [request >> 0 & acknowledge >> 1 & 1, request >> 1 & acknowledge & 1]
            if all(opened):
                overlap[0] += 1
            if any(opened) and valid & 3:
                invalid[0] += 1
        outcomes = await bench.wait_trained(ends, 2 * BRINGUP_LIMIT)
        misses = []
        if any(o is None or not o[1]["trained"] for o in outcomes):
            detail = ", ".join("time-out" if o is None else f"failure {o[1]['failure']:#04x}" if o[1]["failure"]
                               else "trained" for o in outcomes)
            self.record(case, False, max(o[0] if o else 2 * BRINGUP_LIMIT for o in outcomes), detail)
            return
        bench.monitor = watch
        before = (await bench.read(WINDOWS))
        await bench.write_control(ends, TRACK_NOW)
        for _ in range(6000):
            await RisingEdge(self.dut.clk1g)
        after = await bench.read(WINDOWS)
        bench.monitor = None
        await self.settle(ends)
        done = [(a - b) & 0xFFFF for a, b in zip(after, before)]
        registers = await bench.registers()
        notes = []
        for e in ends:
            misses += [f"end {e} {m}" for m in margin_misses(registers[e])]
            try:
                first, last = nearest_mid_range(open_windows(pulses[e], registers[e], phases[e]))
            except Exception as error:
                misses.append(f"end {e} eye check failed to run: {error}")
                continue
            notes.append(f"end {e} {describe(registers[e])} eye {first}..{last}")
            if not first <= registers[e]["delay"] <= last or abs(registers[e]["delay"] - (first + last) / 2) > 3:
                misses.append(f"end {e} delay {registers[e]['delay']} off the window nearest mid-range")
            if registers[e]["sticky"] & 0x3:
                misses.append(f"end {e} sticky flags {registers[e]['sticky']:#x}")
        if done[0] < 1 or done[1] < 1:
            misses.append(f"windows granted {done[0]} and {done[1]}")
        if overlap[0]:
            misses.append(f"both windows open for {overlap[0]} cycles")
        if invalid[0]:
            misses.append(f"data flagged valid in {invalid[0]} window cycles")
        cycles = max(o[0] for o in outcomes)
        self.record(case, not misses, cycles, "; ".join(notes + [f"windows {done[0]} and {done[1]}"] + misses))


@cocotb.test()
async def logic_cases(dut):
    process = int(os.environ["TSU_PROCESS"])
    chosen = os.environ.get("TSU_CASES", "")
    cases = [case for case in all_cases() if case.process == process and (not chosen or case.name in chosen.split(","))]
    runner = Runner(dut)
    ends = runner.bench.ends

    batch = [case for case in cases if case.kind == "bringup"]
    for first in range(0, len(batch), ends):
        await runner.bringup_batch(batch[first:first + ends])
    runner.compare_baselines(batch)
    for case in cases:
        if case.kind != "bringup":
            await getattr(runner, case.kind)(case)

    runner.results.pop("_codes", None)
    Path(os.environ["TSU_RESULTS"]).write_text(json.dumps(runner.results, indent=1) + "\n")
