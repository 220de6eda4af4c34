import numpy as np

from model.link import Link
from model.pulses import RP_CODES, TAP_COUNT, WEIGHT_CODES, rows

DELAY_CODES = 128
TABLE_RMS_RATIO = 1.25


class EyeError(ValueError):
    pass


def levels_of(word):
    """Levels 0..3 of the 8 symbols of a 24-bit rxd word; a bubble reads as -1."""
    levels = []
    for symbol in range(8):
        low, middle, high = ((word >> (3 * symbol + s)) & 1 for s in range(3))
        levels.append(-1 if middle > low or high > middle else low + middle + high)
    return levels


def symbol_errors(pulses, codes, far_phase=0.0, words=48, settle=8, seed=11, **options):
    """Symbols that differ from the far end's over `words` words, at the given codes.

    The delay code moves the sampling instant over more than one symbol, so the decisions are compared
    with the far end's symbols at each alignment from one symbol early to three late, and the best counts.
    """
    names = ("weight", "taps", "half", "thresholds", "delay")
    missing = [name for name in names if name not in codes]
    if missing:
        raise EyeError(f"codes lack {', '.join(missing)}")
    link = Link(pulses, seed, far_phase=far_phase, **options)
    link.set_codes(**{name: codes[name] for name in names})
    ours = np.random.default_rng(seed).integers(0, 256, size=(settle + words, 2))
    received = []
    for w, (msb, lsb) in enumerate(ours):
        word = link.word(int(msb), int(lsb))
        if w >= settle:
            received += levels_of(word)
    first = 8 * settle - link.rx_latency
    received = np.array(received)
    return min(int(np.sum(received != link.far_symbols(first + shift, received.size))) for shift in range(-1, 4))


def open_windows(pulses, codes, far_phase=0.0, **options):
    """Runs of delay codes with no symbol error, as (first, last); runs at either end of the range are left out."""
    clean = [symbol_errors(pulses, {**codes, "delay": code}, far_phase, **options) == 0 for code in range(DELAY_CODES)]
    windows, start = [], None
    for code, ok in enumerate(clean + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            if start > 0 and code < DELAY_CODES:
                windows.append((start, code - 1))
            start = None
    return windows


def nearest_mid_range(windows):
    """The window whose centre lies nearest code 64."""
    if not windows:
        raise EyeError("no error-free window in the delay range")
    return min(windows, key=lambda window: abs((window[0] + window[1]) / 2 - DELAY_CODES / 2))


def shifted(table, steps):
    """A pulse table moved later by `steps` phase steps along its timeline, zero-filled."""
    phases, length = table.shape
    line = np.asarray(table, dtype=float).T.reshape(-1)
    out = np.zeros_like(line)
    if steps >= 0:
        out[steps:] = line[:line.size - steps]
    else:
        out[:steps] = line[-steps:]
    return out.reshape(length, phases).T


def cursor_column(pulses, instant):
    """Column of the weight's cursor at our own sampling instant, by the lag search's earliest-half rule."""
    row = rows(pulses.per_weight, [instant], pulses.ui)[0][0]
    largest = int(np.argmax(np.abs(row)))
    if row[largest] == 0:
        raise EyeError("the weight moves nothing at this instant")
    usable = (np.abs(row) >= abs(row[largest]) / 2) & (np.sign(row) == np.sign(row[largest]))
    return int(np.argmax(usable))


def weight_only_reference(pulses, delay, transition):
    """Least-squares weight of each Vs trim code with the taps at 0, and the trim code whose echo edge is smallest.

    The weight nulls the echo at the delay code's instant. The edge is the echo at the cursor's column at the
    transition code's instant, with each trim code's own rounded weight, as the logic measures it.
    """
    ui = pulses.ui
    main = pulses.delay(delay) - pulses.our_offset
    edge = pulses.delay(transition) - pulses.our_offset
    basis = rows(pulses.per_weight, [main], ui)[0][0]
    if not np.any(basis):
        raise EyeError("the weight moves nothing at the sampling instant")
    cursor = cursor_column(pulses, main)
    weights, edges = [], []
    for rp in range(RP_CODES):
        echo = rows(pulses.echo_at(pulses.weight_ref, [0] * TAP_COUNT, 0, rp=rp), [main], ui)[0][0]
        weight = pulses.weight_ref - float(basis @ echo) / float(basis @ basis)
        weights.append(weight)
        code = int(np.clip(round(weight), 0, WEIGHT_CODES - 1))
        table = pulses.echo_at(code, [0] * TAP_COUNT, 0, rp=rp)
        edges.append(abs(float(rows(table, [edge], ui)[0][0][cursor])))
    return dict(weights=weights, edges=edges, null=int(np.argmin(edges)))


def table_rms(pulses, weight, rp):
    """Rms of the whole echo table, every phase and column, at a weight and Vs trim with the taps at 0."""
    return float(np.sqrt(np.mean(pulses.echo_at(weight, [0] * TAP_COUNT, 0, rp=rp) ** 2)))


def table_null(pulses):
    """Weight and Vs trim that leave the least echo over the whole table, and the rms left there.

    Each trim code takes its least-squares weight, rounded and held to the DAC's range, and the trim with the
    least residue wins, as the hybrid bench chooses its comparison codes.
    """
    slope = pulses.per_weight.ravel()
    if not np.any(slope):
        raise EyeError("the weight moves nothing in the echo table")
    best = None
    for rp in range(RP_CODES):
        echo = pulses.echo_at(pulses.weight_ref, [0] * TAP_COUNT, 0, rp=rp).ravel()
        weight = int(np.clip(round(pulses.weight_ref - float(slope @ echo) / float(slope @ slope)), 0, WEIGHT_CODES - 1))
        rms = table_rms(pulses, weight, rp)
        if best is None or rms < best["rms"]:
            best = dict(weight=weight, rp=rp, rms=rms)
    return best


def table_null_misses(pulses, codes, notes):
    """The table_null check: the trained trim equal to the whole echo table's least-squares trim with the weight
    within 1 code of its least-squares weight, or else the rms of the whole table at the trained weight and trim
    no more than TABLE_RMS_RATIO times the rms at the least-squares codes."""
    weight, rp = codes.get("weight"), codes.get("rp")
    for name, value, top in (("weight", weight, WEIGHT_CODES - 1), ("hyb_rp", rp, RP_CODES - 1)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise EyeError(f"the trained {name} {value!r} is not a code in 0..{top}")
    null = table_null(pulses)
    trained = table_rms(pulses, weight, rp)
    notes.append(f"least squares weight {null['weight']} hyb_rp {null['rp']}, table rms {1e3 * trained:.3f} mV "
                 f"against {1e3 * null['rms']:.3f} mV there")
    if rp == null["rp"] and abs(weight - null["weight"]) <= 1:
        return []
    if trained <= TABLE_RMS_RATIO * null["rms"]:
        return []
    return [f"weight {weight} hyb_rp {rp} off the least-squares codes, table rms {trained / null['rms']:.2f} times theirs"]
