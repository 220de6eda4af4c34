import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import pulses as pl  # noqa: E402

UI = 62.5e-12


def small():
    return pl.load(CASES / "pulses_small.json")


def test_small_file_loads():
    pulses = small()
    assert (pulses.corner, pulses.route, pulses.phases, pulses.pre, pulses.length) == ("tt", "long", 2, 1, 3)
    assert pulses.tap.shape == (4, 2, 2, 3)
    assert pulses.noise == pytest.approx(0.6e-3) and pulses.jitter == pytest.approx(0.008)
    assert pulses.inbound[1, 1] == pytest.approx(0.045)


def test_round_trip(tmp_path):
    original = pl.synthetic("ss_cold", "short")
    pl.save(original, tmp_path / "set.json")
    again = pl.load(tmp_path / "set.json")
    for name in ("inbound", "echo", "per_weight", "inbound_per_weight", "tap", "offset", "slicer_offset",
                 "delay_code", "delay_time"):
        assert np.array_equal(getattr(original, name), getattr(again, name)), name
    for name in ("corner", "route", "ui", "pre", "phases", "weight_ref", "our_offset", "threshold_step",
                 "noise", "jitter"):
        assert getattr(original, name) == getattr(again, name), name


@pytest.mark.parametrize("name, field", [
    ("pulses_garbled.json", "readable"),
    ("pulses_no_echo.json", "echo"),
    ("pulses_nan_inbound.json", "inbound"),
    ("pulses_three_taps.json", "tap"),
    ("pulses_delay_backwards.json", "delay_time"),
])
def test_bad_file_fails_naming_the_field(name, field):
    with pytest.raises(pl.PulseError, match=field):
        pl.load(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(pl.PulseError):
        pl.load(tmp_path / "absent.json")


def test_save_refuses_a_broken_set(tmp_path):
    pulses = small()
    pulses.offset = np.array([np.nan, 0.0])
    with pytest.raises(pl.PulseError, match="offset"):
        pl.save(pulses, tmp_path / "broken.json")
    assert not (tmp_path / "broken.json").exists()


def fields_of_small():
    pulses = small()
    return {name: getattr(pulses, name) for name in pulses.__dataclass_fields__}


@pytest.mark.parametrize("field, value, message", [
    ("route", "medium", "route"),
    ("delay_code", [0, 64, 120], "delay_code"),
    ("delay_code", [0, 64, 64], "delay_code"),
    ("delay_time", [1e-11, 1e-11, 2e-11], "delay_time"),
    ("pre", 3, "pre"),
    ("weight_ref", 64, "weight_ref"),
    ("slicer_offset", [0.0] * 5, "slicer_offset"),
    ("per_weight", [[0.0] * 3], "per_weight"),
    ("threshold_step", -0.002, "threshold_step"),
])
def test_construction_checks(field, value, message):
    record = fields_of_small()
    record[field] = value
    with pytest.raises(pl.PulseError, match=message):
        pl.PulseSet(**record)


def test_delay_table_is_linear_between_codes():
    pulses = small()
    assert pulses.delay(0) == pytest.approx(18e-12)
    assert pulses.delay(32) == pytest.approx((18e-12 + 75e-12) / 2)
    assert pulses.delay(127) == pytest.approx(132e-12)


def test_thresholds_include_slicer_offsets():
    pulses = small()
    levels = pulses.thresholds([-40, 0, 40, -40, 0, 41])
    assert levels == pytest.approx([-0.077, -0.002, 0.081, -0.080, -0.004, 0.084])


def test_weight_and_taps_apply_to_their_tables():
    pulses = pl.synthetic()
    ref = pulses.weight_ref
    assert np.allclose(pulses.inbound_at(ref + 3), pulses.inbound + 3 * pulses.inbound_per_weight)
    expected = pulses.echo - 2 * pulses.per_weight + 5 * pulses.tap[1, 1] - 7 * pulses.tap[3, 1]
    assert np.allclose(pulses.echo_at(ref - 2, [0, 5, 0, -7], 1), expected)
    assert np.allclose(pulses.echo_at(ref, [0, 0, 0, 0], 0, scale=3.0), 3 * pulses.echo)
    assert np.allclose(pulses.echo_at(ref + 1, [0, 0, 0, 0], 0, scale=3.0), 3 * pulses.echo + pulses.per_weight)


def table():
    return np.array([[1.0, 10.0, 100.0], [2.0, 20.0, 200.0], [3.0, 30.0, 300.0], [4.0, 40.0, 400.0]])


def test_rows_at_table_phases_and_between():
    values, shift = pl.rows(table(), [0.0, UI / 4, 1.5 * UI / 4], UI)
    assert np.allclose(values[0], [1, 10, 100]) and np.allclose(values[1], [2, 20, 200])
    assert np.allclose(values[2], [2.5, 25, 250])
    assert list(shift) == [0, 0, 0]


def test_rows_wrap_into_the_next_tap_and_symbol():
    values, shift = pl.rows(table(), [3.5 * UI / 4, UI + UI / 4, -UI + UI / 4], UI)
    assert np.allclose(values[0], [(4 + 10) / 2, (40 + 100) / 2, 400 / 2])
    assert np.allclose(values[1], [2, 20, 200]) and np.allclose(values[2], [2, 20, 200])
    assert list(shift) == [0, 1, -1]


def test_phase_value_is_periodic():
    offsets = np.array([1.0, 2.0, 3.0, 4.0])
    assert pl.phase_value(offsets, [UI / 4, 3.5 * UI / 4, UI + UI / 8], UI) == pytest.approx([2.0, 2.5, 1.5])


@pytest.mark.parametrize("codes, name", [
    ((64, [0] * 4, 0, [0] * 6, 0), "weight"),
    ((-1, [0] * 4, 0, [0] * 6, 0), "weight"),
    ((0, [32, 0, 0, 0], 0, [0] * 6, 0), "taps"),
    ((0, [0, 0, 0], 0, [0] * 6, 0), "taps"),
    ((0, [0] * 4, 2, [0] * 6, 0), "half"),
    ((0, [0] * 4, True, [0] * 6, 0), "half"),
    ((0, [0] * 4, 0, [0, 0, 0, 0, 0, 128], 0), "thresholds"),
    ((0, [0] * 4, 0, [0] * 6, 128), "delay"),
    ((0, [0] * 4, 0, [0] * 6, 1.5), "delay"),
    ((0, [0] * 4, 0, [0] * 6, None), "delay"),
])
def test_codes_out_of_range_are_refused(codes, name):
    with pytest.raises(pl.CodeError, match=name):
        pl.check_codes(*codes)


def test_codes_at_their_ends_pass():
    assert pl.check_codes(63, [-31, 31, 0, 0], 1, [-127, 127, 0, 0, 0, 0], 127) == (
        63, [-31, 31, 0, 0], 1, [-127, 127, 0, 0, 0, 0], 127)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_hot"])
@pytest.mark.parametrize("route", ["long", "short"])
def test_synthetic_sets_are_plausible(corner, route):
    pulses = pl.synthetic(corner, route)
    cursor = pulses.inbound[:, pulses.pre].max()
    assert 38e-3 < cursor < 58e-3
    assert 1.8e-3 < pulses.threshold_step < 2.2e-3
    assert 0.5e-3 < np.abs(pulses.echo).max() < 6e-3
    assert np.abs(pulses.slicer_offset).max() < 15e-3
    span = pulses.delay_time[-1] - pulses.delay_time[0]
    assert 1.8 * UI < span < 2.6 * UI


def test_synthetic_typical_set_matches_its_description():
    pulses = pl.synthetic("tt", "long")
    assert pulses.inbound[:, pulses.pre].max() == pytest.approx(45e-3, rel=0.01)
    assert pulses.threshold_step == 2e-3
    assert (pulses.delay(127) - pulses.delay(0)) / 127 == pytest.approx(0.9e-12)
    assert pulses.delay(127) - pulses.delay(0) == pytest.approx(114.3e-12)
    assert pulses.noise == 0.6e-3 and pulses.jitter == 0.008


def test_synthetic_corners_differ():
    typical, slow = pl.synthetic("tt"), pl.synthetic("ss_cold")
    assert not np.allclose(typical.inbound, slow.inbound, rtol=1e-3, atol=0)
    assert not np.allclose(typical.echo, slow.echo, rtol=1e-3, atol=0)
    assert not np.allclose(typical.slicer_offset, slow.slicer_offset, rtol=1e-3, atol=0)
    assert not np.allclose(typical.delay_time, slow.delay_time, rtol=1e-3, atol=0)


def test_synthetic_refuses_an_unknown_corner():
    with pytest.raises(pl.PulseError, match="nokit"):
        pl.synthetic("nokit")
