import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from bench import decode_codes, sign_magnitude
from eyes import EyeError, levels_of, nearest_mid_range, open_windows
from model.pulses import synthetic

CODES = dict(weight=32, taps=[0, 0, 0, 0], half=0, thresholds=[-45, 0, 45, -45, 0, 45], delay=64)


def gated_pulses():
    """A clean 45 mV cursor that exists only for sampling instants 0.25 to 0.75 UI into the symbol,
    behind a delay line of exactly 1 ps a code."""
    pulses = synthetic("tt", "long", slicer_offset=np.zeros(6))
    phases = np.arange(pulses.phases) / pulses.phases
    inbound = np.zeros_like(pulses.inbound)
    inbound[(phases >= 0.25) & (phases < 0.75), pulses.pre] = 45e-3
    zero = np.zeros_like(pulses.echo)
    return dataclasses.replace(
        pulses, inbound=inbound, echo=zero, per_weight=zero, inbound_per_weight=zero,
        tap=np.zeros_like(pulses.tap), offset=np.zeros(pulses.phases), noise=0.0, jitter=0.0,
        delay_code=np.array([0, 127]), delay_time=np.array([0.0, 127e-12]))


def test_levels_and_bubble():
    # symbol 0 level 3, symbol 1 level 1, symbol 2 a bubble (middle without low)
    word = 0b111 | (0b001 << 3) | (0b010 << 6)
    assert levels_of(word)[:3] == [3, 1, -1]


def test_sign_magnitude_codes():
    assert sign_magnitude(0b100101, 6) == -5
    assert sign_magnitude(0b000101, 6) == 5
    vector = 37 | (0b100011 << 6) | (1 << 30) | (0b10010110 << 31) | (100 << 79)
    codes = decode_codes(vector)
    assert codes["weight"] == 37 and codes["taps"][0] == -3 and codes["half"] == 1
    assert codes["thresholds"][0] == -22 and codes["delay"] == 100


def test_windows_of_a_gated_pulse():
    # the outer level clears its 90 mV threshold where the cursor is above 30 mV, which the table's
    # linear edges give from 14.3 to 44.3 ps and again one UI later. The second window is nearer mid-range.
    windows = open_windows(gated_pulses(), CODES)
    assert [(a, b) for a, b in windows if b - a > 20] == windows
    assert len(windows) == 2
    assert abs(windows[0][0] - 15) <= 1 and abs(windows[0][1] - 44) <= 1
    assert abs(windows[1][0] - 77) <= 1 and abs(windows[1][1] - 106) <= 1
    assert nearest_mid_range(windows) == windows[1]


def test_nearest_window_in_the_other_order():
    # a far end 0.9 UI later moves both windows 6.25 ps up, and the first is now nearer mid-range
    windows = open_windows(gated_pulses(), CODES, far_phase=0.9)
    assert len(windows) == 2
    assert nearest_mid_range(windows) == windows[0]
    assert nearest_mid_range(list(reversed(windows))) == windows[0]


def test_missing_codes_and_closed_eye_fail():
    with pytest.raises(EyeError):
        open_windows(gated_pulses(), {k: v for k, v in CODES.items() if k != "thresholds"})
    with pytest.raises(EyeError):
        nearest_mid_range([])
