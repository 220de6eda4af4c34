#!/usr/bin/env python3
import argparse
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
import measure as m  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = m.UI
CORNERS = {"tt", "ss_cold", "ss_hot", "ff_hot"}
KITS = {"asap7"}
BLOCKS = ["bias", "ser2", "ser4", "sst_driver", "hybrid", "echo_fir", "ctle", "thr_dac", "slicer", "clk_rx", "demux"]

FAR_SEED, OUR_SEED = 0x5A, 0x13
FAR_START = 100e-12
CK4_START = 50e-12
RESET_RELEASE = 400e-12
FCLK_SKEW = 20e-12
CM = 0.35
STEP = 1e-12
MAX_STEP = 4e-12
SETTLE_SYMBOLS = 24
BIAS_NODES = ["nb_hyb", "nb_fir", "nb_ctle", "nb_thr", "nb_clk"]


class LaneError(Exception):
    pass


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def bits_of(value, count):
    return [(int(value) >> i) & 1 for i in range(count)]


def sign_magnitude(value, magnitude_bits):
    limit = (1 << magnitude_bits) - 1
    magnitude = min(abs(int(round(value))), limit)
    return bits_of(magnitude, magnitude_bits) + [1 if value < 0 and magnitude else 0]


def pwl(points):
    return " ".join(f"{t:.4e} {v:.5f}" for t, v in points)


def symbol_pwl(levels, start, edge, low, step, before=None):
    """Piecewise-linear wave of PAM4 levels, one UI each, linear edges of `edge` seconds."""
    value = lambda level: low + step * level
    points = [(0.0, value(levels[0] if before is None else before))]
    for n, level in enumerate(levels):
        t = start + n * UI
        points += [(t, points[-1][1]), (t + edge, value(level))]
    return points


def clock_pwl(start, period, stop, high, low, edge):
    points, t = [(0.0, low)], start
    while t < stop:
        points += [(t, low), (t + edge, high), (t + period / 2, high), (t + period / 2 + edge, low)]
        t += period
    return points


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


class Lane:
    def __init__(self, corner, route, standin, cwire, stop):
        self.corner, self.route, self.standin, self.cwire, self.stop = corner, route, set(standin), cwire, stop
        self.bias_state = None
        count = int(stop / UI) + 16
        self.far = m.pam4_symbols(count, FAR_SEED)
        self.ours = m.pam4_symbols(count + 64, OUR_SEED)

    # deck text

    def deck(self, name, codes, stop, saves, tx_clk2g_rise):
        vdd, lines = self.corner.vdd, [f"lane {name}"]
        if self.standin:
            lines += [standin_text(self.standin), self.generated_standins(codes, stop)]
        lines += [f".include {self.corner.header}", f".include {self.corner.netlist}",
                  f".include {ROOT / 'ip/lane.sp'}", f".include {ROOT / 'build/channel' / f'channel_{self.route}.sp'}",
                  f".param cwire={self.cwire}", f"vsupply vdd 0 {vdd}", "iref vdd iref 10u"]

        far = symbol_pwl(self.far, FAR_START, 0.3 * UI, 0, 1)
        lines += [f"bfarp fsp 0 v = {CM} + 0.075*(2*v(farlevel) - 3)", f"bfarn fsn 0 v = {CM} - 0.075*(2*v(farlevel) - 3)",
                  f"vfarlevel farlevel 0 pwl({pwl(far)})",
                  "rfarp fsp farp 50", "rfarn fsn farn 50", "cfarp farp 0 150f", "cfarn farn 0 150f",
                  f"xline farp farn txrx_p txrx_n channel_{self.route}"]

        fclk = clock_pwl(FAR_START + UI / 2 + FCLK_SKEW, 2 * UI, stop + 2 * UI, 1, 0, 0.3 * UI)
        lines += [f"vfclk fclklevel 0 pwl({pwl(fclk)})",
                  f"bfclkp fcsp 0 v = {CM} + 0.15*(2*v(fclklevel) - 1)", f"bfclkn fcsn 0 v = {CM} - 0.15*(2*v(fclklevel) - 1)",
                  "rfclkp fcsp fcfp 50", "rfclkn fcsn fcfn 50", "cfclkp fcfp 0 150f", "cfclkn fcfn 0 150f",
                  f"xfline fcfp fcfn fclk_p fclk_n channel_{self.route}"]

        for k, phase in enumerate((0, 90, 180, 270)):
            wave = clock_pwl(CK4_START + k * UI, 4 * UI, stop + 4 * UI, vdd, 0, 15e-12)
            lines += [f"vck{phase} ck{phase}s 0 pwl({pwl(wave)})", f"rck{phase} ck{phase}s ck4_{phase} 50"]

        lines += self.txd_sources(tx_clk2g_rise, stop)
        for reset in ("txrst", "rxrst"):
            lines += [f"v{reset} {reset}s 0 pwl(0 {vdd} {RESET_RELEASE:.4e} {vdd} {RESET_RELEASE + 20e-12:.4e} 0)",
                      f"r{reset} {reset}s {reset} 1k"]
        for net, bit in codes.items():
            lines.append(f"vcode_{net} {net} 0 {vdd if bit else 0}")

        ports = (ROOT / "ip/lane.sp").read_text().split(".subckt lane", 1)[1].split("\n*", 1)[0]
        nodes = ["0" if port == "vss" else port for port in ports.replace("\n+", " ").split()]
        lines += ["xlane " + " ".join(nodes) + " lane", "ctx_clk2g tx_clk2g 0 2f", "crx_clk2g rx_clk2g 0 2f",
                  *[f"crxd{i} rxd{i} 0 2f" for i in range(24)]]
        lines += [self.start_state("xlane."), ".options klu method=gear", f".tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=7", "save " + " ".join(saves), "run", f"linearize {' '.join(saves)}",
                  f"wrdata {name}.data " + " ".join(saves), ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def start_state(self, prefix):
        """Initial conditions for a run that starts without an operating point.

        The whole lane has no reliable operating point in ngspice (gmin and source stepping fail, or land on a state
        with the bias mirrors off), so its runs start from these values with uic. The bias nodes carry 1 pF and
        10 uA, too slow to settle inside a run, so they start where a run of the bias block alone puts them.
        """
        if self.bias_state is None:
            self.bias_state = self.bias_operating_point()
        values = {"vdd": self.corner.vdd, "iref": self.bias_state["iref"]}
        values |= {f"{prefix}{name}": self.bias_state[name] for name in BIAS_NODES}
        values[f"{prefix}xbias.pgate"] = self.bias_state["xbias.pgate"]
        return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items())

    def bias_operating_point(self):
        if "bias" in self.standin:
            return {"iref": 0.3, "xbias.pgate": 0.4, **{name: 0.3 for name in BIAS_NODES}}
        folder = self.corner.folder
        nodes = ["iref", "xbias.pgate", *BIAS_NODES]
        lines = ["lane bias operating point", f".include {self.corner.header}", f".include {self.corner.netlist}",
                 f".param cwire={self.cwire}", f"vsupply vdd 0 {self.corner.vdd}", "iref vdd iref 10u",
                 "xbias iref " + " ".join(BIAS_NODES) + " vdd 0 bias", ".op", ".control", "run",
                 "print " + " ".join(f"v({node})" for node in nodes), ".endc", ".end"]
        (folder / "biasop.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", "biasop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "biasop.log").write_text(done.stdout + done.stderr)
        found = dict(re.findall(r"(?m)^v\(([\w.]+)\) = (\S+)", done.stdout))
        if done.returncode != 0 or set(found) != set(nodes):
            raise LaneError(f"the bias operating point did not solve; see {folder / 'biasop.log'}")
        return {node: float(value) for node, value in found.items()}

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
                lines += [f"vtxd_{rail}{i} txd_{rail}{i}s 0 pwl({pwl(points)})", f"rtxd_{rail}{i} txd_{rail}{i}s txd_{rail}{i} 200"]
        return lines

    def generated_standins(self, codes, stop):
        """Stand-ins that play a sequence: the transmitter plays our symbols, the clocks are ideal."""
        vdd, text = self.corner.vdd, []
        if "sst_driver" in self.standin:
            ours = symbol_pwl(self.ours, self.our_start, 0.3 * UI, 0, 1)
            text += [".subckt sst_driver msb msbb lsb lsbb outp outn vdd vss", f"vlevel level vss pwl({pwl(ours)})",
                     f"bp op vss v = {CM} + 0.075*(2*v(level) - 3)", f"bn on vss v = {CM} - 0.075*(2*v(level) - 3)",
                     "rp op outp 25", "rn on outn 25", ".ends sst_driver"]
        if "ser2" in self.standin:
            wave = clock_pwl(CK4_START + 4 * UI, 8 * UI, stop + 8 * UI, vdd, 0, 15e-12)
            text += [".subckt ser2 " + " ".join([f"dm{i}" for i in range(8)] + [f"dl{i}" for i in range(8)])
                     + " ck4_0 ck4_90 ck4_180 ck4_270 txrst qm0 qm1 qm2 qm3 ql0 ql1 ql2 ql3 clk2g vdd vss",
                     f"vclk clk2g vss pwl({pwl(wave)})",
                     *[f"r{q} {q} vss 10k" for q in ("qm0", "qm1", "qm2", "qm3", "ql0", "ql1", "ql2", "ql3")], ".ends ser2"]
        if "clk_rx" in self.standin:
            code = sum(codes[f"ckdly{i}"] << i for i in range(7))
            start = FAR_START + UI / 2 + FCLK_SKEW + 40e-12 + 1e-12 * code
            clk = clock_pwl(start, 2 * UI, stop + 2 * UI, vdd, 0, 15e-12)
            clkb = [(t, vdd - v) for t, v in clk]
            text += [".subckt clk_rx fclkp fclkn " + " ".join(f"dly{i}" for i in range(7)) + " clk clkb nb_clk vdd vss",
                     f"vclk clk vss pwl({pwl(clk)})", f"vclkb clkb vss pwl({pwl(clkb)})",
                     "rtp fclkp vss 50", "rtn fclkn vss 50", ".ends clk_rx"]
        if "demux" in self.standin:
            text += [".subckt demux d0 d1 d2 d3 d4 d5 clk clkb rxrst " + " ".join(f"q{i}" for i in range(24)) + " clk2g vdd vss",
                     *[f"rq{i} q{i} vss 10k" for i in range(24)], "rclk2g clk2g vss 10k", ".ends demux"]
        return "\n".join(text)

    @property
    def our_start(self):
        return CK4_START + 1e-9

    # running

    def simulate(self, name, codes, stop, saves, tx_clk2g_rise):
        (self.corner.folder / f"{name}.sp").write_text(self.deck(name, codes, stop, saves, tx_clk2g_rise))
        return self.run_deck(name, stop)

    def run_deck(self, name, stop):
        """Run NAME.sp in the run folder; its wrdata file NAME.data must reach `stop`."""
        folder = self.corner.folder
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log):
            raise LaneError(f"ngspice failed in run {name}; see {folder / (name + '.log')}")
        return read_table(folder / f"{name}.data", stop)

    def ser2_clock(self, stop):
        """Rising edges of tx_clk2g from a run of ser2 alone at this corner."""
        if "ser2" in self.standin:
            return np.arange(CK4_START + 4 * UI, stop + 16 * UI, 8 * UI)
        folder, vdd = self.corner.folder, self.corner.vdd
        lines = ["lane ser2 clock", f".include {self.corner.header}", f".include {self.corner.netlist}",
                 f".param cwire={self.cwire}", f"vsupply vdd 0 {vdd}"]
        for k, phase in enumerate((0, 90, 180, 270)):
            wave = clock_pwl(CK4_START + k * UI, 4 * UI, 3e-9, vdd, 0, 15e-12)
            lines += [f"vck{phase} ck{phase}s 0 pwl({pwl(wave)})", f"rck{phase} ck{phase}s ck4_{phase} 50"]
        lines += [f"vtxrst txrsts 0 pwl(0 {vdd} {RESET_RELEASE:.4e} {vdd} {RESET_RELEASE + 20e-12:.4e} 0)", "rtxrst txrsts txrst 1k"]
        lines += ["x1 " + " ".join(["0"] * 16) + " ck4_0 ck4_90 ck4_180 ck4_270 txrst q0 q1 q2 q3 q4 q5 q6 q7 clk2g vdd 0 ser2",
                  *[f"cq{i} q{i} 0 2f" for i in range(8)], "cclk clk2g 0 2f",
                  ".options klu", f".tran {STEP:.3e} 3n 0 {MAX_STEP:.3e}", ".control", "set wr_singlescale", "set wr_vecnames", "run", "linearize v(clk2g)",
                  "wrdata ser2clock.data v(clk2g)", ".endc", ".end"]
        (folder / "ser2clock.sp").write_text("\n".join(lines) + "\n")
        table = self.run_deck("ser2clock", 3e-9)
        edges = crossings(table["time"], table["v(clk2g)"], vdd / 2, rising=True)
        edges = edges[edges > RESET_RELEASE + 100e-12]
        if edges.size < 3:
            raise LaneError("tx_clk2g does not toggle after reset in the ser2 clock run")
        period = float(np.median(np.diff(edges)))
        if abs(period - 8 * UI) > 5e-12:
            raise LaneError(f"tx_clk2g period is {period * 1e12:.1f} ps, not 500 ps")
        return edges[0] + period * np.arange(int((stop - edges[0]) / period) + 3)


def standin_text(blocks):
    """The models and the chosen blocks' subcircuits of the stand-in file, so that the other blocks stay transistors."""
    text = (ROOT / "bench/standin.sp").read_text()
    kept = re.findall(r"(?m)^\.model .*$", text)
    for body, name in re.findall(r"(?ms)^(\.subckt (\w+)\b.*?^\.ends \2\b)", text):
        if name in blocks:
            kept.append(body)
    return "\n".join(kept)


def read_table(path, stop):
    try:
        with open(path) as handle:
            names = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise LaneError(f"can't read {path}: {error}") from None
    if table.shape[1] != len(names) or table.shape[0] < 10:
        raise LaneError(f"{path} is garbled")
    if table[-1, 0] < stop * 0.999:
        raise LaneError(f"{path} ends at {table[-1, 0] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return {name: table[:, i] for i, name in enumerate(names)}


def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def code_nets(weight, rp, long, taps, lag, half, thresholds, delay):
    codes = {}
    codes.update({f"hyb_w{i}": b for i, b in enumerate(bits_of(weight, 6))})
    codes.update({f"hyb_rp{i}": b for i, b in enumerate(bits_of(rp, 3))})
    codes["ctle_long"] = int(long)
    for t, tap in enumerate(taps):
        codes.update({f"fir_c{t}_{i}": b for i, b in enumerate(sign_magnitude(tap, 5))})
    codes.update({f"fir_lag{i}": b for i, b in enumerate(bits_of(lag, 3))})
    codes["fir_half"] = int(half)
    for s, threshold in enumerate(thresholds):
        codes.update({f"thr{s}_{i}": b for i, b in enumerate(sign_magnitude(threshold, 7))})
    codes.update({f"ckdly{i}": b for i, b in enumerate(bits_of(delay, 7))})
    return codes


SLICER_IN = "v(xlane.slp)"


def main():
    parser = argparse.ArgumentParser(description="transistor lane with a PAM4 PRBS both ways")
    parser.add_argument("--route", choices=["long", "short"], default="long")
    parser.add_argument("--wire", type=float, default=0.15e-15, help="wire load on every block net, farad")
    parser.add_argument("--stop", type=float, default=12e-9)
    parser.add_argument("--standin", default="", help="comma-separated blocks played by behavioural stand-ins")
    parser.add_argument("--corners", default="", help="comma-separated corners at which the lane is simulated; others end the bench")
    parser.add_argument("--corner")
    parser.add_argument("--kit")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    args = parser.parse_args()
    standin = [b for b in args.standin.split(",") if b]
    if unknown := [b for b in standin if b not in BLOCKS]:
        fail(f"no block named {', '.join(unknown)}")
    try:
        corner = Corner(args)
        if args.corners and corner.name not in args.corners.split(","):
            raise LaneError(f"the transistor lane is simulated at {args.corners} only, so {corner.name} has no figures")
        if not (ROOT / "build/channel" / f"channel_{args.route}.sp").is_file():
            raise LaneError(f"build/channel/channel_{args.route}.sp is missing; run make channels")
        figures = run(Lane(corner, args.route, standin, args.wire, args.stop))
    except (LaneError, m.MeasureError) as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(lane):
    import search
    rise = lane.ser2_clock(lane.stop)
    codes = search.find_codes(lane, rise)
    saves = ["v(xlane.slp)", "v(xlane.sln)", "v(farp)", "v(farn)", "v(fsp)", "v(fsn)", "v(xlane.vsp)", "v(xlane.vsn)",
             "v(rx_clk2g)", "v(xlane.clk)", "i(vsupply)"] + [f"v(rxd{i})" for i in range(24)] + [f"v(xlane.d{s})" for s in range(6)]
    wanted = ("weight", "rp", "long", "taps", "lag", "half", "thresholds", "delay")
    table = lane.simulate("lane", code_nets(**{k: codes[k] for k in wanted}), lane.stop, saves, rise)
    figures = judge(lane, table)
    figures.update({f"code_{k}": v for k, v in codes.items() if not isinstance(v, (list, tuple))})
    for s, threshold in enumerate(codes["thresholds"]):
        figures[f"code_thr{s}"] = threshold
    for t, tap in enumerate(codes["taps"]):
        figures[f"code_fir_c{t}"] = tap
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    return figures


def judge(lane, table):
    time, vdd = table["time"], lane.corner.vdd
    far_levels, settle_time = lane.far, lane.our_start + 1.5e-9

    # eye at the slicer input against the far end's symbols
    slicer = table["v(xlane.slp)"] - table["v(xlane.sln)"]
    first = int(np.ceil((settle_time - FAR_START) / UI))
    lag, phase, _ = m.best_alignment(time, slicer, FAR_START + first * UI, far_levels[first:], range(0, 12))
    count = int((time[-1] - FAR_START - (first + lag + 1) * UI) / UI)
    grid, openings = m.eye_scan(time, slicer, FAR_START + (first + lag) * UI, far_levels[first:first + count], phases=32)
    height, width = m.eye_figures(openings, 1 / 32)

    # our decisions
    if "demux" in lane.standin:
        received = slicer_decisions(table, vdd, lane)
    else:
        clock = crossings(time, table["v(rx_clk2g)"], vdd / 2, rising=True)
        clock = clock[clock > settle_time]
        words = [sum(int(np.interp(t, time, table[f"v(rxd{i})"]) > vdd / 2) << i for i in range(24)) for t in clock]
        received = m.rxd_to_levels(words)
    rx_errors, rx_symbols, _ = m.align_errors(received, far_levels, range(-far_levels.size, far_levels.size), settle=8)

    # our symbols at the far-end reference receiver
    far_errors, far_symbols = far_decode(lane, table)

    supply = -table["i(vsupply)"]
    power = m.average_power(time, supply, vdd, settle_time, time[-1])
    return {"errors": rx_errors + far_errors, "symbols": min(rx_symbols, far_symbols),
            "rx_errors": rx_errors, "rx_symbols": rx_symbols, "far_errors": far_errors, "far_symbols": far_symbols,
            "eye_height_mV": height * 1e3, "eye_width_UI": width, "sample_phase_ps": phase * 1e12,
            "power_mW": power * 1e3, "energy_pJ_per_bit": power / 32e9 * 1e12}


def slicer_decisions(table, vdd, lane):
    """Levels in time order from the six slicer outputs, read half a clock after each of their edges."""
    time = table["time"]
    rising = crossings(time, table["v(xlane.clk)"], vdd / 2, rising=True)
    falling = crossings(time, table["v(xlane.clk)"], vdd / 2, rising=False)
    edges = sorted([(t, 0) for t in rising] + [(t, 1) for t in falling])
    levels = []
    for t, phase in edges:
        at = t + UI
        if at > time[-1] or t < lane.our_start:
            continue
        bits = [int(np.interp(at, time, table[f"v(xlane.d{3 * phase + s})"]) > vdd / 2) for s in range(3)]
        levels.append(int(m.thermometer(*bits)))
    return np.array(levels)


def far_decode(lane, table):
    """The far end's pad less its own launch through the pad pole, less its own echo, through a reference CTLE."""
    time = table["time"]
    pad = table["v(farp)"] - table["v(farn)"]
    source = table["v(fsp)"] - table["v(fsn)"]
    inbound = pad - m.one_pole(time, source / 2, 25 * 150e-15)
    zero, pole = (3e9, 12e9) if lane.route == "long" else (6e9, 16e9)
    equalised = m.reference_ctle(time, inbound, zero, pole)
    ours, start = lane.ours, lane.our_start
    lag, phase, _ = m.best_alignment(time, equalised, start, ours, range(0, 40))
    count = int((time[-1] - start - (lag + 1) * UI) / UI)
    samples = m.sample_grid(time, equalised, start + lag * UI, count, phase)
    at = start + lag * UI + phase + UI * np.arange(count)
    far_index = np.floor((at - FAR_START) / UI).astype(int)
    our_index = np.arange(count)
    pulses, offset, _ = m.fit_pulses(samples, [(m.level_amplitude(lane.ours), our_index), (m.level_amplitude(lane.far), far_index)], taps=12, pre=2)
    own = sum(pulses[1][k] * np.where((far_index - k + 2 >= 0) & (far_index - k + 2 < lane.far.size),
                                      m.level_amplitude(lane.far)[np.clip(far_index - k + 2, 0, lane.far.size - 1)], 0) for k in range(12))
    cleaned = samples - own - offset
    skip = SETTLE_SYMBOLS
    means = [cleaned[skip:][ours[skip:count] == level].mean() for level in range(4)]
    thresholds = [(means[k] + means[k + 1]) / 2 for k in range(3)]
    decided = sum((cleaned > threshold).astype(int) for threshold in thresholds)
    errors, compared, _ = m.align_errors(decided, ours[:count], range(-4, 5), settle=skip)
    return errors, compared


if __name__ == "__main__":
    main()
