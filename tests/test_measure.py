import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import chain as ch  # noqa: E402
import measure as m  # noqa: E402

UI = m.UI
CASES = Path(__file__).resolve().parent / "cases"


def pam4_wave(levels, spacing, edge, offset=0.0, step=1e-12):
    """PAM4 wave on a regular grid, levels centred on 0, linear edges of `edge` seconds starting at offset + n UI."""
    corners = [offset]
    values = [spacing * (levels[0] - 1.5)]
    for n, level in enumerate(levels):
        corners += [offset + n * UI + edge, offset + (n + 1) * UI]
        values += [spacing * (level - 1.5)] * 2
    time = np.arange(0.0, corners[-1], step)
    return time, np.interp(time, corners, values)


# sequences

def test_prbs7_period_and_balance():
    bits = m.prbs7(254, seed=0x01)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(m.prbs7(127, 0x01), m.prbs7(127, 0x02))


def test_prbs15_period_and_balance():
    period = 2 ** 15 - 1
    bits = m.prbs15(2 * period, seed=0x4D2)
    assert np.array_equal(bits[:period], bits[period:])
    assert bits[:period].sum() == 2 ** 14

    # 32767 = 7 * 31 * 151, so a shorter period would divide one of these
    for divisor in (217, 1057, 4681):
        assert not np.array_equal(bits[:period - divisor], bits[divisor:period])


@pytest.mark.parametrize("generator, seed", [(m.prbs7, 0), (m.prbs15, 0), (m.prbs7, 128), (m.prbs15, 1 << 15)])
def test_prbs_rejects_a_seed_outside_the_state(generator, seed):
    with pytest.raises(m.MeasureError):
        generator(10, seed)


def test_pam4_symbols_of_both_orders():
    short = m.pam4_symbols(127 + 40, 0x33)
    assert np.array_equal(short[:40], short[127:])
    long = m.pam4_symbols(2 ** 15 - 1 + 40, 0x33, order=15)
    assert np.array_equal(long[:40], long[2 ** 15 - 1:])
    assert not np.array_equal(long[:127], short[:127])
    assert np.bincount(long[:2 ** 15 - 1]).tolist() == [8191, 8192, 8192, 8192]
    with pytest.raises(m.MeasureError):
        m.pam4_symbols(10, 0x33, order=9)


def test_gray_map_and_amplitude():
    assert [m.GRAY_TO_LEVEL[code] for code in (0b00, 0b01, 0b11, 0b10)] == [0, 1, 2, 3]
    assert list(m.level_amplitude([0, 1, 2, 3])) == [-3, -1, 1, 3]
    assert set(m.pam4_symbols(127, 0x33)) == {0, 1, 2, 3}


# decisions

def test_thermometer_and_bubbles():
    assert list(m.thermometer([0, 1, 1, 1], [0, 0, 1, 1], [0, 0, 0, 1])) == [0, 1, 2, 3]
    assert list(m.thermometer([0, 1], [1, 0], [0, 1])) == [-1, -1]


def word(slots):
    """A demux word from slots[t][p] = level."""
    value = 0
    for t in range(4):
        for p in range(2):
            for s in range(3):
                value |= int(slots[t][p] > s) << (6 * t + 3 * p + s)
    return value


def test_rxd_order_is_slot_then_phase():
    slots = [[0, 1], [2, 3], [3, 2], [1, 0]]
    assert list(m.rxd_to_levels([word(slots)])) == [0, 1, 2, 3, 3, 2, 1, 0]
    swapped = [[1, 0], [3, 2], [2, 3], [0, 1]]
    assert list(m.rxd_to_levels([word(swapped)])) != [0, 1, 2, 3, 3, 2, 1, 0]


def test_rxd_bubble_is_an_error():
    assert m.rxd_to_levels([0b010])[0] == -1


def slicer_outputs(levels, first_edge, vdd=0.7, step=1e-12):
    """Clock of two UI and six slicer outputs that show each symbol's thermometer code from 15 ps after its edge."""
    stop = first_edge + (len(levels) + 2) * UI
    time = np.arange(0.0, stop, step)
    running = (time >= first_edge) & (time < first_edge + len(levels) * UI)
    clock = np.where(((time - first_edge) % (2 * UI) < UI) & running, vdd, 0.0)
    outputs = [np.zeros_like(time) for _ in range(6)]
    for n, level in enumerate(levels):
        since = first_edge + n * UI + 15e-12
        window = (time >= since) & (time < since + 2 * UI)
        for s in range(3):
            outputs[3 * (n % 2) + s][window] = vdd * (level > s)
    return time, clock, outputs


def test_slicer_levels_in_time_order():
    levels = m.pam4_symbols(40, 0x19)
    time, clock, outputs = slicer_outputs(levels, 200e-12)
    assert np.array_equal(m.slicer_levels(time, clock, outputs, 0.35, 0.0), levels)
    swapped = m.slicer_levels(time, clock, outputs[3:] + outputs[:3], 0.35, 0.0)
    assert not np.array_equal(swapped, levels)


def test_slicer_levels_bubble_and_missing_output():
    levels = [0, 1, 2, 3, 2, 1]
    time, clock, outputs = slicer_outputs(levels, 200e-12)
    outputs[0] = np.zeros_like(time)
    found = m.slicer_levels(time, clock, outputs, 0.35, 0.0)
    assert list(found) == [0, 1, -1, 3, -1, 1]
    with pytest.raises(m.MeasureError):
        m.slicer_levels(time, clock, outputs[:5], 0.35, 0.0)


# latency and errors

def test_align_errors_finds_a_positive_latency_and_counts():
    sent = m.pam4_symbols(300, 0x11)
    received = np.concatenate([[0] * 7, sent[:193]])
    received[50] = (received[50] + 1) % 4
    received[90] = (received[90] + 2) % 4
    assert m.align_errors(received, sent, range(0, 11), settle=10) == (2, 190, 7)


def test_align_errors_negative_latency():
    sent = m.pam4_symbols(200, 0x11)
    assert m.align_errors(sent[13:150], sent, range(-16, -8), settle=0) == (0, 137, -13)


def test_align_errors_best_lag_in_either_order():
    sent = m.pam4_symbols(300, 0x27)
    near = sent[17:217].copy()
    near[60] = (near[60] + 1) % 4
    far = np.concatenate([[1] * 3, sent[:197]])
    for lags in ([-17, 3], [3, -17]):
        assert m.align_errors(near, sent, lags, settle=20) == (1, 180, -17)
        errors, compared, lag = m.align_errors(far, sent, lags, settle=20)
        assert (errors, lag) == (0, 3)


def test_align_errors_one_error_at_the_last_symbol():
    sent = m.pam4_symbols(160, 0x21)
    received = sent[:150].copy()
    received[-1] = (received[-1] + 1) % 4
    assert m.align_errors(received, sent, range(-2, 3), settle=24) == (1, 126, 0)


def test_align_errors_bubble_counts():
    sent = m.pam4_symbols(64, 0x21)
    received = sent[:60].copy()
    received[40] = -1
    assert m.align_errors(received, sent, range(0, 1), settle=0)[0] == 1


OUR_SEED, FAR_SEED = ch.OUR_SEED, ch.FAR_SEED


@pytest.mark.parametrize("received, sent, lags, settle", [
    ([], [1, 2], range(0, 2), 0),
    ([1, 2, 3], [], range(0, 1), 0),
    ([1, 2, 3], [1, 2, 3, 0], [], 0),
    ([1, 2, 3], [1, 2, 3], range(0, 2), 0),
    ([1, 2, 3], [1, 2, 3], range(-1, 1), 1),
    ([1, 2, 3], [1, 2, 3], range(0, 1), 3),
    ([1, np.nan, 3], [1, 2, 3], range(0, 1), 0),
    ([1, 2, 3], [1, 5, 3], range(0, 1), 0),
    ([1, 2.5, 3], [1, 2, 3], range(0, 1), 0),
], ids=["no received", "none sent", "no lag", "lag past the start", "lag past the end", "settled out", "nan",
        "level 5", "fraction"])
def test_align_errors_rejects_input(received, sent, lags, settle):
    with pytest.raises(m.MeasureError):
        m.align_errors(received, sent, lags, settle)


# eye

def test_eye_openings_known_levels():
    levels = np.array([0, 1, 2, 3] * 10)
    samples = np.array([-0.135, -0.045, 0.045, 0.135] * 10)
    assert np.allclose(m.eye_openings(samples, levels), [0.09, 0.09, 0.09])


def test_eye_openings_unequal_in_both_orders():
    levels = np.array([0, 1, 2, 3] * 10)
    squeezed_low = np.array([-0.135, -0.125, 0.045, 0.135] * 10)
    squeezed_high = np.array([-0.135, -0.045, 0.125, 0.135] * 10)
    low = m.eye_openings(squeezed_low, levels)
    high = m.eye_openings(squeezed_high, levels)
    assert np.isclose(low.min(), 0.01) and np.argmin(low) == 0
    assert np.isclose(high.min(), 0.01) and np.argmin(high) == 2


def test_eye_openings_sign_of_a_closed_eye():
    levels = np.array([0, 1, 2, 3] * 4)
    samples = np.array([-0.1, -0.12, 0.0, 0.1] * 4)
    assert m.eye_openings(samples, levels)[0] == pytest.approx(-0.02)


def test_eye_openings_missing_level_fails():
    with pytest.raises(m.MeasureError):
        m.eye_openings([0.1, 0.2], [0, 0])


# a full-swing edge of 0.3 UI keeps every eye open for its first and last quarter, so 0.85 UI in all
EDGE, OPEN_WIDTH, OPEN_MIDDLE = 0.3 * UI, 0.85, 0.65 * UI


def placed_eye(spacings=(0.09,), lead=4, count=127):
    """Wave, instants of the eye centres and levels; symbol n has level spacing spacings[n % len(spacings)]."""
    levels = m.pam4_symbols(count, 0x45)
    everything = np.concatenate([levels[levels.size - lead:], levels, levels[:lead]])
    corners, values = [0.0], [spacings[0] * (everything[0] - 1.5)]
    for n, level in enumerate(everything):
        value = spacings[(n - lead) % len(spacings)] * (level - 1.5)
        corners += [n * UI + EDGE, (n + 1) * UI]
        values += [value, value]
    time = np.arange(0.0, corners[-1], 1e-12)
    centres = (lead + np.arange(count)) * UI + OPEN_MIDDLE
    return time, np.interp(time, corners, values), centres, levels


@pytest.mark.parametrize("offset", [0.0, 0.06, -0.03])
def test_eye_centre_lies_at_a_known_offset_from_the_instant(offset):
    time, value, centres, levels = placed_eye()
    offsets, openings = m.eye_scan(time, value, centres + offset * UI, levels, phases=32)
    figures = m.eye_figures(openings, 1 / 32)
    assert offsets[16] == 0
    assert figures["height"] == pytest.approx(0.09, abs=1e-9)
    assert figures["width_UI"] == pytest.approx(OPEN_WIDTH, abs=2e-3)
    assert figures["centre_UI"] == pytest.approx(-offset, abs=2e-3)
    assert figures["eye_heights"] == pytest.approx([0.09] * 3, abs=1e-9)


@pytest.mark.parametrize("spacings", [(0.09, 0.06), (0.06, 0.09)], ids=["clkb smaller", "clk smaller"])
def test_receiver_eye_takes_the_smaller_clock(spacings):
    time, value, centres, levels = placed_eye(spacings)
    instants = {"clk": centres[0::2], "clkb": centres[1::2]}
    height, width, figures = m.receiver_eye(time, value, instants, {"clk": levels[0::2], "clkb": levels[1::2]})
    assert figures["clk"]["height"] == pytest.approx(spacings[0], abs=1e-9)
    assert figures["clkb"]["height"] == pytest.approx(spacings[1], abs=1e-9)
    assert height == pytest.approx(0.06, abs=1e-9)
    assert width == min(figures["clk"]["width_UI"], figures["clkb"]["width_UI"])


def test_eye_scan_needs_the_waveform_around_every_symbol():
    time, value, centres, levels = placed_eye(lead=0)
    with pytest.raises(m.MeasureError):
        m.eye_scan(time, value, centres, levels, phases=32)
    with pytest.raises(m.MeasureError):
        m.eye_scan(time, value, centres[1:-1], levels[1:-1], phases=2)


@pytest.mark.parametrize("change", ["nan in the wave", "nan instant", "short instants", "empty level", "no symbols"])
def test_eye_scan_garbled_input_fails(change):
    time, value, centres, levels = placed_eye(count=40)
    if change == "nan in the wave":
        value[500] = np.nan
    elif change == "nan instant":
        centres[3] = np.nan
    elif change == "short instants":
        centres = centres[:-1]
    elif change == "empty level":
        levels = np.where(levels == 3, 2, levels)
    else:
        centres, levels = centres[:0], levels[:0]
    with pytest.raises(m.MeasureError):
        m.eye_scan(time, value, centres, levels, phases=32)


def test_receiver_eye_needs_the_same_clocks():
    time, value, centres, levels = placed_eye(count=40)
    with pytest.raises(m.MeasureError):
        m.receiver_eye(time, value, {"clk": centres}, {"clkb": levels})
    with pytest.raises(m.MeasureError):
        m.receiver_eye(time, value, {}, {})


def staggered(heights, peaks, slope=0.0025, phases=32):
    """Openings of three triangular eyes of the given heights peaking at the given phases."""
    phase = np.arange(phases)[:, None]
    return np.asarray(heights)[None, :] - slope * np.abs(phase - np.asarray(peaks)[None, :])


def test_staggered_eyes_open_less_together_than_apart():
    figures = m.eye_figures(staggered([0.02] * 3, [10, 16, 22]), 1 / 32)
    assert figures["eye_heights"] == pytest.approx([0.02] * 3)
    assert figures["eye_widths_UI"] == pytest.approx([0.5] * 3)
    assert figures["height"] == pytest.approx(0.005)
    assert figures["width_UI"] == pytest.approx(4 / 32)
    assert figures["centre_UI"] == pytest.approx(0.0)


@pytest.mark.parametrize("heights", list(itertools.permutations([0.02, 0.025, 0.03])))
def test_staggered_eyes_in_every_order(heights):
    figures = m.eye_figures(staggered(heights, [10, 16, 22]), 1 / 32)
    early, middle, late = heights

    # the outer two eyes meet between their peaks, where the middle one is still higher
    assert figures["height"] == pytest.approx((early + late) / 2 - 6 * 0.0025)
    assert figures["width_UI"] == pytest.approx((min(10 + early / 0.0025, 16 + middle / 0.0025, 22 + late / 0.0025)
                                                 - max(10 - early / 0.0025, 16 - middle / 0.0025, 22 - late / 0.0025)) / 32)
    assert figures["eye_heights"] == pytest.approx(list(heights))
    cut = [(min(peak + h / 0.0025, 31.5) - max(peak - h / 0.0025, -0.5)) / 32 for h, peak in zip(heights, [10, 16, 22])]
    assert figures["eye_widths_UI"] == pytest.approx(cut)


def test_eye_width_is_interpolated_between_phases():
    phase = np.arange(32)
    opening = np.minimum(0.002 * (phase - 5.7), 0.001 * (25.3 - phase))
    figures = m.eye_figures(np.column_stack([opening, opening + 0.01, opening + 0.02]), 1 / 32)
    assert figures["width_UI"] == pytest.approx(19.6 / 32, abs=1e-9)
    assert figures["centre_UI"] == pytest.approx((15.5 - 16) / 32, abs=1e-9)
    assert figures["height"] == pytest.approx(opening.max())


def test_eye_open_over_the_whole_scan_is_one_ui_wide():
    figures = m.eye_figures(np.full((32, 3), 0.01), 1 / 32)
    assert figures["width_UI"] == pytest.approx(1.0) and figures["centre_UI"] == pytest.approx(-0.5 / 32)


def test_shut_eye_has_no_width_and_a_negative_height():
    figures = m.eye_figures(staggered([0.01, 0.01, -0.002], [16, 16, 20], phases=32), 1 / 32)
    assert figures["height"] == pytest.approx(-0.002) and figures["centre_UI"] == pytest.approx(4 / 32)
    assert figures["width_UI"] == 0 and figures["eye_widths_UI"][2] == 0
    assert figures["eye_widths_UI"][0] == pytest.approx(8 / 32)


@pytest.mark.parametrize("openings", [np.zeros((4, 2)), np.zeros((1, 3)), np.full((4, 3), np.nan)],
                         ids=["two eyes", "one phase", "nan"])
def test_eye_figures_garbled_scan_fails(openings):
    with pytest.raises(m.MeasureError):
        m.eye_figures(openings, 0.25)


def test_best_alignment_finds_lag_and_sign():
    levels = m.pam4_symbols(127, 0x2B)
    time, value = pam4_wave(np.concatenate([[0] * 5, levels]), 0.09, UI / 4)
    lag, phase, score = m.best_alignment(time, value, 0.0, levels[:100], range(0, 10))
    assert lag == 5 and score > 0.99
    lag, phase, score = m.best_alignment(time, -value, 0.0, levels[:100], range(0, 10))
    assert score < 0.5


# responses

def test_fit_pulses_recovers_two_responses():
    rng = np.random.default_rng(7)
    a = rng.choice([-3, -1, 1, 3], 400).astype(float)
    b = rng.choice([-3, -1, 1, 3], 400).astype(float)
    h = np.array([0.0, 0.01, 0.04, 0.008, -0.002])
    g = np.array([0.0, 0.0, -0.006, 0.012, 0.003])
    index = np.arange(20, 380)
    samples = [sum(h[k] * a[n - k + 2] + g[k] * b[n - k + 2] for k in range(5)) + 0.003 for n in index]
    (fh, fg), offset, residue = m.fit_pulses(samples, [(a, index), (b, index)], taps=5, pre=2)
    assert np.allclose(fh, h, atol=1e-9) and np.allclose(fg, g, atol=1e-9)
    assert offset == pytest.approx(0.003) and residue < 1e-9
    assert np.allclose(m.stream_response(h, a, index, 2) + m.stream_response(g, b, index, 2) + 0.003, samples)


def test_stream_response_edges_count_as_zero():
    assert list(m.stream_response([1.0, 0.5], [3, -1, 1], [0, 1, 2, 3], pre=0)) == [3, 0.5, 0.5, 0.5]


def test_fit_pulses_too_short_fails():
    with pytest.raises(m.MeasureError):
        m.fit_pulses([0.1] * 5, [(np.ones(5), np.arange(5))], taps=4)


def test_fit_pulses_stream_of_the_wrong_length_fails():
    with pytest.raises(m.MeasureError):
        m.fit_pulses(np.zeros(200), [(np.ones(200), np.arange(199))], taps=4)


def test_one_pole_step():
    tau = 10e-12
    time = np.linspace(0, 100e-12, 2001)
    out = m.one_pole(time, np.where(time > 0, 1.0, 0.0), tau)
    assert out[np.searchsorted(time, tau)] == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert out[-1] == pytest.approx(1, abs=1e-3)


def test_reference_ctle_dc_and_peaking():
    zero, pole = 3e9, 12e9
    time = np.linspace(0, 4e-9, 40001)
    dc = m.reference_ctle(time, np.ones_like(time), zero, pole)
    assert dc[-1] == pytest.approx(1, abs=1e-3)
    tone = np.sin(2 * np.pi * 8e9 * time)
    out = m.reference_ctle(time, tone, zero, pole)
    gain = np.abs(out[time > 2e-9]).max()
    expect = abs((1 + 1j * 8e9 / zero) / (1 + 1j * 8e9 / pole) ** 2)
    assert gain == pytest.approx(expect, rel=0.02)
    assert expect > 1.8


def test_reference_ctle_zero_lifts_the_step():
    zero, pole = 3e9, 12e9
    tau_z, tau_p = 1 / (2 * np.pi * zero), 1 / (2 * np.pi * pole)
    time = np.linspace(-20e-12, 200e-12, 22001)
    step = np.where(time > 0, 1.0, 0.0)
    lift = m.reference_ctle(time, step, zero, pole) - m.one_pole(time, m.one_pole(time, step, tau_p), tau_p)

    # the zero adds tau_z times the slope of the double low pass, tau_z t / tau_p^2 exp(-t / tau_p)
    at = np.searchsorted(time, tau_p)
    assert lift[at] == pytest.approx(tau_z / tau_p * np.exp(-1), rel=0.05)


def test_reflection_of_pad_load():
    assert m.reflection(m.parallel_rc(50, 150e-15, 8e9)) == pytest.approx(0.185, abs=0.001)
    assert m.reflection(50.0) == pytest.approx(0)
    assert m.reflection(m.parallel_rc(50, 300e-15, 8e9)) > 0.3


# far-end reference receiver

FAR_START, OUR_START = 100e-12, 1.05e-9


def far_pad(with_ours=True, count=320, stop=22e-9):
    """Far pad and source: its own launch through the pad pole, its echo and our symbols through a known pulse."""
    far = m.pam4_symbols(400, FAR_SEED)
    ours = m.pam4_symbols(count, OUR_SEED, order=15)
    time, source = pam4_wave(far, 0.3, EDGE, offset=FAR_START)
    time, source = time[time < stop], source[time < stop]
    pad = m.one_pole(time, source / 2, m.PAD_POLE)

    # echo of the far launch, bigger than our half level spacing
    delayed = np.interp(time - 6.4 * UI, time, source / 2, left=source[0] / 2)
    pad += 0.5 * m.one_pole(time, delayed, 15e-12)

    if with_ours:
        our_time, our_wave = pam4_wave(ours, 0.06, EDGE, offset=OUR_START + 9.3 * UI)
        pad += m.one_pole(time, np.interp(time, our_time, our_wave, left=our_wave[0], right=our_wave[-1]), 35e-12)
    return time, pad, source, ours, far


def test_far_inbound_removes_the_launch_through_the_pad_pole():
    time, source = pam4_wave(m.pam4_symbols(40, FAR_SEED), 0.3, EDGE)
    inbound = 0.02 * np.sin(2 * np.pi * 3e9 * time)
    pad = m.one_pole(time, source / 2, 25 * 150e-15) + inbound
    assert np.allclose(m.far_inbound(time, pad, source), inbound, atol=1e-6)
    assert not np.allclose(m.far_inbound(time, pad, -source), inbound, atol=0.01)


def test_far_decode_known_answer():
    time, pad, source, ours, far = far_pad()
    errors, compared = m.far_decode(time, pad, source, ours, OUR_START, far, FAR_START, 3e9, 12e9, 24, range(0, 20))
    assert errors == 0 and compared == 318 - 24


def test_far_decode_silent_gives_errors():
    time, pad, source, ours, far = far_pad(with_ours=False)
    errors, compared = m.far_decode(time, pad, source, ours, OUR_START, far, FAR_START, 3e9, 12e9, 24, range(0, 20))
    assert compared > 200 and errors > compared / 2


def test_far_decode_garbled_input_fails():
    time, pad, source, ours, far = far_pad(count=200, stop=14e-9)
    with pytest.raises(m.MeasureError):
        m.far_decode(time, pad[:-1], source, ours, OUR_START, far, FAR_START, 3e9, 12e9, 24, range(0, 20))
    pad[500] = np.nan
    with pytest.raises(m.MeasureError):
        m.far_decode(time, pad, source, ours, OUR_START, far, FAR_START, 3e9, 12e9, 24, range(0, 20))


# edges and tables

def test_crossings_of_a_known_ramp():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 1.0, 0.0, 0.0])
    assert m.crossings(time, value, 0.25, rising=True) == pytest.approx([0.25e-9])
    assert m.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75e-9])
    assert m.crossings(time, value, 1.5, rising=True).size == 0
    with pytest.raises(m.MeasureError):
        m.crossings(time, value[:3], 0.25, rising=True)



# demultiplexer capture timing

CAPTURE_VDD = 0.7
CAPTURE_EDGES = 100e-12 + 2 * UI * np.arange(28)


def rail(time, changes, first=0.0):
    """A 0/CAPTURE_VDD wave from `first`, crossing mid-swing at each (instant, level) of changes with 10 ps edges."""
    points, values = [0.0], [first]
    for at, level in sorted(changes):
        points += [at - 5e-12, at + 5e-12]
        values += [values[-1], level]
    return np.interp(time, points, values)


def demux_run(delay, first=2, words=5, word_of=None):
    """clk and clkb at 8 GHz, a PRBS7 on each slicer 20 ps after its edge, and words captured `delay` after the clk
    edge of their slot 0, word w starting at edge first + 4 w. word_of(w, k) may move word w to slot k."""
    time = np.arange(0.0, 3.6e-9, 1e-12)
    clk = rail(time, [(t, CAPTURE_VDD) for t in CAPTURE_EDGES] + [(t + UI, 0.0) for t in CAPTURE_EDGES])
    clkb = CAPTURE_VDD - clk
    bits = m.prbs7(CAPTURE_EDGES.size + 6 * 19, 0x01)
    decided = np.array([bits[19 * s:19 * s + CAPTURE_EDGES.size] for s in range(6)]).T
    decisions = [rail(time, [(t + UI * (s > 2) + 20e-12, CAPTURE_VDD * bit)
                             for t, bit in zip(CAPTURE_EDGES, decided[:, s])]) for s in range(6)]
    captures = [CAPTURE_EDGES[first + 4 * w] + delay for w in range(words)]
    slots = [first + 4 * w if word_of is None else word_of(w, first + 4 * w) for w in range(words)]
    outputs = [rail(time, [(at - 250e-12, CAPTURE_VDD * decided[k + b // 6, b % 6]) for at, k in zip(captures, slots)])
               for b in range(24)]
    word_clock = rail(time, [(t, CAPTURE_VDD) for t in captures] + [(t + 250e-12, 0.0) for t in captures])
    return time, [clk, clkb], decisions, outputs, word_clock


def capture(run, start=0.6e-9):
    time, clocks, decisions, outputs, word_clock = run
    return m.capture_delay(time, clocks, decisions, outputs, word_clock, CAPTURE_VDD / 2, start, read=95e-12)


@pytest.mark.parametrize("delay, first", [(689e-12, 2), (564e-12, 3), (460e-12, 1)])
def test_capture_delay_of_a_known_demux(delay, first):
    found, words = capture(demux_run(delay, first))
    assert found == pytest.approx(delay, abs=0.5e-12)
    assert words == 5


def test_capture_delay_counts_only_words_after_the_start():
    found, words = capture(demux_run(689e-12), start=1.6e-9)
    assert found == pytest.approx(689e-12, abs=0.5e-12)
    assert words == 3


def test_capture_delay_takes_slots_in_phase_order():
    """A word whose clk and clkb slicers trade places matches no run of slots."""
    time, clocks, decisions, outputs, word_clock = demux_run(689e-12)
    swapped = [outputs[6 * t + 3 * (1 - p) + s] for t in range(4) for p in range(2) for s in range(3)]
    with pytest.raises(m.MeasureError, match="repeats 0 runs"):
        capture((time, clocks, decisions, swapped, word_clock))


def test_capture_delay_of_a_word_a_slot_late_fails():
    run = demux_run(689e-12, word_of=lambda w, k: k + (w == 3))
    with pytest.raises(m.MeasureError, match="not at one delay"):
        capture(run)


def test_capture_delay_of_a_garbled_word_fails():
    time, clocks, decisions, outputs, word_clock = demux_run(689e-12)
    outputs[13] = CAPTURE_VDD - outputs[13]
    with pytest.raises(m.MeasureError, match="repeats 0 runs"):
        capture((time, clocks, decisions, outputs, word_clock))


def test_capture_delay_of_steady_decisions_fails():
    time, clocks, decisions, outputs, word_clock = demux_run(689e-12)
    quiet = [np.zeros_like(time)] * 6
    with pytest.raises(m.MeasureError, match="runs of four slots, not one"):
        capture((time, clocks, quiet, [np.zeros_like(time)] * 24, word_clock))


def test_capture_delay_of_missing_or_garbled_waves_fails():
    time, clocks, decisions, outputs, word_clock = demux_run(689e-12)
    with pytest.raises(m.MeasureError, match="24 outputs"):
        capture((time, clocks, decisions, outputs[:23], word_clock))
    with pytest.raises(m.MeasureError, match="six decisions"):
        capture((time, clocks, decisions[:5], outputs, word_clock))
    broken = word_clock.copy()
    broken[2000] = np.nan
    with pytest.raises(m.MeasureError, match="not a number"):
        capture((time, clocks, decisions, outputs, broken))
    with pytest.raises(m.MeasureError, match="too few"):
        capture((time, clocks, decisions, outputs, np.zeros_like(time)))
    with pytest.raises(m.MeasureError, match="too few"):
        capture((time, clocks, decisions, outputs, word_clock), start=3e-9)

def test_read_table_columns():
    table = m.read_table(CASES / "table_healthy.data", 1e-9)
    assert list(table) == ["time", "v(out)", "i(vsupply)"]
    assert table["time"][-1] == pytest.approx(1e-9)
    assert table["v(out)"][3] == pytest.approx(0.38) and table["i(vsupply)"][10] == pytest.approx(-1.1e-3)


@pytest.mark.parametrize("name", ["absent.data", "table_garbled_row.data", "table_short_row.data",
                                  "table_ends_early.data", "table_nan_value.data"])
def test_read_table_rejects_a_bad_table(name):
    with pytest.raises(m.MeasureError):
        m.read_table(CASES / name, 1e-9)


def test_read_table_needs_a_time_header(tmp_path):
    text = (CASES / "table_healthy.data").read_text().splitlines()
    (tmp_path / "headless.data").write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(m.MeasureError):
        m.read_table(tmp_path / "headless.data", 1e-9)


# ngspice logs

@pytest.mark.parametrize("name", ["ngspice_bias_tt.txt", "ngspice_transient_healthy.txt"])
def test_ngspice_healthy_log_passes(name):
    assert m.ngspice_errors((CASES / name).read_text()) == []


VOIDING_LINES = [
    "Error: lengths too small to interpolate.",
    "Fatal: Number of finger = 0 is smaller than one.",
    "Error: unknown subckt: xlane.xfir xlane.a xlane.b fir_tap",
    "Undefined parameter [cwire]",
    "run simulation(s) aborted",
    'doAnalyses: TRAN:  Timestep too small; time = 8.1e-11, timestep = 1.25e-22: trouble with node "iref"',
    "Error: Could not find include file /work/absent.spice",
    "Unable to find definition of model nmos_xvt",
    "Error: no such vector v(xlane.slp)",
    "MIF: unrecognized parameter (rise_delay) - ignored",
    "'v(xlane.dq)' vector not found",
]


@pytest.mark.parametrize("line", VOIDING_LINES)
def test_ngspice_error_line_voids_the_run(line):
    healthy = (CASES / "ngspice_bias_tt.txt").read_text()
    assert m.ngspice_errors(healthy + line + "\n") == [line]


def test_ngspice_singular_matrix_voids_only_before_an_abort():
    healthy = (CASES / "ngspice_bias_tt.txt").read_text()
    singular = "Warning: singular matrix:  check node iref"
    assert m.ngspice_errors(healthy + singular + "\n") == []
    aborted = m.ngspice_errors(healthy + singular + "\nrun simulation(s) aborted\n")
    assert aborted == [singular, "run simulation(s) aborted"]


def test_ngspice_ignored_parameter_outside_the_kit_models_voids():
    text = ("Warning: Model issue on line 3 :\n  .model dpad d isx=1e-15\nunrecognized parameter (isx) - ignored\n\n"
            "Warning: Model issue on line 35 :\n  .model nmos_lvt bsimcmg_va type=1 version=107\n"
            "unrecognized parameter (version) - ignored\n")
    assert m.ngspice_errors(text) == ["unrecognized parameter (isx) - ignored"]


def test_ngspice_measured_figure_is_not_an_error():
    assert m.ngspice_errors("Circuit: lane\nrx_errors = 0.000000e+00\nNo. of Data Rows : 10\n") == []


def test_ngspice_empty_log_fails():
    with pytest.raises(m.MeasureError):
        m.ngspice_errors("  \n")


# codes

def test_signed_code_inside_the_dac():
    assert m.signed_code(0.3, 0.01, 5, "fir_c0") == 30
    assert m.signed_code(-0.3, 0.01, 5, "fir_c0") == -30
    assert m.signed_code(-0.0049, 0.01, 5, "fir_c0") == 0


@pytest.mark.parametrize("value, end", [(0.31, "upper"), (-0.31, "lower"), (0.45, "upper"), (-2.0, "lower")])
def test_signed_code_at_or_past_an_end_fails(value, end):
    with pytest.raises(m.MeasureError, match=f"fir_c2 .*{end} end"):
        m.signed_code(value, 0.01, 5, "fir_c2")


@pytest.mark.parametrize("value, step", [(np.nan, 0.01), (0.1, 0.0), (0.1, np.nan)])
def test_signed_code_garbled_fails(value, step):
    with pytest.raises(m.MeasureError, match="thr1"):
        m.signed_code(value, step, 7, "thr1")


def test_unsigned_code_inside_and_at_the_ends():
    assert m.unsigned_code(32.4, 6, "hyb_w") == 32
    assert m.unsigned_code(1, 6, "hyb_w") == 1 and m.unsigned_code(62, 6, "hyb_w") == 62
    for value, end in ((63, "upper"), (62.6, "upper"), (80, "upper"), (0, "lower"), (0.4, "lower"), (-3, "lower")):
        with pytest.raises(m.MeasureError, match=f"hyb_w .*{end} end"):
            m.unsigned_code(value, 6, "hyb_w")
    with pytest.raises(m.MeasureError, match="ckdly"):
        m.unsigned_code(np.nan, 7, "ckdly")


def test_sign_magnitude_bits():
    assert m.sign_magnitude(5, 5) == [1, 0, 1, 0, 0, 0]
    assert m.sign_magnitude(-5, 5) == [1, 0, 1, 0, 0, 1]
    assert m.sign_magnitude(0, 5) == [0] * 6
    assert m.sign_magnitude(-31, 5) == [1] * 6
    for code in (32, -32, 2.5):
        with pytest.raises(m.MeasureError):
            m.sign_magnitude(code, 5)


def test_unsigned_bits():
    assert m.bits_of(37, 6) == [1, 0, 1, 0, 0, 1]
    assert m.bits_of(0, 3) == [0, 0, 0] and m.bits_of(127, 7) == [1] * 7
    for code in (64, -1, 2.5):
        with pytest.raises(m.MeasureError):
            m.bits_of(code, 6)


# supply

def test_average_power():
    time = np.linspace(0, 1e-9, 101)
    current = np.where(time < 0.5e-9, 1e-3, 3e-3)
    assert m.average_power(time, current, 0.7, 0.5e-9, 1e-9) == pytest.approx(2.1e-3, rel=0.02)
    assert m.average_power(time, current, 0.7, 0, 0.4e-9) == pytest.approx(0.7e-3)


def test_port_power_is_voltage_times_current():
    time = np.linspace(0, 2e-9, 2001)
    volts = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * time)
    current = 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert m.average_power(time, current, volts, 0, 2e-9) == pytest.approx(0.175e-3, rel=1e-4)
    assert m.average_power(time, -current, volts, 0, 2e-9) == pytest.approx(-0.175e-3, rel=1e-4)
    quadrature = 1e-3 * np.cos(2 * np.pi * 1e9 * time)
    assert abs(m.average_power(time, quadrature, volts, 0, 2e-9)) < 1e-9


@pytest.mark.parametrize("volts", [np.full(100, 0.7), np.where(np.arange(101) == 7, np.nan, 0.7), np.nan],
                         ids=["short", "nan in the wave", "nan"])
def test_port_power_garbled_voltage_fails(volts):
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(m.MeasureError):
        m.average_power(time, np.full(101, 1e-3), volts, 0, 1e-9)


@pytest.mark.parametrize("start, stop", [(0.5e-9, 2e-9), (-0.1e-9, 0.5e-9), (0.6e-9, 0.4e-9)],
                         ids=["past the end", "before the start", "reversed"])
def test_average_power_window_outside_fails(start, stop):
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(m.MeasureError):
        m.average_power(time, np.full(101, 1e-3), 0.7, start, stop)
