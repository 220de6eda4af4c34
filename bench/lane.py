#!/usr/bin/env python3
import argparse
import importlib
import json
import os
import re
import resource
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chain as ch  # noqa: E402
import frontend as fe  # noqa: E402
import measure as m  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import pulses as pp  # noqa: E402
from model import stateye as se  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = m.UI
CORNERS = {"tt", "ss_cold", "ss_hot", "ff_hot"}
KITS = {"asap7"}
PARTS = ("lane", "pulses", "hybrid", "slicer", "ramp")
CELLS = ["bias", "ser2", "ser4", "sst_driver", "hybrid", "echo_fir", "ctle", "thr_dac", "slicer", "clk_rx", "demux"]

CK4_START = 50e-12
RESET_RELEASE = 400e-12
TX_TIMING_STOP = 3.5e-9
SER2_CLOCK_STOP = 3e-9
# clk crosses mid-swing at 100 ps + n 125 ps, and rxrst's release 60 ps after the edge at 225 ps
RX_CLOCK_START = 92.5e-12
RX_RESET_RELEASE = 275e-12
RX_TIMING_STOP = 2.1e-9
RX_SETTLE = 0.65e-9
# a decision leaves the slicer 15 to 40 ps after its edge (clock to q over the inputs it resolves)
DECISION_DELAYS = (15e-12, 40e-12)
DECISION_READ = 95e-12
# the clock gates of three slicers on each phase, as devices with their channels at the rails
SLICER_CLOCK_FINS = (3 * 32, 3 * 8)
SETTLE_TIME = 2.5e-9
FAR_SETTLE = 8
LATENCY_SLACK = 3
CTLE_REFERENCE = {"long": (3e9, 12e9), "short": (6e9, 16e9)}
TRANSMIT_PATH = ("xser2", "xsermsb", "xserlsb", "xdriver")
FIR_REFERENCES = ("vhi", "vb", "vmid", "pref", "ven")
HOLD_NODES = ("xlane.nb_hyb", "xlane.nb_fir", "xlane.nb_ctle", "xlane.nb_thr", "xlane.nb_clk", "xlane.xbias.pgate", "iref")
HOLD_SWITCH = ".model holdsw sw vt={vt} vh=0 ron=1 roff=1e12"
CLOCKS = ("clk", "clkb")
EYES = ("low", "middle", "high")
START_NODES = ("xbias.", "xhybrid.", "xctle.", "xclkrx.", "xthr", "nb_", "hyb_", "slp", "sln", "thp", "thn", "iref")


class LaneError(Exception):
    pass


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


def announced(name, function, *args):
    progress(f"{name} started")
    result = function(*args)
    progress(f"{name} done")
    return result


class Corner:
    def __init__(self, args):
        self.name = args.corner or os.environ.get("SIGNOFF_CORNER", "")
        if self.name not in CORNERS:
            raise LaneError(f"unknown corner '{self.name}' (known: {', '.join(sorted(CORNERS))})")
        self.header = Path(args.header or os.environ.get("SIGNOFF_HEADER", ""))
        self.netlist = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST", ""))
        for what, path in (("header", self.header), ("netlist", self.netlist)):
            if not path.is_file():
                raise LaneError(f"the {what} file '{path}' is missing")
        text = self.header.read_text()
        kit = args.kit or next((k for k in KITS if f"/{k}/" in text), "")
        if kit not in KITS:
            raise LaneError(f"unknown kit '{kit or 'none in the header'}' (known: {', '.join(sorted(KITS))})")
        self.vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", text)[1])
        self.folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="lane_"))
        self.folder.mkdir(parents=True, exist_ok=True)


def lane_source():
    return re.sub(r"\n\+", " ", (ROOT / "ip/lane.sp").read_text())


def lane_ports():
    header = re.search(r"(?m)^\.subckt lane (.*)$", lane_source())
    return header[1].split()


def lane_instances(names):
    """Instance lines of the lane, by name, with vss as ground, for decks that run part of the transmit path."""
    lines = []
    for line in lane_source().splitlines():
        words = line.split()
        if words and words[0] in names:
            lines.append(" ".join("0" if w == "vss" else w for w in words))
    if len(lines) != len(names):
        raise LaneError(f"ip/lane.sp lacks one of {', '.join(names)}")
    return lines


def code_nets(weight, rp, long, taps, half, thresholds, delay):
    codes = {f"hyb_w{i}": b for i, b in enumerate(m.bits_of(weight, 6))}
    codes |= {f"hyb_rp{i}": b for i, b in enumerate(m.bits_of(rp, 3))}
    codes["ctle_long"] = int(long)
    for t, tap in enumerate(taps):
        codes |= {f"fir_c{t}_{i}": b for i, b in enumerate(m.sign_magnitude(tap, 5))}
    codes["fir_half"] = int(half)
    for s, threshold in enumerate(thresholds):
        codes |= {f"thr{s}_{i}": b for i, b in enumerate(m.sign_magnitude(threshold, 7))}
    codes |= {f"ckdly{i}": b for i, b in enumerate(m.bits_of(delay, 7))}
    return codes


class Lane:
    def __init__(self, corner, route, cwire, stop, far_negated=False):
        self.corner, self.route, self.cwire, self.stop = corner, route, cwire, stop
        count = int(stop / UI) + 64
        self.far = m.pam4_symbols(count, ch.FAR_SEED, order=7)
        if far_negated:
            self.far = 3 - self.far
        self.ours = m.pam4_symbols(count, ch.OUR_SEED, order=15)

    def header(self, title, route=True):
        lines = [title, f".include {self.corner.header}", f".include {self.corner.netlist}", f".param cwire={self.cwire}"]
        if route:
            lines.insert(3, f".include {ROOT / 'build/channel' / f'channel_{self.route}.sp'}")
        return lines

    def clock_sources(self, stop):
        """Quarter-rate clocks in phase from the first instant: ck4_180 and ck4_270 start high, because with
        every phase low no FIR slot is open and its stream nodes float."""
        vdd, lines = self.corner.vdd, []
        for k, phase in enumerate((0, 90, 180, 270)):
            wave = ch.clock_pwl(CK4_START + k * UI - 4 * UI, 4 * UI, stop + 4 * UI, vdd, 0, ch.CLOCK_EDGE)
            wave = [(0.0, float(np.interp(0.0, *zip(*wave[1:]))))] + [point for point in wave[1:] if point[0] > 0]
            lines += [f"vck{phase} ck{phase}s 0 pwl({ch.pwl(wave)})", f"rck{phase} ck{phase}s ck4_{phase} 50"]
        return lines

    def reset_sources(self, names, release=RESET_RELEASE):
        vdd = self.corner.vdd
        return [line for reset in names for line in
                (f"v{reset} {reset}s 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 20e-12:.4e} 0)",
                 f"r{reset} {reset}s {reset} 1k")]

    def txd_sources(self, rise, stop):
        """Our words on txd, each launched 60 ps after a rising edge of tx_clk2g, through 200 ohm."""
        vdd, lines = self.corner.vdd, []
        for rail, pick in (("msb", lambda level: level >> 1), ("lsb", lambda level: level & 1)):
            for i in range(8):
                bits = [pick(self.ours[8 * w + i]) for w in range(len(rise))]
                points = [(0.0, vdd * bits[0])]
                for w, t in enumerate(rise[1:], start=1):
                    if t > stop:
                        break
                    points += [(t + 60e-12, points[-1][1]), (t + 80e-12, vdd * bits[w])]
                lines += [f"vtxd_{rail}{i} txd_{rail}{i}s 0 pwl({ch.pwl(points)})",
                          f"rtxd_{rail}{i} txd_{rail}{i}s txd_{rail}{i} 200"]
        return lines

    def run(self, name, lines, stop, saves, start="op", progress=None):
        try:
            return ch.simulate(self.corner.folder, name, lines, stop, saves, start, progress=progress)
        except ch.ChainError as error:
            raise LaneError(str(error)) from None

    # transmit timing

    def ser2_clock(self, stop=SER2_CLOCK_STOP, release=RESET_RELEASE):
        """Rising edges of tx_clk2g from a run of ser2 alone at this corner, txrst released at `release`."""
        lines = self.header("lane ser2 clock") + [f"vsupply vdd 0 {self.corner.vdd}"]
        lines += self.clock_sources(stop) + self.reset_sources(["txrst"], release)
        lines += ["x1 " + " ".join(["0"] * 16) + " ck4_0 ck4_90 ck4_180 ck4_270 txrst q0 q1 q2 q3 q4 q5 q6 q7 clk2g vdd 0 ser2",
                  *[f"cq{i} q{i} 0 2f" for i in range(8)], "cclk clk2g 0 2f"]
        table = self.run("ser2clock", lines, stop, ["v(clk2g)"])
        edges = m.crossings(table["time"], table["v(clk2g)"], self.corner.vdd / 2, rising=True)
        edges = edges[edges > release + 100e-12]
        if edges.size < 3:
            raise LaneError("tx_clk2g does not toggle after reset in the ser2 clock run")
        period = float(np.median(np.diff(edges)))
        if abs(period - 8 * UI) > 5e-12:
            raise LaneError(f"tx_clk2g period is {period * 1e12:.1f} ps, not 500 ps")
        return edges[0] + period * np.arange(int((self.stop + 2e-9 - edges[0]) / period) + 3)

    def transmit_timing(self, rise, stop=TX_TIMING_STOP, release=RESET_RELEASE):
        """Centre of our symbol 0 at the driver output, from the transmit path alone into a matched pad."""
        lines = self.header("lane transmit timing") + [f"vsupply vdd 0 {self.corner.vdd}"]
        lines += self.clock_sources(stop) + self.reset_sources(["txrst"], release) + self.txd_sources(rise, stop)
        lines += lane_instances(TRANSMIT_PATH)
        lines += ["rrp vsp padp {25*rspread}", "rrn vsn padn {25*rspread}", "cpadp padp 0 {150f*cspread}",
                  "cpadn padn 0 {150f*cspread}", f"vterm term 0 {ch.CM}", "rtp padp term 50", "rtn padn term 50"]
        table = self.run("transmit", lines, stop, ["v(vsp)", "v(vsn)"])
        driver = table["v(vsp)"] - table["v(vsn)"]
        try:
            return ch.grid_zero(table["time"], driver, self.ours, CK4_START, lags=range(0, 40))
        except ch.ChainError as error:
            raise LaneError(f"transmit timing: {error}") from None

    # receive timing

    def decision_sources(self, stop):
        """A PRBS7 on each slicer output, 19 bits apart, through 200 ohm: a clk slicer's decision follows its clk
        edge, a clkb slicer's its clkb edge, each 15 or 40 ps later by a draw with seed 1."""
        vdd, lines = self.corner.vdd, []
        draw = np.random.default_rng(1)
        count = int((stop - RX_CLOCK_START) / (2 * UI)) + 1
        bits = m.prbs7(count + 19 * 6, 0x01)
        for s in range(6):
            edges = RX_CLOCK_START + ch.CLOCK_EDGE / 2 + UI * (s > 2) + 2 * UI * np.arange(count)
            points = [(0.0, 0.0)]
            for edge, bit in zip(edges, bits[19 * s:19 * s + count]):
                t = edge + draw.choice(DECISION_DELAYS)
                if vdd * bit != points[-1][1] and t + ch.CLOCK_EDGE < stop:
                    points += [(t, points[-1][1]), (t + ch.CLOCK_EDGE, vdd * bit)]
            lines += [f"vd{s} d{s}s 0 pwl({ch.pwl(points)})", f"rd{s} d{s}s d{s} 200", f"cw_d{s} d{s} 0 {{cwire}}"]
        return lines

    def receive_deck(self):
        """The lane's demultiplexer alone on 8 GHz clocks through 50 ohm, with the lane's loads. Its supply ramps
        up under reset, because the operating point of its keepers and stacks does not solve."""
        vdd = self.corner.vdd
        lines = self.header("lane receive timing", route=False) + [f"vsupply vdd 0 pwl(0 0 100p {vdd})"]
        for net, start in (("clk", RX_CLOCK_START), ("clkb", RX_CLOCK_START + UI)):
            wave = ch.clock_pwl(start, 2 * UI, RX_TIMING_STOP, vdd, 0, ch.CLOCK_EDGE)
            lines += [f"v{net} {net}s 0 pwl({ch.pwl(wave)})", f"r{net} {net}s {net} 50", f"cw_{net} {net} 0 {{cwire}}",
                      f"Nload_{net}_n 0 {net} 0 0 nmos_lvt l=20n nfin={SLICER_CLOCK_FINS[0]}",
                      f"Nload_{net}_p vdd {net} vdd vdd pmos_lvt l=20n nfin={SLICER_CLOCK_FINS[1]}"]
        lines += self.reset_sources(["rxrst"], RX_RESET_RELEASE) + self.decision_sources(RX_TIMING_STOP)
        lines += lane_instances(["xdemux"]) + ["crx_clk2g rx_clk2g 0 2f", *[f"crxd{i} rxd{i} 0 2f" for i in range(24)]]
        return lines

    def receive_timing(self):
        """Delay from the clk edge that samples a word's slot 0 to the rx_clk2g edge that captures the word."""
        saves = ["v(clk)", "v(clkb)", "v(rx_clk2g)"] + [f"v(d{s})" for s in range(6)] + [f"v(rxd{i})" for i in range(24)]
        table = self.run("receive", self.receive_deck(), RX_TIMING_STOP, saves, start="uic")
        try:
            delay, _ = m.capture_delay(table["time"], [table["v(clk)"], table["v(clkb)"]],
                                       [table[f"v(d{s})"] for s in range(6)], [table[f"v(rxd{i})"] for i in range(24)],
                                       table["v(rx_clk2g)"], self.corner.vdd / 2, RX_SETTLE, DECISION_READ)
        except m.MeasureError as error:
            raise LaneError(f"receive timing: {error}") from None
        return delay

    # the lane

    def start_values(self, chain_point):
        """Initial conditions from the blocks' own operating points in the chain: the bias, the front end, the
        clock receiver, the pads and both lines. The supply is set too, because uic takes a capacitor to vdd (the
        bias mirror's gate filter) as charged to the difference of its two nodes' initial values. The rest of
        the lane starts from its supply."""
        values = {"vdd": self.corner.vdd}
        for node, volts in chain_point.items():
            if "#" in node:
                continue
            if node.startswith(START_NODES):
                values[node if node == "iref" else f"xlane.{node}"] = volts
            elif node.startswith(("txrx_", "xfarline.", "fclk_", "xfcline.")) or node in ("farp", "farn", "fcp", "fcn"):
                values[node] = volts
            elif node.startswith("xtap") and node.split(".")[-1] in FIR_REFERENCES:
                values[f"xlane.xfir.xt{node[4]}.{node.split('.', 1)[1]}"] = volts
        return values

    def hold_lines(self, start):
        """The bias and the FIR taps' references held at their operating point through the first START_SPAN.
        A uic start leaves the devices' internal nodes at 0 V, and their first step kicks the bias diodes by up
        to 18 mV, which their 1 pF filters would carry through the whole run."""
        vdd = self.corner.vdd
        held = [node for node in start if node in HOLD_NODES or
                (node.startswith("xlane.xfir.xt") and node.split(".")[-1] in FIR_REFERENCES)]
        lines = [HOLD_SWITCH.format(vt=vdd / 2),
                 f"vholdctl holdctl 0 pwl(0 {vdd} {ch.START_SPAN:.4e} {vdd} {ch.START_SPAN + 1e-12:.4e} 0)"]
        for k, node in enumerate(held):
            lines += [f"vhold{k} hold{k} 0 {start[node]:.6f}", f"shold{k} {node} hold{k} holdctl 0 holdsw"]
        return lines

    def deck(self, codes, rise, start):
        vdd = self.corner.vdd
        lines = self.header("lane") + [f".include {ROOT / 'ip/lane.sp'}", f"vsupply vdd 0 {vdd}", "iref vdd iref 10u"]
        lines += ch.far_end_lines(self.far, self.route, ("txrx_p", "txrx_n"), "far")
        lines += ch.fclk_lines(self.stop, self.route, ("fclk_line_p", "fclk_line_n"), "fc")
        lines += [f"vsense_fclk_{side} fclk_line_{side} fclk_{side} 0" for side in "pn"]
        start = start | {f"fclk_line_{side}": start[f"fclk_{side}"] for side in "pn" if f"fclk_{side}" in start}
        lines += self.clock_sources(self.stop) + self.reset_sources(["txrst", "rxrst"]) + self.txd_sources(rise, self.stop)
        lines += [f"vcode_{net} {net} 0 {vdd if bit else 0}" for net, bit in codes.items()]
        nodes = ["0" if port == "vss" else port for port in lane_ports()]
        lines += ["xlane " + " ".join(nodes) + " lane", "ctx_clk2g tx_clk2g 0 2f", "crx_clk2g rx_clk2g 0 2f",
                  *[f"crxd{i} rxd{i} 0 2f" for i in range(24)]]
        lines.append(ch.initial_conditions(start))
        lines += self.hold_lines(start)
        saves = ["v(xlane.slp)", "v(xlane.sln)", "v(farp)", "v(farn)", "v(farsp)", "v(farsn)", "v(rx_clk2g)", "v(xlane.clk)",
                 "v(xlane.clkb)", "i(vsupply)"] + [f"v(rxd{i})" for i in range(24)] + [f"v(xlane.d{s})" for s in range(6)]
        saves += [vector for port, current, _ in port_sources() for vector in (f"v({port})", current)]
        return self.run("lane", lines, self.stop, saves, start="uic", progress=progress)


def port_sources():
    """The lane's ports that the bench drives, each with the source current that flows into it and its sign."""
    ports = [(f"ck4_{phase}", f"i(vck{phase})", -1) for phase in (0, 90, 180, 270)]
    ports += [(f"txd_{rail}{i}", f"i(vtxd_{rail}{i})", -1) for rail in ("msb", "lsb") for i in range(8)]
    ports += [(reset, f"i(v{reset})", -1) for reset in ("txrst", "rxrst")]
    return ports + [(f"fclk_{side}", f"i(vsense_fclk_{side})", 1) for side in "pn"]


def characterise(lane, rise, workers=4):
    """Transmit and receive timing, clock table, the two chain runs and the two tap timing runs, side by side, then
    the model's pulse set."""
    folder, corner = lane.corner.folder, lane.corner
    chain = ch.Chain(corner, lane.route, lane.cwire, folder)
    weights = (ch.WEIGHT_REFERENCE, ch.WEIGHT_REFERENCE + ch.WEIGHT_STEP)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        timing = pool.submit(announced, "transmit timing run", lane.transmit_timing, rise)
        receive = pool.submit(announced, "receive timing run", lane.receive_timing)
        clocks = pool.submit(announced, "clock table run", ch.clock_table, corner, lane.route, lane.cwire, folder)
        runs = [pool.submit(announced, f"chain run {key}", chain.run, f"chain_{key}", weight, ch.SLICER_CODES[key])
                for key, weight in zip("ab", weights)]
        taps = [pool.submit(announced, f"tap timing run {half}", fe.timing_run, corner, lane.cwire, folder, half)
                for half in (0, 1)]
        try:
            our_zero, table, runs = timing.result(), clocks.result(), [run.result() for run in runs]
            tap_delays = fe.tap_delays([run.result() for run in taps])
            capture = receive.result()
        except (ch.ChainError, fe.FrontendError) as error:
            raise LaneError(str(error)) from None
    try:
        model = ch.identify(chain, runs, weights)
    except ch.ChainError as error:
        raise LaneError(f"characterisation: {error}") from None
    try:
        pulses = ch.pulse_set(model, table, our_zero, corner.name, lane.route, tap_delays=tap_delays,
                              tx_delay=our_zero - UI / 2 - rise[0], rx_delay=capture - model["slicers"]["apertures"][0])
    except ValueError as error:
        raise LaneError(f"the pulse set is not valid: {error}") from None
    return pulses, (model, table), our_zero, chain


def start_point(lane, chain, codes):
    """Initial conditions of the lane from the chain's operating point at the lane's own codes. The bias
    diodes' 1 pF filters settle over about 10 ns, so a start from other codes (the weight slices, the DACs'
    switched tails, the clock receiver's loads) leaves a bias that drifts through the whole run."""
    lines = chain.deck("start", codes["weight"], codes["thresholds"], codes["taps"], codes["delay"])
    try:
        point = ch.operating_point(lane.corner.folder, "start", lines)
    except ch.ChainError as error:
        raise LaneError(str(error)) from None
    return lane.start_values(point)


def train(lane, pulses):
    """The lane's codes from one bring-up of the logic on the pulse set, through cocotb and Icarus. A failure
    code, or a code at a DAC's end, fails the bench."""
    folder = lane.corner.folder
    pp.save(pulses, folder / "pulses.json")
    record = folder / "trained.json"
    command = [sys.executable, str(ROOT / "tb/train.py"), "--pulses", str(folder / "pulses.json"), "--out", str(record),
               "--work", str(folder / "train"), "--ctle-long", str(int(ch.CTLE_LONG[lane.route]))]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "train.log").write_text(done.stdout + done.stderr)
    if not record.is_file():
        last = (done.stderr.strip().splitlines() or ["no output"])[-1]
        raise LaneError(f"the logic's bring-up did not run ({last}); see {folder / 'train.log'}")
    trained = json.loads(record.read_text())
    if not trained.get("trained"):
        codes = ", ".join(map(str, trained.get("failures") or [trained.get("failure")]))
        raise LaneError(f"the logic's bring-up ended in failure codes {codes} in {trained.get('attempts')} attempts, "
                        f"{trained.get('cycles')} cycles ({trained.get('reason', 'a failure state')})")
    if done.returncode != 0:
        raise LaneError(f"tb/train.py exited {done.returncode}; see {folder / 'train.log'}")
    try:
        weight, taps, half, thresholds, delay = pp.check_codes(trained["weight"], trained["taps"], trained["half"],
                                                               trained["thresholds"], trained["delay"])
    except (KeyError, pp.CodeError) as error:
        raise LaneError(f"the logic's codes are not usable: {error}") from None
    ends = [f"weight {weight}"] * (weight in (0, pp.WEIGHT_CODES - 1))
    ends += [f"tap {j} at {t}" for j, t in enumerate(taps) if abs(t) >= pp.TAP_LIMIT]
    ends += [f"threshold {s} at {t}" for s, t in enumerate(thresholds) if abs(t) >= pp.THRESHOLD_LIMIT]
    if ends:
        raise LaneError(f"the logic left a code at a DAC's end: {', '.join(ends)}")
    return dict(weight=weight, rp=trained["hyb_rp"], long=trained["ctle_long"], taps=taps, half=half,
                thresholds=thresholds, delay=delay, cycles=trained["cycles"], attempts=trained["attempts"])


def predicted_instants(codes):
    """The model's sampling instant of each clock after the far end's symbol boundary, both taken within half a
    UI of their mean, which the cursor index belongs to."""
    instants = [t * 1e-12 for t in codes["sample_ps"]]
    centre = ch.circular_mean(instants, UI)
    return {clock: centre + (t - centre + UI / 2) % UI - UI / 2 for clock, t in zip(CLOCKS, instants)}


def model_samples(pulses, codes, lane, our_zero, instants):
    """Noise-free slicer input from the pulse set at absolute instants."""
    weight, taps, half = codes["weight"], codes["taps"], codes["half"]
    k = np.arange(pulses.length)
    far, ours = m.level_amplitude(lane.far), m.level_amplitude(lane.ours)
    inbound, far_shift = pp.rows(pulses.inbound_at(weight), instants - ch.FAR_START, UI)
    echo, our_shift = pp.rows(pulses.echo_at(weight, taps, half), instants - (our_zero - UI / 2), UI)
    value = np.sum(inbound * far[far_shift[:, None] - k + pulses.pre], axis=1)
    value += np.sum(echo * ours[our_shift[:, None] - k + pulses.pre], axis=1)
    value += pulses.offset_at(weight, instants - ch.FAR_START)
    return value + pulses.level_terms(far[far_shift], far[far_shift - 1], ours[our_shift - pulses.echo_cursor + pulses.pre],
                                      instants - ch.FAR_START, value)


def model_eye(pulses, codes, lane, our_zero, symbols, phases=32):
    """The model's eye on the lane run's own symbols and codes, each clock scanned about its own predicted
    instant like the transistor eye: (height, width in UI, figures per clock)."""
    cursor = codes["cursor_index"] - pulses.pre
    predicted = predicted_instants(codes)
    offsets = (np.arange(phases) - phases // 2) * UI / phases
    figures = {}
    for clock, indices in symbols.items():
        indices = np.asarray(indices, dtype=int)
        at = ch.FAR_START + (indices + cursor) * UI + predicted[clock]
        openings = [m.eye_openings(model_samples(pulses, codes, lane, our_zero, at + offset), lane.far[indices])
                    for offset in offsets]
        figures[clock] = m.eye_figures(np.array(openings), 1 / phases)
    return (min(figure["height"] for figure in figures.values()), min(figure["width_UI"] for figure in figures.values()),
            figures)


def sampling_instants(table, codes, vdd, first, count):
    """Each clock's sampling instants (its rising edges plus its slicers' aperture) and the far symbols that they
    decide, from `first` to before `count`. An instant decides the symbol whose predicted instant on that clock lies
    nearest, so the lane's own timing may stray up to half a UI from the model's."""
    time = table["time"]
    cursor = codes["cursor_index"] - ch.PRE
    predicted = predicted_instants(codes)
    instants, symbols = {}, {}
    for c, clock in enumerate(CLOCKS):
        at = m.crossings(time, table[f"v(xlane.{clock})"], vdd / 2, rising=True) + codes["aperture_ps"][c] * 1e-12
        index = np.rint((at - ch.FAR_START - predicted[clock]) / UI).astype(int) - cursor
        keep = (index >= first) & (index < count) & (at + UI < time[-1])
        if not np.any(keep):
            raise LaneError(f"{clock} has no edge in the eye's span")
        instants[clock], symbols[clock] = at[keep], index[keep]
    return instants, symbols


def eye_rows(prefix, height, width, figures):
    rows = {f"{prefix}_height_mV": height * 1e3, f"{prefix}_width_UI": width}
    for clock, figure in figures.items():
        rows[f"{prefix}_{clock}_height_mV"] = figure["height"] * 1e3
        rows[f"{prefix}_{clock}_width_UI"] = figure["width_UI"]
        for name, eye_height, eye_width in zip(EYES, figure["eye_heights"], figure["eye_widths_UI"]):
            rows[f"{prefix}_{clock}_{name}_height_mV"] = eye_height * 1e3
            rows[f"{prefix}_{clock}_{name}_width_UI"] = eye_width
    return rows


def judge(lane, table, codes, our_zero, pulses):
    time, vdd = table["time"], lane.corner.vdd
    cursor = codes["cursor_index"] - ch.PRE

    # eye at the slicer input, each clock at its own edges
    slicer = table["v(xlane.slp)"] - table["v(xlane.sln)"]
    first = int(np.ceil((SETTLE_TIME - ch.FAR_START) / UI))
    instants, symbols = sampling_instants(table, codes, vdd, first, len(lane.far))
    levels = {clock: lane.far[indices] for clock, indices in symbols.items()}
    height, width, eyes = m.receiver_eye(time, slicer, instants, levels)
    model_height, model_width, model_eyes = model_eye(pulses, codes, lane, our_zero, symbols)

    # our decisions through the demultiplexer, against the far end's symbols
    clock = m.crossings(time, table["v(rx_clk2g)"], vdd / 2, rising=True)
    clock = clock[(clock > SETTLE_TIME) & (clock < time[-1] - 1e-12)]
    words = [sum(int(np.interp(t, time, table[f"v(rxd{i})"]) > vdd / 2) << i for i in range(24)) for t in clock]
    received = m.rxd_to_levels(words)
    expected = expected_latency(lane, table, codes, received, cursor)
    lags = range(expected - LATENCY_SLACK, expected + LATENCY_SLACK + 1)
    rx_errors, rx_symbols, rx_lag = m.align_errors(received, lane.far, lags, settle=0)

    # our symbols at the far-end reference receiver
    zero, pole = CTLE_REFERENCE[lane.route]
    our_start = our_zero - UI / 2
    settle = FAR_SETTLE + int(np.ceil((SETTLE_TIME - our_start) / UI))
    far_errors, far_symbols = m.far_decode(time, table["v(farp)"] - table["v(farn)"], table["v(farsp)"] - table["v(farsn)"],
                                           lane.ours, our_start, lane.far, ch.FAR_START, zero, pole, settle, lags=range(0, 4))

    # supply, and what the bench's sources deliver into the lane's ports
    supply = m.average_power(time, -table["i(vsupply)"], vdd, SETTLE_TIME, time[-1])
    ports = sum(m.average_power(time, sign * table[current], table[f"v({port})"], SETTLE_TIME, time[-1])
                for port, current, sign in port_sources())
    power = supply + ports

    figures = {"errors": rx_errors + far_errors, "symbols": min(rx_symbols, far_symbols),
               "rx_errors": rx_errors, "rx_symbols": rx_symbols, "far_errors": far_errors, "far_symbols": far_symbols,
               "rx_latency_symbols": rx_lag}
    figures |= eye_rows("eye", height, width, eyes)
    figures |= {f"sample_offset_{clock}_UI": -eye["centre_UI"] for clock, eye in eyes.items()}
    figures |= {"model_eye_height_mV": model_height * 1e3, "model_eye_width_UI": model_width}
    figures |= {f"model_eye_{clock}_height_mV": eye["height"] * 1e3 for clock, eye in model_eyes.items()}
    figures["model_error_pct"] = abs(model_height - height) / abs(height) * 100 if height else float("inf")
    return figures | {"power_supply_mW": supply * 1e3, "power_ports_mW": ports * 1e3, "power_mW": power * 1e3,
                      "energy_pJ_per_bit": power / 32e9 * 1e12}


def expected_latency(lane, table, codes, received, cursor):
    """Latency (received index less far index) from the lane's own timing.

    The demultiplexer repeats the slicers' decisions in order, so the first received symbol is found among the
    slicer outputs; its clock edge and the sampling instant then name the far symbol that it decided.
    """
    time, vdd, clk = table["time"], lane.corner.vdd, table["v(xlane.clk)"]
    start = SETTLE_TIME - 1.5e-9
    outputs = [table[f"v(xlane.d{s})"] for s in range(6)]
    decided = m.slicer_levels(time, clk, outputs, vdd / 2, start, delay=UI)
    edges = np.sort(np.concatenate([m.crossings(time, clk, vdd / 2, rising=rising) for rising in (True, False)]))
    edges = edges[(edges >= start) & (edges + UI <= time[-1])]
    if edges.size != decided.size or decided.size < received.size:
        raise LaneError("the slicer decisions do not cover the demultiplexer's words")

    best = None
    for shift in range(decided.size - received.size + 1):
        matches = int(np.count_nonzero(decided[shift:shift + received.size] == received))
        if best is None or matches > best[0]:
            best = (matches, shift)
    if best[0] < 0.9 * received.size:
        raise LaneError(f"the demultiplexer's words repeat at most {best[0]} of {received.size} slicer decisions")

    aperture = codes["aperture_ps"][0] * 1e-12
    instant = edges[best[1]] + aperture
    return -(int(np.floor((instant - ch.FAR_START) / UI)) - cursor)


def main():
    parser = argparse.ArgumentParser(description="transistor benches of the lane: the lane with PAM4 PRBS both ways, "
                                                 "the hybrid, the slicers with mismatch and the model's ramps")
    parser.add_argument("--part", choices=PARTS, default="lane")
    parser.add_argument("--route", choices=["long", "short"], default="long")
    parser.add_argument("--wire", type=float, default=0.15e-15, help="wire load on every block net, farad")
    parser.add_argument("--stop", type=float, default=12e-9)
    parser.add_argument("--corners", default="", help="comma-separated corners at which the lane is simulated; others end the bench")
    parser.add_argument("--corner")
    parser.add_argument("--kit")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--out", type=Path, help="pulse set file written by --part pulses")
    parser.add_argument("--far-negated", action="store_true",
                        help="the far end sends its PRBS7 symbols negated, so that an eye that moves with the pattern "
                             "can be told from one that stays with a slicer")
    args = parser.parse_args()
    try:
        corner = Corner(args)
        if args.corners and corner.name not in args.corners.split(","):
            raise LaneError(f"the transistor lane is simulated at {args.corners} only, so {corner.name} has no figures")
        if not (ROOT / "build/channel" / f"channel_{args.route}.sp").is_file():
            raise LaneError(f"build/channel/channel_{args.route}.sp is missing; run make channels")
        if args.part == "lane":
            figures = run(Lane(corner, args.route, args.wire, args.stop, args.far_negated))
        elif args.part == "pulses":
            figures = pulses_only(Lane(corner, args.route, args.wire, args.stop), args.out)
        else:
            figures = importlib.import_module(args.part).run(corner, args)
    except (LaneError, ch.ChainError, m.MeasureError) as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def pulses_only(lane, out):
    """The characterisation alone: the pulse set that the lane bench would train the logic on."""
    out = out or lane.corner.folder / "pulses.json"
    pulses, _, _, _ = characterise(lane, lane.ser2_clock())
    out.parent.mkdir(parents=True, exist_ok=True)
    pp.save(pulses, out)
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return {"threshold_step_mV": pulses.threshold_step * 1e3, **timing_rows(pulses),
            "cpu_s": children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime}


def timing_rows(pulses):
    return {"tx_delay_ps": pulses.tx_delay * 1e12, "rx_delay_ps": pulses.rx_delay * 1e12}


def run(lane):
    rise = announced("ser2 clock run", lane.ser2_clock)
    pulses, (model, table), our_zero, chain = characterise(lane, rise)
    codes = announced("training", train, lane, pulses)
    codes |= ch.sampling(model, table, our_zero, codes, tap_delays=pulses.tap_delay)
    (lane.corner.folder / "codes.json").write_text(json.dumps(codes, indent=1) + "\n")
    nets = code_nets(**{key: codes[key] for key in ("weight", "rp", "long", "taps", "half", "thresholds", "delay")})
    start = announced("start point", start_point, lane, chain, codes)

    # the front end's noise at the trained codes, beside the lane run
    with ThreadPoolExecutor(max_workers=2) as pool:
        noise = pool.submit(announced, "noise run", fe.noise_run, lane.corner, lane.route, lane.cwire, lane.corner.folder,
                            codes)
        table = announced("lane run", lane.deck, nets, rise, start)
        try:
            noise, _, _ = noise.result()
        except fe.FrontendError as error:
            raise LaneError(str(error)) from None
    figures = judge(lane, table, codes, our_zero, pulses)
    figures |= {"noise_mV_rms": noise * 1e3,
                "model_eye_1e12_at_noise_mV": se.eye(pulses, codes, noise=noise).smallest_height * 1e3,
                "model_log10_error_rate_at_noise": float(np.log10(se.error_rate(pulses, codes, noise)))}
    figures |= {f"code_{key}": codes[key] for key in ("weight", "half", "delay")}
    figures |= {f"code_fir_c{t}": tap for t, tap in enumerate(codes["taps"])}
    figures |= {f"code_thr{s}": threshold for s, threshold in enumerate(codes["thresholds"])}
    figures |= {"train_cycles": codes["cycles"], "train_attempts": codes["attempts"], "chain_cursor_mV": codes["cursor_mV"], "chain_isi_mV": codes["isi_mV"],
                "chain_echo_residue_mV": codes["echo_residue_mV"], "chain_fit_residue_mV": codes["fit_residue_mV"],
                "threshold_step_mV": pulses.threshold_step * 1e3, **timing_rows(pulses)}
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    return figures


if __name__ == "__main__":
    main()
