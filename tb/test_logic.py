import dataclasses
import gc
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import cocotb
import numpy as np

from bench import (CLEAR_COUNTERS, CODES, CTLE_LONG, ERRORS7, FOLLOWER, RP_RESET, SYMBOLS, TRACK_ENABLE, TRACK_NOW,
                   TRACKING, WINDOWS, Bench, residue_volts)
from cases import FAILS, all_cases
from eyes import cursor_column, nearest_mid_range, open_windows, shifted, table_null_misses, weight_only_reference
from model.link import Link
from model.pulses import AMPLITUDES, PulseError, load, rows, synthetic
from model.stateye import eye, reference_codes

BRINGUP_LIMIT = 60000
STEP_WINDOW = 10
CHECK_CYCLES = 2048
MARGIN = 4
RESIDUE_LIMIT = 12e-3
TRACK_WINDOWS = 500
TRACK_INTERVAL = 32
TRACK_LIMIT = 600000
LANE_EYE_SLACK = 1e-3
JOINED_POLLS = 20
PULSE_DIR = Path(os.environ.get("TSU_PULSE_DIR", ROOT / "tests" / "cases"))

# delay codes between the sampling instant and the edge that the Vs trim is judged at, as the logic moves them
HALF_UI_CODES = 28
IDEAL_CURSOR = 40e-3
IDEAL_OFFSET = 1.5e-3
IDEAL_SLICER_OFFSET = -0.1e-3


def lane_pulses(route, corner):
    path = PULSE_DIR / f"lane_pulses_{route}_{corner}.json"
    if not path.is_file():
        raise PulseError(f"no lane pulse set {path}")
    return load(path)


def hybrid_pulses(corner):
    path = PULSE_DIR / f"hybrid_pulses_{corner}.json"
    if not path.is_file():
        raise PulseError(f"no hybrid pulse set {path}")
    return load(path)


def ideal_dac_pulses(corner, route):
    """No ISI and no echo: every far level sits at a known voltage wherever the eye is open.

    The cursor is flat over 14 of the 16 phases and zero over the other two, so that the delay search finds a
    window, and the weight leaves the inbound gain alone. With the slicer offsets given here every level
    median lies 0.8 of a code above a whole code, which a search that rounds down misses by a code.
    """
    pulses = synthetic(corner, route, slicer_offset=[IDEAL_SLICER_OFFSET] * 6)
    inbound = np.zeros_like(pulses.inbound)
    inbound[2:, pulses.pre] = IDEAL_CURSOR
    return dataclasses.replace(pulses, inbound=inbound, echo=np.zeros_like(pulses.echo),
                               inbound_per_weight=np.zeros_like(pulses.inbound),
                               offset=np.full_like(pulses.offset, IDEAL_OFFSET))


def ideal_thresholds(pulses):
    """Threshold codes of an ideal trim: each median and then the midway code rounded to nearest, ties to even."""
    levels = IDEAL_CURSOR * AMPLITUDES + IDEAL_OFFSET
    codes = []
    for s in range(6):
        low, high = (int(np.round((levels[s % 3 + i] - pulses.slicer_offset[s]) / pulses.threshold_step)) for i in (0, 1))
        codes.append(int(np.round((low + high) / 2)))
    return codes


def trim_pulses(corner, route, rp_null):
    """A silent far end and a Vs trim whose echo edge vanishes at code rp_null with the weight at its null."""
    pulses = synthetic(corner, route)
    shape = shifted(pulses.per_weight, 4) - shifted(pulses.per_weight, -4)
    delay = 64
    transition = delay - HALF_UI_CODES
    ui = pulses.ui
    main, edge = (pulses.delay(code) - pulses.our_offset for code in (delay, transition))
    weight_main, weight_edge = (rows(pulses.per_weight, [t], ui)[0][0] for t in (main, edge))
    echo_main, echo_edge = (rows(pulses.echo, [t], ui)[0][0] for t in (main, edge))
    shape_main, shape_edge = (rows(shape, [t], ui)[0][0] for t in (main, edge))
    cursor = cursor_column(pulses, main)
    power = weight_main @ weight_main
    left = echo_edge[cursor] - (weight_main @ echo_main) / power * weight_edge[cursor]
    per_code = shape_edge[cursor] - (weight_main @ shape_main) / power * weight_edge[cursor]
    scale = -left / ((rp_null - pulses.rp_ref) * per_code)
    return dataclasses.replace(pulses, inbound=np.zeros_like(pulses.inbound), per_rp=scale * shape)


def pulses_for(case):
    options = dict(case.pulses)
    if options.pop("lane", False):
        return lane_pulses(case.route, case.corner)
    if options.pop("hybrid", False):
        return hybrid_pulses(case.corner)
    if options.pop("ideal_dac", False):
        return ideal_dac_pulses(case.corner, case.route)
    if "rp_null" in options:
        return trim_pulses(case.corner, case.route, options.pop("rp_null"))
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
            f"delay {codes['delay']} thresholds {' '.join(map(str, codes['thresholds']))}"
            + (f" hyb_rp {codes['rp']}" if "rp" in codes else "") + (f" cursor {codes['cursor']}" if "cursor" in codes else ""))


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
        await bench.reset(ends, [case.pairing for case in cases])
        bench.attach(links, delays, joined)
        if not self.running:
            cocotb.start_soon(bench.drive())
            cocotb.start_soon(bench.follow_codes())
            self.running = True
        extra = list(extra) + [0] * (len(cases) - len(extra))
        for e, case in enumerate(cases):
            bench.control[e] = (CTLE_LONG if case.ctle_long else 0) | RP_RESET | case.control | extra[e]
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
            await self.bench.wait_cycles(64)
        raise RuntimeError("a tracking window stays open")

    async def prbs_errors(self, ends):
        bench = self.bench
        await bench.write_control(ends, CLEAR_COUNTERS)
        await bench.wait_cycles(CHECK_CYCLES)
        errors, symbols = await bench.read(ERRORS7), await bench.read(SYMBOLS)
        return {e: (errors[e], symbols[e]) for e in ends}

    def lane_reference(self, pulses):
        key = (pulses.route, pulses.corner)
        references = self.__dict__.setdefault("references", {})
        if key not in references:
            references[key] = eye(pulses, reference_codes(pulses)).smallest_height
        return references[key]

    def judge(self, case, codes, pulses, echo_scale, checks_done):
        misses = []
        if "lane_eye" in case.checks:
            trained, reference = eye(pulses, codes).smallest_height, self.lane_reference(pulses)
            checks_done.append(f"eye {1e3 * trained:.2f} mV against {1e3 * reference:.2f} mV at the reference codes")
            if trained < reference - LANE_EYE_SLACK:
                misses.append(f"eye {1e3 * (reference - trained):.2f} mV below the reference codes' eye")
        if "trim" in case.checks:
            expected = ideal_thresholds(pulses)
            checks_done.append(f"ideal thresholds {' '.join(map(str, expected))}")
            if list(codes["thresholds"]) != expected:
                misses.append("thresholds off the ideal trim")
        if "weight_only" in case.checks:
            transition = codes["delay"] - HALF_UI_CODES if codes["delay"] >= 64 else codes["delay"] + HALF_UI_CODES
            reference = weight_only_reference(pulses, codes["delay"], transition)
            weight = reference["weights"][codes["rp"]]
            checks_done.append(f"hyb_rp {codes['rp']} against null {reference['null']}, "
                               f"least-squares weight {weight:.1f}")
            if abs(codes["weight"] - weight) > 1:
                misses.append(f"weight {codes['weight']} more than 1 code from {weight:.1f}")
            if abs(codes["rp"] - reference["null"]) > 1:
                misses.append(f"hyb_rp {codes['rp']} more than 1 code from the null {reference['null']}")
        if "table_null" in case.checks:
            misses += table_null_misses(pulses, codes, checks_done)
        if "margins" in case.checks:
            misses += margin_misses(codes)
        if "weight_margin" in case.checks and not MARGIN <= codes["weight"] <= 63 - MARGIN:
            misses.append(f"weight {codes['weight']}")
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
            windows = open_windows(pulses, codes, case.far_phase, clock_phase=case.clock_phase)
            first, last = nearest_mid_range(windows)
            checks_done.append(f"eye {first}..{last}")
            if not first <= codes["delay"] <= last or abs(codes["delay"] - (first + last) / 2) > 3:
                misses.append(f"delay {codes['delay']} off the window {first}..{last} nearest mid-range")
        return misses

    async def bringup_batch(self, cases):
        runnable = []
        for case in cases:
            try:
                runnable.append((case, pulses_for(case)))
            except PulseError as error:
                self.record(case, False, 0, f"no pulse set: {error}")
        if not runnable:
            return
        cases, pulses = [case for case, _ in runnable], [p for _, p in runnable]
        links = [Link(p, case.seed or 1 + e, far_phase=case.far_phase, clock_phase=case.clock_phase, **case.link)
                 for e, (p, case) in enumerate(zip(pulses, cases))]
        ends = await self.start(cases, links, [case.delay_symbols for case in cases])
        outcomes = await self.bench.wait_trained(ends, BRINGUP_LIMIT)
        registers = await self.bench.registers()
        trims = await self.bench.read(CODES)
        for e, codes in enumerate(registers):
            codes["rp"] = trims[e] >> 16 & 0x7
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
                self.record(case, False, cycles, f"failure code {state['failure']:#04x}, cursor {state['cursor']}")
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
        request, valid = self.dut.request, self.dut.rx_valid

        def watch():
            if int(request.value) & 1 and int(valid.value) & 1:
                invalid[0] += 1
        bench.monitor = watch
        start = bench.cycles
        windows = 0
        while windows < TRACK_WINDOWS and (bench.cycles - start) // 2 < TRACK_LIMIT:
            await bench.wait_cycles(4096)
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
        ports = self.dut.request, self.dut.rx_valid, self.dut.acknowledge, self.dut.trained

        def watch():
            request, valid, acknowledge = (int(port.value) for port in ports[:3])
            opened = [request >> 0 & acknowledge >> 1 & 1, request >> 1 & acknowledge & 1]
            if all(opened):
                overlap[0] += 1
            if any(opened) and valid & 3:
                invalid[0] += 1
        early = [0]

        def watch_bringup():
            if int(ports[1].value) & 3 and int(ports[3].value) & 3 != 3:
                early[0] += 1
        bench.monitor = watch_bringup
        outcomes = await bench.wait_trained(ends, 2 * BRINGUP_LIMIT)
        bench.monitor = None
        misses = []
        if early[0]:
            misses.append(f"data flagged valid in {early[0]} cycles before both ends trained")
        if any(o is None or not o[1]["trained"] for o in outcomes):
            detail = ", ".join("time-out" if o is None else f"failure {o[1]['failure']:#04x}" if o[1]["failure"]
                               else "trained" for o in outcomes)
            self.record(case, False, max(o[0] if o else 2 * BRINGUP_LIMIT for o in outcomes), "; ".join([detail] + misses))
            return
        bench.monitor = watch
        before = (await bench.read(WINDOWS))
        await bench.write_control(ends, TRACK_NOW)
        # a first window keeps the moves again after the local delay search, so it can take some 6000 cycles
        for _ in range(JOINED_POLLS):
            await bench.wait_cycles(1000)
            after = await bench.read(WINDOWS)
            if all((a - b) & 0xFFFF for a, b in zip(after[:2], before[:2])):
                break
        await bench.wait_cycles(1000)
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

    # the modules loaded so far never become garbage, and leaving them out keeps the full collections short
    gc.freeze()

    batch = [case for case in cases if case.kind == "bringup"]
    for first in range(0, len(batch), ends):
        await runner.bringup_batch(batch[first:first + ends])
    runner.compare_baselines(batch)
    for case in cases:
        if case.kind != "bringup":
            await getattr(runner, case.kind)(case)

    runner.results.pop("_codes", None)
    Path(os.environ["TSU_RESULTS"]).write_text(json.dumps(runner.results, indent=1) + "\n")
