import json
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import chain as ch
import lane as ln
import measure as m

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import pulses as pp  # noqa: E402

UI = m.UI
FREQUENCIES = np.linspace(0.0, 8e9, 33)
WEIGHTS = (ch.WEIGHT_REFERENCE, ch.WEIGHT_REFERENCE + ch.WEIGHT_STEP)
RP_REFERENCE = 4
RP_PROBE = 2
LEVELS = (0, 1, 2, 3)
TAPS, PRE = 10, 1
PHASES = 16
OUTBOUND_SYMBOLS = 48
INBOUND_SYMBOLS = 28
ECHO_SYMBOLS = 28
# with no channel the launch lands whole on the pad, so the long route's main cursor stands for it
INBOUND_VPPD = 0.32
PULSE_LEVEL = 1
WORKERS = 2

# the bench has no clock receiver or threshold sweep, so the pulse set takes a straight delay line near the lane's
# own slope with the reset code at the inbound peak, the chain's threshold step at tt, no slicer offsets, and an
# inbound gain that follows (a - 1) / 2
DELAY_STEP = 1.25e-12
DELAY_RESET = 64
THRESHOLD_STEP = 2.8e-3
INBOUND_PER_CODE = 0.0082
# the chain's clk aperture at tt stands in for the slicers' own, because the bench's few dozen sign decisions
# leave every aperture of the chain's scan open
CLK_APERTURE = 3e-12

# every source steps at START + n UI with the same edge, clocks included, because ngspice cuts its step at each
# corner of a source and corners a few ps apart cost more than the devices
START = 100e-12
EDGE = 12e-12
MAX_STEP = ch.MAX_STEP
START_S, STEP_S = -PRE * UI, UI / PHASES
SAVES = ["v(padp)", "v(padn)", "v(srcp)", "v(srcn)", "v(slp)", "v(sln)"]
DRIVER_SAVES = ["v(vsp)", "v(vsn)"]

# the lane's launch runs release txrst one quarter-rate period earlier than the lane does, at the same clock phase,
# and stop once the measurement has what it needs
LAUNCH_RELEASE = ln.RESET_RELEASE - 4 * UI
SER2_CLOCK_STOP = 2e-9
TX_TIMING_STOP = 2.75e-9

# forwarded-clock phases (UI, against our transmit clock) of the logic's weight-only bring-ups, over the word
CLOCK_PHASES = (0.0, 2.0, 4.0, 6.0)


class HybridError(ch.ChainError):
    pass


# the front end behind the termination

def stop_time(symbols):
    return START + symbols * UI + EDGE


def deck(corner, cwire, name, weight, ours, far, rp=RP_REFERENCE):
    """Our driver sends `ours` and the termination's source sends `far` (None for a quiet source), one level a UI."""
    vdd, stop = corner.vdd, stop_time(len(ours))
    lines = [f"hybrid bench {name}", f".include {corner.header}", f".include {corner.netlist}", f".param cwire={cwire}",
             f"vsupply vdd 0 {vdd}", "iref vdd iref 10u", "xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias"]

    # driver, hybrid and the four taps at code 0
    lines += stream_lines(ours, vdd)
    lines += ["xdriver msb msbb lsb lsbb vsp vsn vdd 0 sst_driver"]
    lines += ch.code_lines("w", m.bits_of(weight, 6), vdd) + ch.code_lines("rp", m.bits_of(rp, 3), vdd)
    lines += ["xhybrid padp padn vsp vsn w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 hyb_p hyb_n nb_hyb vdd 0 hybrid"]
    lines += [f"xtap{t} 0 vdd 0 vdd 0 0 0 0 0 0 hyb_p hyb_n nb_fir vdd 0 fir_tap" for t in range(4)]

    # equaliser with short peaking, six slicers and their DACs at code 0
    lines += ["vlong long 0 0", "xctle hyb_p hyb_n long slp sln nb_ctle vdd 0 ctle"]
    for net, delay in (("clk", 0.0), ("clkb", UI)):
        wave = ch.clock_pwl(START + delay, 2 * UI, stop, vdd, 0, EDGE)
        lines += [f"v{net} {net}s 0 pwl({ch.pwl(wave)})", f"r{net} {net}s {net} 50"]
    for s in range(6):
        lines += [f"xthr{s} " + " ".join(["0"] * 8) + f" thp{s} thn{s} nb_thr vdd 0 thr_dac",
                  f"xslicer{s} slp sln thp{s} thn{s} {'clk' if s < 3 else 'clkb'} d{s} vdd 0 slicer", f"cd{s} d{s} 0 1f"]

    # pads into the termination, whose source launches the inbound wave
    # the termination stays at 50 ohm at every corner, as the far end's does, so the weight's null moves with our own r
    amplitude = [0] if far is None else list(m.level_amplitude(far))
    for side, sign in (("p", 1), ("n", -1)):
        wave = ch.symbol_pwl(amplitude, START, EDGE, ch.CM, sign * INBOUND_VPPD / 6)
        lines += [f"vsrc{side} src{side} 0 pwl({ch.pwl(wave)})", f"rterm{side} src{side} pad{side} 50",
                  f"cpad{side} pad{side} 0 {{150f*cspread}}"]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in ("vsp", "vsn", "hyb_p", "hyb_n", "slp", "sln")]
    return lines


def stream_lines(levels, vdd):
    """Our levels on the driver's four rails, each from a source through 200 ohm and an inverter."""
    msb = np.asarray(levels) >> 1
    lsb = np.asarray(levels) & 1
    lines = []
    for net, bits in zip(("msb", "msbb", "lsb", "lsbb"), (msb, 1 - msb, lsb, 1 - lsb)):
        wave = ch.symbol_pwl(list(1 - bits), START, EDGE, 0.0, vdd)
        lines += [f"v{net} {net}s 0 pwl({ch.pwl(wave)})", f"r{net} {net}s {net}i 200", f"x{net} {net}i {net} vdd 0 inv"]
    return lines


def simulate(corner, cwire, name, weight, ours, far, rp=RP_REFERENCE, saves=SAVES):
    """Transient from the operating point, Gear's method first and the trapezoidal rule where Gear stops short.

    At ss_cold the transient's own operating point can run out of source steps (trouble at iref) where a plain op
    of the same deck solves, so a run that stops under both methods is repeated once from that op as a nodeset.
    """
    stop = stop_time(len(ours))
    body = deck(corner, cwire, name, weight, ours, far, rp)
    for attempt, method in enumerate(("gear", "trap", "gear")):
        start = []
        if attempt == 2:
            try:
                start = [ch.initial_conditions(ch.start_from(ch.operating_point(corner.folder, name, body), body),
                                               card=".nodeset")]
            except (ch.ChainError, m.MeasureError) as error:
                raise HybridError(str(error)) from None
        lines = [*body, *start, f".options klu method={method}", f".tran {EDGE / 12:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
                 ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "save " + " ".join(saves), "run",
                 f"wrdata {name}.data " + " ".join(saves), ".endc", ".end"]
        (corner.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        try:
            return ch.run_deck(corner.folder, name, stop)
        except (ch.ChainError, m.MeasureError) as error:
            stopped = "timestep too small" in (corner.folder / f"{name}.log").read_text().lower()
            if attempt == 2 or not stopped:
                raise HybridError(str(error)) from None
            (corner.folder / f"{name}.log").rename(corner.folder / f"{name}.{method}{attempt}.log")


# responses and gains

def fit(time, value, streams, offsets=False):
    """Symbol responses of `value` to each stream, PHASES samples a UI from PRE UI before the symbol's edge, and the
    largest rms misfit of a phase.

    streams: amplitudes sent from START, one a UI, each held at its first value before START. Every phase has its
    own offset in each half of the slicers' clock, because their kickback repeats every two UI. With `offsets`
    the two offsets of every phase are returned too, as rows of PHASES.
    """
    time, value = m.waveforms(time, value)
    count = int((time[-1] - START) / UI + 1e-6)
    unknowns = TAPS * len(streams) + 2
    if count < 2 * unknowns:
        raise HybridError(f"the waveform holds {max(count, 0)} symbols, too few to fit {unknowns} terms")
    histories = []
    for amplitudes in streams:
        amplitudes = np.asarray(amplitudes, dtype=float)
        if amplitudes.ndim != 1 or amplitudes.size < count or not np.all(np.isfinite(amplitudes)):
            raise HybridError(f"a stream holds {amplitudes.size} symbols or a value that is not a number, against "
                              f"the {count} symbols of the waveform")
        histories.append(np.concatenate([np.full(TAPS, amplitudes[0]), amplitudes]))
    index = TAPS + np.arange(count)
    parity = np.arange(count) % 2
    columns = [m.stream_response(np.eye(TAPS)[k], history, index, PRE) for history in histories for k in range(TAPS)]
    matrix = np.array(columns + [parity == 0, parity == 1], dtype=float).T
    pulses = np.zeros((len(streams), TAPS * PHASES))
    halves = np.zeros((2, PHASES))
    misfit = 0.0
    for p in range(PHASES):
        samples = np.interp(START + (np.arange(count) + p / PHASES) * UI, time, value)
        solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        misfit = max(misfit, float(np.sqrt(np.mean((samples - matrix @ solution) ** 2))))
        for s in range(len(streams)):
            pulses[s, p::PHASES] = solution[s * TAPS:(s + 1) * TAPS]
        halves[:, p] = solution[-2:]
    times = (np.arange(TAPS * PHASES) / PHASES - PRE) * UI
    if offsets:
        return [(times, pulse) for pulse in pulses], misfit, halves
    return [(times, pulse) for pulse in pulses], misfit


def spectrum(pulse, frequencies=FREQUENCIES):
    """Fourier transform of a pulse sampled evenly in time, at each frequency."""
    times, values = (np.asarray(x, dtype=float) for x in pulse)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise HybridError("a pulse needs time and value rows of equal length, two samples or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise HybridError("a pulse holds a value that is not a number")
    steps = np.diff(times)
    if not steps[0] > 0 or not np.allclose(steps, steps[0], rtol=1e-6, atol=0):
        raise HybridError("a pulse's samples are not evenly spaced in time")
    return steps[0] * np.exp(-2j * np.pi * np.outer(frequencies, times)) @ values


def gain(output, wave, frequencies=FREQUENCIES):
    """Complex gain from a wave to an output, as the ratio of the spectra of their responses to the same symbols."""
    reference = spectrum(wave, frequencies)
    if not np.abs(reference).min() > 1e-3 * np.abs(reference).max():
        raise HybridError("the reference wave has next to no content somewhere in the band")
    return spectrum(output, frequencies) / reference


def null_weight(residues, weights):
    """Weight code, as a real number, at which the residue spectrum is least in the least-squares sense, from the
    residue spectra at two codes and a residue linear in the code."""
    first, second = (np.asarray(r, dtype=complex) for r in residues)
    if first.shape != second.shape or first.ndim != 1:
        raise HybridError("the two residue spectra differ in shape")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise HybridError("a residue spectrum holds a value that is not a number")
    slope = (second - first) / (weights[1] - weights[0])
    if not np.vdot(slope, slope).real > 0:
        raise HybridError("the residue does not move with the weight")
    return weights[0] - np.vdot(slope, first).real / np.vdot(slope, slope).real


def worst_ratio(inbound, outbound, frequencies=FREQUENCIES):
    """(suppression dB, row, frequency) of the smallest |inbound| / |outbound| over rows (levels) and frequencies."""
    inbound, outbound = np.abs(np.atleast_2d(inbound)), np.abs(np.atleast_2d(outbound))
    if inbound.shape != outbound.shape or inbound.shape[1] != np.size(frequencies):
        raise HybridError("the inbound and outbound gains differ in shape")
    if not (np.all(np.isfinite(inbound)) and np.all(np.isfinite(outbound))):
        raise HybridError("a gain is not a number")
    if not np.all(outbound > 0) or not np.all(inbound > 0):
        raise HybridError("a gain is zero, so the ratio has no value")
    ratio = inbound / outbound
    row, column = np.unravel_index(int(np.argmin(ratio)), ratio.shape)
    return float(20 * np.log10(ratio[row, column])), int(row), float(np.asarray(frequencies)[column])


# the bench

def full_swing(rails):
    """The response to a symbol that steps both rails, from each rail's own response."""
    return rails[0][0], rails[0][1] + rails[1][1]


def differential(table, net):
    return table[f"v({net}p)"] - table[f"v({net}n)"]


def outbound_run(corner, cwire, name, weight, rp=RP_REFERENCE):
    """Our PRBS into the quiet termination: the residue's response at the equaliser's output and the outbound wave's
    at the pad, each to a symbol that steps both rails."""
    ours = m.pam4_symbols(OUTBOUND_SYMBOLS, ch.OUR_SEED, order=15)
    table = simulate(corner, cwire, name, weight, ours, None, rp)
    rails = [2 * (ours >> 1) - 1, 2 * (ours & 1) - 1]
    residue, output_misfit = fit(table["time"], differential(table, "sl"), rails)
    wave, pad_misfit = fit(table["time"], differential(table, "pad"), rails)
    return {"weight": weight, "rp": rp, "residue": list(full_swing(residue)[1]), "wave": list(full_swing(wave)[1]),
            "output_misfit_mV": output_misfit * 1e3, "pad_misfit_mV": pad_misfit * 1e3}


def echo_run(corner, cwire, name, weight, rp=RP_REFERENCE):
    """Our PRBS into the quiet termination, shorter: the echo at the slicer input on our PAM4 amplitudes, its
    offset at every phase, and the delay from the streams' symbol boundaries to the driver output's."""
    ours = m.pam4_symbols(ECHO_SYMBOLS, ch.OUR_SEED, order=15)
    table = simulate(corner, cwire, name, weight, ours, None, rp, saves=SAVES + DRIVER_SAVES)
    (echo,), misfit, halves = fit(table["time"], differential(table, "sl"), [m.level_amplitude(ours)], offsets=True)
    return {"weight": weight, "rp": rp, "echo": list(echo[1]), "offset": list(halves.mean(axis=0)),
            "output_misfit_mV": misfit * 1e3, "driver_delay_s": driver_delay(table, ours)}


def driver_delay(table, ours):
    """From a symbol boundary of the driver's input streams (START + n UI) to the same boundary at its output."""
    try:
        zero = ch.grid_zero(table["time"], differential(table, "vs"), ours, START - UI, lags=range(0, 4))
    except (ch.ChainError, m.MeasureError) as error:
        raise HybridError(f"the driver output of the echo run: {error}") from None
    return zero - UI / 2 - START


def inbound_run(corner, cwire, weight, level, rp=RP_REFERENCE, name=None):
    """Our driver held at `level` and a PRBS from the termination's source: the responses at the equaliser's output
    and of the incident wave, half the source."""
    far = m.pam4_symbols(INBOUND_SYMBOLS, ch.FAR_SEED, order=7)
    table = simulate(corner, cwire, name or f"inbound{level}", weight, [level] * INBOUND_SYMBOLS, far, rp)
    amplitude = m.level_amplitude(far)
    (output,), misfit = fit(table["time"], differential(table, "sl"), [amplitude])
    (wave,), _ = fit(table["time"], differential(table, "src") / 2, [amplitude])
    return {"level": level, "weight": weight, "rp": rp, "output": list(output[1]), "wave": list(wave[1]),
            "output_misfit_mV": misfit * 1e3}


def launch_timing(corner, cwire):
    """From the tx_clk2g edge that launches a word to its first symbol's boundary at the driver output, from the
    lane's own ser2 clock and transmit timing runs."""
    lane = ln.Lane(corner, "long", cwire, TX_TIMING_STOP)
    try:
        rise = lane.ser2_clock(SER2_CLOCK_STOP, LAUNCH_RELEASE)
        return lane.transmit_timing(rise, TX_TIMING_STOP, LAUNCH_RELEASE) - UI / 2 - rise[0]
    except ln.LaneError as error:
        raise HybridError(str(error)) from None


def capture_timing(corner, cwire):
    """From the clk edge that samples a word's slot 0 to the rx_clk2g edge that captures the word, from the lane's
    own receive timing run."""
    try:
        return ln.Lane(corner, "long", cwire, TX_TIMING_STOP).receive_timing()
    except ln.LaneError as error:
        raise HybridError(str(error)) from None


def characterise(corner, cwire):
    """The pulse set's runs with the far end silent and the lane's loop timing, the logic's weight and trim from a
    weight-only bring-up on that set at each forwarded-clock phase, then the outbound run and the four inbound runs
    at each set of codes that the bring-ups trained. The least-squares codes of the same set are recorded beside
    them for comparison. A bring-up that ends in a failure code fails the bench."""
    reference = WEIGHTS[0]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        launch = pool.submit(launch_timing, corner, cwire)
        capture = pool.submit(capture_timing, corner, cwire)
        nulls = pool.map(lambda weight: echo_run(corner, cwire, f"null{weight}", weight), WEIGHTS)
        trim = pool.submit(echo_run, corner, cwire, f"trim{RP_PROBE}", reference, RP_PROBE)
        inbound = pool.submit(inbound_run, corner, cwire, reference, PULSE_LEVEL, name="pulse_inbound")
        record = {"corner": corner.name, "start_s": START_S, "step_s": STEP_S, "null": list(nulls),
                  "trim": trim.result(), "pulse_inbound": inbound.result(),
                  "timing": {"launch_s": launch.result(), "capture_s": capture.result(), "aperture_s": CLK_APERTURE}}

        pulses = pulse_set(record)
        pp.save(pulses, corner.folder / "pulses.json")
        record["standin"] = standin_codes(pulses)
        record["logic"] = train(corner.folder, corner.folder / "pulses.json")
        record["sets"] = code_sets(CLOCK_PHASES, [logic_codes(logic) for logic in record["logic"]])

        for found in record["sets"]:
            weight, rp = found["codes"]["weight"], found["codes"]["rp"]
            name = f"w{weight}r{rp}"
            outbound = pool.submit(outbound_run, corner, cwire, f"outbound_{name}", weight, rp)
            found["inbound"] = list(pool.map(
                lambda level: inbound_run(corner, cwire, weight, level, rp, name=f"inbound{level}_{name}"), LEVELS))
            found["outbound"] = outbound.result()
    return record


def code_sets(phases, codes):
    """The distinct sets of trained codes, each with the phases that trained it, in the order first trained."""
    sets = []
    for phase, found in zip(phases, codes):
        same = next((entry for entry in sets if entry["codes"] == found), None)
        if same is None:
            sets.append({"codes": dict(found), "phases": [phase]})
        else:
            same["phases"].append(phase)
    return sets


# the pulse set and the logic's codes

def table_of(part, key, start, step):
    """A pulse of the record as the pulse set's table, one row a phase and one column a UI."""
    times, values = pulse_of(part, key, start, step)
    if values.size != TAPS * PHASES or not np.isclose(times[0], START_S) or not np.isclose(step, STEP_S):
        raise HybridError(f"the pulse '{key}' is not on the bench's grid of {TAPS} UI at {PHASES} phases")
    return values.reshape(TAPS, PHASES).T


def pulse_set(record):
    """The model's pulse set from the runs with the far end silent: echo at the reference weight and trim, and its
    change per weight code and per trim code, with the inbound pulse of an inner level. The echo refers to the
    driver's input streams, so tx_delay is the lane's launch to the driver output less the streams' own delay to
    it, and rx_delay is the lane's capture delay less the clk aperture."""
    try:
        start, step = float(record["start_s"]), float(record["step_s"])
        nulls, trim, inbound = record["null"], record["trim"], record["pulse_inbound"]
        base = next(run for run in nulls if int(run["weight"]) == WEIGHTS[0] and int(run["rp"]) == RP_REFERENCE)
        other = next(run for run in nulls if int(run["weight"]) != WEIGHTS[0] and int(run["rp"]) == RP_REFERENCE)
        if int(trim["weight"]) != WEIGHTS[0] or int(trim["rp"]) == RP_REFERENCE:
            raise ValueError("the trim run")
        timing = record["timing"]
        tx_delay = float(timing["launch_s"]) - float(base["driver_delay_s"])
        rx_delay = float(timing["capture_s"]) - float(timing["aperture_s"])
    except (KeyError, TypeError, ValueError, StopIteration) as error:
        found = str(error) or "no run at the reference codes"
        raise HybridError(f"the pulse set's runs are missing or garbled ({found})") from None

    echo = table_of(base, "echo", start, step)
    per_weight = (table_of(other, "echo", start, step) - echo) / (int(other["weight"]) - WEIGHTS[0])
    per_rp = (table_of(trim, "echo", start, step) - echo) / (int(trim["rp"]) - RP_REFERENCE)
    inbound_table = table_of(inbound, "output", start, step)
    offset = pulse_of(base, "offset", 0.0, 1.0)[1]

    # the set's pre is the inbound peak's column, so its instants lie within a UI of the peak's own symbol
    phase, cursor = (int(index) for index in np.unravel_index(np.argmax(inbound_table), inbound_table.shape))
    codes = np.arange(pp.DELAY_CODES)
    try:
        return pp.PulseSet(corner=str(record["corner"]), route="long", ui=UI, pre=cursor, phases=PHASES,
                           inbound=inbound_table, echo=echo, weight_ref=WEIGHTS[0], per_weight=per_weight,
                           inbound_per_weight=INBOUND_PER_CODE * inbound_table,
                           tap=np.zeros((pp.TAP_COUNT, 2, PHASES, TAPS)), offset=offset, our_offset=0.0,
                           threshold_step=THRESHOLD_STEP, slicer_offset=np.zeros(pp.SLICERS), delay_code=codes,
                           delay_time=DELAY_STEP * (codes - DELAY_RESET) + phase * STEP_S, rp_ref=RP_REFERENCE,
                           per_rp=per_rp, tx_delay=tx_delay, rx_delay=rx_delay)
    except pp.PulseError as error:
        raise HybridError(f"the pulse set is not valid: {error}") from None


def standin_codes(pulses):
    """Weight and trim by least squares on the whole echo table, the yardstick for the logic's codes."""
    slope = pulses.per_weight.ravel()
    best = None
    for rp in range(pp.RP_CODES):
        echo = (pulses.echo + (rp - pulses.rp_ref) * pulses.per_rp).ravel()
        weight = int(np.clip(round(pulses.weight_ref - slope @ echo / (slope @ slope)), 0, pp.WEIGHT_CODES - 1))
        residue = float(np.sum((echo + (weight - pulses.weight_ref) * slope) ** 2))
        if best is None or residue < best[0]:
            best = (residue, weight, rp)
    return {"weight": best[1], "rp": best[2]}


def train(folder, pulses_file, phases=CLOCK_PHASES):
    """The logic's weight and trim from weight-only bring-ups on the pulse set, one at each forwarded-clock phase
    (UI) and all in one run through cocotb and Icarus, or their failure codes. A missing or garbled record fails
    the bench."""
    record = Path(folder) / "trained.json"
    record.unlink(missing_ok=True)
    command = [sys.executable, str(ROOT / "tb/train.py"), "--weight-only", "--pulses", str(pulses_file),
               "--clock-phase", *[repr(float(phase)) for phase in phases], "--out", str(record), "--work",
               str(Path(folder) / "train")]
    done = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / "train.log").write_text(done.stdout + done.stderr)
    if not record.is_file():
        raise HybridError(f"the logic's weight-only bring-up wrote no record (exit {done.returncode}); see train.log")
    try:
        records = json.loads(record.read_text())
    except (OSError, ValueError) as error:
        raise HybridError(f"the logic's record {record} is garbled ({error})") from None
    records = records if isinstance(records, list) else [records]
    if len(records) != len(phases):
        raise HybridError(f"the logic's record holds {len(records)} bring-ups for {len(phases)} phases")
    failed = any(isinstance(entry, dict) and entry.get("trained") is False for entry in records)
    return [{**trained_codes(entry, 0 if failed else done.returncode), "clock_phase": float(phase)}
            for entry, phase in zip(records, phases)]


def trained_codes(trained, returncode=0):
    """Weight and trim from one bring-up of the logic's record."""
    try:
        done = bool(trained["trained"])
    except (KeyError, TypeError) as error:
        raise HybridError(f"the logic's record is garbled ({error})") from None
    if not done:
        failures = [str(code) for code in trained.get("failures") or [trained.get("failure")]]
        return {"trained": False, "failures": failures}
    if returncode != 0:
        raise HybridError(f"the logic's weight-only bring-up exited {returncode}; see train.log")
    try:
        weight, rp = trained["weight"], trained["hyb_rp"]
        pp.check_codes(weight, [0] * pp.TAP_COUNT, 0, [0] * pp.SLICERS, 0)
        if isinstance(rp, bool) or int(rp) != rp or not 0 <= rp < pp.RP_CODES:
            raise pp.CodeError(f"hyb_rp code {rp!r} is not an integer in 0..{pp.RP_CODES - 1}")
    except (KeyError, TypeError, ValueError, pp.CodeError) as error:
        raise HybridError(f"the logic's codes are not usable: {error}") from None
    return {"trained": True, "weight": int(weight), "rp": int(rp)}


def logic_codes(logic):
    """The measured codes from the logic's record as trained_codes reads it. A failed bring-up fails the bench
    with its failure codes."""
    try:
        trained = logic["trained"]
        if trained is True:
            weight, rp = logic["weight"], logic["rp"]
            if not all(isinstance(code, int) and not isinstance(code, bool) for code in (weight, rp)):
                raise ValueError(f"weight {weight!r} and trim {rp!r} are not both integers")
            return {"weight": weight, "rp": rp}
        if trained is not False:
            raise ValueError(f"trained is {trained!r}")
        failures = ", ".join(map(str, logic["failures"]))
        phase = f" at clock phase {logic['clock_phase']:g} UI" if "clock_phase" in logic else ""
    except (KeyError, TypeError, ValueError) as error:
        raise HybridError(f"the logic's codes are missing or garbled ({error})") from None
    raise HybridError(f"the logic's weight-only bring-up{phase} ended in failure codes {failures or 'none recorded'}")


# the record

def pulse_of(part, key, start, step):
    """A pulse of the record as (times, values)."""
    try:
        values = np.asarray(part[key], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise HybridError(f"the record has no pulse '{key}' of numbers") from None
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise HybridError(f"the pulse '{key}' is not a row of two numbers or more")
    return start + step * np.arange(values.size), values


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise HybridError(f"can't read the record {path}: {error}") from None


def judge(record):
    """The bench's figures from its record of pulses."""
    try:
        start, step, nulls = float(record["start_s"]), float(record["step_s"]), record["null"]
        outbound, inbound = record["outbound"], sorted(record["inbound"], key=lambda run: run["level"])
        weights = [int(run["weight"]) for run in [*nulls, outbound]]
        trims = [int(run["rp"]) for run in [*nulls, outbound, *inbound]]
        codes = (int(record["codes"]["weight"]), int(record["codes"]["rp"]))
    except (KeyError, TypeError, ValueError) as error:
        raise HybridError(f"the record lacks {error} or holds it garbled") from None
    if not step > 0 or len(nulls) != 2 or weights[0] == weights[1] or trims[0] != trims[1]:
        raise HybridError("the record needs a positive time step and two null runs at two weights and one trim")
    if (weights[2], trims[2]) != codes or any(int(run["weight"]) != codes[0] or trim != codes[1]
                                              for run, trim in zip(inbound, trims[3:])):
        raise HybridError(f"the outbound and inbound runs are not all at the measured weight {codes[0]} and trim "
                          f"{codes[1]}")
    if [run["level"] for run in inbound] != list(LEVELS):
        raise HybridError(f"the inbound runs hold levels {[run['level'] for run in inbound]}, not each of "
                          f"{list(LEVELS)} once")

    # the null at the measured trim, from the residue there and the weight's own slope; a symbol that steps both
    # rails is 3 on the PAM4 amplitudes of the echo runs
    first, second = (spectrum(pulse_of(run, "echo", start, step)) for run in nulls)
    slope = 3 * (second - first) / (weights[1] - weights[0])
    found = null_weight([spectrum(pulse_of(outbound, "residue", start, step)),
                         spectrum(pulse_of(outbound, "residue", start, step)) + slope], [weights[2], weights[2] + 1])
    outbound_gain = gain(pulse_of(outbound, "residue", start, step), pulse_of(outbound, "wave", start, step))
    inbound_gains = np.array([gain(pulse_of(run, "output", start, step), pulse_of(run, "wave", start, step))
                              for run in inbound])
    suppression, row, frequency = worst_ratio(inbound_gains, np.tile(outbound_gain, (len(LEVELS), 1)))
    column = int(np.argmin(np.abs(FREQUENCIES - frequency)))
    runs = [*nulls, outbound, *inbound]
    return {"suppression_dB": suppression, "weight": weights[2], "rp": trims[2], "weight_null": float(found),
            "worst_GHz": frequency / 1e9, "worst_level": LEVELS[row],
            "inbound_gain_dc": float(abs(inbound_gains[row, 0])), "outbound_gain_dc": float(abs(outbound_gain[0])),
            "inbound_gain_worst": float(abs(inbound_gains[row, column])),
            "outbound_gain_worst": float(abs(outbound_gain[column])),
            "output_misfit_mV": max(float(run.get("output_misfit_mV", 0.0)) for run in runs),
            "pad_misfit_mV": max(float(run.get("pad_misfit_mV", 0.0)) for run in runs)}


def judge_sets(record):
    """The bench's figures at the set of trained codes whose suppression is least, each phase's own suppression and
    codes beside them."""
    try:
        sets = record["sets"]
        shared = {key: value for key, value in record.items() if key != "sets"}
        judged = [(found["phases"], judge({**shared, "codes": found["codes"], "outbound": found["outbound"],
                                            "inbound": found["inbound"]})) for found in sets]
    except (KeyError, TypeError) as error:
        raise HybridError(f"the record's sets of trained codes lack {error} or hold it garbled") from None
    if not judged:
        raise HybridError("the record holds no set of trained codes")
    figures = dict(min(judged, key=lambda entry: entry[1]["suppression_dB"])[1])
    for phases, found in judged:
        for phase in phases:
            figures |= {f"suppression_c{phase:g}_dB": found["suppression_dB"], f"weight_c{phase:g}": found["weight"],
                        f"rp_c{phase:g}": found["rp"]}
    return figures | {"code_sets": len(judged)}


def run(corner, args):
    record = characterise(corner, args.wire)
    (corner.folder / "hybrid.json").write_text(json.dumps(record, indent=1) + "\n")
    figures = judge_sets(record)
    figures |= {"standin_weight": record["standin"]["weight"], "standin_rp": record["standin"]["rp"]}
    pulses = pulse_set(record)
    figures |= {"tx_delay_ps": pulses.tx_delay * 1e12, "rx_delay_ps": pulses.rx_delay * 1e12}
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    return figures
