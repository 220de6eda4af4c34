import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb"), str(ROOT / "bench")]

import hybrid as hy  # noqa: E402
from eyes import EyeError, table_null, table_null_misses, table_rms  # noqa: E402
from model.pulses import load, synthetic  # noqa: E402

CASES = ROOT / "tests/cases"
RECORDED = {"tt": (17, 4), "ss_cold": (23, 5), "ss_hot": (33, 5), "ff_hot": (16, 4)}


def linear_set(weight, rp, sign=1.0):
    """A synthetic set whose echo vanishes exactly at a weight and trim. The trim moves the difference of the
    weight's pulse rolled four phases either way."""
    pulses = synthetic("tt", "long")
    per_rp = sign * 0.4e-3 * (np.roll(pulses.per_weight, 4, axis=0) - np.roll(pulses.per_weight, -4, axis=0)) / 0.35e-3
    echo = -(weight - pulses.weight_ref) * pulses.per_weight - (rp - pulses.rp_ref) * per_rp
    return dataclasses.replace(pulses, echo=echo, per_rp=per_rp)


@pytest.mark.parametrize("corner", sorted(RECORDED))
def test_recorded_sets_give_the_bench_codes(corner):
    pulses = load(CASES / f"hybrid_pulses_{corner}.json")
    null = table_null(pulses)
    assert (null["weight"], null["rp"]) == RECORDED[corner]
    assert {"weight": null["weight"], "rp": null["rp"]} == hy.standin_codes(pulses)


@pytest.mark.parametrize("sign, rp", [(1.0, 6), (-1.0, 6), (1.0, 2), (-1.0, 2)])
def test_null_of_a_linear_echo(sign, rp):
    pulses = linear_set(39.3, rp, sign)
    null = table_null(pulses)
    assert (null["weight"], null["rp"]) == (39, rp)
    assert null["rms"] == pytest.approx(table_rms(pulses, 39, rp), rel=1e-12)
    assert null["rms"] == pytest.approx(0.3 * np.sqrt(np.mean(pulses.per_weight ** 2)), rel=1e-6)


def test_null_past_the_dac_is_held_at_its_end():
    null = table_null(linear_set(70.0, 5))
    assert (null["weight"], null["rp"]) == (63, 5)


def test_set_without_a_weight_slope_fails():
    pulses = linear_set(39.3, 6)
    with pytest.raises(EyeError, match="moves nothing"):
        table_null(dataclasses.replace(pulses, per_weight=np.zeros_like(pulses.per_weight)))


def test_judge_passes_the_null_and_a_weight_one_code_off():
    pulses = linear_set(39.3, 6)
    for weight in (38, 39, 40):
        notes = []
        assert table_null_misses(pulses, {"weight": weight, "rp": 6}, notes) == []
        assert "least squares weight 39 hyb_rp 6" in notes[0]


def test_judge_weighs_other_codes_by_their_rms():
    pulses = load(CASES / "hybrid_pulses_tt.json")
    # the null is weight 17 at trim 4; weight 19 there leaves 1.253 times its rms, trim 5 at weight 17 2.62 times
    assert table_null_misses(pulses, {"weight": 16, "rp": 4}, []) == []
    misses = table_null_misses(pulses, {"weight": 19, "rp": 4}, [])
    assert misses and "1.25 times" in misses[0]
    misses = table_null_misses(pulses, {"weight": 17, "rp": 5}, [])
    assert misses and "2.62 times" in misses[0]


def test_judge_order_of_two_trims():
    # the same weight error on either side of the trim's null misses the same way
    for sign in (1.0, -1.0):
        pulses = linear_set(39.3, 4, sign)
        assert table_null_misses(pulses, {"weight": 39, "rp": 4}, []) == []
        assert table_null_misses(pulses, {"weight": 39, "rp": 5}, []) != []
        assert table_null_misses(pulses, {"weight": 39, "rp": 3}, []) != []


@pytest.mark.parametrize("codes", [{"weight": 39}, {"rp": 6}, {"weight": 39.5, "rp": 6}, {"weight": 39, "rp": 8},
                                   {"weight": -1, "rp": 6}, {"weight": True, "rp": 6}, {"weight": "39", "rp": 6}])
def test_judge_refuses_garbled_codes(codes):
    with pytest.raises(EyeError):
        table_null_misses(linear_set(39.3, 6), codes, [])
