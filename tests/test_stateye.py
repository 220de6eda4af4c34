import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import fftconvolve
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model.link import Link  # noqa: E402
from model.pulses import CodeError, PulseError, PulseSet, load, synthetic  # noqa: E402
from model import stateye as se  # noqa: E402
from model.pulses import AMPLITUDES, q2, q3  # noqa: E402
from model.stateye import Eye, eye, open_widths, reference_codes  # noqa: E402

UI = 62.5e-12
PHASES = 16
LENGTH = 6
PRE = 2
CURSOR = 40e-3
STEP = 10e-6
Q_1E12 = 7.0345
Q_1E6 = 4.7534


def flat(isi=None, echo=None, noise=0.0, jitter=0.0):
    """A cursor flat across the UI, optional ISI and echo taps {k: volts}, one UI per 64 delay codes."""
    table = np.zeros((PHASES, LENGTH))
    inbound, echo_table = table.copy(), table.copy()
    inbound[:, PRE] = CURSOR
    for k, value in (isi or {}).items():
        inbound[:, k] = value
    for k, value in (echo or {}).items():
        echo_table[:, k] = value
    return PulseSet(
        corner="tt", route="long", ui=UI, pre=PRE, phases=PHASES,
        inbound=inbound, echo=echo_table, weight_ref=32, per_weight=table.copy(),
        inbound_per_weight=table.copy(), tap=np.zeros((4, 2, PHASES, LENGTH)), offset=np.zeros(PHASES),
        our_offset=0.0, threshold_step=2e-3, slicer_offset=np.zeros(6), delay_code=[0, 127],
        delay_time=[0.0, 127 * UI / 64], noise=noise, jitter=jitter,
    )


def codes(weight=32, taps=(0, 0, 0, 0), half=0, thresholds=(-40, 0, 40, -40, 0, 40), delay=32, far_phase=0.0):
    return dict(weight=weight, taps=list(taps), half=half, thresholds=list(thresholds), delay=delay,
                far_phase=far_phase)


# known answers

def test_single_cursor_gives_the_textbook_eye():
    result = eye(flat(), codes())
    assert result.height == pytest.approx([2 * CURSOR] * 3, abs=1e-9)
    assert result.width == pytest.approx([1.0] * 3)
    assert result.margin == pytest.approx([CURSOR] * 6, abs=1e-9)


@pytest.mark.parametrize("k, h", [(PRE + 1, 4.3e-3), (PRE + 1, -4.3e-3), (PRE - 1, 2.7e-3), (PRE + 3, 6.1e-3)])
def test_one_isi_tap_closes_every_eye_by_six_times_its_size(k, h):
    # the neighbour's amplitude reaches 3|h| above and below, so both edges move by 3|h|
    result = eye(flat(isi={k: h}), codes())
    assert result.height == pytest.approx([2 * CURSOR - 6 * abs(h)] * 3, abs=STEP)


def test_isi_taps_add_in_the_worst_case():
    result = eye(flat(isi={PRE - 1: 1.1e-3, PRE + 1: -3.2e-3, PRE + 2: 0.9e-3}), codes())
    assert result.height == pytest.approx([2 * CURSOR - 6 * (1.1e-3 + 3.2e-3 + 0.9e-3)] * 3, abs=3 * STEP)


def test_echo_closes_like_isi_and_the_weight_nulls_it():
    e = 3.0e-3
    pulses = flat(echo={PRE: e})
    pulses.per_weight[:, PRE] = -e / 5
    assert eye(pulses, codes(weight=32)).height == pytest.approx([2 * CURSOR - 6 * e] * 3, abs=STEP)
    assert eye(pulses, codes(weight=37)).height == pytest.approx([2 * CURSOR] * 3, abs=STEP)
    assert eye(pulses, codes(weight=27)).height == pytest.approx([2 * CURSOR - 12 * e] * 3, abs=STEP)


def test_fir_tap_nulls_a_lagged_echo_with_its_half_select():
    e = 2.0e-3
    pulses = flat(echo={PRE + 1: e})
    pulses.tap[1, 1, :, PRE + 1] = -e / 4
    assert eye(pulses, codes(taps=(0, 4, 0, 0), half=1)).height == pytest.approx([2 * CURSOR] * 3, abs=STEP)
    assert eye(pulses, codes(taps=(0, -4, 0, 0), half=1)).height == pytest.approx([2 * CURSOR - 12 * e] * 3, abs=STEP)
    assert eye(pulses, codes(taps=(0, 4, 0, 0), half=0)).height == pytest.approx([2 * CURSOR - 6 * e] * 3, abs=STEP)


def with_terms(pulses, **terms):
    for name, value in terms.items():
        setattr(pulses, name, np.full(PHASES, value))
    return pulses


@pytest.mark.parametrize("c2, c3", [(0.5e-3, 0.0), (-0.5e-3, 0.0), (1.0e-3, 0.0), (0.0, 0.2e-3), (0.0, -0.2e-3)])
def test_each_level_has_its_own_cursor(c2, c3):
    # q2 is 4 at the outer levels and -4 at the inner, q3 is -2.4, 7.2, -7.2 and 2.4 from the bottom level up
    result = eye(with_terms(flat(), level_q2=c2, level_q3=c3), codes())
    expected = [2 * CURSOR - 8 * c2 + 9.6 * c3, 2 * CURSOR - 14.4 * c3, 2 * CURSOR + 8 * c2 + 9.6 * c3]
    assert result.height == pytest.approx(expected, abs=STEP)
    means = (result.bottom + result.top) / 2
    assert means == pytest.approx([-3 * CURSOR + 4 * c2 - 2.4 * c3, -CURSOR - 4 * c2 + 7.2 * c3,
                                   CURSOR - 4 * c2 - 7.2 * c3, 3 * CURSOR + 4 * c2 + 2.4 * c3], abs=STEP)


@pytest.mark.parametrize("d2, inner, outer", [(0.25e-3, 1e-3, 3e-3), (-0.25e-3, 3e-3, 1e-3), (0.5e-3, 0.0, 4e-3)])
def test_first_post_cursor_follows_the_decided_level(d2, inner, outer):
    # the post-cursor of 2 mV becomes 2 mV + d2 q2 for the level being decided
    result = eye(with_terms(flat(isi={PRE + 1: 2e-3}), post_q2=d2), codes())
    expected = [2 * CURSOR - 3 * (inner + outer), 2 * CURSOR - 6 * inner, 2 * CURSOR - 3 * (inner + outer)]
    assert result.height == pytest.approx(expected, abs=2 * STEP)


def test_our_q2_term_grows_with_the_decided_level():
    # with echo e at the echo's cursor, our symbol b adds e b + g a (b^2 - 5) to level a
    e, g = 1e-3, 0.2e-3
    pulses = with_terms(flat(echo={PRE: e}), ours_q2=g)
    pulses.echo_cursor = PRE
    result = eye(pulses, codes())
    ours = np.array([-3.0, -1.0, 1.0, 3.0])
    added = [e * ours + g * a * (ours ** 2 - 5) for a in (-3, -1, 1, 3)]
    assert result.bottom == pytest.approx([a * CURSOR + min(x) for a, x in zip((-3, -1, 1, 3), added)], abs=STEP)
    assert result.top == pytest.approx([a * CURSOR + max(x) for a, x in zip((-3, -1, 1, 3), added)], abs=STEP)
    flipped = eye(with_terms(pulses, ours_q2=-g), codes())
    assert flipped.bottom[3] - result.bottom[3] == pytest.approx(-2.0e-3, abs=2 * STEP)


def test_compression_bends_the_levels():
    result = eye(with_terms(flat(), cube_gain=-2.0), codes())

    def bent(x):
        return x - 2.0 * x ** 3

    assert result.bottom == pytest.approx([bent(a * CURSOR) for a in (-3, -1, 1, 3)], abs=STEP)
    expected = [bent(-CURSOR) - bent(-3 * CURSOR), 2 * bent(CURSOR), bent(3 * CURSOR) - bent(CURSOR)]
    assert result.height == pytest.approx(expected, abs=STEP)


@pytest.mark.parametrize("weight, move", [(40, -0.4e-3), (24, 0.4e-3)])
def test_offset_moves_with_the_weight_in_the_eye(weight, move):
    pulses = flat()
    pulses.offset = np.full(PHASES, 1e-3)
    pulses.offset_per_weight = np.full(PHASES, -50e-6)
    result = eye(pulses, codes(weight=weight))
    assert result.bottom == pytest.approx([a * CURSOR + 1e-3 + move for a in (-3, -1, 1, 3)], abs=STEP)


def test_noise_closes_each_side_by_the_gaussian_factor():
    sigma = 0.6e-3
    single = eye(flat(noise=sigma), codes())
    double = eye(flat(noise=2 * sigma), codes())
    assert single.height == pytest.approx([2 * CURSOR - 2 * Q_1E12 * sigma] * 3, abs=2e-6)
    assert single.height - double.height == pytest.approx([2 * Q_1E12 * sigma] * 3, rel=0.01)


def test_target_rate_sets_the_gaussian_factor():
    sigma = 1e-3
    result = eye(flat(noise=sigma), codes(), target=1e-6)
    assert result.height == pytest.approx([2 * CURSOR - 2 * Q_1E6 * sigma] * 3, abs=2e-6)


def sloped(offset_slope):
    """Cursor rising by 20 mV per UI through 40 mV at mid-UI, with an offset sloped as given (V per UI)."""
    pulses = flat()
    position = (np.arange(PHASES) / PHASES - 0.5)
    pulses.inbound[:, PRE] = CURSOR + 20e-3 * position
    pulses.offset = offset_slope * position
    return pulses


def test_jitter_closes_the_outer_eyes_more():
    # noiseless, the target falls on the outermost jitter node at 7 sigma
    sigma = 0.02
    shift = 7 * sigma * 20e-3
    result = eye(sloped(0.0), codes(), jitter=sigma)
    assert result.height == pytest.approx([2 * CURSOR - 4 * shift, 2 * CURSOR - 2 * shift, 2 * CURSOR - 4 * shift],
                                          abs=2 * STEP)
    assert result.smallest_height == pytest.approx(2 * CURSOR - 4 * shift, abs=2 * STEP)


@pytest.mark.parametrize("offset_slope, worst", [(20e-3, 2), (-20e-3, 0)])
def test_smallest_eye_is_picked_in_either_order(offset_slope, worst):
    # the offset adds its slope to every level, so one outer eye moves twice and the other not at all
    sigma = 0.02
    shift = 7 * sigma * 20e-3
    result = eye(sloped(offset_slope), codes(), jitter=sigma)
    expected = np.full(3, 2 * CURSOR - 2 * shift)
    expected[worst] = 2 * CURSOR - 6 * shift
    assert result.height == pytest.approx(expected, abs=2 * STEP)
    assert result.smallest_height == pytest.approx(expected[worst], abs=2 * STEP)
    assert int(np.argmin(result.height)) == worst


@pytest.mark.parametrize("thresholds, worst, margin", [
    ((-30, 0, 40, -40, 0, 40), 0, 20e-3),
    ((-40, 0, 40, -40, 0, 50), 5, 20e-3),
    ((-40, 3, 40, -40, 0, 40), 1, 34e-3),
])
def test_worst_slicer_margin_in_either_order(thresholds, worst, margin):
    result = eye(flat(), codes(thresholds=thresholds))
    assert result.worst_slicer == worst
    assert result.worst_margin == pytest.approx(margin, abs=1e-9)


def test_slicer_offset_enters_the_margin():
    pulses = flat()
    pulses.slicer_offset = np.array([0.0, 0.0, 0.0, 0.0, -7e-3, 0.0])
    result = eye(pulses, codes())
    assert result.worst_slicer == 4 and result.worst_margin == pytest.approx(33e-3, abs=1e-9)


def test_threshold_outside_the_eye_has_a_negative_margin():
    result = eye(flat(), codes(thresholds=(-40, 0, 70, -40, 0, 40)))
    assert result.margin[2] == pytest.approx(-20e-3, abs=1e-9)


def test_far_phase_moves_the_inbound_instant_and_not_the_echo():
    pulses = sloped(0.0)
    pulses.echo[:, PRE] = np.linspace(0.0, 3e-3, PHASES)
    moved = eye(pulses, codes(delay=16, far_phase=0.25), jitter=0.0)
    same_far = eye(pulses, codes(delay=32, far_phase=0.0), jitter=0.0)
    same_ours = eye(pulses, codes(delay=16, far_phase=0.0), jitter=0.0)
    assert moved.residue == pytest.approx(same_ours.residue)
    assert moved.residue != pytest.approx(same_far.residue)
    assert moved.height[1] == pytest.approx(2 * CURSOR - 2 * moved.residue, abs=STEP)


# widths from an eye scan

def test_width_of_a_run_is_interpolated_at_its_ends():
    scan = np.zeros((8, 3))
    scan[:, 0] = [-1, 1, 3, 3, 1, -1, -1, -1]
    scan[:, 1] = [1, -1, -1, -1, -1, -1, 1, 3]
    scan[:, 2] = -1
    widths = open_widths(scan)
    assert widths == pytest.approx([(3 + 0.5 + 0.5) / 8, (2 + 0.5 + 0.5) / 8, 0.0])


@pytest.mark.parametrize("first, second", [(2, 4), (4, 2)])
def test_longest_run_is_taken_in_either_order(first, second):
    opening = -np.ones(12)
    opening[1:1 + first] = 1.0
    opening[7:7 + second] = 1.0
    scan = np.repeat(opening[:, None], 3, axis=1)
    assert open_widths(scan) == pytest.approx([(max(first, second) - 1 + 1.0) / 12] * 3)


@pytest.mark.parametrize("order", [(20e-3, 30e-3, 40e-3), (40e-3, 30e-3, 20e-3)])
def test_smallest_figures_in_either_order(order):
    result = Eye(height=np.array(order), width=np.array(order) * 10, peak=np.array(order),
                 margin=np.array(order + order), residue=0.0, scan=np.zeros((4, 3)))
    assert result.smallest_height == pytest.approx(20e-3)
    assert result.smallest_width == pytest.approx(0.2)
    assert result.worst_slicer == (0 if order[0] < order[2] else 2)


# inputs

def test_garbled_pulse_file_fails():
    with pytest.raises(PulseError):
        load(CASES / "pulses_garbled.json")


def test_codes_out_of_range_fail():
    with pytest.raises(CodeError):
        eye(flat(), codes(weight=64))
    with pytest.raises(CodeError):
        eye(flat(), codes(taps=(0, 0, 32, 0)))


def test_missing_code_fails():
    partial = codes()
    del partial["delay"]
    with pytest.raises(CodeError, match="delay"):
        eye(flat(), partial)


# synthetic sets and the link

@pytest.mark.parametrize("route", ["long", "short"])
def test_reference_codes_null_the_echo(route):
    pulses = synthetic("tt", route)
    trained = reference_codes(pulses)
    untrained = dict(trained, weight=pulses.weight_ref, taps=[0, 0, 0, 0])
    good, poor = eye(pulses, trained), eye(pulses, untrained)
    assert good.residue < 1e-3 < 5e-3 < poor.residue
    assert good.smallest_height > poor.smallest_height + 5e-3
    assert good.worst_margin > 0.4 * good.smallest_height / 2
    assert 0.3 < good.smallest_width < 0.8


def test_noiseless_margin_bounds_the_link():
    pulses = synthetic("ss_cold", "long")
    pulses.noise, pulses.jitter = 0.0, 0.0
    trained = reference_codes(pulses)
    result = eye(pulses, trained)
    assert result.worst_margin > 0
    link = Link(pulses, 4)
    link.set_codes(trained["weight"], trained["taps"], trained["half"], trained["thresholds"], trained["delay"])
    sent = np.random.default_rng(2).integers(0, 256, (400, 2)).tolist()
    rxd = [link.word(msb, lsb) for msb, lsb in sent]
    shift = int(np.floor(pulses.delay(trained["delay"]) / pulses.ui))
    far = link.far_symbols(-link.rx_latency + shift, 8 * len(rxd))
    bits = np.array([[(word >> b) & 1 for b in range(24)] for word in rxd]).reshape(-1, 3)
    assert np.array_equal(bits.sum(axis=1), far)


@pytest.mark.parametrize("level, slicer", [(2, 1), (3, 2)])
def test_link_errors_follow_the_statistical_edge(level, slicer):
    # at a reachable rate, a threshold placed on a level's bottom edge must clip that share of its symbols
    rate, sigma = 0.05, 6e-3
    pulses = synthetic("ss_cold", "long")
    trained = reference_codes(pulses)
    edge = eye(pulses, trained, target=rate, noise=sigma).bottom[level]
    offsets = pulses.slicer_offset.copy()
    offsets[slicer] = edge - trained["thresholds"][slicer] * pulses.threshold_step
    link = Link(pulses, 6, noise=sigma, slicer_offset=offsets)
    link.set_codes(trained["weight"], trained["taps"], trained["half"], trained["thresholds"], trained["delay"])
    sent = np.random.default_rng(8).integers(0, 256, (3000, 2)).tolist()
    rxd = np.array([link.word(msb, lsb) for msb, lsb in sent])
    shift = int(np.floor(pulses.delay(trained["delay"]) / pulses.ui))
    far = link.far_symbols(-link.rx_latency + shift, 8 * rxd.size)
    fired = np.array([(rxd >> (3 * j + slicer)) & 1 for j in range(8)]).T.reshape(-1)
    chosen = (far == level) & (np.arange(far.size) % 2 == 0)
    assert 1 - fired[chosen].mean() == pytest.approx(rate, abs=0.012)


# direct sums against the fast paths

def direct_interference(taps, resolution):
    steps = [(int(round(abs(h) / resolution)), int(round(3 * abs(h) / resolution))) for h in taps]
    steps = [pair for pair in steps if pair[1] > 0]
    centre = sum(outer for _, outer in steps)
    density = np.zeros(2 * centre + 1)
    density[centre] = 1.0
    for inner, outer in steps:
        spread = np.zeros_like(density)
        for move in (-outer, -inner, inner, outer):
            spread[max(move, 0):density.size + min(move, 0)] += density[max(-move, 0):density.size - max(move, 0)]
        density = 0.25 * spread
    return density, centre


def direct_widen(density, centre, values, resolution):
    moves = np.round(np.asarray(values) / resolution).astype(int)
    reach = int(np.abs(moves).max())
    result = np.zeros(density.size + 2 * reach)
    for move in moves:
        result[reach + move:reach + move + density.size] += 0.25 * density
    return result, centre + reach


def direct_below(density, noise, resolution):
    total = np.cumsum(density)
    if noise <= 0:
        return total
    reach = int(np.ceil(se.NOISE_SPAN * noise / resolution))
    m = np.arange(-reach, reach + 1)
    kernel = ndtr(m * resolution / noise) - (m >= 1)
    return np.clip(np.insert(total[:-1], 0, 0.0) + fftconvolve(density, kernel, mode="same"), 0.0, None)


def direct_level_edges(pulses, trained, instant, noise, targets):
    weight, _, _, _, inbound, echo, skew, nodes, weights = se.setting(pulses, trained, None)
    cursor, post, ours, taps = se.level_parts(pulses, inbound, echo, instant, skew, nodes)
    spreads = [direct_interference(row, STEP) for row in taps]
    offsets = pulses.offset_at(weight, instant + nodes)
    terms = {name: se.phase_value(getattr(pulses, name), instant + nodes, pulses.ui)
             for name in ("level_q2", "level_q3", "post_q2", "post_q3", "ours_q2")}
    centre_node = int(np.argmin(np.abs(nodes)))
    reach = int(np.ceil(se.NOISE_SPAN * noise / STEP)) + 1
    mixtures = []
    for amplitude in AMPLITUDES:
        means = cursor * amplitude + offsets + terms["level_q2"] * q2(amplitude) + terms["level_q3"] * q3(amplitude)
        before = post + terms["post_q2"] * q2(amplitude) + terms["post_q3"] * q3(amplitude)
        parts = []
        for i, (density, centre) in enumerate(spreads):
            density, centre = direct_widen(density, centre, before[i] * AMPLITUDES, STEP)
            parts.append(direct_widen(density, centre,
                                      ours[i] * AMPLITUDES + terms["ours_q2"][i] * amplitude * q2(AMPLITUDES), STEP))
        base = means[centre_node]
        moves = np.round((means - base) / STEP).astype(int)
        span = max(c + abs(m) for (_, c), m in zip(parts, moves)) + reach
        mixture = np.zeros(2 * span + 1)
        for share, (density, centre), move in zip(weights, parts, moves):
            start = span + move - centre
            mixture[start:start + density.size] += share * density
        mixtures.append((base + (np.arange(mixture.size) - span) * STEP, mixture))
    bend = [se.phase_value(getattr(pulses, name), instant, pulses.ui)[0] for name in ("square_gain", "cube_gain")]
    edges = []
    for target in targets:
        lower, upper = np.empty(4), np.empty(4)
        for level, (values, mixture) in enumerate(mixtures):
            lower[level] = se.lower_edge(values, direct_below(mixture, noise, STEP), target, noise > 0)
            upper[level] = -se.lower_edge(-values[::-1], direct_below(mixture[::-1], noise, STEP), target, noise > 0)
        edges.append((se.compressed(lower, *bend), se.compressed(upper, *bend)))
    return edges


def test_one_tap_spreads_to_four_equal_points():
    density, centre = se.interference([2 * STEP], STEP)
    assert centre == 6
    assert np.array_equal(np.nonzero(density)[0], [0, 4, 8, 12])
    assert np.array_equal(density[[0, 4, 8, 12]], [0.25] * 4)
    frame, centre, scale, pad = se.pattern_counts([2 * STEP, -1 * STEP], STEP, pad=5)
    assert (centre, scale, pad) == (9, 0.0625, 6)
    assert frame.sum() == 16 and not frame[:pad].any() and not frame[pad + 2 * centre + 1:].any()


@pytest.mark.parametrize("count, seed", [(20, 3), (24, 4), (30, 5)])
def test_interference_is_the_direct_sum_to_the_bit(count, seed):
    # 30 taps pass the exact-integer limit, so they keep their own order
    taps = np.random.default_rng(seed).normal(0.0, 2e-3, count)
    taps[::7] = 0.0
    taps[1] = 0.2 * STEP
    for order in (taps, taps[::-1]):
        density, centre = se.interference(order, STEP)
        expected, expected_centre = direct_interference(order, STEP)
        assert centre == expected_centre
        assert np.array_equal(density, expected)


def test_interference_of_a_missing_tap_fails():
    with pytest.raises(ValueError):
        se.interference([1e-3, float("nan")], STEP)
    with pytest.raises(ValueError):
        se.pattern_counts([float("inf")], STEP)


@pytest.mark.parametrize("noise", [0.0, 0.6e-3, 5e-3])
def test_noise_is_the_direct_convolution_to_the_bit(noise):
    density, _ = direct_interference(np.random.default_rng(6).normal(0.0, 3e-3, 12), STEP)
    assert np.array_equal(se.below(density, noise, STEP), direct_below(density, noise, STEP))
    assert np.array_equal(se.below(density[::-1], noise, STEP), direct_below(density[::-1], noise, STEP))


@pytest.mark.parametrize("corner, route, phase", [("tt", "long", 0.0), ("ss_cold", "short", 0.37)])
@pytest.mark.parametrize("noise", [0.6e-3, 5e-3])
def test_level_edges_are_the_direct_sums_to_the_bit(corner, route, phase, noise):
    pulses = synthetic(corner, route)
    trained = reference_codes(pulses)
    weight, _, _, _, inbound, echo, skew, nodes, weights = se.setting(pulses, trained, None)
    instant = phase * pulses.ui
    targets = (1e-12, 1e-4)
    expected = direct_level_edges(pulses, trained, instant, noise, targets)
    model = se.level_model(pulses, inbound, echo, instant, skew, noise, nodes, weights, STEP, weight)
    for target, (lower, upper) in zip(targets, expected):
        edges = se.level_edges(pulses, inbound, echo, instant, skew, noise, nodes, weights, target, STEP, weight)
        assert np.array_equal(edges[0], lower) and np.array_equal(edges[1], upper)
        for level in range(4):
            alone = se.edges_of(model, target, True, levels=[level])
            assert alone[0][level] == lower[level] and alone[1][level] == upper[level]
