from dataclasses import dataclass, field

import numpy as np

from . import stateye
from .pulses import AMPLITUDES, DELAY_CODES, SLICERS, TAP_COUNT, TAP_LIMIT, THRESHOLD_LIMIT, WEIGHT_CODES
from .pulses import PulseError, PulseSet, check_codes, phase_value, rows

# the logic's window lengths in symbols, 16 to a clk1g word
TRACK_SYMBOLS = 256 * 16
ERROR_SYMBOLS = 16 * 16
DEAD_BAND = 300
PROBE_MARGIN = 2
FINE_STEP = 2
# the self-synchronising checker fails three checks for every wrong bit, and a Gray-coded symbol error is one bit
CHECKS_PER_ERROR = 3

STEPS = 24
WINDOWS = 6
SCAN = 32
RESOLUTION = 10e-6


class RampError(ValueError):
    pass


# interpolation between the ends

def _wrapped(value, period):
    return (value + period / 2) % period - period / 2


def same_kind(start, end):
    for name in ("corner", "route", "ui", "pre", "phases", "weight_ref", "noise", "jitter"):
        if getattr(start, name) != getattr(end, name):
            raise RampError(f"the ramp's ends differ in {name} ({getattr(start, name)!r} and {getattr(end, name)!r})")
    if start.inbound.shape != end.inbound.shape:
        raise RampError(f"the ramp's ends have pulse tables of {start.inbound.shape} and {end.inbound.shape}")
    if not np.array_equal(start.delay_code, end.delay_code):
        raise RampError("the ramp's ends list different delay codes")


def end_delay(start, end):
    """The end's delay table moved by whole turns of two UI onto the start's.

    The clock edges are known modulo two UI (clk and clkb), so the end's absolute delay is the one
    nearest the start's.
    """
    period = 2 * start.ui
    turns = np.round(np.median(end.delay_time - start.delay_time) / period)
    return end.delay_time - turns * period


def end_offset(start, end):
    """Our grid's offset at the end, within half a UI of the start's."""
    return start.our_offset + _wrapped(end.our_offset - start.our_offset, start.ui)


def drift(start, end, code):
    """Move of the sampling instant at a delay code from start to end (s)."""
    return float(np.interp(code, end.delay_code, end_delay(start, end)) - start.delay(code))


def between(start, end, fraction):
    """Pulse set a fraction of the way from start to end, every table and delay linear in the fraction."""
    same_kind(start, end)
    if not 0 <= fraction <= 1:
        raise RampError(f"fraction {fraction} is outside 0..1")

    def mix(a, b):
        return (1 - fraction) * np.asarray(a, dtype=float) + fraction * np.asarray(b, dtype=float)

    return PulseSet(
        corner=start.corner, route=start.route, ui=start.ui, pre=start.pre, phases=start.phases,
        inbound=mix(start.inbound, end.inbound), echo=mix(start.echo, end.echo), weight_ref=start.weight_ref,
        per_weight=mix(start.per_weight, end.per_weight),
        inbound_per_weight=mix(start.inbound_per_weight, end.inbound_per_weight),
        tap=mix(start.tap, end.tap), offset=mix(start.offset, end.offset),
        our_offset=float(mix(start.our_offset, end_offset(start, end))),
        threshold_step=float(mix(start.threshold_step, end.threshold_step)),
        slicer_offset=mix(start.slicer_offset, end.slicer_offset),
        delay_code=start.delay_code, delay_time=mix(start.delay_time, end_delay(start, end)),
        noise=start.noise, jitter=start.jitter)


# the eye and the levels at one instant

def instant_of(pulses, delay):
    return float(np.mod(pulses.delay(delay), pulses.ui))


def tables(pulses, codes):
    return pulses.inbound_at(codes["weight"]), pulses.echo_at(codes["weight"], codes["taps"], codes["half"])


def edges(pulses, codes, instant):
    """Lower and upper edge of each level at 1e-12, as the statistical eye takes them."""
    inbound, echo = tables(pulses, codes)
    nodes, weights = stateye.jitter_nodes(pulses.jitter, pulses.ui)
    return stateye.level_edges(pulses, inbound, echo, instant, pulses.our_offset, pulses.noise, nodes, weights,
                               stateye.TARGET, RESOLUTION)


def openings(pulses, codes, instant):
    lower, upper = edges(pulses, codes, float(np.mod(instant, pulses.ui)))
    return lower[1:] - upper[:-1]


def eye_about(pulses, codes, scan=SCAN):
    """Height (V) of each of the three eyes at the sampling instant and the width (UI) of its open run through
    that instant, the scan walking out in steps of 1/scan UI until every eye has closed on that side."""
    instant = instant_of(pulses, codes["delay"])
    centre = openings(pulses, codes, instant)
    width = np.zeros(3)
    for side in (-1, 1):
        last, reach, done = centre.copy(), np.zeros(3), centre <= 0
        for k in range(1, scan // 2 + 1):
            if done.all():
                break
            now = openings(pulses, codes, instant + side * k * pulses.ui / scan)
            for eye in np.flatnonzero(~done):
                if now[eye] > 0:
                    reach[eye] = k
                else:
                    reach[eye] = k - 1 + last[eye] / (last[eye] - now[eye])
                    done[eye] = True
            last = now
        width += reach / scan
    width[centre <= 0] = 0.0
    return centre, np.minimum(width, 1.0)


def spreads(pulses, codes, instant):
    """Each level's distribution before noise at one instant, as (values, probabilities) on a common step."""
    inbound, echo = tables(pulses, codes)
    nodes, weights = stateye.jitter_nodes(pulses.jitter, pulses.ui)
    cursor, offsets, parts = stateye.cursor_and_interference(pulses, inbound, echo, instant, pulses.our_offset, nodes,
                                                             RESOLUTION)

    levels = []
    for amplitude in AMPLITUDES:
        means = cursor * amplitude + offsets
        base = means[int(np.argmin(np.abs(nodes)))]
        moves = np.round((means - base) / RESOLUTION).astype(int)
        span = max(c + abs(m) for (_, c), m in zip(parts, moves))
        mixture = np.zeros(2 * span + 1)
        for weight, (density, centre), move in zip(weights, parts, moves):
            start = span + move - centre
            mixture[start:start + density.size] += weight * density
        levels.append((base + (np.arange(mixture.size) - span) * RESOLUTION, mixture))
    return levels


def below(level, noise):
    """P(level + noise <= v) as a function of v, returned as (grid, probabilities)."""
    values, mixture = level
    reach = int(np.ceil(stateye.NOISE_SPAN * noise / RESOLUTION)) + 1
    padded = np.concatenate([np.zeros(reach), mixture, np.zeros(reach)])
    grid = values[0] + (np.arange(padded.size) - reach) * RESOLUTION
    return grid, np.clip(stateye.below(padded, noise, RESOLUTION), 0.0, 1.0)


def symbol_error(pulses, codes, instant):
    """Probability of a wrong PAM4 decision, both clock phases alike, at the codes' thresholds."""
    levels = [below(spread, pulses.noise) for spread in spreads(pulses, codes, instant)]
    thresholds = pulses.thresholds(codes["thresholds"])
    total = 0.0
    for phase in (0, 1):
        slicers = thresholds[3 * phase:3 * phase + 3]
        for level, (grid, probability) in enumerate(levels):
            if level > 0:
                total += np.interp(slicers[level - 1], grid, probability, left=0.0, right=1.0)
            if level < 3:
                total += 1 - np.interp(slicers[level], grid, probability, left=0.0, right=1.0)
    return float(total / 8)


def window_errors(pulses, codes, delay):
    """The checker's count in one error window, as its expectation rounded to a whole count."""
    probability = symbol_error(pulses, codes, instant_of(pulses, delay))
    return int(round(CHECKS_PER_ERROR * ERROR_SYMBOLS * probability))


def level_means(pulses, codes, instant):
    """Mean of each of the four levels at one instant (V); the levels' medians are taken as their means."""
    inbound, _ = tables(pulses, codes)
    row, shift = rows(inbound, [instant], pulses.ui)
    cursor = row[0][pulses.pre + shift[0]]
    return cursor * AMPLITUDES + float(phase_value(pulses.offset, [instant], pulses.ui)[0])


def spread_rms(pulses, codes, instant):
    """Rms of a level about its mean: noise, residual inbound ISI and echo for independent PAM4 symbols."""
    inbound, echo = tables(pulses, codes)
    far, shift = rows(inbound, [instant], pulses.ui)
    ours, _ = rows(echo, [instant - pulses.our_offset], pulses.ui)
    far = np.delete(far[0], pulses.pre + shift[0])
    power = float(np.mean(AMPLITUDES ** 2))
    return float(np.sqrt(pulses.noise ** 2 + power * (np.sum(far ** 2) + np.sum(ours[0] ** 2))))


# tracking

def _step(value, up, low, high):
    return int(min(max(value + (1 if up else -1), low), high))


@dataclass
class Tracker:
    """The logic's state after bring-up and the tracking windows that move it."""
    weight: int
    taps: list
    half: int
    thresholds: list
    delay: int
    low: list
    high: list
    eye_half: int
    held: list
    probe: int = 0
    windows: int = 0
    restores: int = 0
    phase_steps: list = field(default_factory=list)

    @property
    def codes(self):
        return dict(weight=self.weight, taps=list(self.taps), half=self.half, thresholds=list(self.thresholds),
                    delay=self.delay)

    @classmethod
    def trained(cls, pulses, codes):
        """The state that bring-up leaves: the trained codes, each slicer's two medians at the levels' means
        rounded to codes, the error-free window's half width from the fine search, and every tap trained to
        zero held there."""
        weight, taps, half, thresholds, delay = check_codes(codes["weight"], codes["taps"], codes["half"],
                                                            codes["thresholds"], codes["delay"])
        tracker = cls(weight=weight, taps=taps, half=half, thresholds=thresholds, delay=delay, low=[0] * SLICERS,
                      high=[0] * SLICERS, eye_half=0, held=[tap == 0 for tap in taps])
        means = level_means(pulses, tracker.codes, instant_of(pulses, delay))
        for s in range(SLICERS):
            tracker.low[s] = tracker.median_code(pulses, s, means[s % 3])
            tracker.high[s] = tracker.median_code(pulses, s, means[s % 3 + 1])
        tracker.eye_half = fine_half_width(pulses, tracker.codes)
        return tracker

    @staticmethod
    def median_code(pulses, slicer, volts):
        code = round((volts - pulses.slicer_offset[slicer]) / pulses.threshold_step)
        return int(np.clip(code, -THRESHOLD_LIMIT, THRESHOLD_LIMIT))

    def lags(self, pulses, instant):
        """Lag of the weight (its largest move) and of each tap (its largest move off the weight's lag)."""
        weight_row = rows(pulses.per_weight, [instant - pulses.our_offset], pulses.ui)[0][0]
        cursor = int(np.argmax(np.abs(weight_row)))
        taps = []
        for j in range(TAP_COUNT):
            row = np.abs(rows(pulses.tap[j, self.half], [instant - pulses.our_offset], pulses.ui)[0][0])
            row[cursor] = -1.0
            taps.append(int(np.argmax(row)))
        return cursor, taps

    def loops(self, pulses):
        """One code toward the null for the weight and each free tap whose correlation passes the dead band.

        A parked slicer at a level's median moves its hit rate by the density there times the residue, so the
        correlation over the window is 3 N f e at lag k for a residue e, with the three levels' densities f
        taken from a Gaussian of the level's rms spread.
        """
        codes = self.codes
        instant = instant_of(pulses, self.delay)
        skewed = [instant - pulses.our_offset]
        residue = rows(pulses.echo_at(self.weight, self.taps, self.half), skewed, pulses.ui)[0][0]
        density = 1 / (spread_rms(pulses, codes, instant) * np.sqrt(2 * np.pi))
        correlation = 3 * TRACK_SYMBOLS * density * residue
        cursor, lags = self.lags(pulses, instant)

        weight_row = rows(pulses.per_weight, skewed, pulses.ui)[0][0]
        weight = self.weight
        if abs(correlation[cursor]) > DEAD_BAND:
            weight = _step(self.weight, residue[cursor] * weight_row[cursor] < 0, 0, WEIGHT_CODES - 1)
        taps = list(self.taps)
        for j, lag in enumerate(lags):
            if self.held[j] or abs(correlation[lag]) <= DEAD_BAND:
                continue
            row = rows(pulses.tap[j, self.half], skewed, pulses.ui)[0][0]
            taps[j] = _step(self.taps[j], residue[lag] * row[lag] < 0, -TAP_LIMIT, TAP_LIMIT)
        self.weight, self.taps = weight, taps

    def window(self, pulses):
        """One tracking window: the weight and tap loops, the probe slicer's two medians, and a phase step of
        one code toward the probe point with fewer errors."""
        kept = (self.weight, list(self.taps), list(self.thresholds), self.delay)
        self.loops(pulses)

        # probe slicer, one step on each median
        s = self.probe
        means = level_means(pulses, self.codes, instant_of(pulses, self.delay))
        below_median = lambda code, volts: code * pulses.threshold_step + pulses.slicer_offset[s] < volts
        low = _step(self.low[s], below_median(self.low[s], means[s % 3]), -THRESHOLD_LIMIT, THRESHOLD_LIMIT)
        high = _step(self.high[s], below_median(self.high[s], means[s % 3 + 1]), -THRESHOLD_LIMIT, THRESHOLD_LIMIT)

        # error counts either side, the probe slicer's new threshold in place for the later one only
        distance = self.eye_half + PROBE_MARGIN
        early = window_errors(pulses, self.codes, max(self.delay - distance, 0))
        self.low[s], self.high[s] = low, high
        self.thresholds[s] = (low + high) // 2
        late = window_errors(pulses, self.codes, min(self.delay + distance, DELAY_CODES - 1))
        moved = self.delay - 1 if early < late else self.delay + 1 if late < early else self.delay

        at_end = (self.weight in (0, WEIGHT_CODES - 1) or moved in (0, DELAY_CODES - 1)
                  or any(abs(t) == TAP_LIMIT for t in self.taps) or any(abs(t) == THRESHOLD_LIMIT for t in self.thresholds))
        if at_end:
            self.weight, self.taps, self.thresholds, self.delay = kept
            self.restores += 1
        else:
            self.phase_steps.append(moved - self.delay)
            self.delay = moved
        self.probe = (s + 1) % SLICERS
        self.windows += 1


def fine_half_width(pulses, codes):
    """Half the error-free run of the fine search's even codes that holds the trained delay code, or lies
    nearest it (codes)."""
    grid = np.arange(0, DELAY_CODES - 1, FINE_STEP)
    known = {}

    def clean(i):
        if i not in known:
            known[i] = window_errors(pulses, dict(codes, delay=int(grid[i])), int(grid[i])) == 0
        return known[i]

    nearest = sorted(range(grid.size), key=lambda i: abs(grid[i] - codes["delay"]))
    here = next((i for i in nearest if clean(i)), None)
    if here is None:
        raise RampError("no delay code is free of errors in the model at the trained codes")
    first = last = here
    while first > 0 and clean(first - 1):
        first -= 1
    while last < grid.size - 1 and clean(last + 1):
        last += 1
    return int(grid[last] - grid[first]) // 2


# the ramp

@dataclass
class Point:
    fraction: float
    height: float
    width: float
    delay: int
    weight: int
    taps: list
    thresholds: list


def ramp(start, end, codes, steps=STEPS, windows=WINDOWS, scan=SCAN, back=True):
    """The logic trained at start, then the pulse sets from start to end (and back) in equal steps with
    `windows` tracking windows before the eye at each step. Returns the points and the tracker."""
    same_kind(start, end)
    tracker = Tracker.trained(start, codes)
    fractions = list(np.linspace(0, 1, steps + 1))
    if back:
        fractions += fractions[-2::-1]
    points = []
    for i, fraction in enumerate(fractions):
        pulses = between(start, end, fraction)
        for _ in range(windows if i else 0):
            tracker.window(pulses)
        heights, widths = eye_about(pulses, tracker.codes, scan)
        points.append(Point(float(fraction), float(np.min(heights)), float(np.min(widths)), tracker.delay,
                            tracker.weight, list(tracker.taps), list(tracker.thresholds)))
    return points, tracker


def smallest(points):
    """The smallest height and the smallest width over a ramp's points, each with its point."""
    if not points:
        raise RampError("a ramp without points has no smallest opening")
    lowest = min(points, key=lambda point: point.height)
    narrowest = min(points, key=lambda point: point.width)
    return lowest, narrowest


def load_pair(load, first, second):
    """Both ends' pulse sets from their files, refused when a file is missing or garbled."""
    try:
        start, end = load(first), load(second)
    except PulseError as error:
        raise RampError(str(error)) from None
    same_kind(start, end)
    return start, end
