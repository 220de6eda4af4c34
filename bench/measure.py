import re

import numpy as np

UI = 62.5e-12
GRAY_TO_LEVEL = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 3}
PAD_POLE = 25 * 150e-15
FIT_TAPS, FIT_PRE = 12, 2
ALIGN_SLACK = 2
CAPTURE_SPREAD = 5e-12
KIT_MODEL = re.compile(r"^\s*\.model\s+[np]mos_(lvt|rvt|slvt|sram)\s+bsimcmg_va\b", re.IGNORECASE)
VOIDING = re.compile(r"error|fatal|unknown subckt|undefined parameter|simulation\(s\) aborted|timestep too small|"
                     r"could not find|unable to find|no such vector|unrecognized|not found", re.IGNORECASE)
SINGULAR = re.compile(r"singular matrix|matrix is singular", re.IGNORECASE)
ABORT = re.compile(r"simulation\(s\) aborted|timestep too small|op failed|iteration limit reached", re.IGNORECASE)
MEASURED = re.compile(r"^\s*[\w.()\[\]]+\s*=\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(\s|$)")


class MeasureError(Exception):
    pass


def waveforms(time, *values):
    """Time and value arrays checked for one common, increasing, finite time base."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("waveform time is missing, garbled or not increasing")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasureError(f"a waveform has {value.size} points against {time.size} time points")
        if not np.all(np.isfinite(value)):
            raise MeasureError("a waveform holds a value that is not a number")
        arrays.append(value)
    return (time, *arrays)


def symbol_array(levels, name, bubble=False):
    """Integer PAM4 levels 0..3 (and -1 for a bubble where allowed)."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0:
        raise MeasureError(f"{name} holds no symbols")
    if not np.issubdtype(levels.dtype, np.number) or not np.all(np.isfinite(levels)) or np.any(levels != np.round(levels)):
        raise MeasureError(f"{name} holds a value that is not a level")
    levels = levels.astype(int)
    if np.any(levels > 3) or np.any(levels < (-1 if bubble else 0)):
        raise MeasureError(f"{name} holds a level outside 0..3")
    return levels


# sequences

def lfsr(count, seed, order, name):
    """Bits of a Fibonacci LFSR with x^order + x^(order - 1) + 1, from a nonzero seed."""
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise MeasureError(f"{name} seed {seed} is not a nonzero {order}-bit state")
    state, bits = seed, np.empty(count, dtype=int)
    for n in range(count):
        bits[n] = state & 1
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | new) & mask
    return bits


def prbs7(count, seed):
    """PRBS7 bits, x^7 + x^6 + 1."""
    return lfsr(count, seed, 7, "prbs7")


def prbs15(count, seed):
    """PRBS15 bits, x^15 + x^14 + 1."""
    return lfsr(count, seed, 15, "prbs15")


def pam4_symbols(count, seed, order=7):
    """Levels 0..3 from pairs of PRBS bits through the Gray map (first bit is the MSB)."""
    if order not in (7, 15):
        raise MeasureError(f"no PRBS of order {order}")
    bits = (prbs7 if order == 7 else prbs15)(2 * count, seed)
    return np.array([GRAY_TO_LEVEL[(bits[2 * k] << 1) | bits[2 * k + 1]] for k in range(count)], dtype=int)


def level_amplitude(levels):
    """-3, -1, +1, +3 for levels 0..3."""
    return 2 * np.asarray(levels) - 3


# decisions

def thermometer(low, mid, high):
    """Level 0..3 from the three slicer decisions; a bubble gives -1."""
    low, mid, high = (np.asarray(bit, dtype=int) for bit in (low, mid, high))
    level = low + mid + high
    bubble = (mid > low) | (high > mid)
    return np.where(bubble, -1, level)


def rxd_to_levels(words):
    """Levels in time order from 24-bit demux words; bit 6t + 3p + s is slicer s of phase p in slot t."""
    words = np.asarray(words, dtype=np.int64)
    if words.ndim != 1:
        raise MeasureError("rxd words must be one sequence")
    levels = []
    for word in words:
        for slot in range(4):
            for phase in range(2):
                base = 6 * slot + 3 * phase
                bits = [(int(word) >> (base + s)) & 1 for s in range(3)]
                levels.append(int(thermometer(*bits)))
    return np.array(levels, dtype=int)


def slicer_levels(time, clock, outputs, threshold, start, delay=UI):
    """Levels in time order from the six slicer outputs.

    Slicers 0..2 decide on the rising clock edge and 3..5 on the falling one; each is read `delay` after its edge.
    Edges before `start`, or whose read falls past the waveform, are left out.
    """
    if len(outputs) != 6:
        raise MeasureError(f"six slicer outputs are needed, not {len(outputs)}")
    time, clock, *outputs = waveforms(time, clock, *outputs)
    edges = [(t, 0) for t in crossings(time, clock, threshold, rising=True)]
    edges += [(t, 1) for t in crossings(time, clock, threshold, rising=False)]
    levels = []
    for edge, phase in sorted(edges):
        if edge < start or edge + delay > time[-1]:
            continue
        bits = [int(np.interp(edge + delay, time, outputs[3 * phase + s]) > threshold) for s in range(3)]
        levels.append(int(thermometer(*bits)))
    if not levels:
        raise MeasureError("the slicer clock has no edge after the start")
    return np.array(levels, dtype=int)


def align_errors(received, sent, lags, settle):
    """(errors, compared, lag) of the latency with the fewest symbol errors.

    received[n] is compared with sent[n - lag] for every n from settle to the end of received; a bubble (-1) is an error.
    """
    received = symbol_array(received, "the received sequence", bubble=True)
    sent = symbol_array(sent, "the sent sequence")
    lags = [int(lag) for lag in lags]
    if not lags:
        raise MeasureError("no latency to try")
    if not 0 <= settle < received.size:
        raise MeasureError(f"settling over {settle} symbols leaves none of {received.size} to compare")

    # every lag must compare the whole span
    last = received.size - 1
    for lag in lags:
        if settle - lag < 0 or last - lag > sent.size - 1:
            raise MeasureError(f"latency {lag} compares symbols {settle - lag} to {last - lag}, outside the "
                               f"{sent.size} sent")

    span = received[settle:]
    best = None
    for lag in lags:
        errors = int(np.count_nonzero(span != sent[settle - lag:last - lag + 1]))
        if best is None or errors < best[0]:
            best = (errors, lag)
    return best[0], span.size, best[1]


# eye

def sample_grid(time, value, start, count, phase, period=UI):
    """Values at start + phase + n * period by linear interpolation."""
    time, value = waveforms(time, value)
    at = start + phase + period * np.arange(count)
    if count < 1 or at[0] < time[0] or at[-1] > time[-1]:
        raise MeasureError("sampling grid runs outside the waveform")
    return np.interp(at, time, value)


def eye_openings(samples, levels):
    """Vertical opening of the three eyes: min of the upper level less max of the lower level."""
    samples, levels = np.asarray(samples, dtype=float), np.asarray(levels, dtype=int)
    if samples.shape != levels.shape:
        raise MeasureError("samples and levels differ in length")
    openings = []
    for eye in range(3):
        lower, upper = samples[levels == eye], samples[levels == eye + 1]
        if lower.size == 0 or upper.size == 0:
            raise MeasureError(f"eye {eye} has a level with no symbol")
        openings.append(upper.min() - lower.max())
    return np.array(openings)


def open_run(flags, middle):
    """(first, last) index of the run of true flags holding `middle`, or None when it is closed."""
    if not flags[middle]:
        return None
    first, last = middle, middle
    while first > 0 and flags[first - 1]:
        first -= 1
    while last < flags.size - 1 and flags[last + 1]:
        last += 1
    return first, last


def eye_scan(time, value, instants, levels, phases=32, period=UI):
    """(offsets, openings) of levels[n] sampled at instants[n] + offset, for offsets over one period centred on
    the instants; rows of openings are offsets, columns the three eyes."""
    levels = symbol_array(levels, "the eye's levels")
    instants = np.asarray(instants, dtype=float)
    if instants.shape != levels.shape:
        raise MeasureError(f"{instants.size} sampling instants for {levels.size} levels")
    if not np.all(np.isfinite(instants)):
        raise MeasureError("a sampling instant is not a number")
    if phases < 4:
        raise MeasureError(f"an eye scan needs at least 4 phases, not {phases}")
    time, value = waveforms(time, value)
    offsets = (np.arange(phases) - phases // 2) * period / phases
    if instants.min() + offsets[0] < time[0] or instants.max() + offsets[-1] > time[-1]:
        raise MeasureError("the eye scan runs outside the waveform")
    openings = np.array([eye_openings(np.interp(instants + offset, time, value), levels) for offset in offsets])
    return offsets, openings


def open_span(opening, middle):
    """(height, width, centre) in scan steps of one opening against phase.

    The span is the open run around the best phase, its edges placed where the opening crosses zero between two
    phases. A run cut by the end of the scan reaches half a step past its last phase, so a scan open throughout
    is exactly its own length wide. The centre is counted from the row `middle`; a shut eye has no width and is
    centred on its best phase.
    """
    best = int(np.argmax(opening))
    height = float(opening[best])
    run = open_run(opening > 0, best)
    if run is None:
        return height, 0.0, float(best - middle)
    first, last = run
    left = first - 0.5 if first == 0 else first - opening[first] / (opening[first] - opening[first - 1])
    right = last + 0.5 if last == opening.size - 1 else last + opening[last] / (opening[last] - opening[last + 1])
    return height, float(right - left), float((left + right) / 2 - middle)


def eye_figures(openings, period_fraction):
    """The eye of one clock's three slicers from an eye_scan whose middle row is the sampling instant.

    The slicers share the clock, so height is the largest, over phase, of the smallest opening at that phase and
    width the run of phases over which all three are open. centre_UI is where that run's middle lies from the
    sampling instant (positive when the eye centre comes after it). Each eye's own figures come from its column.
    """
    openings = np.asarray(openings, dtype=float)
    if openings.ndim != 2 or openings.shape[1] != 3 or openings.shape[0] < 2:
        raise MeasureError("an eye scan needs phases by three eyes")
    if not np.all(np.isfinite(openings)):
        raise MeasureError("the eye scan holds a value that is not a number")
    if not period_fraction > 0:
        raise MeasureError(f"phase step {period_fraction} UI is not positive")
    middle = openings.shape[0] // 2
    height, width, centre = open_span(openings.min(axis=1), middle)
    eyes = [open_span(openings[:, eye], middle) for eye in range(3)]
    return {"height": height, "width_UI": width * period_fraction, "centre_UI": centre * period_fraction,
            "eye_heights": [eye[0] for eye in eyes], "eye_widths_UI": [eye[1] * period_fraction for eye in eyes]}


def receiver_eye(time, value, instants, levels, phases=32, period=UI):
    """(height, width in UI, figures per clock) of a receiver whose clocks sample levels[clock][n] at
    instants[clock][n]; each of the two figures is the smallest over the clocks."""
    if not instants or set(instants) != set(levels):
        raise MeasureError("the eye needs instants and levels for the same clocks")
    figures = {}
    for clock in instants:
        _, openings = eye_scan(time, value, instants[clock], levels[clock], phases, period)
        figures[clock] = eye_figures(openings, 1 / phases)
    height = min(figure["height"] for figure in figures.values())
    width = min(figure["width_UI"] for figure in figures.values())
    return height, width, figures


def best_alignment(time, value, start, levels, lags, phases=16, period=UI):
    """(lag, phase, correlation) at which value, sampled at start + (n + lag) UI + phase, best follows levels[n]."""
    time, value = waveforms(time, value)
    amplitude = level_amplitude(symbol_array(levels, "the alignment's levels")).astype(float)
    best = None
    for lag in lags:
        for phase in np.arange(phases) * period / phases:
            count = min(amplitude.size, int((time[-1] - start - lag * period - phase) / period - 1e-9) + 1)
            if count < 16:
                continue
            samples = sample_grid(time, value, start + lag * period, count, phase, period)
            score = np.corrcoef(samples, amplitude[:count])[0, 1]
            if best is None or score > best[0]:
                best = (score, lag, phase)
    if best is None:
        raise MeasureError("no alignment left enough symbols")
    return best[1], best[2], best[0]


# responses

def fit_pulses(samples, streams, taps, pre=2, terms=None):
    """Least-squares symbol responses: samples[n] = sum over streams and k of h[k] a[i[n] - k + pre] + c.

    streams is a list of (amplitudes, indices): the symbol index i[n] whose own cursor falls on sample n.
    Symbols outside the amplitude sequence count as 0. Returns (list of h arrays, c, rms residue). terms, a list
    of columns over the samples, are fitted alongside, and their coefficients then follow as a fourth item.
    """
    samples = np.asarray(samples, dtype=float)
    columns = []
    for amplitudes, indices in streams:
        amplitudes, indices = np.asarray(amplitudes, dtype=float), np.asarray(indices, dtype=int)
        if indices.size != samples.size:
            raise MeasureError("a stream's indices and the samples differ in length")
        for k in range(taps):
            columns.append(stream_response(np.eye(taps)[k], amplitudes, indices, pre))
    extra = [] if terms is None else [np.asarray(term, dtype=float) for term in terms]
    if any(term.shape != samples.shape for term in extra):
        raise MeasureError("a term's column and the samples differ in length")
    columns += extra
    columns.append(np.ones(samples.size))
    matrix = np.array(columns).T
    if samples.size <= 2 * matrix.shape[1]:
        raise MeasureError("too few samples for the pulse fit")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the pulse fit's samples hold a value that is not a number")
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    residue = samples - matrix @ solution
    pulses = [solution[i * taps:(i + 1) * taps] for i in range(len(streams))]
    found = pulses, float(solution[-1]), float(np.sqrt(np.mean(residue ** 2)))
    if terms is None:
        return found
    return (*found, solution[len(streams) * taps:-1])


def stream_response(pulse, amplitudes, indices, pre=2):
    """sum over k of pulse[k] a[i[n] - k + pre], symbols outside the sequence counting as 0."""
    amplitudes, indices = np.asarray(amplitudes, dtype=float), np.asarray(indices, dtype=int)
    total = np.zeros(indices.size)
    for k, weight in enumerate(pulse):
        at = indices - k + pre
        inside = (at >= 0) & (at < amplitudes.size)
        total += weight * np.where(inside, amplitudes[np.clip(at, 0, amplitudes.size - 1)], 0.0)
    return total


def one_pole(time, value, tau):
    """value through a first-order low pass of time constant tau (exact for piecewise-linear input)."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    out = np.empty_like(value)
    out[0] = value[0]
    for n in range(1, value.size):
        step = time[n] - time[n - 1]
        decay = np.exp(-step / tau) if tau > 0 else 0.0
        slope = (value[n] - value[n - 1]) / step if step > 0 else 0.0
        out[n] = value[n] - tau * slope + (out[n - 1] - value[n - 1] + tau * slope) * decay
    return out


def reference_ctle(time, value, zero_hz, pole_hz):
    """Fixed reference CTLE: (1 + s/wz) / (1 + s/wp)^2, normalised to unit DC gain."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    tau_z, tau_p = 1 / (2 * np.pi * zero_hz), 1 / (2 * np.pi * pole_hz)
    lowpass = one_pole(time, one_pole(time, value, tau_p), tau_p)
    derivative = np.gradient(one_pole(time, value, tau_p), time)
    return lowpass + tau_z * one_pole(time, derivative, tau_p)


def far_inbound(time, pad, source):
    """Inbound wave at the far pad: the pad voltage less the far end's own launch through the pad pole."""
    time, pad, source = waveforms(time, pad, source)
    return pad - one_pole(time, source / 2, PAD_POLE)


def far_decode(time, pad, source, our_levels, our_start, far_levels, far_start, zero_hz, pole_hz, settle,
               lags=range(0, 40), period=UI):
    """(errors, compared) of our symbols decided by the far end's reference receiver.

    pad and source are the far end's differential pad and source voltages. our_levels[n] leaves our driver at
    our_start + n * period and far_levels[n] the far source at far_start + n * period. The latency is searched
    over `lags` symbols.
    """
    time, pad, source = waveforms(time, pad, source)
    ours = symbol_array(our_levels, "our levels")
    far = symbol_array(far_levels, "the far end's levels")

    equalised = reference_ctle(time, far_inbound(time, pad, source), zero_hz, pole_hz)

    # latency and sampling phase
    lag, phase, _ = best_alignment(time, equalised, our_start, ours, lags, period=period)
    first = our_start + lag * period + phase
    count = min(int((time[-1] - first) / period - 1e-9) + 1, ours.size - ALIGN_SLACK)
    samples = sample_grid(time, equalised, first, count, 0.0, period)

    # far end's own echo
    far_index = np.floor((first + period * np.arange(count) - far_start) / period).astype(int)
    streams = [(level_amplitude(ours), np.arange(count)), (level_amplitude(far), far_index)]
    (_, own), offset, _ = fit_pulses(samples, streams, FIT_TAPS, FIT_PRE)
    cleaned = samples - stream_response(own, level_amplitude(far), far_index, FIT_PRE) - offset

    # decisions against thresholds between the level means
    means = []
    for level in range(4):
        chosen = cleaned[settle:][ours[settle:count] == level]
        if chosen.size == 0:
            raise MeasureError(f"level {level} is never sent after settling")
        means.append(chosen.mean())
    thresholds = [(means[k] + means[k + 1]) / 2 for k in range(3)]
    decided = sum((cleaned > threshold).astype(int) for threshold in thresholds)
    errors, compared, _ = align_errors(decided, ours, range(-ALIGN_SLACK, ALIGN_SLACK + 1), settle)
    return errors, compared


# edges and tables

def crossings(time, value, level, rising):
    """Times at which value crosses level upward (rising) or downward, by linear interpolation."""
    time, value = waveforms(time, value)
    above = value > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def capture_delay(time, clocks, decisions, outputs, word_clock, threshold, start, read=UI):
    """(delay, words): from the clk edge that samples a word's slot 0 to the word clock's rising edge that
    captures the word, for every word captured after `start`.

    Slicers 0..2 decide on clk's rising edges and 3..5 on clkb's, each read `read` after its edge. A captured word
    must repeat the decisions of exactly one run of four clk slots before its edge, bit 6t + 3p + s being slicer s
    of phase p in slot t, and all words must give one delay within CAPTURE_SPREAD.
    """
    if len(clocks) != 2 or len(decisions) != 6 or len(outputs) != 24:
        raise MeasureError(f"capture timing needs clk and clkb, six decisions and 24 outputs, not {len(clocks)}, "
                           f"{len(decisions)} and {len(outputs)}")
    time, clk, clkb, word_clock, *rest = waveforms(time, *clocks, word_clock, *decisions, *outputs)
    decisions, outputs = rest[:6], rest[6:]

    # the six decisions of every clk slot
    clkb_edges = crossings(time, clkb, threshold, rising=True)
    edges, slots = [], []
    for edge in crossings(time, clk, threshold, rising=True):
        following = clkb_edges[clkb_edges > edge]
        if following.size == 0 or following[0] + read > time[-1]:
            break
        reads = [edge + read] * 3 + [following[0] + read] * 3
        slots.append([int(np.interp(t, time, d) > threshold) for t, d in zip(reads, decisions)])
        edges.append(edge)
    edges, slots = np.array(edges), np.array(slots, dtype=int).reshape(-1, 6)

    captures = crossings(time, word_clock, threshold, rising=True)
    captures = captures[captures > start]
    if captures.size < 2:
        raise MeasureError(f"the word clock rises {captures.size} times after the start, too few to show one delay")
    delays = []
    for capture in captures:
        word = np.array([int(np.interp(capture, time, q) > threshold) for q in outputs]).reshape(4, 6)
        runs = [k for k in range(edges.size - 3) if edges[k + 3] < capture and np.array_equal(slots[k:k + 4], word)]
        if len(runs) != 1:
            raise MeasureError(f"the word captured at {capture * 1e9:.3f} ns repeats {len(runs)} runs of four slots, "
                               f"not one")
        delays.append(capture - edges[runs[0]])
    delays = np.array(delays)
    if delays.max() - delays.min() > CAPTURE_SPREAD:
        raise MeasureError(f"the words lie {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps after their "
                           f"slot 0 edges, not at one delay")
    return float(delays.mean()), int(delays.size)


def read_table(path, stop):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.

    The table must start with a time column and reach `stop`.
    """
    try:
        with open(path) as handle:
            names = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path} has no header of distinct vector names after time")
    if table.shape[1] != len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows for {len(names)} names")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} holds a value that is not a number or a time that does not increase")
    if table[-1, 0] < stop * (1 - 1e-3):
        raise MeasureError(f"{path} ends at {table[-1, 0] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return {name: table[:, i] for i, name in enumerate(names)}


def ngspice_errors(text):
    """Lines of an ngspice log that void its run.

    The kit's device cards raise a model warning with ignored parameters on every run, so those blocks are passed.
    A singular matrix counts only when the run aborts after it, because gmin stepping reports them on healthy runs.
    """
    lines = text.splitlines()
    if not text.strip():
        raise MeasureError("the ngspice log is empty")
    voiding, kit_block = [], False
    for n, line in enumerate(lines):
        if re.match(r"^\s*warning: model issue", line, re.IGNORECASE):
            kit_block = n + 1 < len(lines) and bool(KIT_MODEL.match(lines[n + 1]))
            if kit_block:
                continue
        elif kit_block and (KIT_MODEL.match(line) or re.match(r"^\s*unrecognized parameter \(\w+\) - ignored\s*$", line)):
            continue
        else:
            kit_block = False

        if SINGULAR.search(line):
            if any(ABORT.search(later) for later in lines[n + 1:]):
                voiding.append(line)
        elif VOIDING.search(line) and not MEASURED.match(line):
            voiding.append(line)
    return voiding


# codes

def round_code(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name} code is not a number ({value})")
    return int(np.sign(value) * np.floor(abs(value) + 0.5))


def signed_code(value, step, magnitude_bits, name):
    """round(value / step) for a sign-magnitude DAC; a code at or past either end fails."""
    if not step > 0:
        raise MeasureError(f"{name} step {step} is not positive")
    code = round_code(value / step, name)
    end = (1 << magnitude_bits) - 1
    if abs(code) >= end:
        raise MeasureError(f"{name} code {code} reaches the {'upper' if code > 0 else 'lower'} end "
                           f"({'+' if code > 0 else '-'}{end}) of its DAC")
    return code


def unsigned_code(value, bits, name):
    """round(value) for an unsigned DAC of `bits`; code 0 and the top code are ends and fail."""
    code = round_code(value, name)
    top = (1 << bits) - 1
    if code <= 0 or code >= top:
        raise MeasureError(f"{name} code {code} reaches the {'lower' if code <= 0 else 'upper'} end "
                           f"({0 if code <= 0 else top}) of its DAC")
    return code


def bits_of(code, bits):
    """Bits of an unsigned code, LSB first."""
    if int(code) != code or not 0 <= code < (1 << bits):
        raise MeasureError(f"code {code} does not fit {bits} unsigned bits")
    return [(int(code) >> i) & 1 for i in range(bits)]


def sign_magnitude(code, magnitude_bits):
    """Bits LSB first, magnitude then sign (bit magnitude_bits is 1 for a negative code)."""
    if int(code) != code:
        raise MeasureError(f"code {code} is not an integer")
    code = int(code)
    if abs(code) > (1 << magnitude_bits) - 1:
        raise MeasureError(f"code {code} does not fit {magnitude_bits} magnitude bits")
    return [(abs(code) >> i) & 1 for i in range(magnitude_bits)] + [int(code < 0)]


# supply and ports

def reflection(z_load, z_ref=50.0):
    """|(Z - Zref) / (Z + Zref)|."""
    z_load = np.asarray(z_load, dtype=complex)
    return np.abs((z_load - z_ref) / (z_load + z_ref))


def parallel_rc(resistance, capacitance, frequency):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def average_power(time, current, volts, start, stop):
    """Mean power delivered between start and stop from a current waveform (positive into the circuit) and a
    voltage, either fixed (a supply) or a waveform on the same time base (a port)."""
    time, current = waveforms(time, current)
    if np.ndim(volts):
        time, volts = waveforms(time, volts)
    elif not np.isfinite(volts):
        raise MeasureError("the voltage is not a number")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("power window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current * volts)
    return float(np.trapezoid(values, grid) / (stop - start))
