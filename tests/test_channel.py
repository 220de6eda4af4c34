import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("model/channel.py", "channel_model")
bench = load("bench/channel.py", "channel_bench")

UI = 62.5e-12
EDGE = 15e-12
START = 20e-12
STEP = 0.25e-12
POINTS = 8192


def pulse(time):
    """One-UI pulse of 1 V with linear edges, 50 % points one UI apart."""
    rise = np.clip((time - START) / EDGE, 0, 1)
    fall = np.clip((time - START - UI) / EDGE, 0, 1)
    return rise - fall


def reference_response(route, loss_scale=1.0):
    """Far-end voltage from an inverse FFT of the continuous line's S21, with the pulse as source EMF."""
    time = np.arange(POINTS) * STEP
    frequency = np.fft.rfftfreq(POINTS, STEP)

    # the continuous line is undefined at exactly DC
    frequency[0] = 1e3
    s21 = model.s21(route, frequency)

    # scale the loss in dB, keep the phase
    s21 = s21 * np.abs(s21) ** (loss_scale - 1)
    return time, np.fft.irfft(np.fft.rfft(pulse(time)) * s21 / 2, POINTS)


def ladder_response(route, folder):
    ladder = folder / f"channel_{route}.sp"
    ladder.write_text(model.subcircuit(route))
    corners = [(0, 0), (START, 0), (START + EDGE, 1), (START + UI, 1), (START + UI + EDGE, 0)]
    source = " ".join(f"{t * 1e12:g}p {v:g}" for t, v in corners)
    deck = f"""* channel_{route} pulse response
.include "{ladder}"
vp sourcep 0 pwl({source})
rsp sourcep inp 50
rsn inn 0 50
xchannel inp inn outp outn channel_{route}
rlp outp 0 50
rln outn 0 50
.control
set wr_singlescale
set wr_vecnames
tran {STEP * 1e12:g}p {POINTS * STEP * 1e12:g}p 0 {STEP * 1e12:g}p
wrdata pulse.data v(outp)
.endc
.end
"""
    bench.run_ngspice(deck, f"pulse_{route}", folder)
    time, vectors = bench.read_wrdata(folder / "pulse.data")
    return time, vectors["v(outp)"]


def peak(time, voltage):
    """Peak voltage and peak time. The top of a one-UI pulse is nearly flat, so the time is
    taken midway between the half-height crossings rather than at the largest sample."""
    top = voltage.max()
    above = np.flatnonzero(voltage >= top / 2)
    first, last = above[0], above[-1]
    rise = np.interp(top / 2, voltage[first - 1 : first + 1], time[first - 1 : first + 1])
    fall = np.interp(top / 2, voltage[last : last + 2][::-1], time[last : last + 2][::-1])
    return top, (rise + fall) / 2


@pytest.mark.parametrize("route", ["long", "short"])
def test_ladder_pulse_matches_line(route, tmp_path):
    ladder_peak, ladder_time = peak(*ladder_response(route, tmp_path))
    line_peak, line_time = peak(*reference_response(route))
    doubled_peak, _ = peak(*reference_response(route, loss_scale=2.0))

    assert abs(ladder_peak / line_peak - 1) < 0.05
    assert abs(ladder_time - line_time) < 3e-12

    # twice the loss in dB must fall outside the same window
    assert abs(ladder_peak / doubled_peak - 1) > 0.05


def test_reflection_of_pad_load():
    omega = 2 * math.pi * 8e9
    load = 1 / (1 / 50 + 1j * omega * 150e-15)
    assert abs(model.reflection_magnitude(load, 50) - 0.185) < 0.002


def test_bench_reads_resistive_attenuator(tmp_path):
    results = bench.measure_subcircuit(CASES / "attenuator.sp", "attenuator", "attenuator", tmp_path)
    assert abs(results["loss_dB"] - 20 * math.log10(2)) < 0.01
    assert abs(results["zin_dc_ohm"] - 150) < 0.01
    assert abs(results["zin_8g_ohm"] - 150) < 0.01


@pytest.mark.parametrize("sweep", ["garbled_ac.data", "sparse_ac.data", "no_s21_ac.data", "absent_ac.data"])
def test_bench_rejects_bad_output(sweep):
    with pytest.raises(bench.BenchFailure):
        bench.measure(CASES / "resistive_op.data", CASES / sweep)


def test_bench_rejects_failed_simulation(tmp_path):
    with pytest.raises(bench.BenchFailure):
        bench.measure_subcircuit(CASES / "attenuator.sp", "no_such_channel", "broken", tmp_path)
