from functools import lru_cache

import numpy as np

from .pulses import AMPLITUDES, RP_CODES, check_codes, level_apply, level_setup, timeline

GRAY_TO_LEVEL = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 3}
WORD = 8
HISTORY = 4096
BLOCK = 1024

BITS = (np.arange(256)[:, None] >> np.arange(WORD)) & 1
RXD_WEIGHTS = np.int64(1) << np.arange(3 * WORD, dtype=np.int64)
SYMBOL_PHASE = np.arange(WORD) % 2
FIRST_CHUNK = 4

# amplitude 2 * level - 3 with level = 2 * msb + lsb
MSB_AMPLITUDE = 4.0 * BITS - 3.0
LSB_AMPLITUDE = 2.0 * BITS


class LinkError(ValueError):
    pass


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


class Link:
    """Symbol-rate model of the lane, one 2 GHz word of 8 symbols each way per call.

    Our symbol j of call w reaches the slicers as symbol 8 (w + tx_latency) + j, and call w returns the
    decisions on symbols 8 (w - rx_latency) to 8 (w - rx_latency) + 7. Slicer symbol i meets the far end's
    PRBS level (i - far_offset) modulo its period. With far_external the caller gives the far end's words
    instead, and far symbol j of call w arrives as symbol 8 (w + tx_latency) + j + far_offset. Symbols
    before the first word are silent. The sampling instant is the delay code's time plus far_phase UI
    after a far-end boundary, and the delay code's time less our_offset after one of ours.

    A call is send() followed by decide(). The two may also be called apart, for example to decide a
    word before our own word of that call is known, which holds as long as the decisions read no symbol
    that has not been sent yet (a LinkError otherwise).
    """

    def __init__(self, pulses, seed, *, far_seed=0x5A, far_order=7, far_offset=0, far_silent=False,
                 far_phase=0.0, tx_latency=2, rx_latency=4, slicer_offset=None, echo_scale=1.0,
                 drift_ps_per_word=0.0, noise=None, jitter=None, far_external=False):
        if tx_latency < 0 or rx_latency < 0:
            raise LinkError("latencies must not be negative")
        if far_silent and far_external:
            raise LinkError("a far end cannot be both silent and external")

        # the echo's precursors and a late sampling instant read symbols up to pre + 3 ahead
        if WORD * (tx_latency + rx_latency) < pulses.pre + 3:
            raise LinkError("tx_latency + rx_latency leaves too few of our symbols ahead of the decisions")

        self.pulses = pulses
        self.tx_latency, self.rx_latency = int(tx_latency), int(rx_latency)
        self.far_offset, self.far_phase = int(far_offset), float(far_phase)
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
        self.words = 0
        self.sent = 0
        self.codes = None
        self.block = -1
        self.ready_start, self.ready_count, self.chunk = 0, 0, FIRST_CHUNK

        length, phases = pulses.length, pulses.phases
        self.lags = np.arange(length)
        self.steps = self.lags * phases

        # the far levels with their last `length` ahead, so a read up to length - 1 before the start needs no wrap
        size = self.amplitude_far.size
        self.amplitude_wrap = np.concatenate([self.amplitude_far[np.arange(-length, 0) % size], self.amplitude_far])
        self.skew = self.far_phase * pulses.ui + pulses.our_offset
        self.decided = np.minimum(pulses.pre + np.arange(2), length - 1)
        self.decided_inside = (pulses.pre + np.arange(2) < length)[:, None]

        # history and prepared words, held in rings of HISTORY symbols and BLOCK words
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
        self.ready_terms = np.zeros((BLOCK, 7, WORD))
        self.ready_setup = np.zeros((BLOCK, 6, WORD))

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
        links.terms[end] = self.ready_terms
        links.setup[end] = self.ready_setup
        if self.far_external:
            links.far_rows[end, :, :, :length] = self.ready_far_rows
            links.far_reads[end, :, :, :length] = self.ready_far_reads + end * HISTORY
            self.ready_far_rows = links.far_rows[end, :, :, :length]
            self.ready_far_reads = links.far_reads[end, :, :, :length]
        self.base = end * HISTORY
        self.ours, self.theirs = links.ours.reshape(-1), links.theirs.reshape(-1)
        self.decision = links.decision[end]
        self.ready_far = links.far[end]
        self.ready_rows = links.rows[end, :, :, :length]
        self.ready_reads = links.reads[end, :, :, :length]
        self.ready_reach = links.reach[end]
        self.ready_floor = links.floor[end]
        self.ready_terms = links.terms[end]
        self.ready_setup = links.setup[end]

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
        self.codes = codes

    def far_symbols(self, first, count):
        """The far end's levels at slicer symbols first .. first + count - 1."""
        if self.levels_far is None:
            raise LinkError("the far end sends no PRBS of its own")
        return self.levels_far[(np.arange(first, first + count) - self.far_offset) % self.levels_far.size]

    def _rows(self, line, instants, symbols):
        """Pulse rows at the instants, and the newest symbol each row reads (lag k reads k symbols earlier)."""
        ui, phases, pre = self.pulses.ui, self.pulses.phases, self.pulses.pre
        scaled = instants / ui
        shift = np.floor(scaled)
        position = (scaled - shift) * phases
        index = np.minimum(position.astype(int), phases - 1)
        fraction = (position - index)[:, None]
        at = self.steps + index[:, None]
        row = line[at] * (1 - fraction) + line[1:][at] * fraction
        return row, symbols + shift.astype(int) + pre

    def _prepare(self):
        """Everything of the coming words that does not hang on our own symbols."""
        pulses = self.pulses
        ui, phases, lags = pulses.ui, pulses.phases, self.lags

        # noise and jitter, drawn in fixed blocks so that a seed gives the same draws whatever the codes do
        block = self.words // BLOCK
        if block != self.block:
            self.noise_block = self.noise * self.rng.standard_normal((BLOCK, WORD))
            self.jitter_block = self.jitter_time * self.rng.standard_normal((BLOCK, WORD))
            self.block = block
        first = self.words - block * BLOCK
        count = min(self.chunk, BLOCK - first)
        self.chunk = min(2 * self.chunk, BLOCK)
        words = self.words + np.arange(count)
        noise = self.noise_block[first:first + count].reshape(-1)
        jitter = self.jitter_block[first:first + count].reshape(-1)

        # sampling instants after far and our boundaries
        symbols = (WORD * (words[:, None] - self.rx_latency) + np.arange(WORD)).reshape(-1)
        far_instant = self.instant + self.drift * np.repeat(words, WORD) + jitter
        our_instant = far_instant - self.skew

        # inbound wave, offset and noise
        ring = slice(first, first + count)
        row, newest = self._rows(self.line_far, far_instant, symbols)
        newest = newest - self.far_offset
        if self.far_external:
            per_word = newest.reshape(count, WORD)
            reach, floor = per_word.max(axis=1), per_word.min(axis=1) - lags[-1]
            reads = (newest[:, None] - lags) & (HISTORY - 1)
            self.ready_far_rows[ring] = row.reshape(count, WORD, -1)
            self.ready_far_reads[ring] = reads.reshape(count, WORD, -1) + self.base
            far = 0.0
        else:
            reach, floor = np.iinfo(np.int64).min, np.iinfo(np.int64).max
            reads = (newest % self.amplitude_far.size)[:, None] - lags + lags.size
            far = np.einsum("ij,ij->i", row, self.amplitude_wrap[reads])
        offset = pulses.offset_at(self.codes["weight"], far_instant)
        self.ready_far[ring] = (far + offset + noise).reshape(count, WORD)

        # level terms, all but our own symbol's part when the far end is internal
        coefficients = pulses.level_coefficients(far_instant)
        self.ready_terms[ring] = coefficients.reshape(7, count, WORD).transpose(1, 0, 2)
        if not self.far_external:
            now, before = self.amplitude_wrap[reads[:, self.decided]].T * self.decided_inside
            self.ready_setup[ring] = level_setup(coefficients, now, before).reshape(6, count, WORD).transpose(1, 0, 2)

        # echo rows and where they read our symbols
        row, newest = self._rows(self.line_ours, our_instant, symbols)
        per_word = newest.reshape(count, WORD)
        self.ready_reach[ring] = np.maximum(reach, per_word.max(axis=1))
        self.ready_floor[ring] = np.minimum(floor, per_word.min(axis=1) - lags[-1])
        self.ready_rows[ring] = row.reshape(count, WORD, -1)
        reads = (newest[:, None] - lags) & (HISTORY - 1)
        self.ready_reads[ring] = reads.reshape(count, WORD, -1) + self.base
        self.ready_start, self.ready_count = self.words, count

    def send(self, txd_msb, txd_lsb, far_msb=None, far_lsb=None):
        """Our next 8 symbols onto the line; an external far end gives its own 8 symbols too."""
        msb, lsb = int(txd_msb), int(txd_lsb)
        if not (0 <= msb < 256 and 0 <= lsb < 256):
            raise LinkError("txd_msb and txd_lsb are 8-bit words")
        if self.far_external != (far_msb is not None and far_lsb is not None):
            raise LinkError("far_msb and far_lsb are given exactly when the far end is external")
        start = self.base + (WORD * (self.sent + self.tx_latency)) % HISTORY
        self.ours[start:start + WORD] = MSB_AMPLITUDE[msb] + LSB_AMPLITUDE[lsb]
        if self.far_external:
            far_msb, far_lsb = int(far_msb), int(far_lsb)
            if not (0 <= far_msb < 256 and 0 <= far_lsb < 256):
                raise LinkError("far_msb and far_lsb are 8-bit words")
            self.theirs[start:start + WORD] = MSB_AMPLITUDE[far_msb] + LSB_AMPLITUDE[far_lsb]
        self.sent += 1

    def _ready(self):
        """Ring position of the next decision, preparing words when none is left; checks what it reads."""
        if self.codes is None:
            raise LinkError("set_codes must be called before the first word")
        if self.words - self.ready_start >= self.ready_count:
            self._prepare()
        k = self.words % BLOCK
        newest = WORD * (self.sent + self.tx_latency) - 1
        if self.ready_reach[k] > newest or self.ready_floor[k] <= newest - HISTORY:
            raise LinkError("the sampling instant has drifted past the symbols that the model holds")
        return k

    def decide(self):
        """The 24-bit rxd word of the next call."""
        k = self._ready()

        # echo, then the six slicers
        sample = self.ready_far[k] + np.einsum("ij,ij->i", self.ready_rows[k], self.ours[self.ready_reads[k]])
        setup = self.ready_setup[k]
        if self.far_external:
            sample += np.einsum("ij,ij->i", self.ready_far_rows[k], self.theirs[self.ready_far_reads[k]])
            now, before = self.theirs[self.ready_far_reads[k][:, self.decided]].T * self.decided_inside
            setup = level_setup(self.ready_terms[k], now, before)
        sample += level_apply(setup, self.ours[self.ready_reads[k][:, self.pulses.echo_cursor]], sample)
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
        if any(link.words or link.sent for link in self.links):
            raise LinkError("a group starts from links that have not run")
        ends = len(self.links)
        length = max(link.pulses.length for link in self.links)
        external = any(link.far_external for link in self.links)
        self.ours = np.zeros((ends, HISTORY))
        self.theirs = np.zeros((ends, HISTORY))
        self.decision = np.zeros((ends, WORD, 3))
        self.far = np.zeros((ends, BLOCK, WORD))
        self.rows = np.zeros((ends, BLOCK, WORD, length))
        self.reads = np.zeros((ends, BLOCK, WORD, length), dtype=np.intp)
        self.far_rows = np.zeros((ends, BLOCK, WORD, length)) if external else None
        self.far_reads = np.zeros((ends, BLOCK, WORD, length), dtype=np.intp) if external else None
        self.reach = np.zeros((ends, BLOCK), dtype=np.int64)
        self.floor = np.zeros((ends, BLOCK), dtype=np.int64)
        self.terms = np.zeros((ends, BLOCK, 7, WORD))
        self.setup = np.zeros((ends, BLOCK, 6, WORD))
        self.echo_cursor = np.array([link.pulses.echo_cursor for link in self.links])[:, None, None, None]
        self.decided = np.array([link.decided for link in self.links])[:, None, None, :]
        self.decided_inside = np.array([link.decided_inside[:, 0] for link in self.links])[:, None, None, :]
        for end, link in enumerate(self.links):
            link._share(self, end)
        self.index = np.arange(ends)
        self.external = np.array([link.far_external for link in self.links])
        self.origin = (self.index * HISTORY)[:, None] + np.arange(WORD)
        self.lead = WORD * np.array([link.tx_latency for link in self.links])
        self.sent = np.zeros(ends, dtype=np.int64)
        self.words = np.zeros(ends, dtype=np.int64)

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
        count = msb.shape[1]
        calls = self.sent[:, None] + np.arange(count)
        at = self.origin[:, None] + ((WORD * calls + self.lead[:, None]) % HISTORY)[:, :, None]
        self.ours.reshape(-1)[at] = MSB_AMPLITUDE[msb] + LSB_AMPLITUDE[lsb]
        if far_msb is not None:
            far_msb, far_lsb = np.asarray(far_msb, dtype=np.int64), np.asarray(far_lsb, dtype=np.int64)
            far_msb, far_lsb = far_msb.reshape(msb.shape), far_lsb.reshape(msb.shape)
            if ((far_msb | far_lsb) >> 8).any():
                raise LinkError("far_msb and far_lsb are 8-bit words")
            external = self.external
            far = MSB_AMPLITUDE[far_msb[external]] + LSB_AMPLITUDE[far_lsb[external]]
            self.theirs.reshape(-1)[at[external]] = far
        self.sent += count
        for link in self.links:
            link.sent += count

    def decide(self, count=1):
        """The rxd words of the next count calls at every end, as an integer array (ends, count).

        A link in a group is stepped only through the group, which keeps every end at the same call.
        """
        first = int(self.words[0])
        last = first + count
        together = first % BLOCK + count <= BLOCK
        for link in self.links:
            if link.ready_start + link.ready_count < last:
                if link.codes is not None and link.words >= link.ready_start + link.ready_count:
                    link._prepare()
                together = together and link.ready_start + link.ready_count >= last
        if not together:
            return np.stack([self._decide_one() for _ in range(count)], axis=1)

        k = slice(first % BLOCK, first % BLOCK + count)
        newest = (WORD * self.sent + self.lead - 1)[:, None]
        if (self.reach[:, k] > newest).any() or (self.floor[:, k] <= newest - HISTORY).any():
            raise LinkError("the sampling instant has drifted past the symbols that the model holds")
        sample = self.far[:, k] + np.einsum("ewij,ewij->ewi", self.rows[:, k], self.ours.reshape(-1)[self.reads[:, k]])
        if self.far_rows is not None:
            sample += np.einsum("ewij,ewij->ewi", self.far_rows[:, k], self.theirs.reshape(-1)[self.far_reads[:, k]])
        sample += self._level_terms((slice(None), k), sample)
        decisions = sample[:, :, :, None] > self.decision[:, None]
        self.words += count
        for link in self.links:
            link.words += count
        return decisions.reshape(self.index.size, count, -1) @ RXD_WEIGHTS

    def _level_terms(self, at, sample):
        """What the pulse sets' level terms add to the samples (ends, words, WORD) of the words at `at`."""
        setup = self.setup[at]
        if self.far_rows is not None:
            taken = self.theirs.reshape(-1)[np.take_along_axis(self.far_reads[at], self.decided, axis=3)] * self.decided_inside
            found = np.moveaxis(level_setup(np.moveaxis(self.terms[at], 2, 0), taken[..., 0], taken[..., 1]), 0, 2)
            setup = np.where(self.external[:, None, None, None], found, setup)
        ours = self.ours.reshape(-1)[np.take_along_axis(self.reads[at], self.echo_cursor, axis=3)[..., 0]]
        return level_apply(np.moveaxis(setup, 2, 0), ours, sample)

    def _decide_one(self):
        k = np.array([link._ready() for link in self.links])
        at = (self.index, k)
        sample = self.far[at] + np.einsum("eij,eij->ei", self.rows[at], self.ours.reshape(-1)[self.reads[at]])
        if self.far_rows is not None:
            sample += np.einsum("eij,eij->ei", self.far_rows[at], self.theirs.reshape(-1)[self.far_reads[at]])
        sample += self._level_terms((self.index[:, None], k[:, None]), sample[:, None])[:, 0]
        decisions = sample[:, :, None] > self.decision
        self.words += 1
        for link in self.links:
            link.words += 1
        return decisions.reshape(self.index.size, -1) @ RXD_WEIGHTS
