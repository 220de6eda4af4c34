import json
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import chain as ch
import measure as m

SEEDS = list(range(1, 17))
SIGMA_ONE_FIN = 25e-3
MISMATCHED = ("slicer", "thr_dac", "thr_dac_steer")
WORKERS = 2

# slicer-input levels, and the neighbouring levels of the low, middle and high slicer
LEVELS = np.array([-108e-3, -36e-3, 36e-3, 108e-3])
NEIGHBOURS = ((0, 1), (1, 2), (2, 3))

# clocks and the search of the input
PERIOD = 2 * m.UI
FIRST_EDGE = 50e-12
WARM_CYCLES = 2
WINDOW = (55e-12, 60e-12, 100e-12, 105e-12)
SAMPLE_DELAY = 20e-12
READ_DELAY = 80e-12
ACCUMULATOR = 1e-12
SOURCE_OHMS = 330
LOAD = 1e-15
ANCHOR_SEARCH = (128e-3, 11)
CHECK_SEARCH = (8e-3, 8)

# the pair hands the latch a small imbalance, and under the chain's 2 ps cap the integration error alone moved
# a trip point by 8 mV; at 0.5 ps trip points lie within 0.9 mV of those at 0.125 ps
MAX_STEP = 0.5e-12

# a search must close to this, and a decision of the threshold search that the fitted trip points place
# closer than this (or than 1.5 times the fit's largest miss so far) to its level is taken from a transistor
# trip point instead
GAP_LIMIT = 0.5e-3
CLOSE = 1e-3
PASSES = 10


class OneSided(m.MeasureError):
    pass


class Device:
    def __init__(self, cell, name, nfin):
        self.cell, self.name, self.nfin = cell, name, nfin


# mismatched cells

def subcircuits(text, names):
    """{name: lines} of the named .subckt blocks of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1] if words[1] in names else None
            if current:
                found[current] = [line]
            continue
        if current:
            found[current].append(line)
            if words[:1] and words[0].lower() == ".ends":
                current = None
    missing = [name for name in names if name not in found or found[name][-1].split()[0].lower() != ".ends"]
    if missing:
        raise m.MeasureError(f"the netlist lacks a complete subcircuit {', '.join(missing)}")
    return found


def devices(cells):
    """Transistors of the mismatched cells in netlist order."""
    found = []
    for cell in MISMATCHED:
        for line in cells[cell]:
            words = line.split("$")[0].split()
            if words and words[0][0] in "Nn":
                fins = re.search(r"\bnfin=(\d+)\b", line)
                if not fins or int(fins[1]) < 1:
                    raise m.MeasureError(f"{cell} device {words[0]} has no fin count")
                found.append(Device(cell, words[0], int(fins[1])))
    if not found:
        raise m.MeasureError("the mismatched cells hold no transistor")
    return found


def draw(seed, fins):
    """delvtrand (V) for devices of the given fin counts: normal, sigma 25 mV over the root of the fin count."""
    fins = np.asarray(fins, dtype=float)
    if fins.size == 0 or np.any(~np.isfinite(fins)) or np.any(fins < 1):
        raise m.MeasureError("a fin count is missing or below one")
    return np.random.default_rng(seed).normal(0.0, 1.0, fins.size) * SIGMA_ONE_FIN / np.sqrt(fins)


def seeded_cells(cells, values, suffix):
    """The mismatched cells renamed with `suffix`, every transistor carrying its own delvtrand."""
    values = iter(values)
    lines = []
    for cell in MISMATCHED:
        for line in cells[cell]:
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                words[1] += suffix
            elif words[0][0] in "Nn":
                words.append(f"delvtrand={next(values):.6e}")
            elif words[0][0] in "Xx" and words[-1] in MISMATCHED:
                words[-1] += suffix
            lines.append(" ".join(words))
    return lines


def seed_netlist(cells, seed):
    """Six slicers and their DACs of one seed, as subcircuits slicer_<seed>_<s> and thr_dac_<seed>_<s>."""
    found = devices(cells)
    values = draw(seed, [device.nfin for device in found] * 6)
    lines = []
    for s in range(6):
        lines += seeded_cells(cells, values[s * len(found):(s + 1) * len(found)], f"_{seed}_{s}")
    return lines


# the DAC at every code, from DC

def run_plain(folder, name):
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = m.ngspice_errors(log)
    if done.returncode != 0 or bad:
        first = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise ch.ChainError(f"ngspice failed in run {name} ({first}); see {folder / (name + '.log')}")


def header(corner, args, title, netlist):
    return [title, f".include {corner.header}", f".include {corner.netlist}", f".include {netlist}",
            f".param cwire={args.wire}", f"vsupply vdd 0 {corner.vdd}"]


def bias_voltage(corner, args, netlist):
    """nb_thr at the bias block's operating point."""
    lines = header(corner, args, "slicer bench bias", netlist)
    lines += ["iref vdd iref 10u", "xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias"]
    values = ch.operating_point(corner.folder, "bias", lines)
    if "nb_thr" not in values:
        raise m.MeasureError("the bias operating point has no nb_thr")
    return values["nb_thr"]


def code_bits(vdd):
    """B-source expressions of the sign-magnitude bits c0..c7 of the code on node `code`."""
    magnitude = "floor(abs(v(code)) + 0.5)"
    bits = [f"floor({magnitude}/{1 << k}) - 2*floor({magnitude}/{2 << k})" for k in range(7)]
    return [f"{vdd}*({bit})" for bit in bits] + [f"{vdd}*(v(code) < -0.5 ? 1 : 0)"]


def dac_deck(corner, args, netlist, seed, nb_thr):
    """DC sweep of all six DACs of a seed over codes -127 to 127, with nb_thr held at the bias block's own
    operating point (the DACs' gates draw no current from it)."""
    lines = header(corner, args, f"slicer bench dac transfer seed {seed}", netlist)
    lines += ["vcode code 0 0", f"vnb nb_thr 0 {nb_thr:.6f}"]
    lines += [f"bc{k} c{k} 0 v = {bit}" for k, bit in enumerate(code_bits(corner.vdd))]
    names = [f"d{s}" for s in range(6)]
    for s in range(6):
        lines.append("xthr{0} c0 c1 c2 c3 c4 c5 c6 c7 thp{0} thn{0} nb_thr vdd 0 thr_dac_{1}_{0}".format(s, seed))
    lines += [".options", ".dc vcode -127 127 1", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "run", *[f"let d{s} = v(thp{s}) - v(thn{s})" for s in range(6)],
              f"wrdata dac{seed}.data " + " ".join(names), ".endc", ".end"]
    return lines, names


def read_dac(path, names):
    """Array [DAC, code + 127] of vdiff from the DC sweep's wrdata table."""
    try:
        with open(path) as handle:
            labels = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise m.MeasureError(f"can't read the DAC table {path}: {error}") from None
    if labels[1:] != names or table.shape != (255, len(names) + 1) or not np.all(np.isfinite(table)):
        raise m.MeasureError(f"the DAC table {path} does not hold codes -127 to 127 of every DAC")
    if not np.allclose(table[:, 0], np.arange(-127, 128), atol=1e-6):
        raise m.MeasureError(f"the DAC table {path} does not step the code by one")
    return table[:, 1:].T


def dac_table(corner, args, netlist, seed, nb_thr):
    """The sweep runs without KLU, under which it stops near full scale; a sweep that stops is tried once
    more under KLU before the bench fails."""
    lines, names = dac_deck(corner, args, netlist, seed, nb_thr)
    for solver in (".options", ".options klu"):
        (corner.folder / f"dac{seed}.sp").write_text("\n".join(solver if line == ".options" else line for line in lines) + "\n")
        try:
            run_plain(corner.folder, f"dac{seed}")
            break
        except ch.ChainError:
            if solver != ".options":
                raise
            (corner.folder / f"dac{seed}.log").rename(corner.folder / f"dac{seed}.plain.log")
    return read_dac(corner.folder / f"dac{seed}.data", names)


# trip points by a binary search of the input, one decision a clock cycle

class Probe:
    """One slicer of a seed at one code, with its own DAC, input and search."""

    def __init__(self, slicer, code, centre, span):
        self.slicer, self.code, self.centre, self.span = slicer, int(code), float(centre), float(span)


def edges(phase, cycles):
    return FIRST_EDGE + phase * m.UI + PERIOD * np.arange(WARM_CYCLES + cycles)


def schedule(phase, cycles):
    """Each cycle's step as a fraction of the span, held through the update window after its decision."""
    points = [(0.0, 0.0)]
    for n, edge in enumerate(edges(phase, cycles)[WARM_CYCLES:]):
        height = 2.0 ** -(n + 1)
        points += [(edge + WINDOW[0], 0.0), (edge + WINDOW[1], height), (edge + WINDOW[2], height), (edge + WINDOW[3], 0.0)]
    return points


def search_stop(cycles):
    return edges(1, cycles)[-1] + READ_DELAY + 5e-12


def search_deck(corner, args, netlist, seed, probes, cycles):
    """Each probe's input follows a binary search: after each decision the source moves down by the step if
    the slicer decided high and up if it decided low."""
    vdd, area = corner.vdd, WINDOW[2] - WINDOW[0]
    lines = header(corner, args, f"slicer bench seed {seed}", netlist)
    lines += ["iref vdd iref 10u", "xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias", ".param vcm={vdd - 0.21*rspread}"]
    for phase, net in enumerate(("clk", "clkb")):
        clock = ch.clock_pwl(FIRST_EDGE + phase * m.UI, PERIOD, search_stop(cycles) + PERIOD, vdd, 0.0, ch.CLOCK_EDGE)
        lines += [f"v{net} {net} 0 pwl({ch.pwl(clock)})", f"vstep{net} step{net} 0 pwl({ch.pwl(schedule(phase, cycles))})"]
    saves = []
    for k, probe in enumerate(probes):
        s, net = probe.slicer, ("clk" if probe.slicer < 3 else "clkb")
        lines += [f"vc{k}_{i} c{k}_{i} 0 {vdd if bit else 0}" for i, bit in enumerate(m.sign_magnitude(probe.code, 7))]
        lines += [f"xthr{k} " + " ".join(f"c{k}_{i}" for i in range(8)) + f" thp{k} thn{k} nb_thr vdd 0 thr_dac_{seed}_{s}",
                  f"rck{k} {net} ck{k} 50",
                  f"xslicer{k} inp{k} inn{k} thp{k} thn{k} ck{k} q{k} vdd 0 slicer_{seed}_{s}", f"cq{k} q{k} 0 {LOAD}",
                  f"cacc{k} acc{k} 0 {ACCUMULATOR}", f"racc{k} acc{k} 0 1e12",
                  f"bacc{k} acc{k} 0 i = {ACCUMULATOR * probe.span / area:.6e}*v(step{net})*tanh((v(q{k}) - {vdd / 2})/0.02)",
                  f"bsp{k} sp{k} 0 v = vcm + ({probe.centre:.6e} + v(acc{k}))/2",
                  f"bsn{k} sn{k} 0 v = vcm - ({probe.centre:.6e} + v(acc{k}))/2",
                  f"rsp{k} sp{k} inp{k} {{{SOURCE_OHMS}*rspread}}", f"rsn{k} sn{k} inn{k} {{{SOURCE_OHMS}*rspread}}"]
        saves += [f"v(acc{k})", f"v(q{k})"]
    return lines, saves


def decisions(table, probes, cycles, vdd):
    """(inputs, decided high) of each probe at each search cycle, warm-up cycles left out."""
    time, found = table["time"], []
    for k, probe in enumerate(probes):
        at = edges(0 if probe.slicer < 3 else 1, cycles)[WARM_CYCLES:]
        inputs = probe.centre + np.interp(at + SAMPLE_DELAY, time, table[f"v(acc{k})"])
        high = np.interp(at + READ_DELAY, time, table[f"v(q{k})"]) > vdd / 2
        found.append((inputs, high))
    return found


def trip_point(inputs, high, name):
    """(trip, overlap) from a binary search's decisions in time order.

    The trip point lies midway between the last input decided low and the last decided high. The overlap is how
    far the inputs decided low reach above the lowest input decided high (zero when one trip point explains every
    decision); the slicer's memory of its previous decision makes it positive.
    """
    try:
        inputs = np.asarray(inputs, dtype=float)
    except (TypeError, ValueError):
        raise m.MeasureError(f"{name}: the decision record is garbled") from None
    high = np.asarray(high)
    if inputs.ndim != 1 or inputs.size < 2 or high.shape != inputs.shape or not np.all(np.isfinite(inputs)):
        raise m.MeasureError(f"{name}: the decision record is missing or garbled")
    if high.dtype != bool:
        raise m.MeasureError(f"{name}: a decision is neither high nor low")
    if high.all() or not high.any():
        raise OneSided(f"{name}: every decision is {'high' if high.all() else 'low'}, so the trip point lies "
                             f"outside {inputs.min() * 1e3:.2f} to {inputs.max() * 1e3:.2f} mV")
    low, top = inputs[~high][-1], inputs[high][-1]
    if abs(top - low) > GAP_LIMIT:
        raise m.MeasureError(f"{name}: the search ends {abs(top - low) * 1e3:.3f} mV wide, more than "
                             f"{GAP_LIMIT * 1e3:.1f} mV")
    return (low + top) / 2, max(0.0, inputs[~high].max() - inputs[high].min())


def simulate(folder, name, body, stop, saves):
    """chain.simulate under this bench's own step cap: Gear first, once more under the trapezoidal rule where
    Gear stops with "timestep too small"."""
    for method in ("gear", "trap"):
        lines = [line.replace(f" 0 {ch.MAX_STEP:.3e}", f" 0 {MAX_STEP:.3e}") if line.startswith(".tran") else line
                 for line in ch.transient_lines(stop, saves, name, "op", (), method)]
        if not any(line.startswith(".tran") and line.endswith(f" 0 {MAX_STEP:.3e}") for line in lines):
            raise ch.ChainError(f"run {name}: the transient line does not take the bench's step cap")
        (folder / f"{name}.sp").write_text("\n".join([*body, *lines]) + "\n")
        try:
            return ch.run_deck(folder, name, stop)
        except ch.ChainError:
            stopped = "timestep too small" in (folder / f"{name}.log").read_text().lower()
            if method == "trap" or not stopped:
                raise
            (folder / f"{name}.log").rename(folder / f"{name}.gear.log")


def measure_trips(corner, args, netlist, seed, probes, name, cycles, widen=2):
    """Trip points of the probes; a probe whose decisions all fall one way is searched again over twice the span,
    at most `widen` times."""
    lines, saves = search_deck(corner, args, netlist, seed, probes, cycles)
    table = simulate(corner.folder, name, lines, search_stop(cycles), saves)
    found, again = [], []
    for k, (probe, (inputs, high)) in enumerate(zip(probes, decisions(table, probes, cycles, corner.vdd))):
        try:
            found.append(trip_point(inputs, high, f"seed {seed} slicer {probe.slicer} code {probe.code}"))
        except OneSided:
            if not widen:
                raise
            found.append(None)
            again.append(k)
    if again:
        wider = [Probe(probes[k].slicer, probes[k].code, probes[k].centre, 2 * probes[k].span) for k in again]
        for k, trip in zip(again, measure_trips(corner, args, netlist, seed, wider, f"{name}w", cycles + 1, widen - 1)):
            found[k] = trip
    return found


# the logic's threshold search

def signed(value):
    return value - 256 if value & 0x80 else value


def median_search(decides_high, nearer_upper=None):
    """Median code of one level by the logic's successive approximation: (code, trial codes in order).

    The search runs on offset binary from 0x80 down to bit 0, keeping a trial bit where the slicer decides the
    level high; a trial is its value xor 0x80 read as signed, and -128 is applied as -127. With `nearer_upper`
    the result is rounded to nearest as the logic does: the code found and the one above are both tried, and
    the one above is taken where `nearer_upper(code found)` says the level lies nearer it.
    """
    search, trials = 0x80, []
    for bit in range(7, -1, -1):
        code = max(signed(search ^ 0x80), -127)
        trials.append(code)
        passed = decides_high(code)
        kept = search if passed else search & ~(1 << bit)
        search = kept | (1 << (bit - 1)) if bit else kept
    if nearer_upper is None:
        return signed(search ^ 0x80), trials

    # the logic's last window is on the code that the last trial left untried
    base = signed(search ^ 0x80)
    trials.append(max(base + 1 if passed and search != 0xFF else base, -127))
    if search != 0xFF and nearer_upper(base):
        base += 1
    return base, trials


def midway(low, high):
    """The logic's threshold between two medians: half their sum, rounded to nearest with halves to even."""
    total = int(low) + int(high)
    return (total + (1 if total & 2 else 0)) >> 1


def at_end(code):
    return code <= -127 or code >= 127


def worst(values):
    """(index, value) of the largest magnitude."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise m.MeasureError("an offset is not a number") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise m.MeasureError("no offset, or an offset that is not a number, to take the worst of")
    k = int(np.argmax(np.abs(values)))
    return k, float(values[k])


class TripModel:
    """Trip point of one slicer against its DAC's DC output: a line through the transistor trip points, bent
    through each of them, so that it holds them exactly at their own codes."""

    def __init__(self, vdiff):
        self.vdiff, self.points = np.asarray(vdiff, dtype=float), {}

    def add(self, code, trip):
        self.points[int(code)] = float(trip)

    def line(self):
        codes = np.array(sorted(self.points))
        if codes.size < 2:
            raise m.MeasureError("a slicer has fewer than two trip points to fit")
        x = self.vdiff[codes + 127]
        slope, offset = np.polyfit(x, [self.points[c] for c in codes], 1)
        order = np.argsort(x)
        residues = np.array([self.points[c] for c in codes]) - (offset + slope * x)
        return slope, offset, x[order], residues[order]

    def __call__(self, code):
        slope, offset, x, residues = self.line()
        v = self.vdiff[int(code) + 127]
        return float(offset + slope * v + np.interp(v, x, residues))


def search_slicer(model, slicer, margin):
    """Both medians, the threshold and the trial codes whose fitted trip point lies within `margin` of the level."""
    medians, close = [], set()
    for level in (LEVELS[i] for i in NEIGHBOURS[slicer % 3]):
        median, trials = median_search(lambda code, level=level: model(code) < level,
                                       lambda code, level=level: 2 * level > model(max(code, -127)) + model(code + 1))
        medians.append(median)
        close |= {code for code in trials if code not in model.points and abs(model(code) - level) < margin}
    return medians, midway(*medians), close


def anchor_code(vdiff, slicer):
    """The code whose DAC output is nearest the neighbouring level farther from zero (the upper one for the
    middle slicer)."""
    level = LEVELS[(0, 2, 3)[slicer % 3]]
    return int(np.argmin(np.abs(vdiff - level))) - 127


def run_seed(corner, args, netlist, seed, table):
    """Raw and trimmed trip points of the six slicers of one seed."""
    models = [TripModel(table[s]) for s in range(6)]
    span, cycles = ANCHOR_SEARCH
    probes = [Probe(s, code, 0.0 if code == 0 else float(table[s][code + 127]), span)
              for s in range(6) for code in (0, anchor_code(table[s], s))]
    trips = measure_trips(corner, args, netlist, seed, probes, f"seed{seed}_anchors", cycles)
    overlap = max(found[1] for found in trips)
    for probe, (trip, _) in zip(probes, trips):
        models[probe.slicer].add(probe.code, trip)
    raw = [models[s].points[0] for s in range(6)]

    # the search on the fitted line, with every close decision and the threshold taken from transistor trip points
    span, cycles = CHECK_SEARCH
    errors = [0.0] * 6
    for attempt in range(1, PASSES + 1):
        found = [search_slicer(models[s], s, max(CLOSE, 1.5 * errors[s])) for s in range(6)]
        for s, (medians, threshold, _) in enumerate(found):
            if any(at_end(code) for code in (*medians, threshold)):
                raise m.MeasureError(f"seed {seed} slicer {s}: the threshold search reaches the end of the DAC "
                                     f"(medians {medians[0]} and {medians[1]}, threshold {threshold})")
        probes = [Probe(s, code, models[s](code), span) for s, (_, threshold, close) in enumerate(found)
                  for code in sorted(close | {threshold}) if code not in models[s].points]
        if not probes:
            break
        trips = measure_trips(corner, args, netlist, seed, probes, f"seed{seed}_pass{attempt}", cycles)
        for probe, (trip, memory) in zip(probes, trips):
            errors[probe.slicer] = max(errors[probe.slicer], abs(trip - probe.centre))
            overlap = max(overlap, memory)
            models[probe.slicer].add(probe.code, trip)
    else:
        raise m.MeasureError(f"seed {seed}: the threshold search still asks for new transistor trip points after "
                             f"{PASSES} passes")

    rows = []
    for s, (medians, threshold, _) in enumerate(found):
        ideal = np.mean([LEVELS[i] for i in NEIGHBOURS[s % 3]])
        rows.append(dict(seed=seed, slicer=s, raw=raw[s], medians=medians, code=threshold,
                         trimmed=models[s].points[threshold] - ideal, fit_error=errors[s], overlap=overlap,
                         trip_points=len(models[s].points), passes=attempt,
                         step=(models[s](medians[1]) - models[s](medians[0])) / (medians[1] - medians[0])))
    return rows


def run(corner, args):
    cells = subcircuits(corner.netlist.read_text(), MISMATCHED)
    netlist = corner.folder / "mismatch.spice"
    netlist.write_text("\n".join(line for seed in SEEDS for line in seed_netlist(cells, seed)) + "\n")
    nb_thr = bias_voltage(corner, args, netlist)

    def one_seed(seed):
        return run_seed(corner, args, netlist, seed, dac_table(corner, args, netlist, seed, nb_thr))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = [row for found in pool.map(one_seed, SEEDS) for row in found]

    (corner.folder / "slicer.json").write_text(json.dumps(rows, indent=1) + "\n")
    raw_at, raw = worst([row["raw"] for row in rows])
    trim_at, trimmed = worst([row["trimmed"] for row in rows])
    middle = [row["trimmed"] for row in rows if row["slicer"] % 3 == 1]
    outer = [row["trimmed"] for row in rows if row["slicer"] % 3 != 1]
    figures = {"offset_trimmed_mV": abs(trimmed) * 1e3, "offset_raw_mV": abs(raw) * 1e3,
               "offset_trimmed_middle_mV": abs(worst(middle)[1]) * 1e3, "offset_trimmed_outer_mV": abs(worst(outer)[1]) * 1e3,
               "offset_raw_sigma_mV": float(np.std([row["raw"] for row in rows])) * 1e3,
               "offset_trimmed_sigma_mV": float(np.std([row["trimmed"] for row in rows])) * 1e3,
               "worst_trimmed_seed": rows[trim_at]["seed"], "worst_trimmed_slicer": rows[trim_at]["slicer"],
               "worst_trimmed_code": rows[trim_at]["code"], "worst_raw_seed": rows[raw_at]["seed"],
               "worst_raw_slicer": rows[raw_at]["slicer"],
               "threshold_step_mV": float(np.mean([row["step"] for row in rows])) * 1e3,
               "trip_fit_error_mV": max(row["fit_error"] for row in rows) * 1e3,
               "trip_points": sum(row["trip_points"] for row in rows), "passes_most": max(row["passes"] for row in rows),
               "decision_memory_mV": max(row["overlap"] for row in rows) * 1e3,
               "seeds": len(SEEDS), "first_seed": SEEDS[0], "sigma_one_fin_mV": SIGMA_ONE_FIN * 1e3}
    figures |= {f"level_{k}_mV": level * 1e3 for k, level in enumerate(LEVELS)}
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    return figures
