import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure as m

ROOT = Path(__file__).resolve().parent.parent
UI = m.UI

FAR_SEED, OUR_SEED = 0x5A, 0x2B4D
FAR_START = 200e-12
OUR_START = 212e-12
FCLK_SKEW = 20e-12
CM = 0.35
FAR_SWING = 0.45
FCLK_SWING = 0.3
EDGE = 0.3 * UI
CLOCK_EDGE = 15e-12
MAX_STEP = 2e-12
START_STEP = 1e-12
START_SPAN = 200e-12

TAPS, PRE = 12, 2
PHASES = 16
TAP_STREAM_OFFSET = 3000
CHAIN_SYMBOLS = 150
SETTLE = 1.2e-9

# the long peaking over-equalises the long route (29 mV of post-cursor ISI against 15 mV with the short
# setting, chain runs at tt), so both routes run the short setting until the logic trains the choice
CTLE_LONG = {"long": False, "short": False}
WEIGHT_REFERENCE = 32
WEIGHT_STEP = -8
TAP_PROBE = 20
# each slicer is measured once inside the inner levels' spread and once near the outer thresholds; code 64 left a
# slicer deciding one way only in the ff_hot chain
SLICER_CODES = {"a": [-48, -20, 20, -20, 20, 48], "b": [-20, 20, 48, -48, -20, 20]}
DELAY_CODES = [0, 32, 64, 96, 127]
CHAIN_DELAY_CODE = 64
# the loaded delay line takes about 3 ns to settle at the slow corners, so edges are read after it
CLOCK_TABLE_STOP = 3.6e-9
# the gates that a clock phase drives in the lane: three slicers (32 nmos and 8 pmos fins each) and the
# demultiplexer's 14 one-fin gates, as devices with their channels at the rails
CLOCK_LOAD_FINS = (3 * 32 + 7, 3 * 8 + 7)
APERTURES = np.arange(-10, 31) * 1e-12
DECISION_DELAY = 50e-12
TAP_SKEW = 10e-12
# the compression is fitted by repeated least squares on the previous pass's slicer input; the coefficients
# settle to 0.1 % within three passes on the chain runs
COMPRESSION_PASSES = 4


LEVEL_NAMES = ("level_q2", "level_q3", "post_q2", "post_q3", "ours_q2")


class ChainError(Exception):
    pass


# stimulus

def pwl(points):
    return " ".join(f"{t:.4e} {v:.5f}" for t, v in points)


def symbol_pwl(levels, start, edge, low=0.0, step=1.0):
    """Piecewise-linear wave of levels, one UI each, linear edges of `edge` seconds."""
    points = [(0.0, low + step * levels[0])]
    for n, level in enumerate(levels):
        t = start + n * UI
        points += [(t, points[-1][1]), (t + edge, low + step * level)]
    return points


def clock_pwl(start, period, stop, high, low, edge):
    points, t = [(0.0, low)], start
    while t < stop:
        points += [(t, low), (t + edge, high), (t + period / 2, high), (t + period / 2 + edge, low)]
        t += period
    return points


def step_cap_lines():
    """A dead source whose corners hold the time step to START_STEP through the first START_SPAN."""
    count = int(round(START_SPAN / START_STEP))
    points = " ".join(f"{k * START_STEP:.4e} 0" for k in range(count + 1))
    return [f"vstepcap stepcap 0 pwl({points})", "rstepcap stepcap 0 1k"]


def transient_lines(stop, saves, name, start="op", extra=(), method="trap"):
    """Transient under the plan's step caps; `start` is "op" or "uic" (initial conditions given elsewhere)."""
    uic = " uic" if start == "uic" else ""
    lines = step_cap_lines()
    lines += [f".options klu method={method}", f".tran {START_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}{uic}", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", *extra,
              "save " + " ".join(saves), "run", f"linearize {' '.join(saves)}", f"wrdata {name}.data " + " ".join(saves),
              ".endc", ".end"]
    return lines


def launch_lines(prefix, wave, unit, middle, route, pads):
    """A far-end source: a level wave scaled to unit volts per side a step about `middle`, behind 50 ohm and
    150 fF per pin, launched into the route."""
    return [f"v{prefix}level {prefix}level 0 pwl({pwl(wave)})",
            f"b{prefix}p {prefix}sp 0 v = {CM} + {unit:.6f}*(2*v({prefix}level) - {middle})",
            f"b{prefix}n {prefix}sn 0 v = {CM} - {unit:.6f}*(2*v({prefix}level) - {middle})",
            f"r{prefix}p {prefix}sp {prefix}p 50", f"r{prefix}n {prefix}sn {prefix}n 50",
            f"c{prefix}p {prefix}p 0 150f", f"c{prefix}n {prefix}n 0 150f",
            f"x{prefix}line {prefix}p {prefix}n {pads[0]} {pads[1]} channel_{route}"]


def far_end_lines(far, route, pads, prefix):
    """The far end: PAM4 levels 0.45 Vppd into a matched line."""
    return launch_lines(prefix, symbol_pwl(far, FAR_START, EDGE), FAR_SWING / 6, 3, route, pads)


def fclk_lines(stop, route, pads, prefix):
    """The forwarded clock from the far end's timebase, through its own pads and route."""
    wave = clock_pwl(FAR_START + UI / 2 + FCLK_SKEW, 2 * UI, stop + 2 * UI, 1, 0, EDGE)
    return launch_lines(prefix, wave, FCLK_SWING / 2, 1, route, pads)


def stream_lines(levels, start, vdd, names, prefix):
    """PAM4 levels as msb, msbb, lsb, lsbb rails, each from a source through 200 ohm and an inverter."""
    msb = [level >> 1 for level in levels]
    lsb = [level & 1 for level in levels]
    lines = []
    for net, bits in zip(names, (msb, [1 - b for b in msb], lsb, [1 - b for b in lsb])):
        wave = symbol_pwl([1 - b for b in bits], start, 12e-12, 0.0, vdd)
        lines += [f"v{prefix}_{net} {prefix}_{net}s 0 pwl({pwl(wave)})",
                  f"r{prefix}_{net} {prefix}_{net}s {prefix}_{net}i 200",
                  f"x{prefix}_{net} {prefix}_{net}i {net} vdd 0 inv"]
    return lines


def code_lines(prefix, bits, vdd):
    return [f"v{prefix}{i} {prefix}{i} 0 {vdd if bit else 0}" for i, bit in enumerate(bits)]


# running

REFERENCE_VALUE = re.compile(r"Reference value\s*:\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?=\s)")


def followed_environment(folder):
    """ngspice's environment with the start-up file less its `set norefvalue`, which would silence the
    reference values that progress is read from."""
    environment = dict(os.environ)
    given = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if "SPICE_USERINIT_DIR" in os.environ and given.is_file():
        lines = [line for line in given.read_text().splitlines() if line.split() != ["set", "norefvalue"]]
        (folder / "followed").mkdir(exist_ok=True)
        (folder / "followed" / ".spiceinit").write_text("\n".join(lines) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder / "followed")
    return environment


def followed(folder, name, stop, progress):
    """ngspice's output read as it comes, with `progress` told of each nanosecond of simulated time."""
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, env=followed_environment(folder))
    chunks, tail, reached = [], "", 0
    while chunk := process.stdout.read1(65536):
        chunks.append(chunk)
        tail += chunk.decode(errors="replace")
        values = REFERENCE_VALUE.findall(tail)
        tail = tail[-80:]
        if values and float(values[-1]) >= (reached + 1) * 1e-9:
            reached = int(float(values[-1]) / 1e-9)
            progress(f"{name} run at {reached} ns of {stop * 1e9:.1f} ns")
    process.wait()
    return process.returncode, b"".join(chunks).decode(errors="replace")


def run_deck(folder, name, stop, progress=None):
    """Run NAME.sp in folder; the log must be clean and its wrdata file NAME.data must reach `stop`."""
    run_checked(folder, name, stop, progress)
    return m.read_table(folder / f"{name}.data", stop)


def run_checked(folder, name, stop=0.0, progress=None):
    """Run NAME.sp in folder and keep its log as NAME.log; a failing exit or a voiding log line fails the run."""
    if progress is None:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        code, log = done.returncode, done.stdout + done.stderr
    else:
        code, log = followed(folder, name, stop, progress)
    (folder / f"{name}.log").write_text(log)
    try:
        bad = m.ngspice_errors(log)
    except m.MeasureError as error:
        raise ChainError(f"run {name}: {error}") from None
    if code != 0 or bad:
        first = bad[0].strip() if bad else f"exit code {code}"
        raise ChainError(f"ngspice failed in run {name} ({first}); see {folder / (name + '.log')}")


def simulate(folder, name, body, stop, saves, start="op", extra=(), progress=None):
    """Transient of the deck lines `body`, Gear's method first.

    Some of these decks stop with "timestep too small" under one integration method and pass under the other,
    so a run that stops that way is repeated once with the trapezoidal rule. Any other failure, or a second
    stop, fails the run.
    """
    for method in ("gear", "trap"):
        (folder / f"{name}.sp").write_text("\n".join([*body, *transient_lines(stop, saves, name, start, extra, method)]) + "\n")
        try:
            return run_deck(folder, name, stop, progress)
        except ChainError as error:
            stopped = "timestep too small" in (folder / f"{name}.log").read_text().lower()
            if method == "trap" or not stopped:
                raise
            (folder / f"{name}.log").rename(folder / f"{name}.gear.log")


BIAS_CARD = "xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias"
BIAS_NODES = ("iref", "nb_", "xbias.")


def solved_op(folder, stem, lines, failure):
    """Run the op deck `lines` as STEM.sp, its log kept as STEM.log, and read the node voltages it prints to
    STEM.op; a failing exit or a voiding log line raises `failure`."""
    (folder / f"{stem}.sp").write_text("\n".join([*lines, ".control", "op", f"print all > {stem}.op", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    if done.returncode != 0 or m.ngspice_errors(log):
        raise ChainError(f"{failure}; see {folder / (stem + '.log')}")
    return read_operating_point(folder / f"{stem}.op")


def bias_nodeset(folder, name, body):
    """.nodeset lines for the bias from the cell's own operating point, which solves alone at every corner. The
    constant-gm cell has a second state with no current, so a whole front end's op is guided to the cell's on
    state; the FIR timing deck's failure at tt was mended by the solver order below, not by this guide."""
    if BIAS_CARD not in body:
        return []
    kept = [line for line in body[1:] if line.startswith((".include", ".param", ".temp", ".option", ".csparam"))
            or line.split()[:1] in (["vsupply"], ["iref"])]
    point = solved_op(folder, f"{name}_bias", [f"bias of {name}", *kept, BIAS_CARD],
                      f"the bias of {name} did not solve alone")
    return [initial_conditions({node: volts for node, volts in point.items() if node.startswith(BIAS_NODES)},
                               card=".nodeset")]


def operating_point(folder, name, body):
    """Node voltages of the deck lines `body` at their operating point (ngspice's op, with its own stepping),
    the bias guided to its on state. The op runs under the sparse solver first, because under KLU the FIR
    timing deck at tt loses every stepping method from its first iteration (nan at iref), with or without
    the bias nodeset; an op that stops is tried once more under KLU."""
    guided = [*body, *bias_nodeset(folder, name, body)]
    for solver in (".options", ".options klu"):
        try:
            return solved_op(folder, f"{name}_op", [*guided, solver], f"the operating point of {name} did not solve")
        except ChainError:
            if solver != ".options":
                raise
            (folder / f"{name}_op.log").rename(folder / f"{name}_op.sparse.log")


def held_nodes(lines):
    """Nodes of the deck's top level that only voltage sources (ngspice's V and B elements) touch."""
    sources, others = set(), set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] in ".*+":
            continue
        kind = words[0][0].lower()
        nodes = words[1:-1] if kind == "x" else words[1:5] if kind == "n" else words[1:3]
        (sources if kind in "vb" else others).update(node.lower() for node in nodes)
    return sources - others - {"0"}


def start_from(operating, lines):
    """Initial conditions from an operating point for every node that KLU can take one on: a node held by a
    source alone has no matrix entry of its own, so the supply is kept and the other held nodes are left out."""
    held = held_nodes(lines) - {"vdd"}
    return {node: volts for node, volts in operating.items() if node not in held}


def initial_conditions(values, prefix="", card=".ic"):
    """.ic (or .nodeset) lines from node voltages, device-internal nodes left out, a few nodes a line (ngspice
    runs out of memory on one very long .ic line)."""
    items = [f"v({prefix}{node})={volts:.6f}" for node, volts in values.items() if "#" not in node]
    return "\n".join(f"{card} " + " ".join(items[k:k + 16]) for k in range(0, len(items), 16))


def read_operating_point(path):
    """Node voltages of an ngspice `print all` after `op`, as {node: volts}; branch currents are left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ChainError(f"can't read the operating point {path}: {error}") from None
    values = {}
    for node, value in re.findall(r"(?m)^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        values[node.lower()] = float(value)
    if not values:
        raise ChainError(f"no operating point in {path}")
    return values


# the chain

class Chain:
    """The front end between pads and slicers: the characterisation run of the lane."""

    def __init__(self, corner, route, cwire, folder):
        self.corner, self.route, self.cwire, self.folder = corner, route, cwire, folder
        self.far = m.pam4_symbols(CHAIN_SYMBOLS + 40, FAR_SEED, order=7)
        sequence = m.pam4_symbols(TAP_STREAM_OFFSET + CHAIN_SYMBOLS + 40, OUR_SEED, order=15)
        self.ours = sequence[:CHAIN_SYMBOLS + 40]
        self.tap_stream = sequence[TAP_STREAM_OFFSET:]
        self.stop = FAR_START + SETTLE + CHAIN_SYMBOLS * UI

    def deck(self, name, weight, slicer_codes, taps=(TAP_PROBE, 0, 0, 0), delay=CHAIN_DELAY_CODE):
        vdd, long = self.corner.vdd, CTLE_LONG[self.route]
        lines = [f"chain {name}", f".include {self.corner.header}", f".include {self.corner.netlist}",
                 f".include {ROOT / 'build/channel' / f'channel_{self.route}.sp'}", f".param cwire={self.cwire}",
                 f"vsupply vdd 0 {vdd}", "iref vdd iref 10u", "xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias"]
        lines += far_end_lines(self.far, self.route, ("txrx_p", "txrx_n"), "far")
        lines += ["cpadp txrx_p 0 {150f*cspread}", "cpadn txrx_n 0 {150f*cspread}"]

        # our driver, from a stream with real edges
        lines += stream_lines(self.ours, OUR_START, vdd, ["msb", "msbb", "lsb", "lsbb"], "our")
        lines += ["xdriver msb msbb lsb lsbb vsp vsn vdd 0 sst_driver"]
        lines += code_lines("w", m.bits_of(weight, 6), vdd) + code_lines("rp", m.bits_of(4, 3), vdd)
        lines += ["xhybrid txrx_p txrx_n vsp vsn w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 hyb_p hyb_n nb_hyb vdd 0 hybrid"]

        # tap 0 on a stream of its own, the other three on steady data, tap 0's current through a 0 V probe
        lines += stream_lines(self.tap_stream, OUR_START, vdd, ["t0m", "t0mb", "t0l", "t0lb"], "tap")
        lines += code_lines("c0_", m.sign_magnitude(taps[0], 5), vdd)
        lines += ["vtapp hyb_p tap_p 0", "vtapn hyb_n tap_n 0",
                  "xtap0 t0m t0mb t0l t0lb c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 tap_p tap_n nb_fir vdd 0 fir_tap"]
        for tap, code in zip((1, 2, 3), taps[1:]):
            lines += code_lines(f"c{tap}_", m.sign_magnitude(code, 5), vdd)
            lines += [f"xtap{tap} 0 vdd 0 vdd " + " ".join(f"c{tap}_{i}" for i in range(6)) + f" hyb_p hyb_n nb_fir vdd 0 fir_tap"]

        lines += [f"vlong long 0 {vdd if long else 0}", "xctle hyb_p hyb_n long slp sln nb_ctle vdd 0 ctle"]

        # six slicers with their DACs as the equaliser's load, clocked from the bench
        # the slicers are clocked by the clock receiver itself, from the forwarded clock through its own route,
        # so that their apertures and thresholds are those of the lane; the demultiplexer's gates load the clocks
        lines += fclk_lines(self.stop, self.route, ("fclk_p", "fclk_n"), "fc")
        lines += ["cfclkp fclk_p 0 {150f*cspread}", "cfclkn fclk_n 0 {150f*cspread}"]
        lines += code_lines("dly", m.bits_of(delay, 7), vdd)
        lines += ["xclkrx fclk_p fclk_n " + " ".join(f"dly{i}" for i in range(7)) + " clk clkb nb_clk vdd 0 clk_rx"]
        for net in ("clk", "clkb"):
            lines += [f"Nload_{net}_n 0 {net} 0 0 nmos_lvt l=20n nfin=7", f"Nload_{net}_p vdd {net} vdd vdd pmos_lvt l=20n nfin=7",
                      f"cw_{net} {net} 0 {{cwire}}"]
        for s, code in enumerate(slicer_codes):
            clock_net = "clk" if s < 3 else "clkb"
            lines += code_lines(f"th{s}_", m.sign_magnitude(code, 7), vdd)
            lines += [f"xthr{s} " + " ".join(f"th{s}_{i}" for i in range(8)) + f" thp{s} thn{s} nb_thr vdd 0 thr_dac",
                      f"xslicer{s} slp sln thp{s} thn{s} {clock_net} d{s} vdd 0 slicer", f"cd{s} d{s} 0 1f"]
        for net in ("vsp", "vsn", "hyb_p", "hyb_n", "slp", "sln", "tap_p", "tap_n"):
            lines.append(f"cw_{net} {net} 0 {{cwire}}")

        return lines

    def run(self, name, weight, slicer_codes):
        saves = ["v(slp)", "v(sln)", "v(vsp)", "v(vsn)", "i(vtapp)", "i(vtapn)", "v(clk)", "v(clkb)", "i(vsupply)"]
        saves += [f"v(d{s})" for s in range(6)]
        lines = self.deck(name, weight, slicer_codes)
        # the transient solves its own operating point from these: a uic start leaves the devices' internal nodes
        # at 0 V, whose first step kicks the bias diodes by up to 18 mV, and their 1 pF filters take 10 ns to recover
        operating = operating_point(self.folder, name, lines)
        table = simulate(self.folder, name, [*lines, initial_conditions(start_from(operating, lines), card=".nodeset")],
                         self.stop, saves)
        return table, operating


def clock_table(corner, route, cwire, folder, name="clocks"):
    """Edges of clk and clkb at each of DELAY_CODES, one clock receiver per code behind its own pads and route."""
    vdd = corner.vdd
    lines = [f"clock table {name}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'build/channel' / f'channel_{route}.sp'}", f".param cwire={cwire}",
             f"vsupply vdd 0 {vdd}", "iref vdd iref 10u", "xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias"]
    saves = []
    for k, code in enumerate(DELAY_CODES):
        lines += fclk_lines(CLOCK_TABLE_STOP, route, (f"fp{k}", f"fn{k}"), f"fc{k}")
        lines += [f"cfp{k} fp{k} 0 {{150f*cspread}}", f"cfn{k} fn{k} 0 {{150f*cspread}}"]
        lines += code_lines(f"d{k}_", m.bits_of(code, 7), vdd)
        lines += [f"xclk{k} fp{k} fn{k} " + " ".join(f"d{k}_{i}" for i in range(7)) + f" clk{k} clkb{k} nb_clk vdd 0 clk_rx"]
        for net in (f"clk{k}", f"clkb{k}"):
            lines += [f"Nload_{net}_n 0 {net} 0 0 nmos_lvt l=20n nfin={CLOCK_LOAD_FINS[0]}",
                      f"Nload_{net}_p vdd {net} vdd vdd pmos_lvt l=20n nfin={CLOCK_LOAD_FINS[1]}", f"cw_{net} {net} 0 {{cwire}}"]
        saves += [f"v(clk{k})", f"v(clkb{k})"]
    # the receivers' op needs source stepping, which the transient's own op does not reach, so it starts from them
    operating = operating_point(folder, name, lines)
    table = simulate(folder, name, [*lines, initial_conditions(start_from(operating, lines))], CLOCK_TABLE_STOP, saves,
                     start="uic")

    edges = {"clk": [], "clkb": []}
    for k, code in enumerate(DELAY_CODES):
        for net in edges:
            found = m.crossings(table["time"], table[f"v({net}{k})"], vdd / 2, rising=True)
            found = found[found > CLOCK_TABLE_STOP - 0.6e-9]
            if found.size < 2:
                raise ChainError(f"{net} does not toggle at delay code {code} in the clock table run")
            edges[net].append(circular_mean((found - FAR_START) % (2 * UI), 2 * UI))
    return {net: unwrap(np.array(times), 2 * UI) for net, times in edges.items()}


def circular_mean(values, period):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(values) / period)))
    return float(angle % (2 * np.pi) / (2 * np.pi) * period)


def unwrap(times, period):
    return np.unwrap(times * 2 * np.pi / period) * period / (2 * np.pi)


# identification

class Pulse:
    """A symbol response sampled at arbitrary times after its symbol's reference instant."""

    def __init__(self, times, values):
        order = np.argsort(times)
        self.times, self.values = np.asarray(times)[order], np.asarray(values)[order]

    def at(self, offset):
        """Response vector over k (cursor at PRE) for a sample `offset` seconds after its own symbol's instant."""
        return np.interp((np.arange(TAPS) - PRE) * UI + offset, self.times, self.values, left=0.0, right=0.0)

    def __add__(self, other):
        return Pulse(self.times, self.values + np.interp(self.times, other.times, other.values))

    def scaled(self, factor):
        return Pulse(self.times, self.values * factor)


def grid_zero(time, wave, levels, start, lags=range(0, 24), phases=64):
    """Centre of symbol 0 of `levels` in `wave`: the lag and phase of the best correlation, then the middle of the
    run of phases about it whose correlation stays within 1 % of the correlation's swing from the peak. The
    scan spans a UI either side, because the first phase of a flat-topped eye already correlates best."""
    lag, phase, score = m.best_alignment(time, wave, start, levels, lags, phases=16)
    if not score >= 0.8:
        raise ChainError(f"a symbol stream is not found in its waveform (correlation {score:.2f})")
    amplitude = m.level_amplitude(levels).astype(float)
    grid = (np.arange(2 * phases) - phases) * UI / phases
    base = start + lag * UI + phase
    count = min(len(levels) - 1, int((time[-1] - base) / UI) - 2)
    scores = np.array([np.corrcoef(m.sample_grid(time, wave, base, count, offset), amplitude[:count])[0, 1]
                       for offset in grid])
    flat = scores >= scores.max() - 0.01 * (scores.max() - scores.min())
    run = m.open_run(flat, int(np.argmax(scores)))
    if run[0] == 0 or run[1] == grid.size - 1:
        raise ChainError("a symbol stream correlates over more than a UI of phases")
    return base + (grid[run[0]] + grid[run[1]]) / 2


def fit_run(chain, table, zeros=None, lags=None):
    """Inbound, echo and tap-0 pulses at the slicer input, each on its own stream's grid, the offset, the level
    terms and the compression by phase.

    A linear fit per phase first gives the cursor's index in the inbound table and that of the echo's largest
    entry, unless `lags` gives both. The second fit adds the far symbol's orthogonal PAM4 terms at the cursor,
    their products with the symbol before it, the cursor times our own symbol's q2 at the echo's index, and the
    square and cube of the slicer input.
    """
    time = table["time"]
    slicer = table["v(slp)"] - table["v(sln)"]
    if zeros is None:
        zeros = (grid_zero(time, table["v(vsp)"] - table["v(vsn)"], chain.ours, OUR_START - UI),
                 grid_zero(time, table["i(vtapp)"] - table["i(vtapn)"], chain.tap_stream, OUR_START - UI))
    our_zero, tap_zero = zeros
    far, ours = m.level_amplitude(chain.far), m.level_amplitude(chain.ours)

    first = int(np.ceil(SETTLE / UI))
    index = first + np.arange(CHAIN_SYMBOLS - 4)
    setups, linear = [], []
    for p in range(PHASES):
        delay = p * UI / PHASES
        at = FAR_START + index * UI + delay
        our_index = np.floor((at - our_zero + UI / 2) / UI).astype(int)
        tap_index = np.floor((at - tap_zero + UI / 2) / UI).astype(int)
        streams = [(far, index), (ours, our_index), (m.level_amplitude(chain.tap_stream), tap_index)]
        instants = {"inbound": delay,
                    "echo": (at[0] - our_zero + UI / 2) % UI - UI / 2,
                    "tap": (at[0] - tap_zero + UI / 2) % UI - UI / 2}
        samples = np.interp(at, time, slicer)
        setups.append((samples, streams, instants))
        linear.append(m.fit_pulses(samples, streams, TAPS, PRE))

    if lags is None:
        inbound = np.array([responses[0] for responses, _, _ in linear])
        echo = np.array([responses[1] for responses, _, _ in linear])
        lags = (int(np.unravel_index(np.argmax(inbound), inbound.shape)[1]),
                int(np.unravel_index(np.argmax(np.abs(echo)), echo.shape)[1]))
    cursor, echo_cursor = lags

    samples_of = {name: ([], []) for name in ("inbound", "echo", "tap")}
    offsets, residues = [], []
    terms = {name: [] for name in (*LEVEL_NAMES, "square_gain", "cube_gain")}
    for (samples, streams, instants), (responses, offset, _) in zip(setups, linear):
        now = m.stream_response(np.eye(TAPS)[cursor], far, streams[0][1], PRE)
        before = m.stream_response(np.eye(TAPS)[cursor + 1], far, streams[0][1], PRE)
        ours_now = m.stream_response(np.eye(TAPS)[echo_cursor], ours, streams[1][1], PRE)
        levels = [now ** 2 - 5, now ** 3 - 8.2 * now, (now ** 2 - 5) * before, (now ** 3 - 8.2 * now) * before,
                  now * (ours_now ** 2 - 5)]
        fitted = offset + sum(m.stream_response(h, *stream, PRE) for h, stream in zip(responses, streams))
        for _ in range(COMPRESSION_PASSES):
            responses, offset, residue, found = m.fit_pulses(samples, streams, TAPS, PRE,
                                                             terms=[*levels, fitted ** 2, fitted ** 3])
            fitted = offset + sum(m.stream_response(h, *stream, PRE) for h, stream in zip(responses, streams))
            fitted += np.array(levels).T @ found[:len(levels)]
        for name, response in zip(("inbound", "echo", "tap"), responses):
            samples_of[name][0].extend((np.arange(TAPS) - PRE) * UI + instants[name])
            samples_of[name][1].extend(response)
        for name, value in zip(terms, found):
            terms[name].append(value)
        offsets.append(offset)
        residues.append(residue)
    pulses = {name: Pulse(*values) for name, values in samples_of.items()}
    terms = {name: np.array(values) for name, values in terms.items()}
    terms |= dict(cursor=cursor, echo_cursor=echo_cursor, linear_residue=np.array([fit[2] for fit in linear]))
    return pulses, np.array(offsets), np.array(residues), zeros, terms


def slicer_thresholds(table, codes, vdd):
    """Effective threshold (V at the slicer input) and aperture of each slicer from its own decisions.

    For each aperture the clock edges are moved by, a slicer's decisions split its sampled inputs. The three
    slicers of a clock phase share one aperture: where some apertures leave a gap between the two sets for all
    three, the middle of that run of apertures is taken, otherwise the aperture with the least overlap. Each
    threshold sits in the middle of its slicer's gap there.
    """
    time = table["time"]
    slicer = table["v(slp)"] - table["v(sln)"]
    result = []
    for group, clock in (((0, 1, 2), table["v(clk)"]), ((3, 4, 5), table["v(clkb)"])):
        edges = m.crossings(time, clock, vdd / 2, rising=True)
        edges = edges[(edges > FAR_START + SETTLE) & (edges + DECISION_DELAY < time[-1])]
        sampled = np.array([np.interp(edges + aperture, time, slicer) for aperture in APERTURES])
        splits = []
        for s in group:
            decisions = np.interp(edges + DECISION_DELAY, time, table[f"v(d{s})"]) > vdd / 2
            if decisions.all() or not decisions.any():
                raise ChainError(f"slicer {s} at threshold code {codes[s]} decides one way only in the chain")
            low = np.array([row[~decisions].max() for row in sampled])
            high = np.array([row[decisions].min() for row in sampled])
            splits.append((low, high))
        least = np.min([high - low for low, high in splits], axis=0)
        chosen = int(np.argmax(least))
        if least[chosen] > 0:
            first, last = m.open_run(least > 0, chosen)
            chosen = (first + last) // 2
        for s, (low, high) in zip(group, splits):
            result.append(dict(code=codes[s], threshold=(low[chosen] + high[chosen]) / 2, aperture=APERTURES[chosen],
                               gap=high[chosen] - low[chosen]))
    return result


def slicer_table(first, second):
    """Threshold step (V per code), each slicer's offset and the two clock phases' apertures.

    Each slicer's decisions bound its threshold to the gap between the inputs it decided low and high, and a gap
    is wide where the levels leave few samples, so the step and offsets are fitted to the middle of every gap,
    each weighted by its narrowness. A negative gap (decisions that no single threshold explains) is as
    uncertain as a positive one of the same size. The six DACs are alike, so they share one step, and every
    slicer has its own offset: the threshold bends with the code, and an offset fitted to a slicer's own two
    codes holds midway between them, where its threshold is set.
    """
    rows, targets, weights = [], [], []
    for run in (first, second):
        for s, found in enumerate(run):
            rows.append([found["code"]] + [float(s == k) for k in range(6)])
            targets.append(found["threshold"])
            weights.append(1 / (abs(found["gap"]) / 2 + 1e-3))
    rows, targets, weights = np.array(rows, dtype=float), np.array(targets), np.array(weights)
    solution, *_ = np.linalg.lstsq(rows * weights[:, None], targets * weights, rcond=None)
    step = float(solution[0])
    if not step > 0:
        raise ChainError(f"the threshold step is {step * 1e3:.3f} mV a code, not positive")
    fitted = rows @ solution
    halves = np.array([max(found["gap"], 0) / 2 for run in (first, second) for found in run])
    outside = float(np.max(np.abs(fitted - targets) - halves))
    apertures = [np.mean([run[s]["aperture"] for run in (first, second) for s in group]) for group in ((0, 1, 2), (3, 4, 5))]
    return dict(step=step, offsets=[float(offset) for offset in solution[1:]], apertures=apertures,
                gaps=[min(run[s]["gap"] for run in (first, second)) for s in range(6)], outside=outside)


def identify(chain, runs, weights):
    """Pulses, weight and tap sensitivities, offsets and the slicer table from the two chain runs."""
    (table_a, _), (table_b, _) = runs
    pulses_a, offsets_a, residues_a, zeros, terms_a = fit_run(chain, table_a)
    pulses_b, offsets_b, residues_b, _, terms_b = fit_run(chain, table_b, zeros, (terms_a["cursor"], terms_a["echo_cursor"]))
    step = weights[1] - weights[0]
    vdd = chain.corner.vdd
    slicers = slicer_table(slicer_thresholds(table_a, SLICER_CODES["a"], vdd), slicer_thresholds(table_b, SLICER_CODES["b"], vdd))
    return dict(
        weight_reference=weights[0],
        inbound=pulses_a["inbound"], echo=pulses_a["echo"],
        per_weight=(pulses_b["echo"] + pulses_a["echo"].scaled(-1)).scaled(1 / step),
        inbound_per_weight=(pulses_b["inbound"] + pulses_a["inbound"].scaled(-1)).scaled(1 / step),
        tap=(pulses_a["tap"] + pulses_b["tap"]).scaled(0.5 / TAP_PROBE),
        offset=offsets_a, offset_per_weight=(offsets_b - offsets_a) / step,
        residue=float(max(residues_a.max(), residues_b.max())),
        linear_residue=float(max(terms_a["linear_residue"].max(), terms_b["linear_residue"].max())),
        terms={name: (terms_a[name] + terms_b[name]) / 2 for name in (*LEVEL_NAMES, "square_gain", "cube_gain")},
        cursor=terms_a["cursor"], echo_cursor=terms_a["echo_cursor"],
        slicers=slicers, our_zero=zeros[0], tap_zero=zeros[1], edges=edge_phases(table_a, vdd))


def edge_phases(table, vdd):
    """Rising-edge phase of clk and clkb against the far end's timebase, modulo two UI."""
    phases = {}
    for net in ("clk", "clkb"):
        edges = m.crossings(table["time"], table[f"v({net})"], vdd / 2, rising=True)
        edges = edges[edges > FAR_START + SETTLE]
        if edges.size < 4:
            raise ChainError(f"{net} does not toggle in the chain")
        phases[net] = circular_mean((edges - FAR_START) % (2 * UI), 2 * UI)
    return phases


# sampling

def echo_residue(model, our_offset, weight, taps, half, tap_delays=None):
    """Echo left at the slicer input (vector over k) after the weight and the taps, at one instant on our grid.
    tap_delays (4 x 2, s) places tap j's pulse after our symbol at the half select; without it (j + half / 2) UI."""
    lags = [(j + half / 2) * UI for j in range(len(taps))]
    if tap_delays is not None:
        lags = np.asarray(tap_delays, dtype=float)[:, int(half)]
    residue = model["echo"].at(our_offset) + (weight - model["weight_reference"]) * model["per_weight"].at(our_offset)
    for code, lag in zip(taps, lags):
        residue = residue + code * model["tap"].at(our_offset - lag)
    return residue


def levels_at(model, delay, weight):
    """Cursor, residual inbound ISI and offset at `delay` after the far end's symbol boundary, at a weight."""
    inbound = model["inbound"].at(delay) + (weight - model["weight_reference"]) * model["inbound_per_weight"].at(delay)
    cursor = int(np.argmax(inbound))
    phase = delay / UI * PHASES
    offset = np.interp(phase, np.arange(PHASES + 1), np.append(model["offset"], model["offset"][0]))
    offset += (weight - model["weight_reference"]) * np.interp(phase, np.arange(PHASES + 1),
                                                                np.append(model["offset_per_weight"], model["offset_per_weight"][0]))
    return inbound[cursor], np.sum(np.abs(np.delete(inbound, cursor))), offset, cursor


def anchored(table, edges):
    """The clock table moved onto the chain's own edges at CHAIN_DELAY_CODE: the table gives how the edge moves
    with the code, and the chain, whose receiver drives the real slicers, where it lies."""
    moved = {}
    for net, times in table.items():
        offset = (edges[net] - np.interp(CHAIN_DELAY_CODE, DELAY_CODES, times) + UI) % (2 * UI) - UI
        moved[net] = np.asarray(times) + offset
    return moved


def sampling(model, table, lane_our_zero, codes, tap_delays=None):
    """Where the lane samples with a set of codes: both clock groups' instants (modulo a UI after the far end's
    symbol boundary), the cursor's index, size and residual ISI at their mean, and the echo left there."""
    moved = anchored(table, model["edges"])
    apertures = model["slicers"]["apertures"]
    instants = [float((np.interp(codes["delay"], DELAY_CODES, moved[net]) + aperture) % UI)
                for net, aperture in zip(("clk", "clkb"), apertures)]
    middle = circular_mean(instants, UI)
    cursor, isi, _, cursor_index = levels_at(model, middle, codes["weight"])
    our_offset = (FAR_START + middle - lane_our_zero + UI / 2) % UI - UI / 2
    residue = echo_residue(model, our_offset, codes["weight"], codes["taps"], codes["half"], tap_delays)
    return dict(sample_ps=[t * 1e12 for t in instants], aperture_ps=[a * 1e12 for a in apertures],
                cursor_index=cursor_index, cursor_mV=cursor * 1e3, isi_mV=isi * 1e3,
                echo_residue_mV=float(np.sum(np.abs(residue))) * 1e3, fit_residue_mV=model["residue"] * 1e3)


# the model's pulse set

def pulse_set(model, table, lane_our_zero, corner, route, tap_delays=None, tx_delay=None, rx_delay=None):
    """The characterisation as the model's pulse set: rows on the far grid for the inbound wave and on our grid
    for the echo, at PHASES phases, in the lane's own timing. tap_delays (4 x 2, s) places each tap's pulse after
    our symbol with the half select off and on; without it tap j lies (j + half / 2) UI after it. tx_delay and
    rx_delay (s) are the loop timing: from the launching tx_clk2g edge to our grid, and from the sampling instant
    on clk to the capturing rx_clk2g edge."""
    sys.path.insert(0, str(ROOT))
    from model import pulses as pp

    phases = np.arange(PHASES) * UI / PHASES
    ours = phases - UI / 2
    lags = np.array([[(j + half / 2) * UI for half in (0, 1)] for j in range(4)])
    if tap_delays is not None:
        lags = np.asarray(tap_delays, dtype=float)
    if lags.shape != (4, 2):
        raise ValueError(f"tap_delays has shape {lags.shape}, not (4, 2)")
    tap = np.array([[[model["tap"].at(offset - lags[j, half]) for offset in ours] for half in (0, 1)]
                    for j in range(4)])
    inbound = np.array([model["inbound"].at(delay) for delay in phases])

    # the set's pre is the cursor's index at the inbound peak, so that a sampling instant within the UI decides
    # the symbol at pre; every instant moves back by as many UI, which leaves each sample reading the same symbols
    cursor = int(np.unravel_index(np.argmax(inbound), inbound.shape)[1])
    if cursor != model["cursor"]:
        raise ChainError(f"the level terms were fitted at index {model['cursor']}, not at the cursor's {cursor}")
    instants = np.array(anchored(table, model["edges"])["clk"]) + model["slicers"]["apertures"][0]
    return pp.PulseSet(
        corner=corner, route=route, ui=UI, pre=cursor, phases=PHASES,
        inbound=inbound,
        echo=np.array([model["echo"].at(offset) for offset in ours]),
        weight_ref=int(model["weight_reference"]),
        per_weight=np.array([model["per_weight"].at(offset) for offset in ours]),
        inbound_per_weight=np.array([model["inbound_per_weight"].at(delay) for delay in phases]),
        tap=tap, offset=np.array(model["offset"]), our_offset=float((lane_our_zero - UI / 2 - FAR_START) % UI),
        threshold_step=model["slicers"]["step"], slicer_offset=np.array(model["slicers"]["offsets"]),
        delay_code=np.arange(128), delay_time=np.interp(np.arange(128), DELAY_CODES, instants - (cursor - PRE) * UI),
        offset_per_weight=np.array(model["offset_per_weight"]), echo_cursor=model["echo_cursor"], residue=model["residue"],
        **{name: np.array(values) for name, values in model["terms"].items()},
        tap_delay=None if tap_delays is None else lags, tx_delay=tx_delay, rx_delay=rx_delay)
