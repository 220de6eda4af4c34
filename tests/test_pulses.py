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


# level terms, compression and the offset at a weight

def test_older_files_load_with_the_level_terms_at_zero():
    pulses = small()
    for name in ("offset_per_weight", *pl.LEVEL_TERMS):
        assert np.array_equal(getattr(pulses, name), np.zeros(2)), name
    assert (pulses.echo_cursor, pulses.residue) == (0, 0.0)
    assert pulses.level_terms([3, -1], [1, 1], [3, 3], [0.0, 0.5 * UI], linear=[0.1, -0.05]) == pytest.approx([0, 0])


def test_level_terms_round_trip(tmp_path):
    record = fields_of_small()
    record.update(level_q3=[-0.3e-3, -0.2e-3], cube_gain=[-2.0, -1.5], offset_per_weight=[-5e-5, 5e-5],
                  echo_cursor=2, residue=1.5e-3)
    pl.save(pl.PulseSet(**record), tmp_path / "set.json")
    again = pl.load(tmp_path / "set.json")
    assert again.level_q3 == pytest.approx([-0.3e-3, -0.2e-3]) and again.cube_gain == pytest.approx([-2.0, -1.5])
    assert again.offset_per_weight == pytest.approx([-5e-5, 5e-5])
    assert (again.echo_cursor, again.residue) == (2, 1.5e-3)


@pytest.mark.parametrize("name, field", [
    ("pulses_short_level_table.json", "level_q2"),
    ("pulses_garbled_offset_per_weight.json", "offset_per_weight"),
])
def test_a_short_or_garbled_level_field_fails_to_load(name, field):
    with pytest.raises(pl.PulseError, match=field):
        pl.load(CASES / name)


@pytest.mark.parametrize("field, value", [("echo_cursor", 3), ("echo_cursor", 1.5), ("ours_q2", [0.0, np.nan]),
                                          ("residue", -1e-3), ("cube_gain", [[0.0, 0.0]])])
def test_level_fields_are_checked(field, value):
    record = fields_of_small()
    record[field] = value
    with pytest.raises(pl.PulseError, match=field):
        pl.PulseSet(**record)


def test_residue_above_the_fraction_of_the_cursor_fails():
    # the cursor's peak in the small set is 45 mV
    record = fields_of_small()
    record["residue"] = 0.98 * pl.RESIDUE_FRACTION * 45e-3
    pl.PulseSet(**record)
    record["residue"] = 1.02 * pl.RESIDUE_FRACTION * 45e-3
    with pytest.raises(pl.PulseError, match="residue of the fit"):
        pl.PulseSet(**record)


def levelled(**terms):
    record = fields_of_small()
    record.update({name: [value, value] for name, value in terms.items()})
    return pl.PulseSet(**record)


@pytest.mark.parametrize("now, q2, q3", [(-3, 4, -2.4), (-1, -4, 7.2), (1, -4, -7.2), (3, 4, 2.4)])
def test_level_terms_use_the_orthogonal_pam4_terms(now, q2, q3):
    pulses = levelled(level_q2=0.8e-3, level_q3=-0.3e-3, post_q2=0.25e-3, post_q3=-0.1e-3, ours_q2=-0.2e-3)
    for before, ours in ((1, 3), (-3, -1)):
        expected = 0.8e-3 * q2 - 0.3e-3 * q3 + (0.25e-3 * q2 - 0.1e-3 * q3) * before - 0.2e-3 * now * (ours ** 2 - 5)
        assert pulses.level_terms([now], [before], [ours], [0.3 * UI])[0] == pytest.approx(expected, abs=1e-12)


def test_level_terms_follow_the_phase():
    record = fields_of_small()
    record["level_q2"] = [1e-3, 3e-3]
    pulses = pl.PulseSet(**record)
    assert pulses.level_terms([3, 3], [0, 0], [1, 1], [0.0, 0.25 * UI])[0] == pytest.approx(4e-3)
    assert pulses.level_terms([3], [0], [1], [0.25 * UI])[0] == pytest.approx(8e-3)


def test_compression_is_added_on_the_linear_samples():
    pulses = levelled(square_gain=-0.03, cube_gain=-2.0, level_q2=1e-3)
    linear = np.array([0.15, -0.15, 0.05])
    total = linear + 1e-3 * 4
    expected = 4e-3 - 0.03 * total ** 2 - 2.0 * total ** 3
    assert pulses.level_terms([3, 3, 3], [0, 0, 0], [1, 1, 1], [0.0] * 3, linear=linear) == pytest.approx(expected, abs=1e-12)


def test_compression_holds_at_its_turning_point():
    # the slope of x - 2 x^3 reaches zero at 0.408 V
    turning = 1 / np.sqrt(6)
    values = pl.compressed(np.array([0.3, turning, 0.6, -0.6]), 0.0, -2.0)
    peak = turning - 2 * turning ** 3
    assert values == pytest.approx([0.3 - 2 * 0.027, peak, peak, -peak])


@pytest.mark.parametrize("weight, expected", [(40, 1.6e-3 - 8 * 50e-6), (24, 1.6e-3 + 8 * 50e-6), (32, 1.6e-3)])
def test_offset_moves_with_the_weight(weight, expected):
    record = fields_of_small()
    record.update(offset=[1.6e-3, 1.6e-3], offset_per_weight=[-50e-6, -50e-6])
    assert pl.PulseSet(**record).offset_at(weight, [0.1 * UI])[0] == pytest.approx(expected)
