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


# the logic's codes

def trained_lane(tmp_path, monkeypatch, record, returncode=0):
    """A lane stub whose bring-up (tb/train.py) leaves `record` as its result."""
    def run(command, **_):
        out = Path(command[command.index("--out") + 1])
        if record is not None:
            out.write_text(__import__("json").dumps(record))
        return SimpleNamespace(returncode=returncode, stdout="", stderr="bring-up output\n")
    monkeypatch.setattr(ln.subprocess, "run", run)
    return SimpleNamespace(corner=SimpleNamespace(folder=tmp_path), route="long")


TRAINED = dict(trained=True, cycles=26136, attempts=1, failures=[], weight=21, taps=[0, 5, -2, 1], half=1,
               thresholds=[-60, -2, 58, -61, 0, 60], delay=80, hyb_rp=4, ctle_long=0)


def test_train_takes_the_logic_codes(tmp_path, monkeypatch):
    codes = ln.train(trained_lane(tmp_path, monkeypatch, TRAINED), pulse_set(cursor_only(0.05)))
    assert (codes["weight"], codes["taps"], codes["half"], codes["delay"]) == (21, [0, 5, -2, 1], 1, 80)
    assert codes["thresholds"] == [-60, -2, 58, -61, 0, 60]
    assert (codes["rp"], codes["long"], codes["attempts"]) == (4, 0, 1)


def test_train_fails_on_a_failure_code(tmp_path, monkeypatch):
    record = dict(trained=False, failure="0x76", cycles=90000, attempts=3, failures=["0x76", "0x25", "0x76"])
    with pytest.raises(ln.LaneError, match="0x76, 0x25, 0x76 in 3 attempts"):
        ln.train(trained_lane(tmp_path, monkeypatch, record, returncode=1), pulse_set(cursor_only(0.05)))


@pytest.mark.parametrize("change, reason", [({"weight": 63}, "weight 63"), ({"taps": [0, 31, 0, 0]}, "tap 1 at 31"),
                                            ({"thresholds": [-127, 0, 60, -60, 0, 60]}, "threshold 0 at -127")])
def test_train_fails_on_a_code_at_a_dac_end(tmp_path, monkeypatch, change, reason):
    with pytest.raises(ln.LaneError, match=reason):
        ln.train(trained_lane(tmp_path, monkeypatch, TRAINED | change), pulse_set(cursor_only(0.05)))


def test_train_fails_when_the_bench_leaves_no_record(tmp_path, monkeypatch):
    with pytest.raises(ln.LaneError, match="did not run"):
        ln.train(trained_lane(tmp_path, monkeypatch, None, returncode=2), pulse_set(cursor_only(0.05)))


def test_train_refuses_an_out_of_range_code(tmp_path, monkeypatch):
    with pytest.raises(ln.LaneError, match="not usable"):
        ln.train(trained_lane(tmp_path, monkeypatch, TRAINED | {"delay": 140}), pulse_set(cursor_only(0.05)))


def test_hold_lines_hold_bias_and_fir_references_until_the_step_cap_ends():
    lane = SimpleNamespace(corner=SimpleNamespace(vdd=0.7))
    start = {"vdd": 0.7, "iref": 0.337, "xlane.nb_thr": 0.3371, "xlane.slp": 0.51, "xlane.xfir.xt2.vhi": 0.41,
             "xlane.xfir.xt2.tl0": 0.2, "xlane.xthr0.tail0": 0.45}
    lines = ln.Lane.hold_lines(lane, start)
    switches = [line.split() for line in lines if line.startswith("shold")]
    assert sorted(words[1] for words in switches) == ["iref", "xlane.nb_thr", "xlane.xfir.xt2.vhi"]
    held = {words[1]: words[2] for words in switches}
    assert f"vhold{held['xlane.nb_thr'][4:]} {held['xlane.nb_thr']} 0 0.337100" in lines
    control = next(line for line in lines if line.startswith("vholdctl"))
    assert f"{ch.START_SPAN:.4e} 0.7 {ch.START_SPAN + 1e-12:.4e} 0)" in control


def test_start_deck_carries_the_lanes_codes():
    corner = SimpleNamespace(vdd=0.7, header=Path("h.spice"), netlist=Path("n.spice"))
    chain = ch.Chain(corner, "long", 0.15e-15, Path("."))
    lines = chain.deck("start", 17, [-52, -2, 50, -52, -2, 49], [3, 7, -1, 0], 83)
    sources = {words[1]: float(words[3]) for words in (line.split() for line in lines) if words[0].startswith("v") and len(words) == 4}
    assert [sources[f"dly{i}"] > 0 for i in range(7)] == [bool(83 >> i & 1) for i in range(7)]
    assert [sources[f"w{i}"] > 0 for i in range(6)] == [bool(17 >> i & 1) for i in range(6)]
    for tap, code in enumerate([3, 7, -1, 0]):
        assert [sources[f"c{tap}_{i}"] > 0 for i in range(6)] == [bool(b) for b in m.sign_magnitude(code, 5)]
    assert [sources[f"th3_{i}"] > 0 for i in range(8)] == [bool(b) for b in m.sign_magnitude(-52, 7)]
