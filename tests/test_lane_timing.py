import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import chain as ch  # noqa: E402
import lane as ln  # noqa: E402
import measure as m  # noqa: E402
from test_measure import demux_run  # noqa: E402

UI = m.UI


def bench(tmp_path):
    corner = SimpleNamespace(name="tt", vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                             folder=tmp_path)
    return ln.Lane(corner, "long", 0.15e-15, 12e-9)


def corners(line):
    points = np.array(re.search(r"pwl\((.*)\)", line)[1].split(), dtype=float).reshape(-1, 2)
    return points[:, 0], points[:, 1]


# the receive timing deck

def test_receive_deck_holds_the_demux_with_the_lane_loads(tmp_path):
    lines = bench(tmp_path).receive_deck()
    text = "\n".join(lines)
    assert re.search(r"(?m)^xdemux d0 d1 d2 d3 d4 d5 clk clkb rxrst rxd0 .* rxd23 rx_clk2g vdd 0 demux$", text)
    assert {"crx_clk2g rx_clk2g 0 2f", "crxd0 rxd0 0 2f", "crxd23 rxd23 0 2f"} <= set(lines)
    for net in ("clk", "clkb"):
        assert {f"r{net} {net}s {net} 50", f"cw_{net} {net} 0 {{cwire}}",
                f"Nload_{net}_n 0 {net} 0 0 nmos_lvt l=20n nfin=96",
                f"Nload_{net}_p vdd {net} vdd vdd pmos_lvt l=20n nfin=24"} <= set(lines)
    for s in range(6):
        assert {f"rd{s} d{s}s d{s} 200", f"cw_d{s} d{s} 0 {{cwire}}"} <= set(lines)
    assert "rrxrst rxrsts rxrst 1k" in lines
    assert "channel_" not in text and ".param cwire=1.5e-16" in lines


def test_receive_deck_clocks_and_decisions_keep_their_edges(tmp_path):
    lines = bench(tmp_path).receive_deck()
    source = {line.split()[0]: line for line in lines if " pwl(" in line}

    # clk crosses mid-swing at 100 ps + n 125 ps with 15 ps edges, clkb a UI later
    for net, shift in (("vclk", 0.0), ("vclkb", UI)):
        time, volts = corners(source[net])
        middles = time[1:][np.diff(volts) > 0] - ch.CLOCK_EDGE / 2
        assert np.allclose((middles - 100e-12 - shift + UI) % (2 * UI) - UI, 0, atol=1e-15)
        assert middles[-1] > ln.RX_TIMING_STOP - 2 * UI

    # every decision leaves 15 or 40 ps after its own clock's mid-swing, both delays drawn
    for s in range(6):
        time, volts = corners(source[f"vd{s}"])
        starts = time[1:][np.diff(volts) != 0] - ch.CLOCK_EDGE
        after = (starts - 100e-12 - UI * (s > 2)) % (2 * UI)
        assert np.all(np.isclose(after, 15e-12, atol=1e-15) | np.isclose(after, 40e-12, atol=1e-15))
        assert len(set(np.round(after * 1e12))) == 2
        assert starts.size > 4

    # rxrst falls 60 ps after the clk edge at 225 ps
    time, volts = corners(source["vrxrst"])
    assert (time[1] + time[2]) / 2 - 225e-12 == pytest.approx(60e-12, abs=1e-15)
    assert volts[-1] == 0 and volts[0] == pytest.approx(0.7)


def table_of(run):
    time, (clk, clkb), decisions, outputs, word_clock = run
    table = {"time": time, "v(clk)": clk, "v(clkb)": clkb, "v(rx_clk2g)": word_clock}
    table |= {f"v(d{s})": wave for s, wave in enumerate(decisions)}
    return table | {f"v(rxd{i})": wave for i, wave in enumerate(outputs)}


def test_receive_timing_reads_the_delay_of_its_run(tmp_path, monkeypatch):
    seen = {}

    def run(lane, name, lines, stop, saves, start="op", progress=None):
        seen.update(name=name, stop=stop, start=start, saves=set(saves))
        return table_of(demux_run(689e-12))

    monkeypatch.setattr(ln.Lane, "run", run)
    assert bench(tmp_path).receive_timing() == pytest.approx(689e-12, abs=0.5e-12)
    assert (seen["name"], seen["stop"], seen["start"]) == ("receive", ln.RX_TIMING_STOP, "uic")
    assert {"v(clk)", "v(clkb)", "v(rx_clk2g)", "v(d5)", "v(rxd23)"} <= seen["saves"]


def test_receive_timing_of_a_word_a_slot_late_fails(tmp_path, monkeypatch):
    late = table_of(demux_run(689e-12, word_of=lambda w, k: k + (w == 2)))
    monkeypatch.setattr(ln.Lane, "run", lambda lane, *args, **kwargs: late)
    with pytest.raises(ln.LaneError, match="receive timing: .*not at one delay"):
        bench(tmp_path).receive_timing()


# the pulse set's loop timing

def test_characterise_counts_the_loop_timing_from_the_launch_and_the_clk_instant(tmp_path, monkeypatch):
    """tx_delay runs from the edge that launches word 0 to our grid's boundary half a UI before the centre of
    symbol 0, and rx_delay from clk's sampling instant, one clk aperture after the edge, to the capture."""
    given = {}
    rise = 1102e-12 + 500e-12 * np.arange(8)
    monkeypatch.setattr(ln.Lane, "transmit_timing", lambda lane, edges: 1773.6e-12)
    monkeypatch.setattr(ln.Lane, "receive_timing", lambda lane: 688.3e-12)
    monkeypatch.setattr(ch, "clock_table", lambda *args: {})
    monkeypatch.setattr(ch.Chain, "run", lambda chain, name, weight, codes: (None, None))
    monkeypatch.setattr(ln.fe, "timing_run", lambda *args: None)
    monkeypatch.setattr(ln.fe, "tap_delays", lambda runs: None)
    monkeypatch.setattr(ch, "identify", lambda *args: {"slicers": {"apertures": [3e-12, -1.5e-12]}})
    monkeypatch.setattr(ch, "pulse_set", lambda *args, **kwargs: given.update(kwargs) or "pulses")
    lane = bench(tmp_path)
    pulses, _, our_zero, _ = ln.characterise(lane, rise)
    assert (pulses, our_zero) == ("pulses", 1773.6e-12)
    assert given["tx_delay"] == pytest.approx(1773.6e-12 - UI / 2 - 1102e-12, abs=1e-16)
    assert given["rx_delay"] == pytest.approx(685.3e-12, abs=1e-16)


def test_pulses_part_prints_both_loop_delays(tmp_path, monkeypatch):
    pulses = SimpleNamespace(threshold_step=2.4e-3, tx_delay=640.2e-12, rx_delay=685.3e-12)
    monkeypatch.setattr(ln.Lane, "ser2_clock", lambda lane: np.arange(4) * 500e-12)
    monkeypatch.setattr(ln, "characterise", lambda lane, rise: (pulses, None, None, None))
    monkeypatch.setattr(ln.pp, "save", lambda pulses, out: out.write_text("{}\n"))
    figures = ln.pulses_only(bench(tmp_path), tmp_path / "pulses.json")
    assert figures["tx_delay_ps"] == pytest.approx(640.2) and figures["rx_delay_ps"] == pytest.approx(685.3)
    assert (tmp_path / "pulses.json").is_file()
