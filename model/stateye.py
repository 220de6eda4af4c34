from dataclasses import dataclass
from functools import lru_cache

import numpy as np
import scipy.fft
from scipy.special import ndtr

from .pulses import AMPLITUDES, DELAY_CODES, SLICERS, TAP_COUNT, TAP_LIMIT, THRESHOLD_LIMIT, WEIGHT_CODES
from .pulses import CodeError, check_codes, compressed, phase_value, q2, q3, rows

TARGET = 1e-12
JITTER_SPAN = 7
NOISE_SPAN = 8.5


@dataclass
class Eye:
    height: np.ndarray
    width: np.ndarray
    peak: np.ndarray
    margin: np.ndarray
    residue: float
    scan: np.ndarray
    bottom: np.ndarray = None
    top: np.ndarray = None

    @property
    def smallest_height(self):
        return float(np.min(self.height))

    @property
    def smallest_width(self):
        return float(np.min(self.width))

    @property
    def worst_slicer(self):
        return int(np.argmin(self.margin))

    @property
    def worst_margin(self):
        return float(np.min(self.margin))


def unpack(codes):
    missing = [name for name in ("weight", "taps", "half", "thresholds", "delay") if name not in codes]
    if missing:
        raise CodeError(f"codes lack {', '.join(missing)}")
    far_phase = float(codes.get("far_phase", 0.0))
    weight, taps, half, thresholds, delay = check_codes(
        codes["weight"], codes["taps"], codes["half"], codes["thresholds"], codes["delay"])
    return weight, taps, half, thresholds, delay, far_phase


def jitter_nodes(jitter, ui):
    """Offsets (s) and weights that stand for Gaussian jitter, one node per sigma out to the span."""
    if jitter <= 0:
        return np.zeros(1), np.ones(1)
    z = np.arange(-JITTER_SPAN, JITTER_SPAN + 1, dtype=float)
    upper = np.append(ndtr(z[:-1] + 0.5), 1.0)
    lower = np.insert(ndtr(z[1:] - 0.5), 0, 0.0)
    return z * jitter * ui, upper - lower


def interference(taps, resolution):
    """Distribution of sum(h * a) over independent equiprobable PAM4 amplitudes, on a grid of `resolution`.

    Returns (probabilities, centre index). Each tap is rounded to the grid, which puts at most half a
    step of error on every tap of an extreme pattern.
    """
    frame, centre, scale, pad = pattern_counts(taps, resolution)
    return frame[pad:pad + 2 * centre + 1] * scale, centre


def pattern_counts(taps, resolution, pad=0):
    """The interference as pattern counts, with its centre index and the scale to probabilities.

    The counts sit in a zero-filled frame at least `pad` wide on each side and returned with it. The
    counts are exact integers up to 26 taps, so the taps are then taken smallest first, which keeps the
    live span short and does not change a bit of the result.
    """
    size = np.abs(np.asarray(taps, dtype=float))
    if not np.isfinite(size).all():
        raise ValueError("interference taps must be finite")
    inner = np.round(size / resolution).astype(int)
    outer = np.round(3 * size / resolution).astype(int)
    keep = outer > 0
    steps = list(zip(inner[keep].tolist(), outer[keep].tolist()))
    if len(steps) <= 26:
        steps.sort(key=lambda pair: pair[1])
    centre = sum(outer for _, outer in steps)
    pad = max([pad] + [outer for _, outer in steps])

    # ping-pong frames, zero outside the live span
    current = np.zeros(2 * (centre + pad) + 1)
    spare = np.zeros_like(current)
    low = high = centre + pad
    current[low] = 1.0
    for inner, outer in steps:
        low, high = low - outer, high + outer
        out = spare[low:high + 1]
        np.add(current[low + outer:high + 1 + outer], current[low + inner:high + 1 + inner], out=out)
        out += current[low - inner:high + 1 - inner]
        out += current[low - outer:high + 1 - outer]
        current, spare = spare, current
    return current, centre, 0.25 ** len(steps), pad


@lru_cache(maxsize=16)
def noise_kernel(noise, resolution):
    reach = int(np.ceil(NOISE_SPAN * noise / resolution))
    m = np.arange(-reach, reach + 1)
    kernel = ndtr(m * resolution / noise) - (m >= 1)
    kernel.setflags(write=False)
    return kernel


@lru_cache(maxsize=64)
def kernel_spectrum(noise, resolution, length):
    spectrum = scipy.fft.rfftn(noise_kernel(noise, resolution), [length], axes=[0])
    spectrum.setflags(write=False)
    return spectrum


def below(density, noise, resolution):
    """P(X + n <= v_j) on the grid for Gaussian n of rms `noise`."""
    total = np.cumsum(density)
    if noise <= 0:
        return total
    kernel = noise_kernel(float(noise), float(resolution))

    # fftconvolve(density, kernel, mode="same") with the kernel's spectrum kept between calls
    length = scipy.fft.next_fast_len(density.size + kernel.size - 1, True)
    spectrum = scipy.fft.rfftn(density, [length], axes=[0]) * kernel_spectrum(float(noise), float(resolution), length)
    smoothed = scipy.fft.irfftn(spectrum, [length], axes=[0])
    start = (kernel.size - 1) // 2

    result = np.empty_like(total)
    result[0] = 0.0 + smoothed[start]
    np.add(total[:-1], smoothed[start + 1:start + density.size], out=result[1:])
    return np.clip(result, 0.0, None, out=result)


def lower_edge(values, probability, target, smooth):
    """Lowest voltage at which the probability below it reaches the target."""
    j = int(np.argmax(probability > target))
    if probability[j] <= target:
        return values[-1]
    if not smooth or j == 0:
        return values[j]
    low, high = np.log(max(probability[j - 1], 1e-300)), np.log(probability[j])
    return values[j - 1] + (values[j] - values[j - 1]) * (np.log(target) - low) / (high - low)


def cursor_and_interference(pulses, inbound, echo, instant, skew, nodes, resolution):
    """At every jitter node about a far-grid instant: the decided symbol's cursor, the offset, and the
    interference of every other far symbol and of our own symbols as (density, centre index)."""
    ui, pre = pulses.ui, pulses.pre
    far_rows, shift = rows(inbound, instant + nodes, ui)
    our_rows, _ = rows(echo, instant + nodes - skew, ui)
    offsets = phase_value(pulses.offset, instant + nodes, ui)
    index = pre + shift
    inside = (index >= 0) & (index < far_rows.shape[1])
    cursor = np.where(inside, far_rows[np.arange(nodes.size), np.clip(index, 0, far_rows.shape[1] - 1)], 0.0)
    far_rows = far_rows.copy()
    far_rows[np.arange(nodes.size)[inside], index[inside]] = 0.0
    spreads = [interference(np.concatenate([far_rows[i], our_rows[i]]), resolution) for i in range(nodes.size)]
    return cursor, offsets, spreads


def level_parts(pulses, inbound, echo, instant, skew, nodes):
    """As cursor_and_interference, with the far symbol before the decided one and our symbol at the echo's
    cursor held apart, because their weights depend on the decided level. Returns the cursor, those two rows'
    entries and the remaining taps at every jitter node, one row each."""
    ui, pre = pulses.ui, pulses.pre
    far_rows, shift = rows(inbound, instant + nodes, ui)
    our_rows, _ = rows(echo, instant + nodes - skew, ui)
    length = far_rows.shape[1]
    node = np.arange(nodes.size)
    index = pre + shift
    inside = (index >= 0) & (index < length)
    cursor = np.where(inside, far_rows[node, np.clip(index, 0, length - 1)], 0.0)
    after = (index + 1 >= 0) & (index + 1 < length)
    post = np.where(after, far_rows[node, np.clip(index + 1, 0, length - 1)], 0.0)
    ours = our_rows[:, pulses.echo_cursor].copy()
    far_rows, our_rows = far_rows.copy(), our_rows.copy()
    far_rows[node[inside], index[inside]] = 0.0
    far_rows[node[after], index[after] + 1] = 0.0
    our_rows[:, pulses.echo_cursor] = 0.0
    return cursor, post, ours, np.concatenate([far_rows, our_rows], axis=1)


def level_edges(pulses, inbound, echo, instant, skew, noise, nodes, weights, target, resolution, weight=None):
    """Lower and upper edge (V) of each of the four levels at one far-grid sampling instant.

    Each level has its own mean and its own weight on the symbol before it and on our symbol at the echo's
    cursor, from the pulse set's level terms. The edges pass through the slicer input's compression at the
    instant, noise and jitter being taken before it.
    """
    model = level_model(pulses, inbound, echo, instant, skew, noise, nodes, weights, resolution, weight)
    return edges_of(model, target, noise > 0)


@dataclass
class LevelModel:
    """Each level's voltage grid, the probability at or below every grid point and the same from the top."""
    values: list
    below: list
    above: list
    bend: list


def level_model(pulses, inbound, echo, instant, skew, noise, nodes, weights, resolution, weight=None):
    """The part of level_edges that does not depend on the target."""
    cursor, post, ours, taps = level_parts(pulses, inbound, echo, instant, skew, nodes)
    weight = pulses.weight_ref if weight is None else weight
    offsets = pulses.offset_at(weight, instant + nodes)
    terms = {name: phase_value(getattr(pulses, name), instant + nodes, pulses.ui)
             for name in ("level_q2", "level_q3", "post_q2", "post_q3", "ours_q2")}

    # both symbols' moves (grid steps) for every level and node
    means, previous_moves, our_moves = [], [], []
    for amplitude in AMPLITUDES:
        means.append(cursor * amplitude + offsets + terms["level_q2"] * q2(amplitude)
                     + terms["level_q3"] * q3(amplitude))
        before = post + terms["post_q2"] * q2(amplitude) + terms["post_q3"] * q3(amplitude)
        previous_moves.append(np.round(before[:, None] * AMPLITUDES / resolution).astype(int))
        our_moves.append(np.round((ours[:, None] * AMPLITUDES + (terms["ours_q2"][:, None] * amplitude)
                                   * q2(AMPLITUDES)) / resolution).astype(int))
    previous_reach = np.abs(np.array(previous_moves)).max(axis=2)
    our_reach = np.abs(np.array(our_moves)).max(axis=2)
    pads = (2 * (previous_reach + our_reach)).max(axis=0)

    # each node's interference in a frame wide enough for both symbols
    frames = [pattern_counts(row, resolution, pad) for row, pad in zip(taps, pads.tolist())]
    largest = max(frame.size for frame, *_ in frames)
    widened, summed = np.empty(largest), np.empty(largest)

    centre_node = int(np.argmin(np.abs(nodes)))
    reach = int(np.ceil(NOISE_SPAN * noise / resolution)) + 1
    model = LevelModel([], [], [], [])
    for level in range(4):
        base = means[level][centre_node]
        moves = np.round((means[level] - base) / resolution).astype(int)
        centres = [centre + first + second for (_, centre, _, _), first, second
                   in zip(frames, previous_reach[level].tolist(), our_reach[level].tolist())]
        span = max(centre + abs(move) for centre, move in zip(centres, moves)) + reach
        mixture = np.zeros(2 * span + 1)

        # symbol before, then our symbol
        # the factors of 1/4 of both symbols and of the interference are powers of two, which the node's
        # share takes on exactly
        for i, (frame, centre, scale, pad) in enumerate(frames):
            first, second = int(previous_reach[level, i]), int(our_reach[level, i])
            low, high = pad - first, pad + 2 * centre + 1 + first
            shifts = previous_moves[level][i].tolist()
            out = widened[low:high]
            np.add(frame[low - shifts[0]:high - shifts[0]], frame[low - shifts[1]:high - shifts[1]], out=out)
            out += frame[low - shifts[2]:high - shifts[2]]
            out += frame[low - shifts[3]:high - shifts[3]]
            widened[low - 2 * second:low] = 0.0
            widened[high:high + 2 * second] = 0.0

            low, high = low - second, high + second
            shifts = our_moves[level][i].tolist()
            out = summed[low:high]
            np.add(widened[low - shifts[0]:high - shifts[0]], widened[low - shifts[1]:high - shifts[1]], out=out)
            out += widened[low - shifts[2]:high - shifts[2]]
            out += widened[low - shifts[3]:high - shifts[3]]

            out *= weights[i] * (0.0625 * scale)
            start = span + moves[i] - centres[i]
            mixture[start:start + out.size] += out
        values = base + (np.arange(mixture.size) - span) * resolution
        model.values.append(values)
        model.below.append(below(mixture, noise, resolution))
        model.above.append(below(mixture[::-1], noise, resolution))
    model.bend = [phase_value(getattr(pulses, name), instant, pulses.ui)[0] for name in ("square_gain", "cube_gain")]
    return model


def edges_of(model, target, smooth, levels=range(4)):
    """Lower and upper edges of a level model at one target, compressed."""
    lower, upper = np.zeros(4), np.zeros(4)
    for level in levels:
        values = model.values[level]
        lower[level] = lower_edge(values, model.below[level], target, smooth)
        upper[level] = -lower_edge(-values[::-1], model.above[level], target, smooth)
    return compressed(lower, *model.bend), compressed(upper, *model.bend)


def open_widths(scan):
    """Longest run of open phases of each eye, wrapping round the UI, with its ends interpolated (UI)."""
    steps = scan.shape[0]
    widths = []
    for opening in scan.T:
        is_open = opening > 0
        if is_open.all():
            widths.append(1.0)
            continue
        if not is_open.any():
            widths.append(0.0)
            continue
        first_closed = int(np.argmin(is_open))
        opening = np.roll(opening, -first_closed)
        is_open = opening > 0
        longest, j = 0.0, 1
        while j < steps:
            if not is_open[j]:
                j += 1
                continue
            start = j
            while j < steps and is_open[j]:
                j += 1
            stop = j - 1
            after = opening[j % steps]
            run = stop - start
            run += opening[start] / (opening[start] - opening[start - 1])
            run += opening[stop] / (opening[stop] - after)
            longest = max(longest, run)
        widths.append(longest / steps)
    return np.array(widths)


def setting(pulses, codes, jitter):
    """The codes, the pulse tables at them, the skew of our grid and the jitter's nodes."""
    weight, taps, half, thresholds, delay, far_phase = unpack(codes)
    jitter = pulses.jitter if jitter is None else float(jitter)
    nodes, weights = jitter_nodes(jitter, pulses.ui)
    return (weight, thresholds, delay, far_phase, pulses.inbound_at(weight), pulses.echo_at(weight, taps, half),
            far_phase * pulses.ui + pulses.our_offset, nodes, weights)


def eye(pulses, codes, target=TARGET, *, noise=None, jitter=None, resolution=10e-6, oversample=1):
    """Statistical PAM4 eye at the slicer input for one set of lane codes.

    codes holds weight, taps, half, thresholds, delay and optionally far_phase (UI), which moves the
    sampling instant against the far end's symbols and leaves it in place against our own. Heights and
    margins are in volts, widths in UI, each at `target` probability on each side of a level. The
    figures are estimates: besides the pulse set's ISI, echo and offsets, they assume Gaussian noise
    of `noise` V rms and Gaussian random jitter of `jitter` UI rms (the pulse set's values unless
    given). Height, margins and each level's bottom and top edge are taken at the delay code's
    instant, peak is the best height over the scan, and width is the longest open run of the scan
    over one UI. residue is the largest echo at that instant, our own symbols all at full amplitude.
    """
    weight, thresholds, delay, far_phase, inbound, echo, skew, nodes, weights = setting(pulses, codes, jitter)
    noise = pulses.noise if noise is None else float(noise)
    ui = pulses.ui

    def edges(instant):
        return level_edges(pulses, inbound, echo, instant, skew, noise, nodes, weights, target, resolution, weight)

    # eye at the sampling instant
    instant = np.mod(pulses.delay(delay) + far_phase * ui, ui)
    bottom, top = edges(instant)
    height = bottom[1:] - top[:-1]
    levels = pulses.thresholds(thresholds)
    margin = np.array([min(levels[s] - top[s % 3], bottom[s % 3 + 1] - levels[s]) for s in range(SLICERS)])
    echo_row, _ = rows(echo, instant - skew, ui)
    residue = 3 * float(np.abs(echo_row).sum())

    # scan over one UI
    steps = pulses.phases * oversample
    scan = []
    for phase in np.arange(steps) * ui / steps:
        lower, upper = edges(phase)
        scan.append(lower[1:] - upper[:-1])
    scan = np.array(scan)
    return Eye(height=height, width=open_widths(scan), peak=np.maximum(scan.max(axis=0), height),
               margin=margin, residue=residue, scan=scan, bottom=bottom, top=top)


def reference_codes(pulses, far_phase=0.0):
    """Codes by least squares on the pulse set, a yardstick for trained codes.

    At every delay code the weight and taps (each half select) null the echo at the sampling instant;
    the delay code with the largest noiseless opening is kept, and every threshold sits midway between
    the mean levels, offsets included.
    """
    ui, pre = pulses.ui, pulses.pre
    skew = far_phase * ui + pulses.our_offset
    best = None
    for delay in range(DELAY_CODES):
        instant = np.mod(pulses.delay(delay) + far_phase * ui, ui)
        for half in (0, 1):
            tables = [pulses.per_weight] + [pulses.tap[j, half] for j in range(TAP_COUNT)]
            basis = np.array([rows(table, instant - skew, ui)[0][0] for table in tables]).T
            echo = rows(pulses.echo, instant - skew, ui)[0][0]
            solution = np.linalg.lstsq(basis, -echo, rcond=None)[0]
            weight = int(np.clip(pulses.weight_ref + round(solution[0]), 0, WEIGHT_CODES - 1))
            taps = [int(np.clip(round(x), -TAP_LIMIT, TAP_LIMIT)) for x in solution[1:]]
            residue = rows(pulses.echo_at(weight, taps, half), instant - skew, ui)[0][0]
            far = rows(pulses.inbound_at(weight), instant, ui)[0][0]
            opening = 2 * far[pre] - 6 * (np.abs(far).sum() - abs(far[pre]) + np.abs(residue).sum())
            if best is None or opening > best[0]:
                best = (opening, delay, weight, taps, half, far[pre], instant)
    _, delay, weight, taps, half, cursor, instant = best
    offset = float(pulses.offset_at(weight, instant)[0])
    terms = [phase_value(getattr(pulses, name), instant, ui)[0]
             for name in ("level_q2", "level_q3", "square_gain", "cube_gain")]
    means = compressed(cursor * AMPLITUDES + offset + terms[0] * q2(AMPLITUDES) + terms[1] * q3(AMPLITUDES), *terms[2:])
    thresholds = []
    for s in range(SLICERS):
        level = (means[s % 3] + means[s % 3 + 1]) / 2
        code = round((level - pulses.slicer_offset[s]) / pulses.threshold_step)
        thresholds.append(int(np.clip(code, -THRESHOLD_LIMIT, THRESHOLD_LIMIT)))
    return dict(weight=weight, taps=taps, half=half, thresholds=thresholds, delay=delay, far_phase=far_phase)


def error_rate(pulses, codes, noise, *, jitter=None, resolution=10e-6, steps=14):
    """Probability of a wrong decision at the codes' sampling instant with Gaussian noise of `noise` V rms.

    Every level is equally likely and each clock phase's three slicers decide half the symbols. A level's
    probability of falling past one of its thresholds is found by bisecting the target of its edges, so the
    rate follows the eye's own level model. Rates below the noise span's reach (about 1e-17) are given as that
    reach, and a level decided wrongly half the time or more counts as one half.
    """
    noise = float(noise)
    if not noise > 0:
        raise ValueError(f"noise must be positive, got {noise}")
    weight, thresholds, delay, far_phase, inbound, echo, skew, nodes, weights = setting(pulses, codes, jitter)
    ui = pulses.ui
    instant = np.mod(pulses.delay(delay) + far_phase * ui, ui)
    decision = pulses.thresholds(thresholds)
    floor = float(np.log10(ndtr(-NOISE_SPAN)))

    model = level_model(pulses, inbound, echo, instant, skew, noise, nodes, weights, resolution, weight)

    def beyond(log_target, level, threshold, upper):
        lower, top = edges_of(model, 10.0 ** log_target, True, levels=[level])
        return top[level] <= threshold if upper else lower[level] >= threshold

    def tail(level, threshold, upper):
        low, high = floor, float(np.log10(0.5))
        if not beyond(high, level, threshold, upper):
            return 0.5
        if beyond(low, level, threshold, upper):
            return 10.0 ** low
        for _ in range(steps):
            middle = (low + high) / 2
            if beyond(middle, level, threshold, upper):
                high = middle
            else:
                low = middle
        return 10.0 ** ((low + high) / 2)

    rate = 0.0
    for group in (0, 1):
        for level in range(4):
            if level > 0:
                rate += tail(level, decision[3 * group + level - 1], False) / 8
            if level < 3:
                rate += tail(level, decision[3 * group + level], True) / 8
    return rate
