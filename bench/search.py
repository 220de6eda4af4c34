from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure as m

UI = m.UI
TAPS, PRE = 12, 2
WEIGHT_NOMINAL, WEIGHT_STEP = 32, 8
FIR_PROBE = 16
RP_NOMINAL = 4
APERTURE = 3e-12
PROBE_STOP = 5.5e-9
PHASES = 16


def probe_runs(lane, rise):
    """Three short lane runs that differ in weight, first tap and delay code, run side by side."""
    import lane as top
    long = lane.route == "long"
    settings = {
        "probe_a": dict(weight=WEIGHT_NOMINAL, taps=[0, 0, 0, 0], delay=0),
        "probe_b": dict(weight=WEIGHT_NOMINAL + WEIGHT_STEP, taps=[0, 0, 0, 0], delay=127),
        "probe_c": dict(weight=WEIGHT_NOMINAL, taps=[FIR_PROBE, 0, 0, 0], delay=64),
    }
    saves = ["v(xlane.slp)", "v(xlane.sln)", "v(xlane.vsp)", "v(xlane.vsn)", "v(xlane.clk)"]

    def one(name):
        setting = settings[name]
        codes = top.code_nets(weight=setting["weight"], rp=RP_NOMINAL, long=long, taps=setting["taps"], lag=0, half=0,
                              thresholds=[0] * 6, delay=setting["delay"])
        return name, lane.simulate(name, codes, PROBE_STOP, saves, rise)

    lane.start_state("xlane.")
    with ThreadPoolExecutor(max_workers=3) as pool:
        return {name: (table, settings[name]) for name, table in pool.map(one, settings)}


def our_timing(lane, table):
    """Time at which our symbol 0 is at the driver output, from its correlation with our sequence."""
    driver = table["v(xlane.vsp)"] - table["v(xlane.vsn)"]
    lag, phase, score = m.best_alignment(table["time"], driver, lane.our_start, lane.ours, range(0, 48))
    if score < 0.8:
        raise m.MeasureError(f"our symbols are not found at the driver output (correlation {score:.2f})")
    return lane.our_start + lag * UI + phase


def pulses(lane, table, start):
    """Inbound and echo responses at the slicer input for each of PHASES sampling points across the UI."""
    import lane as top
    time, slicer = table["time"], table["v(xlane.slp)"] - table["v(xlane.sln)"]
    our_zero = our_timing(lane, table)
    count = int((time[-1] - start) / UI) - 1
    result = []
    for phase in np.arange(PHASES) * UI / PHASES:
        at = start + phase + UI * np.arange(count)
        samples = np.interp(at, time, slicer)
        far_index = np.floor((at - top.FAR_START) / UI).astype(int)
        our_index = np.floor((at - our_zero + UI / 2) / UI).astype(int)
        (inbound, echo), offset, residue = m.fit_pulses(
            samples, [(m.level_amplitude(lane.far), far_index), (m.level_amplitude(lane.ours), our_index)], TAPS, PRE)
        result.append(dict(phase=phase, inbound=inbound, echo=echo, offset=offset, residue=residue))
    return result


def eye_estimate(inbound):
    cursor = int(np.argmax(inbound))
    isi = np.sum(np.abs(np.delete(inbound, cursor)))
    return inbound[cursor] - 3 * isi, cursor


def shifted(response, lag):
    out = np.zeros_like(response)
    if lag < response.size:
        out[lag:] = response[:response.size - lag]
    return out


def solve_echo(echo, per_weight, per_tap):
    """Weight step and four tap codes that null the echo response, over the lag window; (weight step, taps, lag)."""
    best = None
    usable_weight = np.max(np.abs(per_weight)) > 1e-6
    usable_taps = np.max(np.abs(per_tap)) > 1e-6
    for lag in range(8) if usable_taps else [0]:
        columns = ([per_weight] if usable_weight else []) + ([shifted(per_tap, lag + i) for i in range(4)] if usable_taps else [])
        if not columns:
            return 0, [0, 0, 0, 0], 0
        solution, *_ = np.linalg.lstsq(np.array(columns).T, -echo, rcond=None)
        weight = int(np.clip(np.round(solution[0]), -WEIGHT_NOMINAL, 63 - WEIGHT_NOMINAL)) if usable_weight else 0
        taps = [int(np.clip(np.round(c), -31, 31)) for c in solution[int(usable_weight):]] if usable_taps else [0, 0, 0, 0]
        left = echo + weight * per_weight + sum(c * shifted(per_tap, lag + i) for i, c in enumerate(taps) if usable_taps)
        score = float(np.sum(left ** 2))
        if best is None or score < best[0]:
            best = (score, weight, taps, lag)
    return best[1], best[2], best[3]


def rising_edges(table, vdd, after):
    import lane as top
    edges = top.crossings(table["time"], table["v(xlane.clk)"], vdd / 2, rising=True)
    edges = edges[edges > after]
    if edges.size < 2:
        raise m.MeasureError("the receive clock does not toggle in a probe run")
    return edges


def choose_delay(edge_by_code, sample_time):
    """Delay code whose clock edge lands on the eye centre, nearest mid-range among the best.

    edge_by_code: {code: rising-edge time} for three codes; delay between them is interpolated.
    """
    codes = sorted(edge_by_code)
    times = [edge_by_code[c] for c in codes]
    fit = np.polyfit(codes, times, 2)
    candidates = np.arange(128)
    edge = np.polyval(fit, candidates) + APERTURE
    miss = (edge - sample_time + UI / 2) % UI - UI / 2
    good = np.abs(miss) <= np.abs(miss).min() + 1.5e-12
    return int(candidates[good][np.argmin(np.abs(candidates[good] - 64))]), float(np.polyval(fit, 127) - np.polyval(fit, 0))


def threshold_step(lane, common_mode):
    """Slicer-input volts per threshold code and the offset, from banks of slicers at codes +100 and -100."""
    import lane as top
    vdd, nominal = lane.corner.vdd, 100 * 2.3e-3
    levels = nominal * np.linspace(0.85, 1.15, 41)
    lines = ["lane threshold step", f".include {lane.corner.header}", f".include {lane.corner.netlist}",
             f".param cwire={lane.cwire}", f"vsupply vdd 0 {vdd}", "iref vdd iref 10u",
             "xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias",
             f"vclock clocks 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)", "rclock clocks clk 50"]
    for sign, name in ((1, "pos"), (-1, "neg")):
        bits = top.sign_magnitude(100 * sign, 7)
        lines += [f"vcode_{name}{i} code_{name}{i} 0 {vdd * bit}" for i, bit in enumerate(bits)]
        lines.append(f"xdac_{name} " + " ".join(f"code_{name}{i}" for i in range(8)) + f" thp_{name} thn_{name} nb_thr vdd 0 thr_dac")
        for k, level in enumerate(levels):
            volts = sign * level
            lines += [f"vin_{name}{k}p in_{name}{k}p 0 {common_mode + volts / 2:.6f}",
                      f"vin_{name}{k}n in_{name}{k}n 0 {common_mode - volts / 2:.6f}",
                      f"xs_{name}{k} in_{name}{k}p in_{name}{k}n thp_{name} thn_{name} clk q_{name}{k} vdd 0 slicer",
                      f"cq_{name}{k} q_{name}{k} 0 0.3f"]
    names = [f"v(q_{name}{k})" for name in ("pos", "neg") for k in range(len(levels))]
    lines += [lane.start_state(""), ".options klu method=gear", f".tran 1p 1.5n 0 {top.MAX_STEP:.3e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "linearize " + " ".join(names), "wrdata threshold.data " + " ".join(names), ".endc", ".end"]
    (lane.corner.folder / "threshold.sp").write_text("\n".join(lines) + "\n")
    table = lane.run_deck("threshold", 1.5e-9)
    read = lambda name, k: np.interp(1.47e-9, table["time"], table[f"v(q_{name}{k})"]) > vdd / 2
    positive = [read("pos", k) for k in range(len(levels))]
    negative = [not read("neg", k) for k in range(len(levels))]
    edges = []
    for sign, decided in ((1, positive), (-1, negative)):
        if decided[0] or not decided[-1] or any(a and not b for a, b in zip(decided, decided[1:])):
            raise m.MeasureError(f"the threshold bank at code {100 * sign} does not switch once inside its range")
        k = decided.index(True)
        edges.append(sign * (levels[k - 1] + levels[k]) / 2)
    return (edges[0] - edges[1]) / 200, (edges[0] + edges[1]) / 2


def find_codes(lane, rise):
    """Weight, taps, thresholds and delay from three probe runs of the lane at this corner."""
    runs = probe_runs(lane, rise)
    start = lane.our_start + 1.2e-9
    fitted = {name: pulses(lane, table, start) for name, (table, _) in runs.items()}

    a, b, c = fitted["probe_a"], fitted["probe_b"], fitted["probe_c"]
    best = max(range(PHASES), key=lambda p: eye_estimate(a[p]["inbound"])[0])
    per_weight = (b[best]["echo"] - a[best]["echo"]) / WEIGHT_STEP
    per_tap = (c[best]["echo"] - a[best]["echo"]) / FIR_PROBE
    weight_step, taps, lag = solve_echo(a[best]["echo"], per_weight, per_tap)

    # the weight scales the inbound gain too, so thresholds follow it
    cursor = eye_estimate(a[best]["inbound"])[1]
    per_weight_inbound = (b[best]["inbound"][cursor] - a[best]["inbound"][cursor]) / WEIGHT_STEP
    cursor_value = a[best]["inbound"][cursor] + weight_step * per_weight_inbound
    offset = a[best]["offset"] + weight_step * (b[best]["offset"] - a[best]["offset"]) / WEIGHT_STEP
    volts = [offset - 2 * cursor_value, offset, offset + 2 * cursor_value]
    table = runs["probe_a"][0]
    common_mode = float(np.mean((table["v(xlane.slp)"] + table["v(xlane.sln)"]) / 2))
    step, zero = threshold_step(lane, common_mode)
    thresholds = [int(np.clip(np.round((v - zero) / step), -127, 127)) for v in volts] * 2

    vdd = lane.corner.vdd
    reference = rising_edges(runs["probe_a"][0], vdd, start)[0]
    edge_by_code = {0: reference}
    for name in ("probe_c", "probe_b"):
        table, setting = runs[name]
        edges = rising_edges(table, vdd, start)
        previous = max(edge_by_code.values())
        edge_by_code[setting["delay"]] = edges[np.argmax(edges >= previous - 2e-12)]
    delay, delay_range = choose_delay(edge_by_code, start + a[best]["phase"])

    return dict(weight=WEIGHT_NOMINAL + weight_step, rp=RP_NOMINAL, long=lane.route == "long", taps=taps, lag=lag, half=0,
                thresholds=thresholds, delay=delay, delay_range_ps=delay_range * 1e12,
                probe_eye_mV=eye_estimate(a[best]["inbound"])[0] * 2e3, probe_cursor_mV=cursor_value * 1e3,
                threshold_step_mV=step * 1e3)
