import numpy as np

UI = 62.5e-12
GRAY_TO_LEVEL = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 3}


class MeasureError(Exception):
    pass


def prbs7(count, seed):
    """PRBS7 bits, x^7 + x^6 + 1, from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise MeasureError(f"prbs7 seed {seed} is not a nonzero 7-bit state")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def pam4_symbols(count, seed):
    """Levels 0..3 from pairs of PRBS7 bits through the Gray map (first bit is the MSB)."""
    bits = prbs7(2 * count, seed)
    return np.array([GRAY_TO_LEVEL[(bits[2 * k] << 1) | bits[2 * k + 1]] for k in range(count)], dtype=int)


def level_amplitude(levels):
    """-3, -1, +1, +3 for levels 0..3."""
    return 2 * np.asarray(levels) - 3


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


def align_errors(received, sent, lags, settle=0, least=32):
    """Fewest symbol errors over latencies; returns (errors, compared, lag).

    received[n] is compared with sent[n - lag] for n from settle on; a bubble (-1) is an error.
    Only latencies that leave at least `least` symbols to compare are tried; the lowest error rate wins.
    """
    received, sent = np.asarray(received), np.asarray(sent)
    if received.size == 0 or sent.size == 0:
        raise MeasureError("no symbols to compare")
    best = None
    for lag in lags:
        start, stop = max(settle, lag), min(received.size, sent.size + lag)
        if stop - start < least:
            continue
        errors = int(np.count_nonzero(received[start:stop] != sent[start - lag:stop - lag]))
        key = (errors / (stop - start), -(stop - start))
        if best is None or key < best[0]:
            best = (key, errors, stop - start, lag)
    if best is None:
        raise MeasureError(f"no latency leaves {least} symbols to compare")
    return best[1], best[2], best[3]


def sample_grid(time, value, start, count, phase, period=UI):
    """Values at start + phase + n * period by linear interpolation."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("waveform time is missing or not increasing")
    at = start + phase + period * np.arange(count)
    if at[0] < time[0] or at[-1] > time[-1]:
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


def eye_scan(time, value, start, levels, phases=32, period=UI):
    """Openings of the three eyes at each of `phases` sampling points across one UI (rows: phase)."""
    levels = np.asarray(levels)
    grid = np.arange(phases) * period / phases
    return grid, np.array([eye_openings(sample_grid(time, value, start, levels.size, phase, period), levels) for phase in grid])


def eye_figures(openings, period_fraction):
    """(smallest height, smallest width in UI) of the three eyes from an eye_scan.

    Height is each eye's best opening; width is the longest run of open phases, wrapping round the UI.
    """
    openings = np.asarray(openings, dtype=float)
    if openings.ndim != 2 or openings.shape[1] != 3 or openings.shape[0] < 2:
        raise MeasureError("an eye scan needs phases by three eyes")
    heights = openings.max(axis=0)
    widths = []
    for eye in range(3):
        open_phase = openings[:, eye] > 0
        if open_phase.all():
            widths.append(openings.shape[0])
            continue
        doubled, run, longest = np.concatenate([open_phase, open_phase]), 0, 0
        for flag in doubled:
            run = run + 1 if flag else 0
            longest = max(longest, run)
        widths.append(min(longest, openings.shape[0]))
    return float(heights.min()), float(min(widths) * period_fraction)


def best_alignment(time, value, start, levels, lags, phases=16, period=UI):
    """(lag, phase, correlation) at which value, sampled at start + (n + lag) UI + phase, best follows levels[n]."""
    levels = np.asarray(levels)
    amplitude = level_amplitude(levels).astype(float)
    best = None
    time = np.asarray(time, dtype=float)
    for lag in lags:
        for phase in np.arange(phases) * period / phases:
            count = min(levels.size - lag, int((time[-1] - start - lag * period - phase) / period) + 1)
            if count < 16:
                continue
            samples = sample_grid(time, value, start + lag * period, count, phase, period)
            score = np.corrcoef(samples, amplitude[:count])[0, 1]
            if best is None or score > best[0]:
                best = (score, lag, phase)
    if best is None:
        raise MeasureError("no alignment left enough symbols")
    return best[1], best[2], best[0]


def fit_pulses(samples, streams, taps, pre=2):
    """Least-squares symbol responses: samples[n] = sum over streams and k of h[k] a[i[n] - k + pre] + c.

    streams is a list of (amplitudes, indices): the symbol index i[n] whose own cursor falls on sample n.
    Symbols outside the amplitude sequence count as 0. Returns (list of h arrays, c, rms residue).
    """
    samples = np.asarray(samples, dtype=float)
    columns = []
    for amplitudes, indices in streams:
        amplitudes, indices = np.asarray(amplitudes, dtype=float), np.asarray(indices, dtype=int)
        if indices.size != samples.size:
            raise MeasureError("a stream's indices and the samples differ in length")
        for k in range(taps):
            at = indices - k + pre
            inside = (at >= 0) & (at < amplitudes.size)
            columns.append(np.where(inside, amplitudes[np.clip(at, 0, amplitudes.size - 1)], 0.0))
    columns.append(np.ones(samples.size))
    matrix = np.array(columns).T
    if samples.size <= 2 * matrix.shape[1]:
        raise MeasureError("too few samples for the pulse fit")
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    residue = samples - matrix @ solution
    pulses = [solution[i * taps:(i + 1) * taps] for i in range(len(streams))]
    return pulses, float(solution[-1]), float(np.sqrt(np.mean(residue ** 2)))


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


def reflection(z_load, z_ref=50.0):
    """|(Z - Zref) / (Z + Zref)|."""
    z_load = np.asarray(z_load, dtype=complex)
    return np.abs((z_load - z_ref) / (z_load + z_ref))


def parallel_rc(resistance, capacitance, frequency):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def average_power(time, current, volts, start, stop):
    """Mean supply power between start and stop from a supply current waveform (positive into the circuit)."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("power window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(volts * np.trapezoid(values, grid) / (stop - start))


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, value pairs for each vector) as {name: (time, value)}."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path} has {table.shape[1]} columns for {len(names)} vectors")
    return {name: (table[:, 2 * i], table[:, 2 * i + 1]) for i, name in enumerate(names)}
