import json
import math
from dataclasses import MISSING, dataclass, fields
from pathlib import Path

import numpy as np

UI = 62.5e-12
ROUTES = ("long", "short")
AMPLITUDES = np.array([-3.0, -1.0, 1.0, 3.0])

WEIGHT_CODES = 64
TAP_COUNT = 4
TAP_LIMIT = 31
THRESHOLD_LIMIT = 127
DELAY_CODES = 128
RP_CODES = 8
SLICERS = 6

# a pulse set whose fit leaves more than this rms at its worst phase, as a fraction of the cursor's peak, is
# refused; the long-route chain runs leave 6.0 % (ss_cold) to 7.7 % (ff_hot) with the level terms and the
# compression, and 12 % to 15 % with the linear pulses alone
RESIDUE_FRACTION = 0.10

LEVEL_TERMS = ("level_q2", "level_q3", "post_q2", "post_q3", "ours_q2", "square_gain", "cube_gain")


class PulseError(ValueError):
    pass


class CodeError(ValueError):
    pass


@dataclass
class PulseSet:
    corner: str
    route: str
    ui: float
    pre: int
    phases: int
    inbound: np.ndarray
    echo: np.ndarray
    weight_ref: int
    per_weight: np.ndarray
    inbound_per_weight: np.ndarray
    tap: np.ndarray
    offset: np.ndarray
    our_offset: float
    threshold_step: float
    slicer_offset: np.ndarray
    delay_code: np.ndarray
    delay_time: np.ndarray
    noise: float = 0.6e-3
    jitter: float = 0.008
    rp_ref: int = 4
    per_rp: np.ndarray = None
    offset_per_weight: np.ndarray = None
    level_q2: np.ndarray = None
    level_q3: np.ndarray = None
    post_q2: np.ndarray = None
    post_q3: np.ndarray = None
    ours_q2: np.ndarray = None
    echo_cursor: int = 0
    square_gain: np.ndarray = None
    cube_gain: np.ndarray = None
    residue: float = 0.0
    tap_delay: np.ndarray = None
    # loop timing (s): from the tx_clk2g edge that launches a word to its first symbol's boundary on the echo's grid,
    # and from the sampling instant of a received word's first symbol to the rx_clk2g edge that captures the word
    tx_delay: float = None
    rx_delay: float = None

    def __post_init__(self):
        validate(self)

    @property
    def length(self):
        return self.inbound.shape[1]

    def inbound_at(self, weight):
        """Inbound pulse table with the V pair's weight applied."""
        return self.inbound + (weight - self.weight_ref) * self.inbound_per_weight

    def echo_at(self, weight, taps, half, scale=1.0, rp=None):
        """Echo pulse table after weight, Vs trim and FIR taps; scale applies to the echo at the reference codes only."""
        table = scale * self.echo + (weight - self.weight_ref) * self.per_weight
        if rp is not None:
            table = table + (rp - self.rp_ref) * self.per_rp
        for j, code in enumerate(taps):
            table = table + code * self.tap[j, half]
        return table

    def offset_at(self, weight, instants):
        """Slicer-input offset (V) at far-grid instants for a weight code."""
        return (phase_value(self.offset, instants, self.ui)
                + (weight - self.weight_ref) * phase_value(self.offset_per_weight, instants, self.ui))

    def level_coefficients(self, instants):
        """The LEVEL_TERMS tables at far-grid instants, one row each."""
        return np.array([phase_value(getattr(self, name), instants, self.ui) for name in LEVEL_TERMS])

    def level_terms(self, far_now, far_previous, ours_at_cursor, instants, linear=None):
        """Voltage that the level terms add to linear samples at far-grid instants.

        far_now is the far amplitude that the sample decides (table index pre), far_previous the one before it
        (index pre + 1) and ours_at_cursor our own amplitude at index echo_cursor of the echo table. With the
        linear sample values (offset included) the slicer input's compression is added as well.
        """
        return level_voltage(self.level_coefficients(instants), far_now, far_previous, ours_at_cursor, linear)

    def delay(self, code):
        """Sampling instant after a far-end symbol boundary (s) for a delay code."""
        return float(np.interp(code, self.delay_code, self.delay_time))

    def thresholds(self, codes, slicer_offset=None):
        """Decision levels of the six slicers (V) for their threshold codes."""
        offsets = self.slicer_offset if slicer_offset is None else np.asarray(slicer_offset, dtype=float)
        return np.asarray(codes, dtype=float) * self.threshold_step + offsets


def check_codes(weight, taps, half, thresholds, delay):
    """The lane's code ports as integers, refused when out of range."""
    checks = [
        ("weight", [weight], 0, WEIGHT_CODES - 1),
        ("taps", taps, -TAP_LIMIT, TAP_LIMIT),
        ("half", [half], 0, 1),
        ("thresholds", thresholds, -THRESHOLD_LIMIT, THRESHOLD_LIMIT),
        ("delay", [delay], 0, DELAY_CODES - 1),
    ]
    counts = {"taps": TAP_COUNT, "thresholds": SLICERS}
    for name, values, low, high in checks:
        values = list(values)
        if name in counts and len(values) != counts[name]:
            raise CodeError(f"{name} needs {counts[name]} codes, got {len(values)}")
        for value in values:
            try:
                whole = not isinstance(value, bool) and int(value) == value
            except (TypeError, ValueError):
                whole = False
            if not whole or not low <= value <= high:
                raise CodeError(f"{name} code {value!r} is not an integer in {low}..{high}")
    return int(weight), [int(t) for t in taps], int(half), [int(t) for t in thresholds], int(delay)


def q2(amplitude):
    """The PAM4 level's second orthogonal term."""
    return np.asarray(amplitude, dtype=float) ** 2 - 5.0


def q3(amplitude):
    """The PAM4 level's third orthogonal term."""
    amplitude = np.asarray(amplitude, dtype=float)
    return amplitude ** 3 - 8.2 * amplitude


def turning_points(square_gain, cube_gain):
    """Where the slope of x + square_gain x^2 + cube_gain x^3 falls to zero on either side of zero, or
    infinity where it never does."""
    square_gain, cube_gain = np.broadcast_arrays(np.asarray(square_gain, dtype=float), np.asarray(cube_gain, dtype=float))
    folds = cube_gain < 0
    root = np.sqrt(np.where(folds, square_gain ** 2 - 3 * cube_gain, 1.0))
    scale = np.where(folds, 3 * cube_gain, -1.0)
    low = np.where(folds, (-square_gain + root) / scale, -np.inf)
    high = np.where(folds, (-square_gain - root) / scale, np.inf)
    return low, high


def compressed(values, square_gain, cube_gain):
    """values + square_gain values^2 + cube_gain values^3, held at the curve's turning points beyond them.

    The fitted curve is only valid over the swings of the chain runs, and its cubic folds back past the point
    where its slope reaches zero, so values beyond that point take the turning point's value.
    """
    low, high = turning_points(square_gain, cube_gain)
    held = np.clip(np.asarray(values, dtype=float), low, high)
    return held + square_gain * held ** 2 + cube_gain * held ** 3


def level_setup(coefficients, far_now, far_previous):
    """The part of the level terms that the far symbols fix, ahead of our own symbol and the linear sample:
    rows of the far terms' voltage, the gain on our q2, the square and cube gains and the compression's
    turning points."""
    level_q2, level_q3, post_q2, post_q3, ours_q2, square_gain, cube_gain = coefficients
    a, before = np.asarray(far_now, dtype=float), np.asarray(far_previous, dtype=float)
    fixed = level_q2 * q2(a) + level_q3 * q3(a) + (post_q2 * q2(a) + post_q3 * q3(a)) * before
    return np.array(np.broadcast_arrays(fixed, ours_q2 * a, square_gain, cube_gain,
                                        *turning_points(square_gain, cube_gain)))


def level_apply(setup, ours_at_cursor, linear=None):
    """Voltage added to linear samples from a level_setup and our own amplitude at the echo's cursor."""
    fixed, ours_gain, square_gain, cube_gain, low, high = setup
    b = np.asarray(ours_at_cursor, dtype=float)
    added = fixed + ours_gain * (b * b - 5.0)
    if linear is None:
        return added
    held = np.clip(linear + added, low, high)
    return held + square_gain * held * held + cube_gain * held * held * held - linear


def level_voltage(coefficients, far_now, far_previous, ours_at_cursor, linear=None):
    """PulseSet.level_terms from coefficients that PulseSet.level_coefficients has read at the instants."""
    return level_apply(level_setup(coefficients, far_now, far_previous), ours_at_cursor, linear)


def timeline(table):
    """A pulse table as one sequence in steps of ui/P (entry k*P + p is table[p, k]), closed by a zero."""
    return np.append(np.asarray(table, dtype=float).T.reshape(-1), 0.0)


def rows(table, instants, ui):
    """Pulse rows at any sampling instants, linear between the table's phases.

    A sample at `instant` after the boundary of symbol n reads symbol n + shift - k + pre with weight
    values[k]. Returns (values, shift) with values of shape (N, T).
    """
    table = np.asarray(table, dtype=float)
    phases, length = table.shape
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    shift = np.floor(instants / ui).astype(int)
    position = (instants / ui - shift) * phases
    index = np.minimum(position.astype(int), phases - 1)
    fraction = (position - index)[:, None]
    line = timeline(table)
    at = np.arange(length) * phases + index[:, None]
    return line[at] * (1 - fraction) + line[at + 1] * fraction, shift


def phase_value(values, instants, ui):
    """A per-phase quantity (such as the offset) at any instants, linear and periodic over the UI."""
    values = np.asarray(values, dtype=float)
    phases = values.size
    position = np.mod(np.atleast_1d(np.asarray(instants, dtype=float)) / ui, 1.0) * phases
    index = np.minimum(position.astype(int), phases - 1)
    fraction = position - index
    return values[index] * (1 - fraction) + values[(index + 1) % phases] * fraction


# validation

def _number(name, value, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise PulseError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise PulseError(f"{name} is not finite")
    if integer:
        if int(value) != value:
            raise PulseError(f"{name} must be an integer, got {value}")
        return int(value)
    return float(value)


def _array(name, value, shape):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise PulseError(f"{name} is not a numeric array: {error}") from None
    if shape is not None and array.shape != shape:
        raise PulseError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise PulseError(f"{name} holds a value that is not finite")
    return array


def validate(pulses):
    if not isinstance(pulses.corner, str) or not pulses.corner:
        raise PulseError("corner must be a name")
    if pulses.route not in ROUTES:
        raise PulseError(f"route must be one of {ROUTES}, got {pulses.route!r}")

    pulses.ui = _number("ui", pulses.ui)
    if pulses.ui <= 0:
        raise PulseError("ui must be positive")
    pulses.phases = _number("phases", pulses.phases, integer=True)
    if pulses.phases < 1:
        raise PulseError("phases must be 1 or more")

    inbound = _array("inbound", pulses.inbound, None)
    if inbound.ndim != 2 or inbound.shape[0] != pulses.phases or inbound.shape[1] < 1:
        raise PulseError(f"inbound has shape {inbound.shape}, expected ({pulses.phases}, T)")
    pulses.inbound = inbound
    phases, length = inbound.shape

    pulses.pre = _number("pre", pulses.pre, integer=True)
    if not 0 <= pulses.pre < length:
        raise PulseError(f"pre {pulses.pre} is outside the {length} taps")
    pulses.weight_ref = _number("weight_ref", pulses.weight_ref, integer=True)
    if not 0 <= pulses.weight_ref < WEIGHT_CODES:
        raise PulseError(f"weight_ref {pulses.weight_ref} is outside 0..{WEIGHT_CODES - 1}")

    for name in ("echo", "per_weight", "inbound_per_weight"):
        setattr(pulses, name, _array(name, getattr(pulses, name), (phases, length)))
    pulses.rp_ref = _number("rp_ref", pulses.rp_ref, integer=True)
    if not 0 <= pulses.rp_ref < RP_CODES:
        raise PulseError(f"rp_ref {pulses.rp_ref} is outside 0..{RP_CODES - 1}")
    if pulses.per_rp is None:
        pulses.per_rp = np.zeros((phases, length))
    pulses.per_rp = _array("per_rp", pulses.per_rp, (phases, length))
    for name in ("offset_per_weight", *LEVEL_TERMS):
        if getattr(pulses, name) is None:
            setattr(pulses, name, np.zeros(phases))
        setattr(pulses, name, _array(name, getattr(pulses, name), (phases,)))
    pulses.echo_cursor = _number("echo_cursor", pulses.echo_cursor, integer=True)
    if not 0 <= pulses.echo_cursor < length:
        raise PulseError(f"echo_cursor {pulses.echo_cursor} is outside the {length} taps")
    pulses.residue = _number("residue", pulses.residue)
    peak = float(np.max(inbound[:, pulses.pre]))
    if pulses.residue < 0:
        raise PulseError("residue must not be negative")
    if pulses.residue > RESIDUE_FRACTION * peak:
        raise PulseError(f"residue of the fit is {pulses.residue * 1e3:.2f} mV rms, more than "
                         f"{RESIDUE_FRACTION:.0%} of the {peak * 1e3:.2f} mV cursor")
    pulses.tap = _array("tap", pulses.tap, (TAP_COUNT, 2, phases, length))
    if pulses.tap_delay is not None:
        pulses.tap_delay = _array("tap_delay", pulses.tap_delay, (TAP_COUNT, 2))
    for name in ("tx_delay", "rx_delay"):
        if getattr(pulses, name) is not None:
            setattr(pulses, name, _number(name, getattr(pulses, name)))
            if not getattr(pulses, name) > 0:
                raise PulseError(f"{name} must be positive")
    pulses.offset = _array("offset", pulses.offset, (phases,))
    pulses.slicer_offset = _array("slicer_offset", pulses.slicer_offset, (SLICERS,))

    pulses.our_offset = _number("our_offset", pulses.our_offset)
    pulses.threshold_step = _number("threshold_step", pulses.threshold_step)
    if pulses.threshold_step <= 0:
        raise PulseError("threshold_step must be positive")
    pulses.noise = _number("noise", pulses.noise)
    pulses.jitter = _number("jitter", pulses.jitter)
    if pulses.noise < 0 or pulses.jitter < 0:
        raise PulseError("noise and jitter must not be negative")

    pulses.delay_code = _array("delay_code", pulses.delay_code, None)
    if pulses.delay_code.ndim != 1 or pulses.delay_code.size < 2:
        raise PulseError("delay_code must list two codes or more")
    pulses.delay_time = _array("delay_time", pulses.delay_time, pulses.delay_code.shape)
    if np.any(pulses.delay_code != np.round(pulses.delay_code)):
        raise PulseError("delay_code must hold integers")
    if np.any(np.diff(pulses.delay_code) <= 0):
        raise PulseError("delay_code is not increasing")
    if pulses.delay_code[0] != 0 or pulses.delay_code[-1] != DELAY_CODES - 1:
        raise PulseError(f"delay_code must run from 0 to {DELAY_CODES - 1}")
    if np.any(np.diff(pulses.delay_time) <= 0):
        raise PulseError("delay_time is not increasing with the code")


# files

def save(pulses, path):
    validate(pulses)
    record = {}
    for item in fields(PulseSet):
        value = getattr(pulses, item.name)
        record[item.name] = value.tolist() if isinstance(value, np.ndarray) else value
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PulseError(f"no pulse file at {path}")
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise PulseError(f"{path} is not a readable pulse file: {error}") from None
    if not isinstance(record, dict):
        raise PulseError(f"{path} does not hold one pulse set")
    names = [item.name for item in fields(PulseSet)]
    for item in fields(PulseSet):
        if item.default is MISSING and item.name not in record:
            raise PulseError(f"{path} has no field {item.name}")
    unknown = sorted(set(record) - set(names))
    if unknown:
        raise PulseError(f"{path} has unknown fields {unknown}")
    return PulseSet(**record)


# synthetic sets

# tx_delay and rx_delay are the lane bench's loop timing at each corner (long route)
CORNERS = {
    "tt": dict(cursor=45e-3, spread=1.0, echo=1.0, delay_start=18e-12, delay_step=0.9e-12,
               half=0.5, step=2.0e-3, our_offset=0.37, seed=1, tx_delay=640.2e-12, rx_delay=685.3e-12),
    "ss_cold": dict(cursor=41e-3, spread=1.15, echo=1.1, delay_start=24e-12, delay_step=1.15e-12,
                    half=0.7, step=1.92e-3, our_offset=0.21, seed=2, tx_delay=640.9e-12, rx_delay=699.0e-12),
    "ss_hot": dict(cursor=40e-3, spread=1.2, echo=1.1, delay_start=26e-12, delay_step=1.2e-12,
                   half=0.65, step=1.95e-3, our_offset=0.58, seed=3, tx_delay=643.6e-12, rx_delay=707.4e-12),
    "ff_hot": dict(cursor=50e-3, spread=0.9, echo=0.9, delay_start=14e-12, delay_step=0.89e-12,
                   half=0.4, step=2.08e-3, our_offset=0.83, seed=4, tx_delay=639.9e-12, rx_delay=681.0e-12),
}

ROUTE_SHAPES = {
    "long": dict(gain=1.0, edge=0.23, tail=0.08, tail_time=1.0, round_trip=0.96, near=2.0e-3, reflection=3.0e-3),
    "short": dict(gain=1.1, edge=0.18, tail=0.05, tail_time=0.6, round_trip=0.31, near=2.0e-3, reflection=3.5e-3),
}


def _shaped_pulse(times, ui, edge, tail=0.0, tail_time=1.0):
    """A one-UI rectangle through a Gaussian edge and a first-order tail, normalised to a peak of 1."""
    fine = ui / 256
    grid = np.arange(-8 * ui, 24 * ui, fine)
    response = ((grid >= 0) & (grid < ui)).astype(float)
    gauss = np.exp(-0.5 * (np.arange(-1024, 1025) * fine / (edge * ui)) ** 2)
    response = np.convolve(response, gauss / gauss.sum(), mode="same")
    if tail > 0:
        decay = np.exp(-np.arange(0, 12 * ui, fine) / (tail_time * ui))
        slow = np.convolve(response, decay / decay.sum())[:grid.size]
        response = (1 - tail) * response + tail * slow
    return np.interp(times, grid, response / response.max(), left=0.0, right=0.0)


def synthetic(corner="tt", route="long", *, phases=16, length=8, pre=2, cursor=None, slicer_offset=None):
    """A plausible pulse set for tests and for the logic bench until measured sets exist."""
    if corner not in CORNERS:
        raise PulseError(f"no synthetic pulse set for corner {corner!r}")
    if route not in ROUTES:
        raise PulseError(f"route must be one of {ROUTES}, got {route!r}")
    ui = UI
    settings, shape = CORNERS[corner], ROUTE_SHAPES[route]

    # sampling instants of every table entry
    k = np.arange(length)
    p = np.arange(phases)
    times = (k[None, :] - pre) * ui + p[:, None] * ui / phases

    # inbound wave
    gain = settings["cursor"] * shape["gain"] if cursor is None else cursor
    edge = shape["edge"] * settings["spread"]
    inbound = gain * _shaped_pulse(times, ui, edge, shape["tail"], shape["tail_time"])
    weight_ref = 32

    # a runs from 2.45 to 3.4 over the weight codes, so the inbound gain (a - 1) / 2 moves 0.78 % a code
    inbound_per_weight = inbound * 0.0078

    # echo at the reference codes, and what weight and taps change
    ours = _shaped_pulse(times, ui, 0.2 * settings["spread"])
    reflected = _shaped_pulse(times - shape["round_trip"] * ui, ui, 0.3 * settings["spread"])
    scale = settings["echo"]
    echo = scale * (shape["near"] * ours + shape["reflection"] * reflected)
    per_weight = -0.35e-3 * ours
    tap = np.empty((TAP_COUNT, 2, phases, length))
    for j in range(TAP_COUNT):
        for half in range(2):
            lag = (j + half * settings["half"]) * ui
            tap[j, half] = 0.25e-3 * _shaped_pulse(times - lag, ui, 0.2 * settings["spread"])

    # offsets, thresholds and the delay table
    rng = np.random.default_rng(settings["seed"])
    offset = 1.5e-3 + 0.5e-3 * np.sin(2 * np.pi * p / phases)
    slicers = rng.normal(0.0, 4e-3, SLICERS) if slicer_offset is None else slicer_offset
    delay_code = np.array([0, 16, 32, 48, 64, 80, 96, 112, 127])
    bow = 0.9 + 0.1 * delay_code / (DELAY_CODES - 1)
    delay_time = settings["delay_start"] + settings["delay_step"] * delay_code * bow

    return PulseSet(
        corner=corner, route=route, ui=ui, pre=pre, phases=phases,
        inbound=inbound, echo=echo, weight_ref=weight_ref, per_weight=per_weight,
        inbound_per_weight=inbound_per_weight, tap=tap, offset=offset,
        our_offset=settings["our_offset"] * ui, threshold_step=settings["step"],
        slicer_offset=slicers, delay_code=delay_code, delay_time=delay_time,
        tx_delay=settings["tx_delay"], rx_delay=settings["rx_delay"],
    )
