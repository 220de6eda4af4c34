import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT)]
import chain as ch  # noqa: E402
import lane as ln  # noqa: E402
import measure as m  # noqa: E402
from model import pulses as pp  # noqa: E402

UI = m.UI
PHASES, TAPS, PRE = 16, 12, 2


def pulse_set(inbound, echo=None):
    """A pulse set whose inbound rows are `inbound` at every phase and whose echo is `echo` (zero by default)."""
    rows = np.tile(np.asarray(inbound, dtype=float), (PHASES, 1))
    echo = np.zeros_like(rows) if echo is None else np.tile(np.asarray(echo, dtype=float), (PHASES, 1))
    zero = np.zeros_like(rows)
    return pp.PulseSet(corner="tt", route="long", ui=UI, pre=PRE, phases=PHASES, inbound=rows, echo=echo, weight_ref=32,
                       per_weight=zero, inbound_per_weight=zero, tap=np.zeros((4, 2, PHASES, TAPS)),
                       offset=np.zeros(PHASES), our_offset=0.0, threshold_step=2e-3, slicer_offset=np.zeros(6),
                       delay_code=np.arange(128), delay_time=np.linspace(0, 120e-12, 128))


def lane_stub():
    return SimpleNamespace(far=m.pam4_symbols(300, ch.FAR_SEED, order=7), ours=m.pam4_symbols(300, ch.OUR_SEED, order=15))


CODES = dict(weight=32, taps=[0, 0, 0, 0], half=0, cursor_index=PRE + 1)


def cursor_only(size, isi=()):
    response = np.zeros(TAPS)
    response[PRE + 1] = size
    for k, value in isi:
        response[k] = value
    return response


def test_model_eye_of_a_single_cursor():
    height, width = ln.model_eye(pulse_set(cursor_only(0.05)), CODES, lane_stub(), 1.0e-9, 40, 150, 0.5 * UI)
    assert height == pytest.approx(0.1, rel=1e-6)
    assert width == pytest.approx(1.0, abs=1 / 32)


def test_model_eye_closes_by_six_isi():
    height, _ = ln.model_eye(pulse_set(cursor_only(0.05, [(PRE + 3, 0.004)])), CODES, lane_stub(), 1.0e-9, 40, 150, 0.5 * UI)
    assert 0.1 - 6 * 0.004 - 1e-9 <= height < 0.1 - 2 * 0.004


def test_model_eye_counts_our_echo():
    echo = np.zeros(TAPS)
    echo[PRE] = 0.006
    quiet, _ = ln.model_eye(pulse_set(cursor_only(0.05)), CODES, lane_stub(), 1.0e-9, 40, 150, 0.5 * UI)
    noisy, _ = ln.model_eye(pulse_set(cursor_only(0.05), echo), CODES, lane_stub(), 1.0e-9, 40, 150, 0.5 * UI)
    assert quiet - noisy == pytest.approx(2 * 3 * 0.006, rel=0.01)


def test_model_eye_aligns_levels_with_the_cursor():
    late = np.roll(cursor_only(0.05), 1)
    height, _ = ln.model_eye(pulse_set(late), CODES, lane_stub(), 1.0e-9, 40, 150, 0.5 * UI)
    assert height < 0
    height, _ = ln.model_eye(pulse_set(late), CODES | {"cursor_index": PRE + 2}, lane_stub(), 1.0e-9, 40, 150, 0.5 * UI)
    assert height == pytest.approx(0.1, rel=1e-6)


def test_code_nets_fail_at_a_dac_end():
    with pytest.raises(m.MeasureError):
        ln.code_nets(weight=64, rp=4, long=0, taps=[0, 0, 0, 0], half=0, thresholds=[0] * 6, delay=0)
    with pytest.raises(m.MeasureError):
        ln.code_nets(weight=30, rp=4, long=0, taps=[0, 40, 0, 0], half=0, thresholds=[0] * 6, delay=0)
    nets = ln.code_nets(weight=5, rp=4, long=1, taps=[-3, 0, 0, 0], half=1, thresholds=[-2, 0, 0, 0, 0, 0], delay=127)
    assert [nets[f"hyb_w{i}"] for i in range(6)] == [1, 0, 1, 0, 0, 0]
    assert [nets[f"fir_c0_{i}"] for i in range(6)] == [1, 1, 0, 0, 0, 1]
    assert nets["thr0_7"] == 1 and nets["fir_half"] == 1 and all(nets[f"ckdly{i}"] for i in range(7))
