import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import hybrid as hy  # noqa: E402
import measure as m  # noqa: E402

UI = m.UI
CASES = ROOT / "tests/cases"
TIMES = hy.START_S + hy.STEP_S * np.arange(hy.TAPS * hy.PHASES)


def shape(times, peak, width):
    """A smooth pulse of `width` seconds peaking at `peak`, zero outside."""
    phase = np.clip((times - peak) / width, -0.5, 0.5)
    return np.cos(np.pi * phase) ** 2


def shifted(values, samples):
    return np.concatenate([np.zeros(samples), values[:values.size - samples]])


# spectra and gains

def test_spectrum_of_one_sample_is_a_phase_ramp():
    values = np.zeros(TIMES.size)
    values[40] = 0.3
    expected = hy.STEP_S * 0.3 * np.exp(-2j * np.pi * hy.FREQUENCIES * TIMES[40])
    assert np.allclose(hy.spectrum((TIMES, values)), expected, rtol=1e-12, atol=0)


def test_spectrum_at_dc_is_the_area():
    values = shape(TIMES, UI, UI)
    assert hy.spectrum((TIMES, values))[0] == pytest.approx(hy.STEP_S * values.sum(), rel=1e-12)


def test_gain_of_a_scaled_echo_is_known_at_every_frequency():
    wave = shape(TIMES, UI, UI)
    output = 0.4 * wave - 0.1 * shifted(wave, 8)
    expected = 0.4 - 0.1 * np.exp(-2j * np.pi * hy.FREQUENCIES * 8 * hy.STEP_S)
    assert np.allclose(hy.gain((TIMES, output), (TIMES, wave)), expected, rtol=1e-9, atol=1e-12)


def test_gain_refuses_a_wave_with_a_null_in_the_band():
    wave = shape(TIMES, UI, UI)
    wave = wave - shifted(wave, 32)
    with pytest.raises(hy.HybridError, match="no content"):
        hy.gain((TIMES, wave), (TIMES, wave))


def test_spectrum_refuses_uneven_or_garbled_pulses():
    values = shape(TIMES, UI, UI)
    uneven = TIMES.copy()
    uneven[5] += 1e-12
    with pytest.raises(hy.HybridError, match="evenly"):
        hy.spectrum((uneven, values))
    garbled = values.copy()
    garbled[3] = np.nan
    with pytest.raises(hy.HybridError, match="not a number"):
        hy.spectrum((TIMES, garbled))
    with pytest.raises(hy.HybridError):
        hy.spectrum((TIMES, values[:-1]))


# the worst ratio

def test_worst_ratio_of_two_known_pulse_pairs():
    """Inbound gain 1 and outbound gain 0.05 (1 - exp(-j w 2 UI)), whose magnitude 0.1 |sin(pi f 2 UI)| peaks at
    4 GHz, so the worst ratio is 20 dB there."""
    wave = shape(TIMES, UI, UI)
    outbound = hy.gain((TIMES, 0.05 * (wave - shifted(wave, 2 * hy.PHASES))), (TIMES, wave))
    inbound = hy.gain((TIMES, wave), (TIMES, wave))
    expected = 0.1 * np.abs(np.sin(np.pi * hy.FREQUENCIES * 2 * UI))
    assert np.allclose(np.abs(outbound), expected, atol=1e-12)
    suppression, row, frequency = hy.worst_ratio(inbound[None, 1:], outbound[None, 1:], hy.FREQUENCIES[1:])
    assert suppression == pytest.approx(20.0, abs=1e-9)
    assert (row, frequency) == (0, 4e9)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_ratio_picks_the_least_in_either_order(flip):
    frequencies = np.array([0.0, 4e9, 8e9])
    inbound = np.array([[1.0, 1.2, 0.9], [1.1, 1.0, 1.0]])
    outbound = np.array([[0.01, 0.05, 0.08], [0.01, 0.02, 0.11]])
    if flip:
        inbound, outbound, frequencies = inbound[::-1, ::-1], outbound[::-1, ::-1], frequencies[::-1]
    suppression, row, frequency = hy.worst_ratio(inbound, outbound, frequencies)
    assert suppression == pytest.approx(20 * np.log10(1.0 / 0.11))
    assert (row, frequency) == ((0 if flip else 1), 8e9)


def test_worst_ratio_refuses_bad_gains():
    good = np.ones((4, hy.FREQUENCIES.size))
    with pytest.raises(hy.HybridError, match="shape"):
        hy.worst_ratio(good, good[:3])
    zero = good.copy()
    zero[2, 5] = 0
    with pytest.raises(hy.HybridError, match="zero"):
        hy.worst_ratio(good, zero)
    garbled = good.copy()
    garbled[1, 1] = np.nan
    with pytest.raises(hy.HybridError, match="not a number"):
        hy.worst_ratio(garbled, good)


# the weight's null

def test_null_weight_ignores_what_the_weight_cannot_reach():
    slope = np.exp(-2j * np.pi * hy.FREQUENCIES * 30e-12) * (1 + hy.FREQUENCIES / 8e9)
    untouched = 0.3j * slope
    residues = [(weight - 37.3) * slope + untouched for weight in (32, 24)]
    assert hy.null_weight(residues, (32, 24)) == pytest.approx(37.3, abs=1e-9)


def test_null_weight_refuses_a_residue_that_the_weight_does_not_move():
    residue = np.ones(hy.FREQUENCIES.size, dtype=complex)
    with pytest.raises(hy.HybridError, match="does not move"):
        hy.null_weight([residue, residue], (32, 24))


def test_weight_at_a_dac_end_fails_the_bench(monkeypatch):
    wave = shape(TIMES, UI, UI)

    def outbound(corner, cwire, name, weight):
        return {"weight": weight, "residue": list((weight + 59) * 0.002 * wave), "wave": list(wave)}

    monkeypatch.setattr(hy, "outbound_run", outbound)
    with pytest.raises(m.MeasureError, match="lower end"):
        hy.characterise(SimpleNamespace(name="tt"), 0.15e-15)


# symbol responses

def synthetic(streams, pulses, offsets, symbols):
    """A waveform on the fit's own sampling grid: each stream's amplitudes through its pulse (a function of the time
    after the symbol's edge), each held at its first value before START, plus an offset in each clock half."""
    time = hy.START + (np.arange(-hy.PHASES, (symbols + 1) * hy.PHASES) / hy.PHASES) * UI
    value = np.where(np.floor((time - hy.START) / UI + 1e-6) % 2 == 0, offsets[0], offsets[1])
    for amplitudes, pulse in zip(streams, pulses):
        for n in range(-hy.TAPS, symbols + 1):
            amplitude = amplitudes[max(n, 0)] if n < len(amplitudes) else 0.0
            value = value + amplitude * pulse(time - hy.START - n * UI)
    return time, value


def test_fit_recovers_two_rails_and_the_kickback():
    symbols = 48
    levels = m.pam4_symbols(symbols, 0x2B4D, order=15)
    rails = [2 * (levels >> 1) - 1, 2 * (levels & 1) - 1]
    first = lambda t: 0.05 * shape(t, 0.9 * UI, 1.6 * UI) - 0.01 * shape(t, 3 * UI, 2 * UI)
    second = lambda t: 0.02 * shape(t, 1.2 * UI, 1.2 * UI)
    time, value = synthetic(rails, [first, second], (0.003, -0.002), symbols)
    (got_first, got_second), misfit = hy.fit(time, value, rails)
    assert misfit < 1e-9
    assert np.allclose(got_first[0], TIMES)
    assert np.allclose(got_first[1], first(TIMES), atol=1e-9)
    assert np.allclose(got_second[1], second(TIMES), atol=1e-9)
    full = hy.full_swing([got_first, got_second])
    assert np.allclose(full[1], first(TIMES) + second(TIMES), atol=1e-9)


def test_fit_refuses_garbled_or_short_waveforms():
    symbols = 28
    levels = m.level_amplitude(m.pam4_symbols(symbols, 0x5A))
    time, value = synthetic([levels], [lambda t: 0.08 * shape(t, UI, UI)], (0, 0), symbols)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(m.MeasureError, match="not a number"):
        hy.fit(time, garbled, [levels])
    with pytest.raises(hy.HybridError, match="too few"):
        hy.fit(time[:time.size // 3], value[:time.size // 3], [levels])
    with pytest.raises(hy.HybridError, match="shorter|symbols"):
        hy.fit(time, value, [levels[:10]])


# the record of a bench run

def recorded():
    return hy.load(CASES / "hybrid_tt.json")


def test_recorded_tt_run_gives_its_figures():
    figures = hy.judge(recorded())
    assert figures["suppression_dB"] == pytest.approx(18.73, abs=0.01)
    assert (figures["weight"], figures["worst_level"], figures["worst_GHz"]) == (37, 3, 8.0)
    assert figures["weight_null"] == pytest.approx(37.0, abs=0.05)
    assert figures["inbound_gain_dc"] == pytest.approx(0.852, abs=0.002)
    assert figures["outbound_gain_worst"] == pytest.approx(0.1171, abs=0.0005)


def test_record_without_a_level_fails():
    record = recorded()
    record["inbound"] = [run for run in record["inbound"] if run["level"] != 2]
    with pytest.raises(hy.HybridError, match="levels"):
        hy.judge(record)


def test_record_with_a_garbled_pulse_fails():
    record = recorded()
    record["outbound"]["wave"][7] = "nan"
    with pytest.raises(hy.HybridError, match="wave"):
        hy.judge(record)


def test_record_without_the_outbound_run_fails():
    record = recorded()
    del record["outbound"]
    with pytest.raises(hy.HybridError, match="outbound"):
        hy.judge(record)


def test_garbled_record_file_fails():
    with pytest.raises(hy.HybridError, match="can't read"):
        hy.load(CASES / "hybrid_garbled.json")


# the deck

def test_deck_holds_the_front_end_and_aligned_sources(tmp_path):
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)
    lines = hy.deck(corner, 0.15e-15, "check", 37, [0, 3, 1, 2] * 8, m.pam4_symbols(32, 0x5A))
    text = "\n".join(lines)
    assert len(re.findall(r"(?m)^xtap\d .* 0 0 0 0 0 0 hyb_p hyb_n nb_fir vdd 0 fir_tap$", text)) == 4
    assert len(re.findall(r"(?m)^xslicer\d slp sln ", text)) == 6
    assert len(re.findall(r"(?m)^xthr\d 0 0 0 0 0 0 0 0 ", text)) == 6
    assert re.search(r"(?m)^vlong long 0 0$", text)
    assert re.search(r"(?m)^vrp2 rp2 0 0.7$", text) and re.search(r"(?m)^vrp0 rp0 0 0$", text)
    assert re.search(r"(?m)^vw0 w0 0 0.7$", text) and re.search(r"(?m)^vw5 w5 0 0.7$", text)
    for side in "pn":
        assert f"rterm{side} src{side} pad{side} {{50*rspread}}" in lines
        assert f"cpad{side} pad{side} 0 {{150f*cspread}}" in lines

    # ngspice cuts its step at every corner of a source, so every corner falls on an edge's start or end
    corners = np.array([float(t) for line in lines for found in [re.match(r"^v\w+ \w+ 0 pwl\((.*)\)$", line)] if found
                        for t in found[1].split()[0::2]])
    offsets = (corners[corners > 0] - hy.START) % UI
    assert corners.size > 100
    assert np.all(np.isclose(offsets, 0, atol=1e-14) | np.isclose(offsets, UI, atol=1e-14)
                  | np.isclose(offsets, hy.EDGE, atol=1e-14))
