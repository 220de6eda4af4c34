import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import chain as ch  # noqa: E402
import measure as m  # noqa: E402

UI = m.UI
CASES = ROOT / "tests/cases"


def triangle(times, width):
    return np.clip(1 - np.abs(times) / width, 0, None)


def wave_of(levels, start, step=1e-12, stop=None):
    """A PAM4 amplitude wave (-3..3) with 10 ps edges, symbol n starting at start + n UI."""
    stop = stop or start + (len(levels) + 2) * UI
    time = np.arange(0, stop, step)
    points = ch.symbol_pwl(list(m.level_amplitude(levels)), start, 10e-12)
    times, values = zip(*points)
    return time, np.interp(time, times, values)


def response(time, levels, start, pulse):
    """Sum over symbols of pulse(t - start - n UI) * amplitude."""
    total = np.zeros_like(time)
    for n, amplitude in enumerate(m.level_amplitude(levels)):
        total += amplitude * pulse(time - start - n * UI)
    return total


# pulses

def test_pulse_reads_its_samples():
    pulse = ch.Pulse(np.arange(-2, 10) * UI, np.arange(12) * 1.0)
    assert np.allclose(pulse.at(0.0), np.arange(12))
    assert np.allclose(pulse.at(UI / 2)[:11], np.arange(11) + 0.5)
    assert pulse.at(UI / 2)[11] == 0


def test_pulse_sum_and_scale():
    times = np.arange(-2, 10) * UI
    total = (ch.Pulse(times, np.ones(12)) + ch.Pulse(times, 2 * np.ones(12)).scaled(-1)).scaled(3)
    assert np.allclose(total.at(0.0), -3)


# grids and fits

def chain_stub(seed=3):
    far = m.pam4_symbols(190, ch.FAR_SEED, order=7)
    sequence = m.pam4_symbols(ch.TAP_STREAM_OFFSET + 190, ch.OUR_SEED + seed, order=15)
    return SimpleNamespace(far=far, ours=sequence[:190], tap_stream=sequence[ch.TAP_STREAM_OFFSET:],
                           stop=ch.FAR_START + ch.SETTLE + ch.CHAIN_SYMBOLS * UI, corner=SimpleNamespace(vdd=0.7))


def test_grid_zero_finds_the_symbol_centre():
    stub = chain_stub()
    time, wave = wave_of(stub.ours, 300e-12)
    assert ch.grid_zero(time, wave, stub.ours, 250e-12) == pytest.approx(305e-12 + UI / 2, abs=2.5e-12)


def test_grid_zero_refuses_an_unrelated_wave():
    stub = chain_stub()
    time, wave = wave_of(stub.far, 300e-12)
    with pytest.raises(ch.ChainError):
        ch.grid_zero(time, wave, stub.ours, 250e-12)


def synthetic_table(stub, inbound, echo, tap, our_start=280e-12, tap_start=310e-12):
    time = np.arange(0, stub.stop + 2 * UI, 1e-12)
    _, driver = wave_of(stub.ours, our_start, stop=time[-1] + 1e-12)
    _, stream = wave_of(stub.tap_stream, tap_start, stop=time[-1] + 1e-12)
    slicer = response(time, stub.far, ch.FAR_START, inbound)
    slicer += response(time, stub.ours, our_start + 5e-12 + UI / 2, echo)
    slicer += response(time, stub.tap_stream, tap_start + 5e-12 + UI / 2, tap)
    return {"time": time, "v(slp)": 0.5 + slicer / 2, "v(sln)": 0.5 - slicer / 2, "v(vsp)": driver[:time.size],
            "v(vsn)": 0 * time, "i(vtapp)": stream[:time.size], "i(vtapn)": 0 * time}


def test_fit_run_recovers_each_stream_on_its_own_grid():
    stub = chain_stub()
    inbound = lambda t: 0.05 * triangle(t - 1.2 * UI, UI)
    echo = lambda t: -0.004 * triangle(t - 0.4 * UI, UI)
    tap = lambda t: 0.002 * triangle(t, 0.8 * UI)
    pulses, offsets, residues, zeros, _ = ch.fit_run(stub, synthetic_table(stub, inbound, echo, tap))
    assert zeros[0] == pytest.approx(285e-12 + UI / 2, abs=2.5e-12)
    assert zeros[1] == pytest.approx(315e-12 + UI / 2, abs=2.5e-12)
    assert np.allclose(offsets, 0, atol=1e-4)
    assert pulses["inbound"].at(0.2 * UI).max() == pytest.approx(0.05, rel=0.05)
    assert np.argmax(pulses["inbound"].at(0.2 * UI)) == ch.PRE + 1
    assert pulses["echo"].at(0.4 * UI).min() == pytest.approx(-0.004, rel=0.1)
    assert pulses["tap"].at(0.0).max() == pytest.approx(0.002, rel=0.1)
    assert np.argmax(pulses["tap"].at(0.0)) == ch.PRE


# level terms and compression

OUR_ZERO = ch.FAR_START + 5.5 * UI + UI / 32
TAP_ZERO = ch.FAR_START + 6.5 * UI + UI / 32


def level_table(stub, levels=None, ours_q2=0.0, square=0.0, cube=0.0, offset=0.0):
    """Slicer samples from a triangular inbound pulse whose cursor is at index PRE + 1, the far symbol's
    terms {name: volts}, the cursor times our q2 at index PRE + 1, an offset and a compression.

    The terms step half a phase away from every sampling instant, so that no sample falls on a step."""
    time = np.arange(0, stub.stop + 2 * UI, 1e-12)
    linear = response(time, stub.far, ch.FAR_START, lambda t: 0.05 * triangle(t - 1.5 * UI, UI)) + offset
    far, ours = m.level_amplitude(stub.far), m.level_amplitude(stub.ours)
    now_index = np.clip(np.floor((time - ch.FAR_START + UI / 32) / UI).astype(int) - 1, 1, far.size - 1)
    now, before = far[now_index], far[now_index - 1]
    our_index = np.clip(np.floor((time - OUR_ZERO + UI / 2) / UI).astype(int) - 1, 0, ours.size - 1)
    columns = {"level_q2": now ** 2 - 5, "level_q3": now ** 3 - 8.2 * now, "post_q2": (now ** 2 - 5) * before,
               "post_q3": (now ** 3 - 8.2 * now) * before}
    for name, value in (levels or {}).items():
        linear += value * columns[name]
    linear += ours_q2 * now * (ours[our_index] ** 2 - 5)
    slicer = linear + square * linear ** 2 + cube * linear ** 3
    quiet = 0 * time
    return {"time": time, "v(slp)": slicer / 2, "v(sln)": -slicer / 2, "v(vsp)": quiet, "v(vsn)": quiet,
            "i(vtapp)": quiet, "i(vtapn)": quiet}


def fit_levels(table):
    return ch.fit_run(chain_stub(), table, zeros=(OUR_ZERO, TAP_ZERO), lags=(ch.PRE + 1, ch.PRE + 1))


LEVELS = {"level_q2": 0.8e-3, "level_q3": -0.3e-3, "post_q2": 0.25e-3, "post_q3": -0.12e-3}


def test_fit_run_recovers_a_known_cubic_level_map():
    pulses, offsets, residues, _, terms = fit_levels(level_table(chain_stub(), LEVELS, ours_q2=-0.15e-3))
    for name, value in LEVELS.items():
        assert terms[name] == pytest.approx(np.full(ch.PHASES, value), abs=2e-6), name
    assert terms["ours_q2"] == pytest.approx(np.full(ch.PHASES, -0.15e-3), abs=2e-6)
    assert terms["cube_gain"] == pytest.approx(np.zeros(ch.PHASES), abs=1e-3)
    # the peak lies between two points of the 1 ps grid, which takes 0.375 ps of slope (0.6 %) off it; a level
    # term that is not orthogonal to the linear one would move the cursor as well
    assert pulses["inbound"].at(0.5 * UI)[ch.PRE + 1] == pytest.approx(0.05 * (1 - 0.375e-12 / UI), abs=2e-6)
    assert residues.max() < 1e-5
    assert terms["linear_residue"].min() > 1e-3


@pytest.mark.parametrize("name, factor", [("level_q2", 2.0), ("level_q3", -1.0), ("post_q2", -1.0), ("post_q3", 2.0)])
def test_a_doubled_or_flipped_level_term_is_told_apart(name, factor):
    wrong = dict(LEVELS, **{name: factor * LEVELS[name]})
    _, _, _, _, terms = fit_levels(level_table(chain_stub(), wrong))
    assert not np.allclose(terms[name], LEVELS[name], atol=2e-6 + abs(LEVELS[name]) * 0.2)


def test_fit_run_recovers_the_compression_beside_the_level_terms():
    _, _, residues, _, terms = fit_levels(level_table(chain_stub(), LEVELS, square=-0.03, cube=-2.0))
    assert terms["cube_gain"] == pytest.approx(np.full(ch.PHASES, -2.0), rel=0.02)
    assert terms["square_gain"] == pytest.approx(np.full(ch.PHASES, -0.03), abs=0.005)
    assert terms["level_q2"] == pytest.approx(np.full(ch.PHASES, LEVELS["level_q2"]), abs=2e-5)
    assert residues.max() < 1e-4


def test_fit_run_finds_the_cursor_and_echo_indices():
    stub = chain_stub()
    inbound = lambda t: 0.05 * triangle(t - 1.2 * UI, UI)
    echo = lambda t: -0.004 * triangle(t - 0.4 * UI, UI)
    tap = lambda t: 0.002 * triangle(t, 0.8 * UI)
    _, _, _, _, terms = ch.fit_run(stub, synthetic_table(stub, inbound, echo, tap))
    assert (terms["cursor"], terms["echo_cursor"]) == (ch.PRE + 1, ch.PRE)


def identify_stubbed(monkeypatch, offsets):
    """identify on two runs with the given slicer-input offsets, the slicer and clock tables left out."""
    monkeypatch.setattr(ch, "slicer_thresholds", lambda table, codes, vdd: [])
    monkeypatch.setattr(ch, "slicer_table", lambda first, second: dict(step=1.5e-3, offsets=[0.0] * 6, apertures=[0.0, 0.0]))
    monkeypatch.setattr(ch, "edge_phases", lambda table, vdd: {"clk": 0.0, "clkb": UI})
    stub = chain_stub()
    runs = [(level_table(stub, offset=offset), None) for offset in offsets]
    monkeypatch.setattr(ch, "grid_zero", lambda *args, **kwargs: OUR_ZERO)
    return ch.identify(stub, runs, (ch.WEIGHT_REFERENCE, ch.WEIGHT_REFERENCE + ch.WEIGHT_STEP))


@pytest.mark.parametrize("second, per_weight", [(1.4e-3, -50e-6), (0.6e-3, 50e-6)])
def test_identify_keeps_the_offset_that_moves_with_the_weight(monkeypatch, second, per_weight):
    # the second run is at WEIGHT_STEP = -8 codes from the first
    model = identify_stubbed(monkeypatch, (1.0e-3, second))
    assert model["offset"] == pytest.approx(np.full(ch.PHASES, 1.0e-3), abs=1e-6)
    assert model["offset_per_weight"] == pytest.approx(np.full(ch.PHASES, per_weight), abs=1e-7)


# slicers

def slicer_run(threshold, aperture, clock_start):
    """A slow sine at the slicer input, a bench clock and the decisions that a slicer of that threshold makes."""
    time = np.arange(0, 8e-9, 1e-12)
    signal = 0.12 * np.sin(2 * np.pi * time / 1.37e-9) + 0.05 * np.sin(2 * np.pi * time / 0.31e-9)
    signal += 0.06 * np.sin(2 * np.pi * time / 0.093e-9)
    clock = 0.7 * (((time - clock_start) % (2 * UI)) < UI)
    edges = clock_start + 2 * UI * np.arange(int(8e-9 / (2 * UI)))
    edges = edges[edges + 60e-12 < time[-1]]
    decided = np.interp(edges + aperture, time, signal) > threshold
    level = np.zeros_like(time)
    for edge, bit in zip(edges, decided):
        level[(time >= edge + 20e-12) & (time < edge + 20e-12 + 2 * UI)] = 0.7 * bit
    return time, signal, clock, level


def slicer_table_from(thresholds, aperture=3e-12):
    table = {}
    for s, threshold in enumerate(thresholds):
        time, signal, clock, level = slicer_run(threshold, aperture, ch.FAR_START + (UI if s >= 3 else 0))
        table |= {"time": time, "v(slp)": signal / 2, "v(sln)": -signal / 2, f"v(d{s})": level}
        table["v(clk)" if s < 3 else "v(clkb)"] = clock
    return table


def test_slicer_thresholds_find_threshold_and_aperture():
    found = ch.slicer_thresholds(slicer_table_from([-0.08, 0.0, 0.06, -0.05, 0.02, 0.09]), [0] * 6, 0.7)
    for result, threshold in zip(found, [-0.08, 0.0, 0.06, -0.05, 0.02, 0.09]):
        assert 0 < result["gap"] < 0.03
        assert abs(result["threshold"] - threshold) <= result["gap"] / 2 + 0.5e-3
        assert result["aperture"] == pytest.approx(3e-12, abs=4e-12)
    assert found[1]["gap"] < 0.015


def test_slicer_deciding_one_way_fails():
    with pytest.raises(ch.ChainError, match="one way"):
        ch.slicer_thresholds(slicer_table_from([-0.08, 0.0, 0.5, -0.05, 0.02, 0.09]), [0] * 6, 0.7)


def intervals(codes, step, offsets, gaps):
    return [dict(code=c, threshold=o + c * step, aperture=1e-12, gap=g) for c, o, g in zip(codes, offsets, gaps)]


def test_slicer_table_step_and_offsets():
    first = intervals([-55, -25, 25, -25, 5, 55], 2e-3, [3e-3] * 3 + [-1e-3] * 3, [4e-3] * 6)
    second = intervals([-25, 5, 55, -55, -25, 25], 2e-3, [3e-3] * 3 + [-1e-3] * 3, [2e-3] * 6)
    table = ch.slicer_table(first, second)
    assert table["step"] == pytest.approx(2e-3, rel=1e-6)
    assert table["offsets"] == pytest.approx([3e-3] * 3 + [-1e-3] * 3, abs=1e-9)
    assert table["outside"] <= 0


def test_slicer_table_gives_each_slicer_its_offset():
    offsets = [4e-3, -2e-3, 9e-3, 1e-3, -6e-3, 12e-3]
    first = intervals([-55, -25, 25, -25, 5, 55], 2e-3, offsets, [4e-3] * 6)
    second = intervals([-25, 5, 55, -55, -25, 25], 2e-3, offsets, [2e-3] * 6)
    table = ch.slicer_table(first, second)
    assert table["step"] == pytest.approx(2e-3, rel=1e-6)
    assert table["offsets"] == pytest.approx(offsets, abs=1e-9)


def test_slicer_table_offset_holds_midway_on_a_bending_threshold():
    bend = lambda code: 2e-3 * code + 4e-7 * code ** 3
    codes_a, codes_b = [-55, -25, 25, -25, 5, 55], [-25, 5, 55, -55, -25, 25]
    first = [dict(code=c, threshold=bend(c), aperture=1e-12, gap=2e-3) for c in codes_a]
    second = [dict(code=c, threshold=bend(c), aperture=1e-12, gap=2e-3) for c in codes_b]
    table = ch.slicer_table(first, second)
    middle = (codes_a[2] + codes_b[2]) / 2
    chord = (bend(codes_a[2]) + bend(codes_b[2])) / 2
    assert middle * table["step"] + table["offsets"][2] == pytest.approx(chord, abs=0.2e-3)


def test_slicer_table_trusts_narrow_gaps_over_wide_ones():
    first = intervals([-55, -25, 25, -25, 5, 55], 2e-3, [0.0] * 6, [2e-3] * 6)
    second = intervals([-25, 5, 55, -55, -25, 25], 2e-3, [0.0] * 6, [2e-3] * 6)
    second[2]["threshold"] += 0.012
    second[2]["gap"] = 0.04
    assert ch.slicer_table(first, second)["step"] == pytest.approx(2e-3, rel=0.05)


def test_slicer_table_refuses_a_falling_step():
    first = intervals([-55, -25, 25, -25, 5, 55], -2e-3, [0.0] * 6, [2e-3] * 6)
    second = intervals([-25, 5, 55, -55, -25, 25], -2e-3, [0.0] * 6, [2e-3] * 6)
    with pytest.raises(ch.ChainError, match="not positive"):
        ch.slicer_table(first, second)


# sampling

def echo_model(weight_codes, tap_codes):
    """A model whose echo is nulled by exactly the given weight step and tap codes."""
    dense = np.arange(-2 * UI, 10 * UI, UI / 16)
    per_weight = ch.Pulse(dense, -1e-4 * triangle(dense - 2.5 * UI, 4 * UI))
    tap = ch.Pulse(dense, 1e-3 * triangle(dense, 0.6 * UI))
    echo = per_weight.scaled(-weight_codes)
    for j, code in enumerate(tap_codes):
        echo = echo + ch.Pulse(dense + j * UI, -code * 1e-3 * triangle(dense, 0.6 * UI))
    return dict(weight_reference=32, echo=echo, per_weight=per_weight, tap=tap)


def test_echo_residue_vanishes_at_the_nulling_codes():
    model = echo_model(-7, [5, -3, 2, 0])
    assert np.max(np.abs(ch.echo_residue(model, 0.0, 25, [5, -3, 2, 0], 0))) < 1e-9


def test_echo_residue_shows_a_wrong_tap_sign_and_weight():
    model = echo_model(-7, [5, -3, 2, 0])
    flipped = ch.echo_residue(model, 0.0, 25, [5, 3, 2, 0], 0)
    assert np.max(np.abs(flipped)) == pytest.approx(6e-3, rel=0.02)
    off = ch.echo_residue(model, 0.0, 32, [5, -3, 2, 0], 0)
    assert np.max(np.abs(off)) == pytest.approx(7e-4 * triangle(np.array([0.5 * UI]), 4 * UI)[0], rel=0.05)


def test_echo_residue_places_the_taps_at_their_measured_delays():
    # taps built 1/4 UI late against the nominal lags null only where the same delays place them
    dense = np.arange(-2 * UI, 10 * UI, UI / 16)
    tap = ch.Pulse(dense, 1e-3 * triangle(dense, 0.6 * UI))
    late = 0.25 * UI
    echo = tap.scaled(0.0)
    for j, code in enumerate([5, -3, 2, 0]):
        echo = echo + ch.Pulse(dense + j * UI + late, -code * 1e-3 * triangle(dense, 0.6 * UI))
    model = dict(weight_reference=32, echo=echo, per_weight=tap.scaled(0.0), tap=tap)
    delays = np.array([[j * UI + late, (j + 0.5) * UI + late] for j in range(4)])
    assert np.max(np.abs(ch.echo_residue(model, 0.0, 32, [5, -3, 2, 0], 0, delays))) < 1e-9
    assert np.max(np.abs(ch.echo_residue(model, 0.0, 32, [5, -3, 2, 0], 0))) > 1e-3
    assert np.max(np.abs(ch.echo_residue(model, 0.0, 32, [5, -3, 2, 0], 1, delays))) > 1e-3


def front_end(cursor_at=ch.PRE + 1, apertures=(2e-12, 5e-12)):
    """A whole chain model: a triangular inbound pulse whose cursor falls `cursor_at` symbols back, no echo."""
    dense = np.arange(-3 * UI, 10 * UI, UI / 32)
    peak = (cursor_at - ch.PRE) * UI + 0.5 * UI
    inbound = ch.Pulse(dense, 0.06 * triangle(dense - peak, UI))
    quiet = ch.Pulse(dense, np.zeros_like(dense))
    return dict(weight_reference=32, inbound=inbound, inbound_per_weight=quiet, echo=quiet, per_weight=quiet,
                tap=quiet, offset=np.zeros(ch.PHASES), offset_per_weight=np.full(ch.PHASES, -40e-6), residue=1e-3,
                cursor=cursor_at, echo_cursor=ch.PRE,
                terms={name: np.full(ch.PHASES, -0.2e-3 if name == "level_q3" else 0.0)
                       for name in (*ch.LEVEL_NAMES, "square_gain", "cube_gain")},
                edges={"clk": 20e-12, "clkb": 20e-12 + UI},
                slicers=dict(step=1.5e-3, offsets=[0.0] * 6, apertures=list(apertures)))


def clock_table(slope=0.9e-12, start=40e-12, skew=62.5e-12):
    clk = start + slope * np.array(ch.DELAY_CODES)
    return {"clk": clk, "clkb": clk + skew}


def test_sampling_follows_the_delay_code_and_each_aperture():
    model, table = front_end(), clock_table()
    anchor = 20e-12 - (40e-12 + 0.9e-12 * ch.CHAIN_DELAY_CODE)
    found = ch.sampling(model, table, 0.0, dict(delay=80, weight=32, taps=[0] * 4, half=0))
    clk = (40e-12 + 0.9e-12 * 80 + anchor + 2e-12) % UI
    assert found["sample_ps"][0] == pytest.approx(clk * 1e12, abs=0.01)
    assert found["sample_ps"][1] == pytest.approx(((clk + 3e-12) % UI) * 1e12, abs=0.01)
    later = ch.sampling(model, table, 0.0, dict(delay=90, weight=32, taps=[0] * 4, half=0))
    assert later["sample_ps"][0] - found["sample_ps"][0] == pytest.approx(9.0, abs=0.01)


def test_sampling_finds_the_cursor_and_its_size():
    model = front_end(cursor_at=ch.PRE + 1)
    anchor = 20e-12 - (40e-12 + 0.9e-12 * ch.CHAIN_DELAY_CODE)
    delay = int(round((0.5 * UI - 40e-12 - anchor - 3.5e-12) / 0.9e-12))
    found = ch.sampling(model, clock_table(), 0.0, dict(delay=delay, weight=32, taps=[0] * 4, half=0))
    assert found["cursor_index"] == ch.PRE + 1
    assert found["cursor_mV"] == pytest.approx(60, abs=1.5)
    assert found["isi_mV"] < 3


def test_pulse_set_puts_the_cursor_at_pre_and_keeps_what_each_instant_reads():
    sys.path.insert(0, str(ROOT))
    from model import pulses as pp

    model, table = front_end(cursor_at=ch.PRE + 1), clock_table()
    pulses = ch.pulse_set(model, table, 0.0, "tt", "long")
    assert pulses.pre == ch.PRE + 1
    assert pulses.offset_per_weight == pytest.approx(np.full(ch.PHASES, -40e-6))
    assert pulses.level_q3 == pytest.approx(np.full(ch.PHASES, -0.2e-3))
    assert (pulses.echo_cursor, pulses.residue) == (ch.PRE, 1e-3)
    moved = ch.anchored(table, model["edges"])["clk"] + 2e-12
    assert pulses.delay(64) == pytest.approx(np.interp(64, ch.DELAY_CODES, moved) - UI, abs=1e-15)

    # the same physical instant reads the cursor's symbol in either frame
    instant = 0.5 * UI
    before, before_shift = pp.rows(np.array([model["inbound"].at(p * UI / 16) for p in range(16)]), [instant], UI)
    after, after_shift = pp.rows(pulses.inbound, [instant - UI], UI)
    assert before_shift[0] - (ch.PRE + 1) + ch.PRE == after_shift[0] - pulses.pre + pulses.pre
    assert after[0, pulses.pre] == pytest.approx(before[0, ch.PRE + 1])


def test_pulse_set_carries_the_loop_timing():
    sys.path.insert(0, str(ROOT))
    from model import pulses as pp

    model, table = front_end(cursor_at=ch.PRE + 1), clock_table()
    pulses = ch.pulse_set(model, table, 0.0, "tt", "long", tx_delay=640.2e-12, rx_delay=685.3e-12)
    assert (pulses.tx_delay, pulses.rx_delay) == (640.2e-12, 685.3e-12)
    assert ch.pulse_set(model, table, 0.0, "tt", "long").tx_delay is None
    with pytest.raises(pp.PulseError, match="rx_delay must be positive"):
        ch.pulse_set(model, table, 0.0, "tt", "long", tx_delay=640.2e-12, rx_delay=-685.3e-12)

def test_pulse_set_refuses_level_terms_fitted_off_the_cursor():
    model = front_end(cursor_at=ch.PRE + 1)
    model["cursor"] = ch.PRE
    with pytest.raises(ch.ChainError, match="level terms"):
        ch.pulse_set(model, clock_table(), 0.0, "tt", "long")


def test_pulse_set_with_too_large_a_residue_fails():
    sys.path.insert(0, str(ROOT))
    from model import pulses as pp

    model = front_end(cursor_at=ch.PRE + 1)
    model["residue"] = 0.11 * 0.06
    with pytest.raises(pp.PulseError, match="residue"):
        ch.pulse_set(model, clock_table(), 0.0, "tt", "long")


def test_circular_mean_across_the_wrap():
    assert ch.circular_mean([UI - 1e-12, 1e-12], UI) % UI == pytest.approx(0, abs=1e-15)
    assert ch.circular_mean([10e-12, 20e-12], UI) == pytest.approx(15e-12)


# operating points and initial conditions

def test_read_operating_point(tmp_path):
    path = tmp_path / "run.op"
    path.write_text("vsupply#branch = -1.2e-03\nnb_hyb = 3.37e-01\nxhybrid.pg = 3.9e-01\n")
    assert ch.read_operating_point(path) == {"nb_hyb": 0.337, "xhybrid.pg": 0.39}


def test_read_operating_point_garbled_fails(tmp_path):
    path = tmp_path / "run.op"
    path.write_text("no values here\n")
    with pytest.raises(ch.ChainError):
        ch.read_operating_point(path)
    with pytest.raises(ch.ChainError):
        ch.read_operating_point(tmp_path / "absent.op")


def test_initial_conditions_leave_out_device_nodes():
    lines = ch.initial_conditions({f"x{k}.a": 0.1 * k for k in range(20)} | {"n.x1.nd#t": 0.3}).splitlines()
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)
    assert "#" not in "".join(lines) and "v(x19.a)=1.900000" in lines[1]
    hints = ch.initial_conditions({"x1.a": 0.25}, card=".nodeset")
    assert hints == ".nodeset v(x1.a)=0.250000"


def test_held_nodes_are_those_only_sources_touch():
    lines = ["chain", "vlevel level 0 pwl(0 0 1n 1)", "bfar far 0 v = 0.35 + v(level)", "rfar far pad 50",
             "vw0 w0 0 0.7", "xh pad w0 out vdd 0 hybrid", "vtap out probe 0", "xt probe vdd 0 fir_tap",
             "Nload 0 out 0 0 nmos_lvt l=20n nfin=7", ".ic v(out)=0.4"]
    assert ch.held_nodes(lines) == {"level"}
    start = ch.start_from({"level": 1.0, "far": 0.4, "out": 0.45, "vdd": 0.7}, lines)
    assert start == {"far": 0.4, "out": 0.45, "vdd": 0.7}


# bias guide

def test_a_deck_without_the_bias_gets_no_nodeset(tmp_path):
    assert ch.bias_nodeset(tmp_path, "plain", ["plain", "r1 a 0 1k", "v1 a 0 1"]) == []
    assert not list(tmp_path.iterdir())


def test_the_bias_alone_keeps_the_corner_and_supply(tmp_path, monkeypatch):
    runs = []

    def fake_run(command, cwd, capture_output, text):
        runs.append((cwd / command[-1]).read_text())
        (cwd / "deck_bias.op").write_text("iref = 3.4e-01\nxbias.gd = 3.3e-01\nxbias.gd#t = 9\nslp = 0.4\n")
        return SimpleNamespace(returncode=0, stdout="Circuit: bias of deck\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", stderr="")

    monkeypatch.setattr(ch.subprocess, "run", fake_run)
    body = ["deck", ".include corner.sp", ".param cwire=0.15f", "vsupply vdd 0 0.7", "iref vdd iref 10u",
            ch.BIAS_CARD, "xctle a b c d e nb_ctle vdd 0 ctle", "vfar far 0 1"]
    lines = ch.bias_nodeset(tmp_path, "deck", body)
    assert runs[0].splitlines()[1:6] == [".include corner.sp", ".param cwire=0.15f", "vsupply vdd 0 0.7",
                                         "iref vdd iref 10u", ch.BIAS_CARD]
    assert "xctle" not in runs[0] and "vfar" not in runs[0]
    assert lines == [".nodeset v(iref)=0.340000 v(xbias.gd)=0.330000"]


def test_a_bias_that_does_not_solve_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.subprocess, "run", lambda *a, **k: SimpleNamespace(returncode=1, stdout="", stderr=""))
    with pytest.raises(ch.ChainError, match="did not solve alone"):
        ch.bias_nodeset(tmp_path, "deck", ["deck", "vsupply vdd 0 0.7", ch.BIAS_CARD])


def test_an_op_that_stops_under_the_sparse_solver_is_tried_under_klu(tmp_path, monkeypatch):
    solvers = []

    def fake_run(command, cwd, capture_output, text):
        deck = (cwd / command[-1]).read_text()
        solvers.append(".options klu" in deck)
        if ".options klu" in deck:
            (cwd / "deck_op.op").write_text("a = 0.5\n")
            return SimpleNamespace(returncode=0, stdout="Circuit: deck\n", stderr="")
        return SimpleNamespace(returncode=0, stdout="Circuit: deck\nError: Transient op failed, timestep too small\n",
                               stderr="")

    monkeypatch.setattr(ch.subprocess, "run", fake_run)
    assert ch.operating_point(tmp_path, "deck", ["deck", "r1 a 0 1k", "v1 a 0 1"]) == {"a": 0.5}
    assert solvers == [False, True]
    assert (tmp_path / "deck_op.sparse.log").is_file()


def test_an_op_that_stops_under_both_solvers_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.subprocess, "run", lambda *a, **k: SimpleNamespace(returncode=1, stdout="x\n", stderr=""))
    with pytest.raises(ch.ChainError, match="operating point of deck did not solve"):
        ch.operating_point(tmp_path, "deck", ["deck", "r1 a 0 1k", "v1 a 0 1"])
