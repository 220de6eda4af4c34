import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure as m  # noqa: E402

UI = m.UI


def test_prbs7_period_and_balance():
    bits = m.prbs7(254, seed=0x01)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(m.prbs7(127, 0x01), m.prbs7(127, 0x02))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(m.MeasureError):
        m.prbs7(10, 0)


def test_gray_map_and_amplitude():
    assert [m.GRAY_TO_LEVEL[code] for code in (0b00, 0b01, 0b11, 0b10)] == [0, 1, 2, 3]
    assert list(m.level_amplitude([0, 1, 2, 3])) == [-3, -1, 1, 3]
    levels = m.pam4_symbols(127, 0x33)
    assert set(levels) == {0, 1, 2, 3}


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


def test_align_errors_finds_latency_and_counts():
    sent = m.pam4_symbols(120, 0x11)
    received = np.concatenate([[0] * 7, sent])
    received[50] = (received[50] + 1) % 4
    received[90] = (received[90] + 2) % 4
    errors, compared, lag = m.align_errors(received, sent, range(-20, 20))
    assert (errors, lag) == (2, 7)
    assert compared == 120


def test_align_errors_negative_latency():
    sent = m.pam4_symbols(120, 0x11)
    errors, compared, lag = m.align_errors(sent[13:], sent, range(-20, 20))
    assert (errors, lag, compared) == (0, -13, 107)


def test_align_errors_bubble_counts():
    sent = m.pam4_symbols(64, 0x21)
    received = sent.copy()
    received[40] = -1
    assert m.align_errors(received, sent, range(0, 1))[0] == 1


def test_align_errors_needs_symbols():
    with pytest.raises(m.MeasureError):
        m.align_errors([], [1, 2], range(0, 2))
    with pytest.raises(m.MeasureError):
        m.align_errors([1, 2, 3], [1, 2, 3], range(0, 2))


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


def pam4_wave(levels, spacing, rise):
    """Piecewise-linear PAM4 wave, levels centred on 0, edges of `rise` seconds."""
    time, value = [0.0], [spacing * (levels[0] - 1.5)]
    for n, level in enumerate(levels):
        time += [n * UI + rise, (n + 1) * UI]
        value += [spacing * (level - 1.5)] * 2
    return np.array(time), np.array(value)


def test_eye_figures_height_and_width():
    levels = m.pam4_symbols(127, 0x45)
    time, value = pam4_wave(levels, 0.09, UI / 4)
    grid, openings = m.eye_scan(time, value, 0.0, levels[:120], phases=32)
    height, width = m.eye_figures(openings, 1 / 32)
    assert height == pytest.approx(0.09, abs=1e-9)
    # a full-swing edge of UI/4 closes every eye for the first 3/16 UI, so phases 7 to 31 of 32 stay open
    assert width == pytest.approx(25 / 32)


def test_eye_figures_smallest_eye_either_order():
    base = np.tile(np.array([[0.05, 0.02, 0.03]]), (8, 1))
    base[6:, 1] = -0.01
    height, width = m.eye_figures(base, 1 / 8)
    assert (height, width) == (pytest.approx(0.02), pytest.approx(0.75))
    flipped = base[:, ::-1].copy()
    assert m.eye_figures(flipped, 1 / 8) == (pytest.approx(0.02), pytest.approx(0.75))


def test_eye_figures_garbled_scan_fails():
    with pytest.raises(m.MeasureError):
        m.eye_figures(np.zeros((4, 2)), 0.25)


def test_sample_grid_outside_fails():
    with pytest.raises(m.MeasureError):
        m.sample_grid([0, 1e-9], [0, 1], 0.5e-9, 20, 0)
    with pytest.raises(m.MeasureError):
        m.sample_grid([0, 2e-9, 1e-9], [0, 1, 2], 0, 2, 0)


def test_best_alignment_finds_lag_and_sign():
    levels = m.pam4_symbols(127, 0x2B)
    delayed = np.concatenate([[0] * 5, levels])
    time, value = pam4_wave(delayed, 0.09, UI / 4)
    lag, phase, score = m.best_alignment(time, value, 0.0, levels[:100], range(0, 10))
    assert lag == 5 and score > 0.99
    lag, phase, score = m.best_alignment(time, -value, 0.0, levels[:100], range(0, 10))
    assert score < 0.5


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


def test_fit_pulses_too_short_fails():
    with pytest.raises(m.MeasureError):
        m.fit_pulses([0.1] * 5, [(np.ones(5), np.arange(5))], taps=4)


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


def test_reflection_of_pad_load():
    assert m.reflection(m.parallel_rc(50, 150e-15, 8e9)) == pytest.approx(0.185, abs=0.001)
    assert m.reflection(50.0) == pytest.approx(0)
    assert m.reflection(m.parallel_rc(50, 300e-15, 8e9)) > 0.3


def test_average_power():
    time = np.linspace(0, 1e-9, 101)
    current = np.where(time < 0.5e-9, 1e-3, 3e-3)
    assert m.average_power(time, current, 0.7, 0.5e-9, 1e-9) == pytest.approx(2.1e-3, rel=0.02)
    assert m.average_power(time, current, 0.7, 0, 0.4e-9) == pytest.approx(0.7e-3)
    with pytest.raises(m.MeasureError):
        m.average_power(time, current, 0.7, 0.5e-9, 2e-9)
