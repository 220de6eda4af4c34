import json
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


# the logic's codes

def test_trained_record_gives_weight_and_trim():
    assert hy.trained_codes(dict(trained=True, weight=29, hyb_rp=3, cycles=900, attempts=1)) == \
        {"trained": True, "weight": 29, "rp": 3}


def test_failure_codes_are_recorded_in_order():
    assert hy.trained_codes(dict(trained=False, failure="0x23", failures=["0x21", "0x23"]), returncode=1) == \
        {"trained": False, "failures": ["0x21", "0x23"]}
    assert hy.trained_codes(dict(trained=False, failure="0x95"), returncode=1) == {"trained": False, "failures": ["0x95"]}


@pytest.mark.parametrize("fields", [dict(trained=True, weight=30), dict(trained=True, weight=30, hyb_rp=8),
                                    dict(trained=True, weight=30.5, hyb_rp=4), dict(weight=30, hyb_rp=4), None, [30, 4]])
def test_garbled_trained_record_fails(fields):
    with pytest.raises(hy.HybridError):
        hy.trained_codes(fields)


def test_trained_record_with_a_failing_exit_fails():
    with pytest.raises(hy.HybridError, match="exited 1"):
        hy.trained_codes(dict(trained=True, weight=29, hyb_rp=3), returncode=1)


def fake_logic(monkeypatch, records, returncode):
    seen = []

    def logic(command, **options):
        seen.append(command)
        Path(command[command.index("--out") + 1]).write_text(json.dumps(records))
        return SimpleNamespace(returncode=returncode, stdout="", stderr="bring-up at clock phase 2 UI failed\n")
    monkeypatch.setattr(hy.subprocess, "run", logic)
    return seen


def test_train_runs_the_weight_only_bring_ups_and_reads_each_phase(tmp_path, monkeypatch):
    records = [dict(trained=True, weight=18, hyb_rp=4, clock_phase=0.0),
               dict(trained=False, failure="0x31", failures=["0x31"], clock_phase=2.0)]
    seen = fake_logic(monkeypatch, records, 1)
    trained = hy.train(tmp_path, tmp_path / "pulses.json", (0.0, 2.0))
    assert trained == [{"trained": True, "weight": 18, "rp": 4, "clock_phase": 0.0},
                       {"trained": False, "failures": ["0x31"], "clock_phase": 2.0}]
    command = seen[0]
    assert "--weight-only" in command and command[command.index("--pulses") + 1] == str(tmp_path / "pulses.json")
    at = command.index("--clock-phase")
    assert [float(word) for word in command[at + 1:at + 3]] == [0.0, 2.0] and command[at + 3] == "--out"
    assert "failed" in (tmp_path / "train.log").read_text()
    with pytest.raises(hy.HybridError, match="at clock phase 2 UI ended in failure codes 0x31"):
        [hy.logic_codes(entry) for entry in trained]


def test_train_of_one_phase_reads_a_single_record(tmp_path, monkeypatch):
    fake_logic(monkeypatch, dict(trained=True, weight=20, hyb_rp=5), 0)
    assert hy.train(tmp_path, tmp_path / "pulses.json", (4.0,)) == [
        {"trained": True, "weight": 20, "rp": 5, "clock_phase": 4.0}]


def test_train_with_a_short_or_garbled_record_fails(tmp_path, monkeypatch):
    fake_logic(monkeypatch, [dict(trained=True, weight=20, hyb_rp=5)], 0)
    with pytest.raises(hy.HybridError, match="1 bring-ups for 2 phases"):
        hy.train(tmp_path, tmp_path / "pulses.json", (0.0, 2.0))
    monkeypatch.setattr(hy.subprocess, "run", lambda command, **options: (
        Path(command[command.index("--out") + 1]).write_text('[{"trained": true, "weight": 3'),
        SimpleNamespace(returncode=0, stdout="", stderr=""))[1])
    with pytest.raises(hy.HybridError, match="garbled"):
        hy.train(tmp_path, tmp_path / "pulses.json", (0.0,))


def test_train_without_a_record_fails(tmp_path, monkeypatch):
    (tmp_path / "trained.json").write_text(json.dumps({"trained": True, "weight": 30, "hyb_rp": 4}))
    monkeypatch.setattr(hy.subprocess, "run", lambda command, **options: SimpleNamespace(
        returncode=2, stdout="", stderr="error: unrecognized arguments: --weight-only\n"))
    with pytest.raises(hy.HybridError, match="no record"):
        hy.train(tmp_path, tmp_path / "pulses.json")


def test_code_sets_group_the_phases_that_trained_alike():
    codes = [{"weight": 20, "rp": 4}, {"weight": 21, "rp": 4}, {"weight": 20, "rp": 4}, {"weight": 20, "rp": 5}]
    assert hy.code_sets((0.0, 2.0, 4.0, 6.0), codes) == [
        {"codes": {"weight": 20, "rp": 4}, "phases": [0.0, 4.0]}, {"codes": {"weight": 21, "rp": 4}, "phases": [2.0]},
        {"codes": {"weight": 20, "rp": 5}, "phases": [6.0]}]
    assert hy.code_sets((0.0, 2.0), codes[:1] * 2) == [{"codes": {"weight": 20, "rp": 4}, "phases": [0.0, 2.0]}]


# the pulse set

def flat(table):
    """A pulse table (phase, UI) as the bench's row of samples."""
    return list(np.asarray(table).T.reshape(-1))


ECHO = 2e-3 * shape(TIMES, 0.6 * UI, 1.2 * UI) - 0.5e-3 * shape(TIMES, 2 * UI, UI)
PER_WEIGHT = -0.3e-3 * shape(TIMES, 0.5 * UI, UI)
PER_RP = 0.15e-3 * shape(TIMES, 0.3 * UI, 0.5 * UI) - 0.1e-3 * shape(TIMES, 0.9 * UI, 0.6 * UI)
INBOUND = 45e-3 * shape(TIMES, 2.4 * UI, 1.4 * UI)
TIMING = {"launch_s": 640e-12, "capture_s": 688e-12, "aperture_s": 3e-12}
DRIVER_DELAY = 21e-12


def silent_runs(echo=ECHO, per_weight=PER_WEIGHT, per_rp=PER_RP):
    """The pulse set's runs of a bench whose echo is linear in the weight and the trim."""
    def run(weight, rp):
        values = echo + (weight - hy.WEIGHTS[0]) * per_weight + (rp - hy.RP_REFERENCE) * per_rp
        return {"weight": weight, "rp": rp, "echo": list(values), "offset": list(np.full(hy.PHASES, 1.5e-3)),
                "driver_delay_s": DRIVER_DELAY + 1e-12 * (weight != hy.WEIGHTS[0] or rp != hy.RP_REFERENCE)}
    return {"corner": "tt", "start_s": hy.START_S, "step_s": hy.STEP_S,
            "null": [run(weight, hy.RP_REFERENCE) for weight in hy.WEIGHTS], "trim": run(hy.WEIGHTS[0], hy.RP_PROBE),
            "pulse_inbound": {"level": hy.PULSE_LEVEL, "output": list(INBOUND)}, "timing": dict(TIMING)}


def timed(record):
    """A record of an earlier bench, with the loop timing of silent_runs."""
    for run in record["null"]:
        run["driver_delay_s"] = DRIVER_DELAY
    return record | {"timing": dict(TIMING)}


def test_pulse_set_gives_echo_and_its_changes_per_code():
    pulses = hy.pulse_set(silent_runs())
    table = lambda values: np.asarray(values).reshape(hy.TAPS, hy.PHASES).T
    assert (pulses.weight_ref, pulses.rp_ref, pulses.phases) == (hy.WEIGHTS[0], hy.RP_REFERENCE, hy.PHASES)
    assert np.allclose(pulses.echo, table(ECHO), atol=1e-12)
    assert np.allclose(pulses.per_weight, table(PER_WEIGHT), atol=1e-12)
    assert np.allclose(pulses.per_rp, table(PER_RP), atol=1e-12)
    assert pulses.per_weight.min() < -0.29e-3 and pulses.per_rp.max() > 0.14e-3
    assert np.allclose(pulses.offset, 1.5e-3)

    # the table's entry (p, k) lies k - pre UI and p phases after the symbol's edge
    peak = np.argmax(INBOUND)
    assert pulses.pre == peak // hy.PHASES
    assert pulses.inbound[peak % hy.PHASES, pulses.pre] == pytest.approx(INBOUND[peak], rel=1e-12)
    assert pulses.delay(hy.DELAY_RESET) == pytest.approx((peak % hy.PHASES) * hy.STEP_S)
    assert pulses.delay(hy.DELAY_RESET + 8) - pulses.delay(hy.DELAY_RESET) == pytest.approx(8 * hy.DELAY_STEP)


def test_pulse_set_echo_at_the_probed_codes_is_the_run_there():
    record = silent_runs()
    pulses = hy.pulse_set(record)
    for run in [*record["null"], record["trim"]]:
        table = np.asarray(run["echo"]).reshape(hy.TAPS, hy.PHASES).T
        assert np.allclose(pulses.echo_at(run["weight"], [0] * 4, 0, rp=run["rp"]), table, atol=1e-12)


def test_pulse_set_without_its_trim_run_fails():
    record = silent_runs()
    del record["trim"]
    with pytest.raises(hy.HybridError, match="trim"):
        hy.pulse_set(record)
    record = silent_runs()
    record["null"][0]["rp"] = hy.RP_PROBE
    with pytest.raises(hy.HybridError, match="reference codes"):
        hy.pulse_set(record)


def test_pulse_set_with_a_garbled_echo_fails():
    record = silent_runs()
    record["trim"]["echo"][12] = "nan"
    with pytest.raises(hy.HybridError, match="echo"):
        hy.pulse_set(record)
    record = silent_runs()
    record["null"][1]["echo"] = record["null"][1]["echo"][:-hy.PHASES]
    with pytest.raises(hy.HybridError, match="grid"):
        hy.pulse_set(record)


def test_pulse_set_carries_the_loop_timing():
    """The echo refers to the driver's input streams, so the launch is counted to them; the capture is counted from
    the sampling instant, one aperture after the clk edge."""
    pulses = hy.pulse_set(silent_runs())
    assert pulses.tx_delay == pytest.approx(619e-12, abs=1e-15)
    assert pulses.rx_delay == pytest.approx(685e-12, abs=1e-15)


@pytest.mark.parametrize("drop", ["timing", "launch_s", "capture_s", "aperture_s", "driver_delay_s"])
def test_pulse_set_without_its_timing_fails(drop):
    record = silent_runs()
    if drop == "timing":
        del record["timing"]
    elif drop == "driver_delay_s":
        del record["null"][0]["driver_delay_s"]
    else:
        del record["timing"][drop]
    with pytest.raises(hy.HybridError, match=f"missing or garbled .*{drop}"):
        hy.pulse_set(record)


@pytest.mark.parametrize("key, value", [("launch_s", 15e-12), ("aperture_s", 700e-12), ("capture_s", "nan")])
def test_pulse_set_with_a_loop_delay_that_is_not_positive_fails(key, value):
    record = silent_runs()
    record["timing"][key] = value
    with pytest.raises(hy.HybridError, match="not valid"):
        hy.pulse_set(record)



def driver_table(delay, ours, swing=0.3):
    """The driver output of an echo run, each symbol boundary `delay` after the streams' own, mid-edge."""
    time = np.arange(0.0, hy.stop_time(len(ours)), 0.25e-12)
    wave = np.array(hy.ch.symbol_pwl(m.level_amplitude(ours), hy.START + delay - 7.5e-12, 15e-12)).T
    differential = swing / 6 * np.interp(time, *wave)
    return {"time": time, "v(vsp)": 0.35 + differential / 2, "v(vsn)": 0.35 - differential / 2}


@pytest.mark.parametrize("delay", [23e-12, 41e-12, 70e-12])
def test_driver_delay_of_a_known_wave(delay):
    ours = m.pam4_symbols(hy.ECHO_SYMBOLS, hy.ch.OUR_SEED, order=15)
    assert hy.driver_delay(driver_table(delay, ours), ours) == pytest.approx(delay, abs=1e-12)


def test_driver_delay_of_a_silent_or_garbled_driver_fails():
    ours = m.pam4_symbols(hy.ECHO_SYMBOLS, hy.ch.OUR_SEED, order=15)
    table = driver_table(23e-12, ours)
    with pytest.raises(hy.HybridError, match="driver output .*not found"):
        with np.errstate(invalid="ignore"):
            hy.driver_delay(table | {"v(vsp)": table["v(vsn)"]}, ours)
    garbled = table["v(vsp)"].copy()
    garbled[1000] = np.nan
    with pytest.raises(hy.HybridError, match="not a number"):
        hy.driver_delay(table | {"v(vsp)": garbled}, ours)
    with pytest.raises(KeyError):
        hy.driver_delay({"time": table["time"], "v(vsp)": table["v(vsp)"]}, ours)


def test_launch_timing_counts_from_the_launching_edge_to_the_driver_boundary(tmp_path, monkeypatch):
    """ser2's first edge after reset launches word 0, whose first symbol is centred half a UI past its boundary."""
    calls = []
    rise = 852e-12 + 500e-12 * np.arange(8)

    def ser2_clock(lane, stop, release):
        calls.append(("ser2", stop, release))
        return rise

    def transmit_timing(lane, edges, stop, release):
        calls.append(("transmit", stop, release))
        assert edges is rise
        return 1523.6e-12

    monkeypatch.setattr(hy.ln.Lane, "ser2_clock", ser2_clock)
    monkeypatch.setattr(hy.ln.Lane, "transmit_timing", transmit_timing)
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)
    assert hy.launch_timing(corner, 0.15e-15) == pytest.approx(1523.6e-12 - UI / 2 - 852e-12, abs=1e-16)
    assert calls == [("ser2", hy.SER2_CLOCK_STOP, hy.LAUNCH_RELEASE), ("transmit", hy.TX_TIMING_STOP, hy.LAUNCH_RELEASE)]
    assert (hy.ln.RESET_RELEASE - hy.LAUNCH_RELEASE) % (4 * UI) == pytest.approx(0, abs=1e-16)

    def stopped(lane):
        raise hy.ln.LaneError("receive timing: the word clock rises 1 times after the start, too few to show one delay")

    monkeypatch.setattr(hy.ln.Lane, "receive_timing", stopped)
    with pytest.raises(hy.HybridError, match="receive timing"):
        hy.capture_timing(corner, 0.15e-15)

@pytest.mark.parametrize("weight, rp", [(37, 3), (26, 6)])
def test_standin_finds_the_codes_of_a_linear_echo(weight, rp):
    """An echo that vanishes at a known weight and trim gives those codes."""
    echo = -(weight - hy.WEIGHTS[0]) * PER_WEIGHT - (rp - hy.RP_REFERENCE) * PER_RP
    assert hy.standin_codes(hy.pulse_set(silent_runs(echo=echo))) == {"weight": weight, "rp": rp}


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
    """The record of a hybrid bench run at tt, at the least-squares weight and trim of its own pulse set."""
    figures = hy.judge(recorded())
    assert figures["suppression_dB"] == pytest.approx(32.86, abs=0.01)
    assert (figures["weight"], figures["rp"], figures["worst_level"], figures["worst_GHz"]) == (15, 3, 1, 8.0)
    assert figures["weight_null"] == pytest.approx(14.61, abs=0.05)
    assert figures["inbound_gain_dc"] == pytest.approx(0.781, abs=0.002)
    assert figures["outbound_gain_worst"] == pytest.approx(0.0214, abs=0.0005)


def test_recorded_tt_run_gives_its_pulse_set_and_codes():
    record = timed(recorded())
    pulses = hy.pulse_set(record)
    assert (pulses.weight_ref, pulses.rp_ref, pulses.pre) == (32, 4, 2)
    assert hy.standin_codes(pulses) == record["codes"] == {"weight": 15, "rp": 3}
    assert record["logic"] == {"trained": True, "weight": 4, "rp": 1}


def test_record_not_at_the_measured_codes_fails():
    record = recorded()
    codes = record["codes"]
    record["codes"] = {"weight": codes["weight"], "rp": (codes["rp"] + 1) % 8}
    with pytest.raises(hy.HybridError, match=f"measured weight {codes['weight']} and trim {(codes['rp'] + 1) % 8}"):
        hy.judge(record)
    record = recorded()
    record["inbound"][2]["weight"] = codes["weight"] + 1
    with pytest.raises(hy.HybridError, match="not all at the measured"):
        hy.judge(record)


def two_sets(first_outbound_scale, second_outbound_scale):
    """The recorded run as two sets of trained codes, the second's outbound residue scaled."""
    record = recorded()
    sets = []
    for phases, scale in (([0.0, 4.0], first_outbound_scale), ([2.0], second_outbound_scale)):
        outbound = dict(record["outbound"], residue=list(scale * np.asarray(record["outbound"]["residue"])))
        sets.append({"codes": dict(record["codes"]), "phases": phases, "outbound": outbound,
                     "inbound": record["inbound"]})
    return {key: value for key, value in record.items() if key not in ("codes", "outbound", "inbound")} | {"sets": sets}


@pytest.mark.parametrize("scales, worst", [((1.0, 2.0), [2.0]), ((2.0, 1.0), [0.0, 4.0])])
def test_sets_give_the_least_suppression_in_either_order(scales, worst):
    # a residue twice as large is 6.02 dB less suppression
    figures = hy.judge_sets(two_sets(*scales))
    assert figures["suppression_dB"] == pytest.approx(32.86 - 6.02, abs=0.01)
    assert figures["code_sets"] == 2
    for phase in (0.0, 2.0, 4.0):
        expected = 32.86 - 6.02 * (phase in worst)
        assert figures[f"suppression_c{phase:g}_dB"] == pytest.approx(expected, abs=0.01)
        assert (figures[f"weight_c{phase:g}"], figures[f"rp_c{phase:g}"]) == (15, 3)


def test_sets_missing_or_garbled_fail():
    record = two_sets(1.0, 1.0)
    with pytest.raises(hy.HybridError, match="no set"):
        hy.judge_sets({**record, "sets": []})
    del record["sets"][1]["outbound"]
    with pytest.raises(hy.HybridError, match="outbound"):
        hy.judge_sets(record)
    with pytest.raises(hy.HybridError, match="sets"):
        hy.judge_sets(recorded())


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
        assert f"rterm{side} src{side} pad{side} 50" in lines
        assert f"cpad{side} pad{side} 0 {{150f*cspread}}" in lines

    # ngspice cuts its step at every corner of a source, so every corner falls on an edge's start or end
    corners = np.array([float(t) for line in lines for found in [re.match(r"^v\w+ \w+ 0 pwl\((.*)\)$", line)] if found
                        for t in found[1].split()[0::2]])
    offsets = (corners[corners > 0] - hy.START) % UI
    assert corners.size > 100
    assert np.all(np.isclose(offsets, 0, atol=1e-14) | np.isclose(offsets, UI, atol=1e-14)
                  | np.isclose(offsets, hy.EDGE, atol=1e-14))


# the inbound reference

def matched_run(gain_to_output):
    """A simulate() stand-in for a pad matched to the termination: the pad carries half the source's swing, and
    the slicer input is the pad voltage times `gain_to_output`."""
    def simulate(corner, cwire, name, weight, ours, far, rp=hy.RP_REFERENCE):
        lines = hy.deck(corner, cwire, name, weight, ours, far, rp)
        stop = hy.stop_time(len(ours))
        time = np.append(np.arange(0.0, stop, UI / 64), stop)
        table = {"time": time}
        for side in "pn":
            source = next(line for line in lines if line.startswith(f"vsrc{side} "))
            points = np.array(re.search(r"pwl\((.*)\)", source)[1].split(), dtype=float).reshape(-1, 2)
            table[f"v(src{side})"] = np.interp(time, points[:, 0], points[:, 1])
            table[f"v(pad{side})"] = hy.ch.CM + (table[f"v(src{side})"] - hy.ch.CM) / 2
        pad = table["v(padp)"] - table["v(padn)"]
        table["v(slp)"], table["v(sln)"] = 0.45 + gain_to_output * pad / 2, 0.45 - gain_to_output * pad / 2
        return table
    return simulate


def test_inbound_reference_is_the_incident_wave_half_the_source(tmp_path, monkeypatch):
    """Into a matched pad the incident wave is the pad voltage, so a slicer input at 0.8 times the pad reads an
    inbound gain of 0.8 at every frequency, and the wave's pulse tops out at a sixth of the source's 0.32 Vppd."""
    monkeypatch.setattr(hy, "simulate", matched_run(0.8))
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)
    run = hy.inbound_run(corner, 0.15e-15, 32, 2)
    times, wave = hy.pulse_of(run, "wave", hy.START_S, hy.STEP_S)
    assert wave.max() == pytest.approx(hy.INBOUND_VPPD / 6, rel=1e-3)
    assert times[np.argmax(wave)] == pytest.approx(UI / 2, abs=UI / 2)
    gain = hy.gain(hy.pulse_of(run, "output", hy.START_S, hy.STEP_S), (times, wave))
    assert np.allclose(gain, 0.8, rtol=1e-3, atol=1e-4)
    assert run["output_misfit_mV"] < 0.01


# the bench's sequence

def fake_runs(monkeypatch, logic):
    """Replaces the bench's simulations with the linear silent-end runs, and the logic's bring-up with `logic`;
    returns the list of (kind, weight, rp) of every run made."""
    runs = silent_runs()
    echoes = {(run["weight"], run["rp"]): run for run in [*runs["null"], runs["trim"]]}
    seen = []

    def echo(corner, cwire, name, weight, rp=hy.RP_REFERENCE):
        seen.append(("echo", weight, rp))
        return echoes[(weight, rp)]

    def outbound(corner, cwire, name, weight, rp=hy.RP_REFERENCE):
        seen.append(("outbound", weight, rp))
        return {"weight": weight, "rp": rp}

    def inbound(corner, cwire, weight, level, rp=hy.RP_REFERENCE, name=None):
        seen.append(("inbound", weight, rp))
        return {"level": level, "weight": weight, "rp": rp, "output": list(INBOUND)}

    monkeypatch.setattr(hy, "echo_run", echo)
    monkeypatch.setattr(hy, "launch_timing", lambda corner, cwire: TIMING["launch_s"])
    monkeypatch.setattr(hy, "capture_timing", lambda corner, cwire: TIMING["capture_s"])
    monkeypatch.setattr(hy, "outbound_run", outbound)
    monkeypatch.setattr(hy, "inbound_run", inbound)
    monkeypatch.setattr(hy, "train", lambda folder, pulses_file: [{**logic(phase), "clock_phase": phase}
                                                                  for phase in hy.CLOCK_PHASES])
    monkeypatch.setattr(hy, "standin_codes", lambda pulses: {"weight": 27, "rp": 6})
    return seen


def test_characterise_measures_at_the_logic_codes(tmp_path, monkeypatch):
    """The runs at the measured codes are at the codes that the logic trained at each phase, once a set, and the
    least-squares codes are kept beside them."""
    trained = {0.0: (40, 1), 2.0: (41, 1), 4.0: (40, 1), 6.0: (40, 2)}
    seen = fake_runs(monkeypatch, lambda phase: {"trained": True, "weight": trained[phase][0], "rp": trained[phase][1]})
    record = hy.characterise(SimpleNamespace(name="tt", folder=tmp_path), 0.15e-15)
    assert [(found["codes"], found["phases"]) for found in record["sets"]] == [
        ({"weight": 40, "rp": 1}, [0.0, 4.0]), ({"weight": 41, "rp": 1}, [2.0]), ({"weight": 40, "rp": 2}, [6.0])]
    assert [logic["clock_phase"] for logic in record["logic"]] == list(hy.CLOCK_PHASES)
    assert record["standin"] == {"weight": 27, "rp": 6}
    for found in record["sets"]:
        codes = [found["codes"]["weight"], found["codes"]["rp"]]
        assert found["outbound"] == {"weight": codes[0], "rp": codes[1]}
        assert [(run["weight"], run["rp"]) for run in found["inbound"]] == [tuple(codes)] * 4
        assert sorted(kind for kind, *made in seen if made == codes) == ["inbound"] * 4 + ["outbound"]
    assert not [codes for kind, *codes in seen if codes == [27, 6]]
    assert record["timing"] == {**TIMING, "aperture_s": hy.CLK_APERTURE}
    assert (tmp_path / "pulses.json").is_file()


def test_characterise_fails_with_the_logic_failure_codes(tmp_path, monkeypatch):
    def logic(phase):
        if phase == 4.0:
            return {"trained": False, "failures": ["0x95", "0x35"]}
        return {"trained": True, "weight": 40, "rp": 1}
    seen = fake_runs(monkeypatch, logic)
    with pytest.raises(hy.HybridError, match="at clock phase 4 UI ended in failure codes 0x95, 0x35"):
        hy.characterise(SimpleNamespace(name="tt", folder=tmp_path), 0.15e-15)
    assert not [kind for kind, *codes in seen if kind == "outbound"]


def test_logic_codes_of_a_trained_record():
    assert hy.logic_codes({"trained": True, "weight": 16, "rp": 3}) == {"weight": 16, "rp": 3}
    assert hy.logic_codes({"trained": True, "weight": 3, "rp": 6}) == {"weight": 3, "rp": 6}


def test_logic_codes_of_a_failed_record_fail():
    with pytest.raises(hy.HybridError, match="failure codes 0x12$"):
        hy.logic_codes({"trained": False, "failures": ["0x12"]})
    with pytest.raises(hy.HybridError, match="none recorded"):
        hy.logic_codes({"trained": False, "failures": []})


@pytest.mark.parametrize("logic", [None, {}, {"trained": True, "weight": 16}, {"trained": True, "rp": 3},
                                   {"trained": "yes", "weight": 16, "rp": 3}, {"trained": True, "weight": 16.5, "rp": 3},
                                   {"trained": True, "weight": True, "rp": 3}, {"trained": False}, [16, 3]])
def test_logic_codes_missing_or_garbled_fail(logic):
    with pytest.raises(hy.HybridError, match="missing or garbled"):
        hy.logic_codes(logic)


def test_run_prints_the_least_squares_codes_beside(tmp_path, monkeypatch):
    record = timed(two_sets(1.0, 2.0))
    record |= {"standin": {"weight": 31, "rp": 2}}
    monkeypatch.setattr(hy, "characterise", lambda corner, cwire: record)
    figures = hy.run(SimpleNamespace(name="tt", folder=tmp_path), SimpleNamespace(wire=0.15e-15))
    assert (figures["standin_weight"], figures["standin_rp"]) == (31, 2)
    assert figures["tx_delay_ps"] == pytest.approx(619.0) and figures["rx_delay_ps"] == pytest.approx(685.0)
    assert (figures["weight"], figures["rp"]) == (15, 3)
    assert figures["suppression_c2_dB"] < figures["suppression_c0_dB"] == figures["suppression_c4_dB"]
    assert not {"logic_weight", "logic_rp", "logic_trained"} & set(figures)


def test_deck_sets_the_trim_code(tmp_path):
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)
    lines = hy.deck(corner, 0.15e-15, "check", 20, [0, 3] * 16, None, rp=3)
    assert {"vrp0 rp0 0 0.7", "vrp1 rp1 0 0.7", "vrp2 rp2 0 0"} <= set(lines)


def test_run_that_stops_at_its_operating_point_restarts_from_a_nodeset(tmp_path, monkeypatch):
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)
    decks = []

    def run_deck(folder, name, stop):
        decks.append((folder / f"{name}.sp").read_text())
        if len(decks) < 3:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node \"iref\"\n")
            raise hy.ch.ChainError("ngspice failed")
        return {"time": np.array([0.0, stop])}

    monkeypatch.setattr(hy.ch, "run_deck", run_deck)
    monkeypatch.setattr(hy.ch, "operating_point", lambda folder, name, body: {"iref": 0.364, "hyb_p": 0.438, "vdd": 0.7})
    hy.simulate(corner, 0.15e-15, "check", 20, [0, 3] * 16, None, rp=3)
    assert ["method=gear" in deck for deck in decks] == [True, False, True]
    assert [".nodeset" in deck for deck in decks] == [False, False, True]
    assert re.search(r"(?m)^\.nodeset .*v\(iref\)=0\.364000 v\(hyb_p\)=0\.438000", decks[2])
    assert (tmp_path / "check.gear0.log").is_file() and (tmp_path / "check.trap1.log").is_file()


def test_run_that_fails_otherwise_is_not_repeated(tmp_path, monkeypatch):
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)

    def run_deck(folder, name, stop):
        (folder / f"{name}.log").write_text("Error: no such vector v(padp)\n")
        raise hy.ch.ChainError("ngspice failed in run check")

    monkeypatch.setattr(hy.ch, "run_deck", run_deck)
    with pytest.raises(hy.HybridError, match="ngspice failed"):
        hy.simulate(corner, 0.15e-15, "check", 20, [0, 3] * 16, None)
    assert not (tmp_path / "check.gear0.log").exists()
