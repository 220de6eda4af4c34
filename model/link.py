from functools import lru_cache

import numpy as np

from .pulses import (AMPLITUDES, DELAY_CODES, LEVEL_TERMS, RP_CODES, check_codes, level_setup, q2, q3, timeline,
                     turning_points)

GRAY_TO_LEVEL = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 3}
WORD = 8
HISTORY = 4096
BLOCK = 1024

BITS = (np.arange(256)[:, None] >> np.arange(WORD)) & 1
RXD_WEIGHTS = np.int64(1) << np.arange(3 * WORD, dtype=np.int64)
SYMBOLS = np.arange(WORD)
SYMBOL_PHASE = SYMBOLS % 2
SYMBOL_STEPS = WORD * np.arange(BLOCK)[:, None] + np.arange(WORD)
FIRST_CHUNK = 32
LOWEST, HIGHEST = np.iinfo(np.int64).min, np.iinfo(np.int64).max
LAST_CHUNK = 256

# the logic's delay code out of reset, at which its receive FIFO starts
RESET_DELAY_CODE = 64

# amplitude 2 * level - 3 with level = 2 * msb + lsb
MSB_AMPLITUDE = 4.0 * BITS - 3.0
LSB_AMPLITUDE = 2.0 * BITS


class LinkError(ValueError):
    pass


def level_added(setup, ours_at_cursor, linear, folds=True, compress=True):
    """pulses.level_apply with a linear sample, term for term. Without folds the clip to the turning points,
    which are then infinite, is left out. Without square and cube gains their terms add zeros, which are left
    out as well, since adding a zero changes no sample other than the sign of a zero."""
    fixed, ours_gain, square_gain, cube_gain, low, high = setup
    b = ours_at_cursor
    added = fixed + ours_gain * (b * b - 5.0)
    held = np.clip(linear + added, low, high) if folds else linear + added
    if not compress:
        return held - linear
    return held + square_gain * held * held + cube_gain * held * held * held - linear


def prbs(order, count, seed):
    """PRBS bits from x^order + x^(order - 1) + 1 (order 7 or 15) and a nonzero seed."""
    if order not in (7, 15):
        raise LinkError(f"PRBS order {order} is neither 7 nor 15")
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise LinkError(f"PRBS{order} seed {seed} is not a nonzero {order}-bit state")
    state, bits = seed, np.empty(count, dtype=np.int8)
    for n in range(count):
        bits[n] = state & 1
        state = ((state << 1) | (((state >> (order - 1)) ^ (state >> (order - 2))) & 1)) & mask
    return bits


@lru_cache(maxsize=8)
def far_levels(order, seed):
    """One period of the far end's PAM4 levels: Gray-mapped pairs of PRBS bits, the first bit the MSB."""
    period = (1 << order) - 1
    bits = prbs(order, 2 * period, seed)
    levels = np.array([GRAY_TO_LEVEL[(int(bits[2 * n]) << 1) | int(bits[2 * n + 1])] for n in range(period)])
    levels.flags.writeable = False
    return levels


def loop_latency(pulses, clock_phase=0.0):
    """(tx_latency, rx_latency) in symbols of the lane whose loop timing the pulse set carries, with the forwarded
    clock clock_phase UI later against our transmit clock than in the runs that made the set.

    Call w carries the word that tx_clk2g edge w launches and returns the word that rx_clk2g captures between
    tx_clk2g edges w + 1 and w + 2. Our symbols and the slicers' decisions share one index, so the whole loop is
    carried by rx_latency. The receive FIFO starts at the reset delay code, where a slicer samples our symbol tau
    after its boundary. The demultiplexer's words start at the sample of our words' first symbols and move with
    the forwarded clock, so the word sampled first tx_delay + tau after edge m is captured rx_delay later, in the
    period that call m + K returns, and K = floor((tx_delay + tau + rx_delay) / 8 UI) - 1.
    """
    if pulses.tx_delay is None or pulses.rx_delay is None:
        raise LinkError("the pulse set carries no loop timing, so the link's latencies must be given")
    ui = pulses.ui
    tau = pulses.delay(RESET_DELAY_CODE) - pulses.our_offset + clock_phase * ui
    words = int(np.floor((pulses.tx_delay + tau + pulses.rx_delay) / (WORD * ui))) - 1
    return 0, WORD * words


class Link:
    """Symbol-rate model of the lane, one 2 GHz word of 8 symbols each way per call.

    Our symbol j of call w reaches the slicers as symbol 8 w + j + tx_latency, and call w returns the
    decisions on symbols 8 w - rx_latency to 8 w - rx_latency + 7, both latencies in symbols. Slicer symbol i
    meets the far end's PRBS level (i - far_offset) modulo its period. With far_external the caller gives the
    far end's words instead, and far symbol j of call w arrives as symbol 8 w + j + tx_latency + far_offset.
    Symbols before the first word are silent. The sampling instant is the delay code's time plus far_phase UI
    after a far-end boundary, and the delay code's time less our_offset plus clock_phase UI after one of ours:
    far_phase moves the far end's data against its forwarded clock, clock_phase moves the forwarded clock and
    the far end together against our own transmit clock. Without latencies given they come from the pulse
    set's loop timing at clock_phase (see loop_latency).

    A call is send() followed by decide(). The two may also be called apart, for example to decide a
    word before our own word of that call is known, which holds as long as the decisions read no symbol
    that has not been sent yet (a LinkError otherwise).
    """

    def __init__(self, pulses, seed, *, far_seed=0x5A, far_order=7, far_offset=0, far_silent=False,
                 far_phase=0.0, clock_phase=0.0, tx_latency=None, rx_latency=None, slicer_offset=None,
                 echo_scale=1.0, drift_ps_per_word=0.0, noise=None, jitter=None, far_external=False):
        if (tx_latency is None) != (rx_latency is None):
            raise LinkError("tx_latency and rx_latency are given together or not at all")
        if tx_latency is None:
            tx_latency, rx_latency = loop_latency(pulses, clock_phase)
        if tx_latency < 0 or rx_latency < 0:
            raise LinkError("latencies must not be negative")
        if far_silent and far_external:
            raise LinkError("a far end cannot be both silent and external")

        # the echo's precursors and the latest sampling instant of the delay range read symbols ahead
        ahead = pulses.pre + int(np.floor((pulses.delay(DELAY_CODES - 1) - pulses.our_offset) / pulses.ui + clock_phase))
        if tx_latency + rx_latency < ahead:
            raise LinkError(f"tx_latency + rx_latency of {tx_latency + rx_latency} symbols leaves too few of our "
                            f"symbols ahead of the decisions, which read {ahead} ahead")

        self.pulses = pulses
        self.tx_latency, self.rx_latency = int(tx_latency), int(rx_latency)
        self.far_offset, self.far_phase, self.clock_phase = int(far_offset), float(far_phase), float(clock_phase)
        self.far_silent, self.far_external, self.echo_scale = bool(far_silent), bool(far_external), float(echo_scale)
        self.drift = drift_ps_per_word * 1e-12
        self.noise = pulses.noise if noise is None else float(noise)
        self.jitter_time = (pulses.jitter if jitter is None else float(jitter)) * pulses.ui
        self.slicer_offset = pulses.slicer_offset if slicer_offset is None else np.asarray(slicer_offset, dtype=float)
        if self.slicer_offset.shape != (6,):
            raise LinkError("slicer_offset needs six values")
        internal = not (far_silent or far_external)
        self.levels_far = far_levels(far_order, far_seed) if internal else None
        self.amplitude_far = AMPLITUDES[self.levels_far] if internal else np.zeros(1)

        self.rng = np.random.default_rng(seed)
        self.group = None
        self.words = 0
        self.sent = 0
        self.codes = None
        self.block = -1
        self.ready_start, self.ready_count, self.chunk = 0, 0, FIRST_CHUNK

        length, phases = pulses.length, pulses.phases
        self.lags = np.arange(length)
        self.lags_back = length - self.lags
        self.steps = self.lags * phases

        # the far levels with their last `length` ahead, so a read up to length - 1 before the start needs no wrap
        size = self.amplitude_far.size
        self.amplitude_wrap = np.concatenate([self.amplitude_far[np.arange(-length, 0) % size], self.amplitude_far])
        self.skew = (self.far_phase - self.clock_phase) * pulses.ui + pulses.our_offset
        self.held = self.tx_latency - 1
        self.decided = np.minimum(pulses.pre + np.arange(2), length - 1)
        self.decided_inside = (pulses.pre + np.arange(2) < length)[:, None]
        self.phase_tables = np.array([pulses.offset, pulses.offset_per_weight]
                                     + [getattr(pulses, name) for name in LEVEL_TERMS], dtype=float)

        # level terms whose tables are all zero add exact zeros to every sample, so they are left out
        self.levels = any(np.any(getattr(pulses, name)) for name in LEVEL_TERMS)
        if not self.levels:
            self.phase_tables = self.phase_tables[:2]
        self.phase_tables = np.concatenate([self.phase_tables, self.phase_tables[:, :1]], axis=1)

        # interpolation never takes a gain below the smallest of the table, so a table without a negative
        # cube gain never folds, and its turning points are infinite at every instant
        self.folds = bool(np.any(pulses.cube_gain < 0))
        self.compress = bool(np.any(pulses.square_gain) or np.any(pulses.cube_gain))
        self.inside = bool(self.decided_inside.all())
        self.q2_wrap, self.q3_wrap = q2(self.amplitude_wrap), q3(self.amplitude_wrap)

        # history and prepared words, held in rings of HISTORY symbols and BLOCK words. The reach and floor of
        # a word count from our newest symbol before the first call, so that a check needs only the words sent.
        self.base = 0
        self.ours = np.zeros(HISTORY)
        self.theirs = np.zeros(HISTORY)
        self.decision = np.zeros((WORD, 3))
        self.ready_far = np.zeros((BLOCK, WORD))
        self.ready_rows = np.zeros((BLOCK, WORD, length))
        self.ready_reads = np.zeros((BLOCK, WORD, length), dtype=np.intp)
        self.ready_far_rows = np.zeros((BLOCK, WORD, length)) if far_external else None
        self.ready_far_reads = np.zeros((BLOCK, WORD, length), dtype=np.intp) if far_external else None
        self.ready_reach = np.zeros(BLOCK, dtype=np.int64)
        self.ready_floor = np.zeros(BLOCK, dtype=np.int64)
        self.ready_cursor = np.zeros((BLOCK, WORD), dtype=np.intp)
        self.ready_far_decided = np.zeros((BLOCK, WORD, 2), dtype=np.intp) if far_external else None
        self.ready_terms = np.zeros((7, BLOCK, WORD))
        # a setup that no prepare fills adds nothing, as its turning points are infinite
        self.ready_setup = np.zeros((6, BLOCK, WORD))
        self.ready_setup[4], self.ready_setup[5] = -np.inf, np.inf

    @property
    def words(self):
        return self._words if self.group is None else self.group.words

    @words.setter
    def words(self, value):
        if self.group is not None:
            raise LinkError("a link in a group is stepped only through the group")
        self._words = value

    @property
    def sent(self):
        return self._sent if self.group is None else self.group.sent

    @sent.setter
    def sent(self, value):
        if self.group is not None:
            raise LinkError("a link in a group is stepped only through the group")
        self._sent = value

    def _share(self, links, end):
        """Moves the history and prepared words into row `end` of a Links group."""
        length = self.pulses.length
        links.ours[end] = self.ours
        links.theirs[end] = self.theirs
        links.decision[end] = self.decision
        links.far[end] = self.ready_far
        links.rows[end, :, :, :length] = self.ready_rows
        links.reads[end, :, :, :length] = self.ready_reads + end * HISTORY
        links.reach[end] = self.ready_reach
        links.floor[end] = self.ready_floor
        links.cursor[end] = self.ready_cursor + end * HISTORY
        links.terms[:, end] = self.ready_terms
        links.setup[:, end] = self.ready_setup
        if self.far_external:
            links.far_rows[end, :, :, :length] = self.ready_far_rows
            links.far_reads[end, :, :, :length] = self.ready_far_reads + end * HISTORY
            links.far_decided[end] = self.ready_far_decided + end * HISTORY
            self.ready_far_rows = links.far_rows[end, :, :, :length]
            self.ready_far_reads = links.far_reads[end, :, :, :length]
            self.ready_far_decided = links.far_decided[end]
        self.base = end * HISTORY
        self.ours, self.theirs = links.ours.reshape(-1), links.theirs.reshape(-1)
        self.decision = links.decision[end]
        self.ready_far = links.far[end]
        self.ready_rows = links.rows[end, :, :, :length]
        self.ready_reads = links.reads[end, :, :, :length]
        self.ready_reach = links.reach[end]
        self.ready_floor = links.floor[end]
        self.ready_cursor = links.cursor[end]
        self.ready_terms = links.terms[:, end]
        self.ready_setup = links.setup[:, end]
        self.group, self.end = links, end
        links.ready_end[end] = self.ready_start + self.ready_count

    def set_codes(self, weight, taps, half, thresholds, delay, rp=None):
        weight, taps, half, thresholds, delay = check_codes(weight, taps, half, thresholds, delay)
        pulses = self.pulses
        if rp is not None and not 0 <= int(rp) < RP_CODES:
            raise LinkError(f"rp code {rp} is outside 0..{RP_CODES - 1}")
        codes = dict(weight=weight, taps=taps, half=half, thresholds=thresholds, delay=delay, rp=rp)
        self.decision[:] = pulses.thresholds(thresholds, self.slicer_offset).reshape(2, 3)[SYMBOL_PHASE]
        if self.codes is None or any(codes[name] != self.codes[name] for name in ("weight", "taps", "half", "delay", "rp")):
            self.line_far = timeline(pulses.inbound_at(weight))
            self.line_ours = timeline(pulses.echo_at(weight, taps, half, self.echo_scale, rp))
            self.instant = pulses.delay(delay) + self.far_phase * pulses.ui
            self.ready_count, self.chunk = 0, FIRST_CHUNK
            if self.group is not None:
                self.group.ready_end[self.end] = self.ready_start
        self.codes = codes

    def far_symbols(self, first, count):
        """The far end's levels at slicer symbols first .. first + count - 1."""
        if self.levels_far is None:
            raise LinkError("the far end sends no PRBS of its own")
        return self.levels_far[(np.arange(first, first + count) - self.far_offset) % self.levels_far.size]

    def _position(self, instants):
        """Whole UIs, phase step and fraction of a step of the instants on the tables' grid."""
        phases = self.pulses.phases
        scaled = instants / self.pulses.ui
        shift = np.floor(scaled)
        position = (scaled - shift) * phases
        index = np.minimum(position.astype(int), phases - 1)
        return shift, index, position - index

    def _rows(self, line, position, symbols, out=None):
        """Pulse rows at the instants (into out, shaped (words, WORD, length), when given), and the newest
        symbol each row reads (lag k reads k symbols earlier)."""
        shift, index, fraction = position
        fraction = fraction[:, None]
        at = self.steps + index[:, None]
        row = line.take(at)
        row *= 1 - fraction
        after = line[1:].take(at)
        after *= fraction
        if out is None:
            row += after
        else:
            row = np.add(row.reshape(out.shape), after.reshape(out.shape), out=out)
        return row, symbols + shift.astype(int) + self.pulses.pre

    def _phase_values(self, position):
        """The per-phase tables (offset, offset per weight, level terms) at the instants, as phase_value reads each.

        x - floor(x) equals NumPy's x mod 1 bit for bit, so the instants sit where phase_value puts them, and the
        tables carry their first phase once more at the end in place of the wrap.
        """
        _, index, fraction = position
        tables = self.phase_tables
        return tables.take(index, axis=1) * (1 - fraction) + tables.take(index + 1, axis=1) * fraction

    def _level_setup(self, coefficients, reads, setup):
        """pulses.level_setup into setup (6, words, WORD) for an internal far end whose decided symbols both lie
        inside the table; q2 and q3 are looked up, which gives the same values as computing them."""
        level_q2, level_q3, post_q2, post_q3, ours_q2, square_gain, cube_gain = coefficients
        now = reads[:, 0]
        a, before = self.amplitude_wrap[now], self.amplitude_wrap[reads[:, 1]]
        q2a, q3a = self.q2_wrap[now], self.q3_wrap[now]
        shape = setup.shape[1:]
        setup[0] = (level_q2 * q2a + level_q3 * q3a + (post_q2 * q2a + post_q3 * q3a) * before).reshape(shape)
        setup[1] = (ours_q2 * a).reshape(shape)
        setup[2] = square_gain.reshape(shape)
        setup[3] = cube_gain.reshape(shape)
        if self.folds:
            low, high = turning_points(square_gain, cube_gain)
            setup[4], setup[5] = low.reshape(shape), high.reshape(shape)
        else:
            setup[4], setup[5] = -np.inf, np.inf

    def _prepare(self):
        """Everything of the coming words that does not hang on our own symbols."""
        pulses = self.pulses
        lags = self.lags
        words = self.words

        # noise and jitter, drawn in fixed blocks so that a seed gives the same draws whatever the codes do
        block = words // BLOCK
        if block != self.block:
            self.noise_block = self.noise * self.rng.standard_normal((BLOCK, WORD))
            self.jitter_block = self.jitter_time * self.rng.standard_normal((BLOCK, WORD))
            self.drift_block = self.drift * np.repeat(block * BLOCK + np.arange(BLOCK), WORD)
            self.block = block
        first = words - block * BLOCK
        count = min(self.chunk, BLOCK - first)
        self.chunk = min(2 * self.chunk, LAST_CHUNK)
        ring = slice(first, first + count)
        noise = self.noise_block[ring].reshape(-1)
        jitter = self.jitter_block[ring].reshape(-1)

        # sampling instants after far and our boundaries
        symbols = SYMBOL_STEPS[ring].reshape(-1) + WORD * block * BLOCK - self.rx_latency
        far_instant = self.instant + self.drift_block[WORD * first:WORD * (first + count)] + jitter
        our_instant = far_instant - self.skew

        # inbound wave, offset and noise
        position = self._position(far_instant)
        if self.far_external:
            _, newest = self._rows(self.line_far, position, symbols, self.ready_far_rows[ring])
            newest = newest - self.far_offset
            per_word = newest.reshape(count, WORD)
            reach, floor = per_word.max(axis=1), per_word.min(axis=1) - lags[-1]
            reads = (newest[:, None] - lags) & (HISTORY - 1)
            np.add(reads.reshape(count, WORD, -1), self.base, out=self.ready_far_reads[ring])
            far = 0.0
        else:
            row, newest = self._rows(self.line_far, position, symbols)
            newest = newest - self.far_offset
            reach, floor = LOWEST, HIGHEST
            reads = (newest % self.amplitude_far.size)[:, None] + self.lags_back
            far = np.einsum("ij,ij->i", row, self.amplitude_wrap[reads])
        values = self._phase_values(position)
        offset = values[0] + (self.codes["weight"] - pulses.weight_ref) * values[1]
        self.ready_far[ring] = (far + offset + noise).reshape(count, WORD)

        # level terms, all but our own symbol's part when the far end is internal
        if self.levels:
            coefficients = values[2:]
            if self.far_external:
                self.ready_terms[:, ring] = coefficients.reshape(7, count, WORD)
                self.ready_far_decided[ring] = self.ready_far_reads[ring][:, :, self.decided]
            elif self.inside:
                self._level_setup(coefficients, reads[:, self.decided], self.ready_setup[:, ring])
            else:
                now, before = self.amplitude_wrap[reads[:, self.decided]].T * self.decided_inside
                self.ready_setup[:, ring] = level_setup(coefficients, now, before).reshape(6, count, WORD)

        # echo rows and where they read our symbols
        _, newest = self._rows(self.line_ours, self._position(our_instant), symbols, self.ready_rows[ring])
        per_word = newest.reshape(count, WORD)
        self.ready_reach[ring] = np.maximum(reach, per_word.max(axis=1)) - self.held
        self.ready_floor[ring] = np.minimum(floor, per_word.min(axis=1) - lags[-1]) - self.held + HISTORY
        reads = (newest[:, None] - lags) & (HISTORY - 1)
        np.add(reads.reshape(count, WORD, -1), self.base, out=self.ready_reads[ring])
        if self.levels:
            self.ready_cursor[ring] = self.ready_reads[ring][:, :, pulses.echo_cursor]
        self.ready_start, self.ready_count = words, count
        if self.group is not None:
            self.group.ready_end[self.end] = words + count

    def send(self, txd_msb, txd_lsb, far_msb=None, far_lsb=None):
        """Our next 8 symbols onto the line; an external far end gives its own 8 symbols too."""
        msb, lsb = int(txd_msb), int(txd_lsb)
        if not (0 <= msb < 256 and 0 <= lsb < 256):
            raise LinkError("txd_msb and txd_lsb are 8-bit words")
        if self.far_external != (far_msb is not None and far_lsb is not None):
            raise LinkError("far_msb and far_lsb are given exactly when the far end is external")
        at = self.base + (WORD * self.sent + self.tx_latency + SYMBOLS) % HISTORY
        self.ours[at] = MSB_AMPLITUDE[msb] + LSB_AMPLITUDE[lsb]
        if self.far_external:
            far_msb, far_lsb = int(far_msb), int(far_lsb)
            if not (0 <= far_msb < 256 and 0 <= far_lsb < 256):
                raise LinkError("far_msb and far_lsb are 8-bit words")
            self.theirs[at] = MSB_AMPLITUDE[far_msb] + LSB_AMPLITUDE[far_lsb]
        self.sent += 1

    def _ready(self):
        """Ring position of the next decision, preparing words when none is left; checks what it reads."""
        if self.codes is None:
            raise LinkError("set_codes must be called before the first word")
        if self.words - self.ready_start >= self.ready_count:
            self._prepare()
        k = self.words % BLOCK
        sent = WORD * self.sent
        if self.ready_reach[k] > sent or self.ready_floor[k] <= sent:
            raise LinkError("the sampling instant has drifted past the symbols that the model holds")
        return k

    def decide(self):
        """The 24-bit rxd word of the next call."""
        k = self._ready()

        # echo, then the six slicers
        sample = self.ready_far[k] + np.einsum("ij,ij->i", self.ready_rows[k], self.ours[self.ready_reads[k]])
        if self.far_external:
            sample += np.einsum("ij,ij->i", self.ready_far_rows[k], self.theirs[self.ready_far_reads[k]])
        if self.levels:
            setup = self.ready_setup[:, k]
            if self.far_external:
                now, before = self.theirs[self.ready_far_decided[k]].T * self.decided_inside
                setup = level_setup(self.ready_terms[:, k], now, before)
            sample += level_added(setup, self.ours[self.ready_cursor[k]], sample, self.folds or self.far_external,
                                  self.compress)
        decisions = sample[:, None] > self.decision
        self.words += 1
        return int(decisions.reshape(-1) @ RXD_WEIGHTS)

    def word(self, txd_msb, txd_lsb, far_msb=None, far_lsb=None):
        """Our next 8 symbols in, the 24-bit rxd word out; an external far end gives its own 8 symbols too."""
        if self.codes is None:
            raise LinkError("set_codes must be called before the first word")
        self.send(txd_msb, txd_lsb, far_msb, far_lsb)
        return self.decide()


class Links:
    """Link engines of several ends stepped together, one NumPy call a word for all of them.

    Each end keeps its own seed, codes and prepared words, so the decisions are exactly those of its
    own Link called alone, as long as every pulse set has the same length. Shorter ones are padded
    with zero rows, which can move a sum by its last bit.
    """

    def __init__(self, links):
        self.links = list(links)
        if not self.links:
            raise LinkError("a group needs at least one link")
        if any(link.group is not None for link in self.links):
            raise LinkError("a link belongs to one group only")
        if any(link.words or link.sent for link in self.links):
            raise LinkError("a group starts from links that have not run")
        ends = len(self.links)
        length = max(link.pulses.length for link in self.links)
        external = any(link.far_external for link in self.links)
        self.ours = np.zeros((ends, HISTORY))
        self.theirs = np.zeros((ends, HISTORY))
        self.ours_flat, self.theirs_flat = self.ours.reshape(-1), self.theirs.reshape(-1)
        self.decision = np.zeros((ends, WORD, 3))
        self.far = np.zeros((ends, BLOCK, WORD))
        self.rows = np.zeros((ends, BLOCK, WORD, length))
        self.reads = np.zeros((ends, BLOCK, WORD, length), dtype=np.intp)
        self.far_rows = np.zeros((ends, BLOCK, WORD, length)) if external else None
        self.far_reads = np.zeros((ends, BLOCK, WORD, length), dtype=np.intp) if external else None
        self.far_decided = np.zeros((ends, BLOCK, WORD, 2), dtype=np.intp) if external else None
        self.reach = np.zeros((ends, BLOCK), dtype=np.int64)
        self.floor = np.zeros((ends, BLOCK), dtype=np.int64)
        self.cursor = np.zeros((ends, BLOCK, WORD), dtype=np.intp)
        self.terms = np.zeros((7, ends, BLOCK, WORD))
        self.setup = np.zeros((6, ends, BLOCK, WORD))
        self.decided_inside = np.array([link.decided_inside[:, 0] for link in self.links])[:, None, None, :]
        self.index = np.arange(ends)
        self.external = np.array([link.far_external for link in self.links])
        self.origin = self.index * HISTORY
        self.lead = np.array([link.tx_latency for link in self.links])
        self.folds = any(link.folds or link.far_external for link in self.links)
        self.compress = any(link.compress for link in self.links)
        self.levels = any(link.levels for link in self.links)
        self.places = {}
        self.words = 0
        self.sent = 0
        self.ready_end = [0] * ends
        for end, link in enumerate(self.links):
            link._share(self, end)

    def _places(self, count):
        """Flat history positions (ends, count, WORD) of our next count words."""
        key = (self.sent % (HISTORY // WORD), count)
        if key not in self.places:
            calls = self.sent + np.arange(count)
            ahead = (WORD * calls + self.lead[:, None])[:, :, None] + SYMBOLS
            self.places[key] = self.origin[:, None, None] + ahead % HISTORY
        return self.places[key]

    def send(self, txd_msb, txd_lsb, far_msb=None, far_lsb=None):
        """Our next words at every end, as integer arrays (ends,) or (ends, words).

        Far words are given for every end when any end is external, and only those of external ends are used.
        """
        msb, lsb = np.asarray(txd_msb, dtype=np.int64), np.asarray(txd_lsb, dtype=np.int64)
        if msb.ndim == 1:
            msb, lsb = msb[:, None], lsb[:, None]
        if msb.shape[0] != self.index.size or lsb.shape != msb.shape:
            raise LinkError(f"send needs the same words for each of the {self.index.size} ends")
        if ((msb | lsb) >> 8).any():
            raise LinkError("txd_msb and txd_lsb are 8-bit words")
        if (far_msb is None) != (self.far_rows is None):
            raise LinkError("far words are given exactly when an end is external")
        at = self._places(msb.shape[1])
        self.ours_flat[at] = MSB_AMPLITUDE[msb] + LSB_AMPLITUDE[lsb]
        if far_msb is not None:
            far_msb, far_lsb = np.asarray(far_msb, dtype=np.int64), np.asarray(far_lsb, dtype=np.int64)
            far_msb, far_lsb = far_msb.reshape(msb.shape), far_lsb.reshape(msb.shape)
            if ((far_msb | far_lsb) >> 8).any():
                raise LinkError("far_msb and far_lsb are 8-bit words")
            external = self.external
            far = MSB_AMPLITUDE[far_msb[external]] + LSB_AMPLITUDE[far_lsb[external]]
            self.theirs_flat[at[external]] = far
        self.sent += msb.shape[1]

    def decide(self, count=1):
        """The rxd words of the next count calls at every end, as an integer array (ends, count).

        A link in a group is stepped only through the group, which keeps every end at the same call.
        """
        first = self.words
        last = first + count
        together = first % BLOCK + count <= BLOCK
        ready = self.ready_end
        if min(ready) < last:
            for end, link in enumerate(self.links):
                if ready[end] <= first and link.codes is not None:
                    link._prepare()
            together = together and min(ready) >= last
        if not together:
            return np.stack([self._decide_one() for _ in range(count)], axis=1)

        k = slice(first % BLOCK, first % BLOCK + count)
        sent = WORD * self.sent
        reach, floor = np.maximum.reduce(self.reach[:, k], axis=None), np.minimum.reduce(self.floor[:, k], axis=None)
        if reach > sent or floor <= sent:
            raise LinkError("the sampling instant has drifted past the symbols that the model holds")
        sample = self.far[:, k] + np.einsum("ewij,ewij->ewi", self.rows[:, k], self.ours_flat[self.reads[:, k]])
        if self.far_rows is not None:
            sample += np.einsum("ewij,ewij->ewi", self.far_rows[:, k], self.theirs_flat[self.far_reads[:, k]])
        if self.levels:
            sample += self._level_terms((slice(None), k), sample)
        decisions = sample[:, :, :, None] > self.decision[:, None]
        self.words += count
        return decisions.reshape(self.index.size, count, -1) @ RXD_WEIGHTS

    def _level_terms(self, at, sample):
        """What the pulse sets' level terms add to the samples (ends, words, WORD) of the words at `at`."""
        setup = self.setup[(slice(None),) + at]
        if self.far_rows is not None:
            taken = self.theirs_flat[self.far_decided[at]] * self.decided_inside
            found = level_setup(self.terms[(slice(None),) + at], taken[..., 0], taken[..., 1])
            setup = np.where(self.external[:, None, None], found, setup)
        return level_added(setup, self.ours_flat[self.cursor[at]], sample, self.folds, self.compress)

    def _decide_one(self):
        k = np.array([link._ready() for link in self.links])
        at = (self.index, k)
        sample = self.far[at] + np.einsum("eij,eij->ei", self.rows[at], self.ours_flat[self.reads[at]])
        if self.far_rows is not None:
            sample += np.einsum("eij,eij->ei", self.far_rows[at], self.theirs_flat[self.far_reads[at]])
        if self.levels:
            sample += self._level_terms((self.index[:, None], k[:, None]), sample[:, None])[:, 0]
        decisions = sample[:, :, None] > self.decision
        self.words += 1
        return decisions.reshape(self.index.size, -1) @ RXD_WEIGHTS
