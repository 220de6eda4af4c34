from functools import lru_cache

import numpy as np

from .pulses import AMPLITUDES, RP_CODES, check_codes, timeline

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
        self.ours = np.zeros(HISTORY)
        self.theirs = np.zeros(HISTORY)
        self.words = 0
        self.codes = None
        self.block = -1
        self.ready_start, self.ready_count, self.chunk = 0, 0, FIRST_CHUNK

        length, phases = pulses.length, pulses.phases
        self.lags = np.arange(length)
        self.steps = self.lags * phases
        self.skew = self.far_phase * pulses.ui + pulses.our_offset

    def set_codes(self, weight, taps, half, thresholds, delay, rp=None):
        weight, taps, half, thresholds, delay = check_codes(weight, taps, half, thresholds, delay)
        pulses = self.pulses
        if rp is not None and not 0 <= int(rp) < RP_CODES:
            raise LinkError(f"rp code {rp} is outside 0..{RP_CODES - 1}")
        codes = dict(weight=weight, taps=taps, half=half, thresholds=thresholds, delay=delay, rp=rp)
        self.decision = pulses.thresholds(thresholds, self.slicer_offset).reshape(2, 3)[SYMBOL_PHASE]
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
        ui, phases, pre = self.pulses.ui, self.pulses.phases, self.pulses.pre
        shift = np.floor(instants / ui)
        position = (instants / ui - shift) * phases
        index = np.minimum(position.astype(int), phases - 1)
        fraction = (position - index)[:, None]
        at = self.steps + index[:, None]
        row = line[at] * (1 - fraction) + line[at + 1] * fraction
        reads = (symbols + shift.astype(int) + pre)[:, None] - self.lags
        return row, reads

    def _prepare(self):
        """Everything of the coming words that does not hang on our own symbols."""
        pulses = self.pulses
        ui, phases = pulses.ui, pulses.phases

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
        newest = WORD * (words + self.tx_latency) + WORD - 1
        row, reads = self._rows(self.line_far, far_instant, symbols)
        reads = reads - self.far_offset
        if self.far_external:
            reads = reads.reshape(count, WORD, -1)
            far_lost = (reads.max(axis=(1, 2)) > newest) | (reads.min(axis=(1, 2)) <= newest - HISTORY)
            self.ready_far_rows = row.reshape(count, WORD, -1)
            self.ready_far_reads = reads % HISTORY
            far = 0.0
        else:
            far_lost = np.zeros(count, dtype=bool)
            far = np.einsum("ij,ij->i", row, self.amplitude_far[reads % self.amplitude_far.size])
        position = np.mod(far_instant / ui, 1.0) * phases
        index = np.minimum(position.astype(int), phases - 1)
        fraction = position - index
        offset = pulses.offset[index] * (1 - fraction) + pulses.offset[(index + 1) % phases] * fraction
        self.ready_far = (far + offset + noise).reshape(count, WORD)

        # echo rows and where they read our symbols
        row, reads = self._rows(self.line_ours, our_instant, symbols)
        reads = reads.reshape(count, WORD, -1)
        lost = (reads.max(axis=(1, 2)) > newest) | (reads.min(axis=(1, 2)) <= newest - HISTORY)
        self.ready_lost = lost | far_lost
        self.ready_rows = row.reshape(count, WORD, -1)
        self.ready_reads = reads % HISTORY
        self.ready_start, self.ready_count = self.words, count

    def word(self, txd_msb, txd_lsb, far_msb=None, far_lsb=None):
        """Our next 8 symbols in, the 24-bit rxd word out; an external far end gives its own 8 symbols too."""
        if self.codes is None:
            raise LinkError("set_codes must be called before the first word")
        msb, lsb = int(txd_msb), int(txd_lsb)
        if not (0 <= msb < 256 and 0 <= lsb < 256):
            raise LinkError("txd_msb and txd_lsb are 8-bit words")
        if self.far_external != (far_msb is not None and far_lsb is not None):
            raise LinkError("far_msb and far_lsb are given exactly when the far end is external")

        # both ends' symbols onto the line
        start = (WORD * (self.words + self.tx_latency)) % HISTORY
        self.ours[start:start + WORD] = MSB_AMPLITUDE[msb] + LSB_AMPLITUDE[lsb]
        if self.far_external:
            far_msb, far_lsb = int(far_msb), int(far_lsb)
            if not (0 <= far_msb < 256 and 0 <= far_lsb < 256):
                raise LinkError("far_msb and far_lsb are 8-bit words")
            self.theirs[start:start + WORD] = MSB_AMPLITUDE[far_msb] + LSB_AMPLITUDE[far_lsb]

        k = self.words - self.ready_start
        if k >= self.ready_count:
            self._prepare()
            k = 0
        if self.ready_lost[k]:
            raise LinkError("the sampling instant has drifted past the symbols that the model holds")

        # echo, then the six slicers
        sample = self.ready_far[k] + np.einsum("ij,ij->i", self.ready_rows[k], self.ours[self.ready_reads[k]])
        if self.far_external:
            sample += np.einsum("ij,ij->i", self.ready_far_rows[k], self.theirs[self.ready_far_reads[k]])
        decisions = sample[:, None] > self.decision
        self.words += 1
        return int(decisions.reshape(-1) @ RXD_WEIGHTS)
