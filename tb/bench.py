import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.link import Links
from model.pulses import rows

CODE_BITS = 89
CLK1G_PS = 1000
# the bench trades words this long after clk1g rises
EXCHANGE_PS = 550
CONTROL, TRACKING, STATUS, STICKY = 0x00, 0x04, 0x08, 0x0C
CODES, TAPS, THRESHOLDS_LOW, THRESHOLDS_HIGH = 0x10, 0x14, 0x18, 0x1C
ERRORS7, ERRORS15, SYMBOLS, LAGS, WINDOWS = 0x20, 0x24, 0x28, 0x2C, 0x30

CTLE_LONG = 1 << 2
FOLLOWER = 1 << 1
TRACK_ENABLE = 1 << 3
TRACK_NOW = 1 << 4
CLEAR_COUNTERS = 1 << 5
FORCE_HALF = 1 << 6
FORCED_HALF = 1 << 7
RP_RESET = 4 << 8


class BenchError(RuntimeError):
    pass


def sign_magnitude(value, width):
    magnitude = value & ((1 << (width - 1)) - 1)
    return -magnitude if value >> (width - 1) & 1 else magnitude


def decode_codes(vector):
    """Lane codes from the 89-bit port vector of one end, as the lane's integers."""
    field = lambda low, width: (vector >> low) & ((1 << width) - 1)
    return dict(
        weight=field(0, 6),
        taps=[sign_magnitude(field(6 + 6 * j, 6), 6) for j in range(4)],
        half=field(30, 1),
        thresholds=[sign_magnitude(field(31 + 8 * s, 8), 8) for s in range(6)],
        delay=field(79, 7),
        rp=field(86, 3),
    )


def residue_volts(pulses, codes, echo_scale=1.0):
    """Peak echo left at the slicer after weight and taps: all of our symbols at amplitude 3."""
    table = pulses.echo_at(codes["weight"], codes["taps"], codes["half"], echo_scale)
    instant = pulses.delay(codes["delay"]) - pulses.our_offset
    values, _ = rows(table, [instant], pulses.ui)
    return 3.0 * float(np.abs(values).sum())


class SymbolDelay:
    """Extra latency of whole symbols on our own stream, ahead of the link."""

    def __init__(self, symbols):
        self.symbols = symbols
        self.msb = 0
        self.lsb = 0

    def __call__(self, msb, lsb):
        self.msb |= msb << self.symbols
        self.lsb |= lsb << self.symbols
        out = self.msb & 0xFF, self.lsb & 0xFF
        self.msb >>= 8
        self.lsb >>= 8
        return out


class Bench:
    """Drives every logic end of the testbench, each closed around its own link engine.

    The bench wakes once a clk1g cycle, when exchange rises, and trades two 2 GHz words an end each way
    with tsu_bench. The two words that the logic has just launched come in as two calls, and the decisions
    of the same two calls go out, each captured in the tx_clk2g period after its own word's launch as the
    link's loop timing has it.
    """

    def __init__(self, dut):
        self.dut = dut
        self.ends = len(dut.rst_n)
        self.links = [None] * self.ends
        self.delays = [SymbolDelay(0) for _ in range(self.ends)]
        self.control = [CTLE_LONG | RP_RESET] * self.ends
        self.joined = False
        self.cycles = 0
        self.codes = [None] * self.ends
        self.vector = None
        self.monitor = None
        self.group = None
        self.active = []
        self.partners = []
        self.delayed = []
        self.rise = None
        self.tx_pair, self.rx_pair, self.code_port = dut.tx_pair, dut.rx_pair, dut.codes
        dut.rx_pair.value = 0

    def attach(self, links, delays=(), joined=False):
        self.links = list(links) + [None] * (self.ends - len(links))
        delays = list(delays) + [0] * (self.ends - len(delays))
        self.delays = [SymbolDelay(d) for d in delays]
        self.joined = joined
        self.dut.joined.value = int(joined)
        self.codes = [None] * self.ends
        self.vector = None
        active = [e for e, link in enumerate(self.links) if link is not None]
        self.partners = [1 - e if e < 2 else e for e in active]
        self.delayed = [(row, e) for row, e in enumerate(active) if self.delays[e].symbols]
        self.group = Links([self.links[e] for e in active]) if active else None
        # the usual ends 0 to n - 1 are taken as a slice, which saves a gather a cycle
        self.active = slice(0, len(active)) if active == list(range(len(active))) else active
        self.apply_codes()

    def apply_codes(self):
        vector = int(self.code_port.value)
        if vector == self.vector:
            return
        field = (1 << CODE_BITS) - 1
        changed = -1 if self.vector is None else vector ^ self.vector
        for e, link in enumerate(self.links):
            if link is None or (self.codes[e] is not None and not (changed >> (CODE_BITS * e)) & field):
                continue
            codes = decode_codes((vector >> (CODE_BITS * e)) & field)
            if codes != self.codes[e]:
                link.set_codes(**codes)
                self.codes[e] = codes
        self.vector = vector

    async def follow_codes(self):
        change = self.code_port.value_change
        while True:
            await change
            self.apply_codes()

    def exchange(self):
        """Sends the two words of every end to its link and writes back the next two decisions."""
        ends, group = self.ends, self.group
        pairs = np.frombuffer(int(self.tx_pair.value).to_bytes(4 * ends, "little"), dtype=np.uint8)
        pairs = pairs.reshape(ends, 2, 2).astype(np.int64)
        ours = pairs[self.active]
        if self.delayed:
            ours = ours.copy()
        for row, e in self.delayed:
            for half in range(ours.shape[1]):
                ours[row, half] = self.delays[e](int(ours[row, half, 0]), int(ours[row, half, 1]))
        if self.joined:
            theirs = pairs[self.partners]
            group.send(ours[:, :, 0], ours[:, :, 1], theirs[:, :, 0], theirs[:, :, 1])
        else:
            group.send(ours[:, :, 0], ours[:, :, 1])
        words = np.zeros((ends, 2), dtype=np.int64)
        words[self.active] = group.decide(2)
        packed = (words[:, 0] | words[:, 1] << 24).astype("<i8", copy=False).view(np.uint8).reshape(ends, 8)[:, :6]
        self.rx_pair.value = int.from_bytes(packed.tobytes(), "little")

    async def drive(self):
        edge = RisingEdge(self.dut.exchange)
        while True:
            await edge
            self.rise = get_sim_time(unit="ps") - EXCHANGE_PS
            if self.group is not None:
                self.exchange()
            self.cycles += 2
            if self.monitor is not None:
                self.monitor()

    async def wait_cycles(self, count):
        """Waits for count clk1g rising edges, as count awaits of RisingEdge(clk1g) would."""
        # one timer to half a cycle before the last edge, from the edge that the driver saw last;
        # edge by edge when the driver has not seen the latest one (clk1g stopped in reset)
        clock = self.dut.clk1g
        now = get_sim_time(unit="ps")
        if count > 1 and self.rise is not None and now - self.rise < CLK1G_PS + EXCHANGE_PS:
            target = self.rise + CLK1G_PS * ((now - self.rise) // CLK1G_PS + count)
            await Timer(target - CLK1G_PS // 2 - now, unit="ps")
            count = 1
        for _ in range(count):
            await RisingEdge(clock)

    async def write(self, address, data, ends):
        dut = self.dut
        await RisingEdge(dut.clk1g)
        dut.bus_valid.value = sum(1 << e for e in ends)
        dut.bus_write.value = 1
        dut.bus_address.value = address
        dut.bus_wdata.value = data & 0xFFFFFFFF
        await RisingEdge(dut.clk1g)
        dut.bus_valid.value = 0
        dut.bus_write.value = 0

    async def write_control(self, ends, extra=0):
        """The control register of each end with its own settings, plus one-shot bits."""
        values = {}
        for e in ends:
            values.setdefault(self.control[e] | extra, []).append(e)
        for value, group in values.items():
            await self.write(CONTROL, value, group)

    async def read(self, address):
        """One register of every end."""
        dut = self.dut
        await RisingEdge(dut.clk1g)
        dut.bus_valid.value = (1 << self.ends) - 1
        dut.bus_write.value = 0
        dut.bus_address.value = address
        await RisingEdge(dut.clk1g)
        dut.bus_valid.value = 0
        await RisingEdge(dut.clk1g)
        await ReadOnly()
        data = dut.bus_rdata.value
        if not data.is_resolvable:
            raise BenchError(f"register {address:#04x} reads unknown bits: {data}")
        value = int(data)
        await RisingEdge(dut.clk1g)
        return [(value >> (32 * e)) & 0xFFFFFFFF for e in range(self.ends)]

    async def status(self):
        words = await self.read(STATUS)
        return [dict(step=w & 0xF, trained=bool(w >> 4 & 1), rx_valid=bool(w >> 5 & 1),
                     failure=w >> 8 & 0xFF, cursor=w >> 16 & 0x3F) for w in words]

    async def registers(self):
        """Codes, lags and counters of every end, read over the bus."""
        names = dict(codes=CODES, taps=TAPS, low=THRESHOLDS_LOW, high=THRESHOLDS_HIGH, lags=LAGS,
                     sticky=STICKY, windows=WINDOWS)
        words = {name: await self.read(address) for name, address in names.items()}
        result = []
        for e in range(self.ends):
            codes, taps, lags = words["codes"][e], words["taps"][e], words["lags"][e]
            thresholds = [(words["low"][e] >> (8 * s)) & 0xFF for s in range(4)] + \
                [(words["high"][e] >> (8 * s)) & 0xFF for s in range(2)]
            result.append(dict(
                weight=codes & 0x3F, half=codes >> 6 & 1, delay=codes >> 8 & 0x7F,
                taps=[sign_magnitude(taps >> (8 * j) & 0x3F, 6) for j in range(4)],
                thresholds=[sign_magnitude(t, 8) for t in thresholds],
                cursor=lags & 0x3F, tap_lags=[lags >> (8 + 4 * j) & 0x7 for j in range(4)],
                sticky=words["sticky"][e], windows=words["windows"][e] & 0xFFFF,
            ))
        return result

    async def reset(self, ends, pairing=()):
        """Every end held in reset, then the listed ones released; bus idle. The ends whose entry of `pairing` is
        1 leave reset half a tx_clk2g period later, after the receive clock's edge, so that their receive side
        starts one rx_clk2g edge later and pairs its words the other way round against clk1g."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.bus_valid.value = 0
        dut.bus_write.value = 0
        dut.bus_address.value = 0
        dut.bus_wdata.value = 0
        for _ in range(8):
            await RisingEdge(dut.tx_clk2g)
        pairing = list(pairing) + [0] * (len(ends) - len(pairing))
        dut.rst_n.value = sum(1 << e for e, late in zip(ends, pairing) if not late)
        await FallingEdge(dut.tx_clk2g)
        dut.rst_n.value = sum(1 << e for e in ends)
        self.cycles = 0
        for _ in range(8):
            await RisingEdge(dut.clk1g)

    async def wait_trained(self, ends, limit, poll=128):
        """Per end, (clk1g cycles, status) once trained or failed, or None at the limit."""
        done = {}
        start = self.cycles
        elapsed = 0
        while elapsed < limit and len(done) < len(ends):
            await self.wait_cycles(poll)
            states = await self.status()
            elapsed = (self.cycles - start) // 2
            for e in ends:
                if e not in done and (states[e]["trained"] or states[e]["failure"]):
                    done[e] = (elapsed, states[e])
        return [done.get(e) for e in ends]
