import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import chain as ch  # noqa: E402
import ramp as bench_ramp  # noqa: E402
from model import ramp as rp  # noqa: E402
from model.pulses import PulseSet, load, save, synthetic  # noqa: E402

UI = 62.5e-12
PHASES = 16
LENGTH = 6
PRE = 2
# codes of one bring-up of the logic on the synthetic tt long set (tb/train.py, seed 1)
TRAINED = dict(weight=38, taps=[-8, -3, 2, 1], half=1, thresholds=[-48, -2, 46, -45, -2, 46], delay=87)


def flat(cursor=40e-3, echo=None, per_weight=None, delay_shift=0.0, our_offset=0.0, noise=0.6e-3):
    """A cursor flat across the UI, optional echo and weight rows {k: volts}, one UI per 64 delay codes."""
    table = np.zeros((PHASES, LENGTH))
    inbound, echo_table, weight_table = table.copy(), table.copy(), table.copy()
    inbound[:, PRE] = cursor
    for k, value in (echo or {}).items():
        echo_table[:, k] = value
    for k, value in (per_weight or {}).items():
        weight_table[:, k] = value
    return PulseSet(
        corner="tt", route="long", ui=UI, pre=PRE, phases=PHASES,
        inbound=inbound, echo=echo_table, weight_ref=32, per_weight=weight_table,
        inbound_per_weight=table.copy(), tap=np.zeros((4, 2, PHASES, LENGTH)), offset=np.zeros(PHASES),
        our_offset=our_offset, threshold_step=2e-3, slicer_offset=np.zeros(6), delay_code=[0, 127],
        delay_time=np.array([0.0, 127 * UI / 64]) + delay_shift, noise=noise, jitter=0.0,
    )


def drifted(shift):
    pulses = synthetic("tt", "long")
    pulses.delay_time = pulses.delay_time + shift * UI
    return pulses


# interpolation

def test_between_ends_and_midway():
    start, end = flat(cursor=40e-3), flat(cursor=60e-3)
    assert rp.between(start, end, 0.0).inbound[0, PRE] == pytest.approx(40e-3)
    assert rp.between(start, end, 1.0).inbound[0, PRE] == pytest.approx(60e-3)
    assert rp.between(start, end, 0.5).inbound[0, PRE] == pytest.approx(50e-3)
    assert rp.between(start, end, 0.25).inbound[0, PRE] == pytest.approx(45e-3)


def test_delay_moves_by_its_drift_not_by_whole_turns():
    start = flat()
    end = flat(delay_shift=0.25 * UI + 2 * UI)
    assert rp.drift(start, end, 64) == pytest.approx(0.25 * UI)
    assert rp.between(start, end, 0.5).delay(64) == pytest.approx(start.delay(64) + 0.125 * UI)
    assert rp.between(start, end, 1.0).delay(64) == pytest.approx(start.delay(64) + 0.25 * UI)
    early = flat(delay_shift=-0.25 * UI)
    assert rp.drift(start, early, 64) == pytest.approx(-0.25 * UI)


def test_our_offset_takes_the_short_way_round():
    start, end = flat(our_offset=0.9 * UI), flat(our_offset=0.1 * UI)
    assert rp.between(start, end, 0.5).our_offset == pytest.approx(1.0 * UI)
    assert rp.between(end, start, 0.5).our_offset == pytest.approx(0.0, abs=1e-18)


def test_ends_of_another_route_or_fraction_are_refused():
    other = flat()
    other.route = "short"
    with pytest.raises(rp.RampError):
        rp.between(flat(), other, 0.5)
    with pytest.raises(rp.RampError):
        rp.between(flat(), flat(), 1.5)


# eye about the sampling point

def test_flat_eye_height_and_width():
    # the cursor falls to the next symbol over the last sixteenth of the UI, which closes a PAM4 eye a quarter
    # of the way into it
    heights, widths = rp.eye_about(flat(noise=0.0), dict(TRAINED, weight=32, taps=[0, 0, 0, 0], delay=32))
    assert heights == pytest.approx([80e-3] * 3, abs=20e-6)
    assert widths == pytest.approx([1 - 0.75 / 16] * 3, abs=1e-3)


def test_eye_width_is_the_run_through_the_sampling_point():
    pulses = synthetic("tt", "long")
    heights, widths = rp.eye_about(pulses, TRAINED)
    assert 0.40 < min(widths) < 0.50
    assert 50e-3 < min(heights) < 60e-3
    _, late = rp.eye_about(pulses, dict(TRAINED, delay=TRAINED["delay"] + 12))
    assert min(late) == pytest.approx(min(widths), abs=0.03)


# tracking

def test_medians_at_the_level_means():
    tracker = rp.Tracker.trained(flat(), dict(TRAINED, weight=32, taps=[0, 0, 0, 0], thresholds=[-40, 0, 40] * 2, delay=32))
    assert tracker.low == [-60, -20, 20] * 2
    assert tracker.high == [-20, 20, 60] * 2
    assert tracker.held == [True] * 4


def test_threshold_probe_steps_one_median_code_toward_the_level():
    pulses = flat()
    tracker = rp.Tracker.trained(pulses, dict(TRAINED, weight=32, taps=[0, 0, 0, 0], thresholds=[-40, 0, 40] * 2, delay=32))
    tracker.low[0], tracker.high[0] = -64, -17
    tracker.window(pulses)
    assert (tracker.low[0], tracker.high[0], tracker.thresholds[0]) == (-63, -18, -41)
    assert tracker.probe == 1


@pytest.mark.parametrize("residue, moved", [(0.5e-3, -1), (-0.5e-3, 1), (0.01e-3, 0)])
def test_weight_steps_toward_the_null(residue, moved):
    pulses = flat(echo={PRE: residue}, per_weight={PRE: 0.35e-3})
    tracker = rp.Tracker.trained(pulses, dict(TRAINED, weight=32, taps=[0, 0, 0, 0], thresholds=[-40, 0, 40] * 2, delay=32))
    tracker.loops(pulses)
    assert tracker.weight == 32 + moved


@pytest.mark.parametrize("shift, sign", [(0.1, -1), (-0.1, 1)])
def test_phase_steps_toward_the_cleaner_side(shift, sign):
    start = synthetic("tt", "long")
    tracker = rp.Tracker.trained(start, TRAINED)
    assert 10 <= tracker.eye_half <= 20
    moved = drifted(shift)
    tracker.window(moved)
    assert tracker.delay == TRAINED["delay"] + sign
    for _ in range(24):
        tracker.window(moved)

    # 0.1 UI is 6.25 ps, about 6.5 codes of the synthetic delay line here
    assert sign * (tracker.delay - TRAINED["delay"]) in range(4, 10)
    assert tracker.restores == 0


def test_phase_holds_without_drift():
    start = synthetic("tt", "long")
    tracker = rp.Tracker.trained(start, TRAINED)
    for _ in range(12):
        tracker.window(start)
    assert abs(tracker.delay - TRAINED["delay"]) <= 1


def test_ramp_follows_a_known_drift_and_returns():
    start, end = synthetic("tt", "long"), drifted(-0.2)
    points, tracker = rp.ramp(start, end, TRAINED, steps=4, windows=6, scan=8)
    assert [p.fraction for p in points] == pytest.approx([0, 0.25, 0.5, 0.75, 1, 0.75, 0.5, 0.25, 0])
    assert points[4].delay - TRAINED["delay"] in range(9, 17)
    assert abs(points[-1].delay - TRAINED["delay"]) <= 2
    assert min(p.height for p in points) > 40e-3
    frozen, _ = rp.ramp(start, end, TRAINED, steps=1, windows=0, scan=8, back=False)
    assert frozen[-1].height < 20e-3


# the smallest over a ramp

def point(height, width):
    return rp.Point(fraction=0.0, height=height, width=width, delay=64, weight=32, taps=[0] * 4, thresholds=[0] * 6)


def test_smallest_in_both_orders():
    first, second = point(3e-3, 0.30), point(5e-3, 0.10)
    for points in ([first, second], [second, first]):
        lowest, narrowest = rp.smallest(points)
        assert lowest is first
        assert narrowest is second


def test_smallest_of_nothing_fails():
    with pytest.raises(rp.RampError):
        rp.smallest([])


# files

def test_pulse_files_round_trip(tmp_path):
    save(flat(), tmp_path / "a.json")
    save(flat(cursor=50e-3), tmp_path / "b.json")
    start, end = rp.load_pair(load, tmp_path / "a.json", tmp_path / "b.json")
    assert rp.between(start, end, 0.5).inbound[0, PRE] == pytest.approx(45e-3)


def test_missing_pulse_file_fails(tmp_path):
    save(flat(), tmp_path / "a.json")
    with pytest.raises(rp.RampError, match="no pulse file"):
        rp.load_pair(load, tmp_path / "a.json", tmp_path / "missing.json")


@pytest.mark.parametrize("name", ["ramp_pulses_garbled.json", "ramp_pulses_short_table.json"])
def test_garbled_pulse_file_fails(tmp_path, name):
    save(flat(), tmp_path / "a.json")
    with pytest.raises(rp.RampError):
        rp.load_pair(load, tmp_path / "a.json", CASES / name)


def bench_ends(tmp_path, broken=None):
    ends = {}
    for route in ("long", "short"):
        for name in ("cold", "hot"):
            path = tmp_path / f"{route}_{name}.json"
            save(synthetic("tt", route), path)
            ends[route, name] = None, CASES / broken if (route, name) == ("long", "hot") and broken else path
    return ends


def test_failed_bring_up_fails_the_bench(tmp_path, monkeypatch):
    def train(chain_lane, pulses):
        if pulses.route == "long":
            raise bench_ramp.lane.LaneError("the logic's bring-up ended in failure codes 0x76")
        return dict(TRAINED, cycles=26136)

    monkeypatch.setattr(bench_ramp, "characterise", lambda corner, args: (bench_ends(tmp_path), []))
    monkeypatch.setattr(bench_ramp.lane, "train", train)
    with pytest.raises(ch.ChainError, match="long route, cold end: .*0x76.*least-squares codes 61.6 mV"):
        bench_ramp.run(SimpleNamespace(folder=tmp_path), SimpleNamespace())


def test_bench_takes_the_smallest_of_both_routes(tmp_path, monkeypatch):
    cycles = {"long": 26136, "short": 42372}
    short_ramp = rp.ramp
    monkeypatch.setattr(bench_ramp, "characterise", lambda corner, args: (bench_ends(tmp_path), []))
    monkeypatch.setattr(bench_ramp.lane, "train",
                        lambda chain_lane, pulses: dict(TRAINED, cycles=cycles[pulses.route], attempts=1))
    monkeypatch.setattr(bench_ramp.rp, "ramp", lambda start, end, codes: short_ramp(start, end, codes, steps=1, windows=2, scan=4))
    figures = bench_ramp.run(SimpleNamespace(folder=tmp_path), SimpleNamespace())
    assert figures["reset_to_trained_us"] == pytest.approx(42.372)
    assert figures["ramp_height_mV"] == pytest.approx(min(figures["long_height_mV"], figures["short_height_mV"]))
    assert figures["long_height_mV"] < figures["short_height_mV"]
    assert figures["ramp_width_UI"] == pytest.approx(figures["long_width_UI"])
    assert figures["long_clock_drift_UI"] == pytest.approx(0.0)
    assert (tmp_path / "ramp_short_from_hot.csv").is_file()


def test_garbled_pulse_file_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_ramp, "characterise",
                        lambda corner, args: (bench_ends(tmp_path, "ramp_pulses_garbled.json"), []))
    monkeypatch.setattr(bench_ramp.lane, "train", lambda chain_lane, pulses: dict(TRAINED, cycles=26136))
    with pytest.raises(ch.ChainError, match="not a readable pulse file"):
        bench_ramp.run(SimpleNamespace(folder=tmp_path), SimpleNamespace())


def test_failed_characterisation_fails_the_bench(tmp_path, monkeypatch):
    ends = bench_ends(tmp_path)
    del ends["short", "cold"]
    monkeypatch.setattr(bench_ramp, "characterise",
                        lambda corner, args: (ends, ["short route, cold end: the operating point of chain_a did not solve"]))
    monkeypatch.setattr(bench_ramp.lane, "train", lambda chain_lane, pulses: dict(TRAINED, cycles=26136))
    with pytest.raises(ch.ChainError, match="short route, cold end: the operating point"):
        bench_ramp.run(SimpleNamespace(folder=tmp_path), SimpleNamespace())


# ends

def test_end_header_replaces_temperature_and_supply():
    text = bench_ramp.end_header(CASES / "ramp_header.spice", 105.0, 0.735)
    assert ".temp 105\n" in text and ".param vdd=0.735\n" in text
    assert ".temp 27" not in text and "vdd=0.7\n" not in text
    assert ".param rspread=0.85" in text


def test_header_without_a_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(ch.ChainError, match="vdd"):
        bench_ramp.end_header(header, 0.0, 0.665)


def test_fine_window_is_the_run_nearest_the_trained_code():
    pulses = synthetic("tt", "long")
    assert rp.fine_half_width(pulses, TRAINED) == 15
    assert rp.fine_half_width(pulses, dict(TRAINED, delay=111)) == 15

    # the flat cursor closes over codes 61 to 64 and 125 to 128 of each 64-code UI, so codes 64 to 124 are clean
    assert rp.fine_half_width(flat(), dict(TRAINED, weight=32, taps=[0, 0, 0, 0], thresholds=[-40, 0, 40] * 2)) == 30
