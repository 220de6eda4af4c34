import dataclasses
import hashlib
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tb"))

import measure  # noqa: E402
from bench import CODE_BITS, Bench, SymbolDelay, decode_codes  # noqa: E402
import model.link  # noqa: E402
from model.link import (BLOCK, FIRST_CHUNK, LAST_CHUNK, WORD, Link, LinkError, Links, far_levels,  # noqa: E402
                        level_added, loop_latency, prbs)
from model.pulses import (LEVEL_TERMS, CodeError, PulseSet, level_apply, level_setup, load, phase_value,  # noqa: E402
                          synthetic)
from model.stateye import reference_codes  # noqa: E402

UI = 62.5e-12
PHASES = 16
LENGTH = 6
CASES = ROOT / "tests" / "cases"
PRE = 2
CURSOR = 40e-3
# a loop of 640 + 62.5 + 684 ps at the reset code, captured in the second tx_clk2g period after its launch
TX_DELAY, RX_DELAY = 640e-12, 684e-12


def plain(inbound=CURSOR, echo=0.0, our_offset=0.0):
    """Flat cursors on both grids, no offsets, and a delay of one UI per 64 codes."""
    table = np.zeros((PHASES, LENGTH))
    inbound_table, echo_table = table.copy(), table.copy()
    inbound_table[:, PRE] = inbound
    echo_table[:, PRE] = echo
    return PulseSet(
        corner="tt", route="long", ui=UI, pre=PRE, phases=PHASES,
        inbound=inbound_table, echo=echo_table, weight_ref=32, per_weight=table, inbound_per_weight=table,
        tap=np.zeros((4, 2, PHASES, LENGTH)), offset=np.zeros(PHASES), our_offset=our_offset,
        threshold_step=2e-3, slicer_offset=np.zeros(6), delay_code=[0, 127], delay_time=[0.0, 127 * UI / 64],
        noise=0.0, jitter=0.0, tx_delay=TX_DELAY, rx_delay=RX_DELAY,
    )


MIDDLE = [-40, 0, 40, -40, 0, 40]


def run(link, words, seed=3):
    sent = np.random.default_rng(seed).integers(0, 256, (words, 2))
    return [link.word(msb, lsb) for msb, lsb in sent.tolist()], sent


def received(rxd):
    return measure.rxd_to_levels(rxd)


def words_to_levels(sent):
    """Levels 2 * msb + lsb of txd word pairs, bit 0 first."""
    return (2 * ((sent[:, :1] >> np.arange(8)) & 1) + ((sent[:, 1:] >> np.arange(8)) & 1)).reshape(-1)


def apply(link, codes):
    link.set_codes(codes["weight"], codes["taps"], codes["half"], codes["thresholds"], codes["delay"])


def errors_against_far(link, pulses, codes, rxd, far_phase=0.0):
    """Symbol errors of every decision against the far symbol that its sampling instant falls on."""
    levels = received(rxd)
    shift = int(np.floor((pulses.delay(codes["delay"]) + far_phase * pulses.ui) / pulses.ui))
    first = -link.rx_latency + shift
    return int(np.count_nonzero(levels != link.far_symbols(first, levels.size))), levels.size


# far sequence

@pytest.mark.parametrize("seed", [0x5A, 0x33, 0x01])
def test_prbs7_levels_match_the_bench(seed):
    assert np.array_equal(far_levels(7, seed), measure.pam4_symbols(127, seed))


def test_prbs15_recurrence_and_period():
    bits = prbs(15, 2 * 32767, 0x1234).astype(int)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384
    assert np.array_equal(bits[15:200], bits[:185] ^ bits[1:186])
    assert far_levels(15, 0x1234).size == 32767


@pytest.mark.parametrize("order, seed", [(7, 0), (15, 0), (7, 128), (9, 1)])
def test_prbs_refuses_bad_order_or_seed(order, seed):
    with pytest.raises(LinkError):
        prbs(order, 10, seed)


def test_far_order_15_is_sent():
    link = Link(plain(), 1, far_order=15, far_seed=0x4321)
    link.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    rxd, _ = run(link, 200)
    assert np.array_equal(received(rxd), far_levels(15, 0x4321)[np.arange(1600) - link.rx_latency])


# bit order and latency

def test_far_symbols_land_on_documented_bits():
    link = Link(plain(), 1, far_seed=0x2B)
    link.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    rxd, _ = run(link, 40)
    far = link.far_symbols(-link.rx_latency, 8 * 40)
    for w, word in enumerate(rxd):
        for t in range(4):
            for p in range(2):
                level = far[8 * w + 2 * t + p]
                for s in range(3):
                    assert (word >> (6 * t + 3 * p + s)) & 1 == int(level > s)


@pytest.mark.parametrize("tx_latency, rx_latency, word, first", [(16, 32, 16, 0), (3, 13, 12, 0), (3, 14, 12, 1)])
def test_our_symbols_land_on_documented_bits(tx_latency, rx_latency, word, first):
    # symbols 3 and 6 of call 10 arrive tx_latency + rx_latency symbols later
    link = Link(plain(inbound=0.0, echo=CURSOR), 1, far_silent=True, tx_latency=tx_latency, rx_latency=rx_latency)
    link.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    words = [(0, 0)] * 20
    words[10] = (0b00001000, 0b01000000)
    rxd = [link.word(msb, lsb) for msb, lsb in words]
    assert rxd[word] == (0b011 << 3 * (3 + first)) | (0b001 << 3 * (6 + first))
    assert all(value == 0 for w, value in enumerate(rxd[6:], 6) if w != word)


@pytest.mark.parametrize("our_offset, far_phase, clock_phase, heard", [
    (0.25, 0.0, 0.0, True),
    (0.25, 0.5, 0.0, True),
    (0.75, 0.0, 0.0, False),
    (0.25, 0.0, 0.25, False),
    (0.75, 0.0, 0.5, True),
])
def test_echo_is_sampled_on_our_own_grid(our_offset, far_phase, clock_phase, heard):
    # the echo is heard where the sampling instant, half a UI less our_offset plus clock_phase after our
    # boundary, lies in the first half of the UI
    pulses = plain(inbound=0.0, echo=CURSOR, our_offset=our_offset * UI)
    pulses.echo[PHASES // 2:, PRE] = 0.0
    link = Link(pulses, 1, far_silent=True, far_phase=far_phase, clock_phase=clock_phase, tx_latency=16, rx_latency=32)
    link.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    rxd, sent = run(link, 60)
    ours = words_to_levels(sent)
    latency = link.tx_latency + link.rx_latency
    matches = np.array_equal(received(rxd)[latency:], ours[:-latency])
    assert matches == heard


def test_loop_latency_follows_the_measured_loop():
    # at the reset code the slicer samples our symbol one UI after its boundary, so the loop is
    # 640 + 62.5 + 684 ps and lands in the second tx_clk2g period after its launch
    pulses = plain()
    assert loop_latency(pulses) == (0, 8)
    assert loop_latency(pulses, 1.8) == (0, 8)
    assert loop_latency(pulses, 1.9) == (0, 16)
    assert loop_latency(pulses, -6.4) == (0, 0)
    assert loop_latency(dataclasses.replace(pulses, rx_delay=2 * RX_DELAY)) == (0, 24)
    assert loop_latency(dataclasses.replace(pulses, tx_delay=TX_DELAY - 300e-12, rx_delay=RX_DELAY + 300e-12)) == (0, 8)
    assert loop_latency(dataclasses.replace(pulses, our_offset=-2 * UI)) == (0, 16)
    assert Link(pulses, 1, clock_phase=1.9).rx_latency == 16


def test_loop_latency_needs_the_loop_timing():
    bare = dataclasses.replace(plain(), tx_delay=None)
    with pytest.raises(LinkError):
        loop_latency(bare)
    with pytest.raises(LinkError):
        Link(bare, 1)
    with pytest.raises(LinkError):
        Link(plain(), 1, tx_latency=3)
    assert Link(bare, 1, tx_latency=0, rx_latency=8).rx_latency == 8


def test_far_offset_delays_the_far_sequence():
    early = Link(plain(), 1, far_offset=0)
    late = Link(plain(), 1, far_offset=5)
    for link in (early, late):
        link.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    first, second = received(run(early, 50)[0]), received(run(late, 50)[0])
    assert np.array_equal(first[:-5], second[5:])
    assert not np.array_equal(first, second)


# trained codes and faults

@pytest.mark.parametrize("corner, route, far_phase, far_offset", [
    ("tt", "long", 0.0, 0),
    ("tt", "short", 0.0, 0),
    ("ss_cold", "long", 0.5, 60),
    ("ff_hot", "short", 0.8125, 63),
])
def test_reference_codes_give_no_errors(corner, route, far_phase, far_offset):
    pulses = synthetic(corner, route)
    codes = reference_codes(pulses, far_phase)
    link = Link(pulses, 11, far_phase=far_phase, far_offset=far_offset)
    apply(link, codes)
    rxd, _ = run(link, 500)
    errors, count = errors_against_far(link, pulses, codes, rxd, far_phase)
    assert count == 4000 and errors == 0


def test_silent_far_end_does_not_match():
    pulses = synthetic()
    codes = reference_codes(pulses)
    link = Link(pulses, 11, far_silent=True, echo_scale=8.0)
    apply(link, codes)
    rxd, _ = run(link, 300)
    levels = received(rxd)
    far = far_levels(7, 0x5A)
    index = np.arange(levels.size)
    fewest = min(np.count_nonzero(levels != far[(index - lag) % far.size]) for lag in range(far.size))
    assert fewest > 0.5 * levels.size


def test_silent_far_end_leaves_outer_slicers_quiet():
    pulses = synthetic()
    link = Link(pulses, 11, far_silent=True)
    apply(link, reference_codes(pulses))
    rxd, _ = run(link, 300)
    levels = received(rxd)
    assert set(np.unique(levels)) <= {1, 2}


def test_threshold_past_the_outer_level_gives_errors():
    pulses = synthetic()
    codes = reference_codes(pulses)
    codes["thresholds"][2] = 127
    link = Link(pulses, 11)
    apply(link, codes)
    rxd, _ = run(link, 300)
    levels = received(rxd)
    shift = int(np.floor(pulses.delay(codes["delay"]) / UI))
    far = link.far_symbols(-link.rx_latency + shift, levels.size)
    wrong = levels != far
    even = np.arange(levels.size) % 2 == 0
    assert np.array_equal(wrong, even & (far == 3))
    assert wrong.sum() > 100


def test_echo_scale_moves_the_null_past_the_codes():
    pulses = synthetic()
    codes = reference_codes(pulses)
    link = Link(pulses, 11, echo_scale=12.0)
    apply(link, codes)
    rxd, _ = run(link, 300)
    errors, _ = errors_against_far(link, pulses, codes, rxd)
    assert errors > 100


# noise, jitter, drift and seeds

def test_same_seed_same_decisions():
    pulses = synthetic()
    codes = reference_codes(pulses)
    results = []
    for seed in (7, 7, 8):
        link = Link(pulses, seed, noise=15e-3)
        apply(link, codes)
        results.append(run(link, 200)[0])
    assert results[0] == results[1]
    assert results[0] != results[2]


def test_noise_rms_sets_the_error_rate():
    sigma = 6e-3
    link = Link(plain(), 5, noise=sigma)
    thresholds = list(MIDDLE)
    thresholds[1] = round((CURSOR - sigma) / 2e-3)
    link.set_codes(32, [0] * 4, 0, thresholds, 32)
    rxd, _ = run(link, 3000)
    levels = received(rxd)
    far = link.far_symbols(-link.rx_latency, levels.size)
    on_clk = np.arange(levels.size) % 2 == 0
    target = on_clk & (far == 2)
    rate = np.count_nonzero(levels[target] != 2) / target.sum()
    assert rate == pytest.approx(0.1587, abs=0.015)


def test_jitter_closes_a_narrow_eye():
    pulses = plain()
    pulses.inbound[PHASES // 2:, PRE] = 0.0
    for jitter, expect_errors in ((0.0, False), (0.1, True)):
        link = Link(pulses, 5, jitter=jitter)
        link.set_codes(32, [0] * 4, 0, MIDDLE, 24)
        rxd, _ = run(link, 300)
        errors = np.count_nonzero(received(rxd) != link.far_symbols(-link.rx_latency, 2400))
        assert (errors > 0) == expect_errors


def test_drift_moves_the_sampling_instant():
    pulses = plain()
    pulses.inbound[PHASES // 2:, PRE] = 0.0
    drift = UI / PHASES / 10 / 1e-12
    link = Link(pulses, 5, drift_ps_per_word=drift)
    link.set_codes(32, [0] * 4, 0, MIDDLE, 8)
    rxd, _ = run(link, 100)
    wrong = (received(rxd) != link.far_symbols(-link.rx_latency, 800)).reshape(100, 8).any(axis=1)
    assert not wrong[:51].any()
    assert wrong[60:].all()


def test_drift_past_the_held_symbols_fails():
    link = Link(plain(inbound=0.0, echo=CURSOR), 5, drift_ps_per_word=UI / 1e-12)
    link.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    with pytest.raises(LinkError):
        run(link, 100)


# interface

def test_codes_are_needed_and_checked():
    link = Link(plain(), 1)
    with pytest.raises(LinkError):
        link.word(0, 0)
    with pytest.raises(CodeError):
        link.set_codes(64, [0] * 4, 0, MIDDLE, 32)
    link.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    with pytest.raises(LinkError):
        link.word(256, 0)


def test_latency_too_short_for_the_echo_fails():
    with pytest.raises(LinkError):
        Link(plain(), 1, tx_latency=0, rx_latency=0)


def count_prepares(monkeypatch):
    calls = [0]
    prepare = Link._prepare

    def counted(self):
        calls[0] += 1
        prepare(self)
    monkeypatch.setattr(Link, "_prepare", counted)
    return calls


@pytest.mark.parametrize("grouped", [False, True])
def test_prepared_words_are_shared(monkeypatch, grouped):
    # the work that does not hang on our symbols is done once for a run of words; redoing it
    # every word would make the logic's testbench many times slower
    calls = count_prepares(monkeypatch)
    pulses = synthetic()
    codes = reference_codes(pulses)
    links = [Link(pulses, 3 + e) for e in range(2 if grouped else 1)]
    group = Links(links) if grouped else None
    for link in links:
        apply(link, codes)
    sent = np.random.default_rng(1).integers(0, 256, (10000, 2, 2))
    for w in range(10000):
        if w % 100 == 50:
            codes["thresholds"][1] = -codes["thresholds"][1]
            for link in links:
                apply(link, codes)
        if grouped:
            group.send(sent[w, :, 0], sent[w, :, 1])
            group.decide()
        else:
            links[0].word(*sent[w, 0])
    # runs of 32, 64, 128, 256, 256, 256 and 32 words fill the first block, four of 256 every later one
    assert (FIRST_CHUNK, LAST_CHUNK, BLOCK) == (32, 256, 1024)
    assert calls[0] == len(links) * (7 + 8 * 4 + 4)
    codes["weight"] += 1
    apply(links[0], codes)
    if grouped:
        group.send([0, 0], [0, 0])
        group.decide()
    else:
        links[0].word(0, 0)
    assert calls[0] == len(links) * (7 + 8 * 4 + 4) + 1


def with_levels(pulses, fold):
    """The pulse set with every level term, folding or not."""
    phase = 2 * np.pi * np.arange(pulses.phases) / pulses.phases
    tables = {name: scale * (1.0 + 0.3 * np.sin(phase + shift)) for name, scale, shift in (
        ("level_q2", 0.4e-3, 0.0), ("level_q3", -0.2e-3, 1.0), ("post_q2", 0.1e-3, 2.0), ("post_q3", 0.05e-3, 3.0),
        ("ours_q2", -0.3e-3, 4.0), ("square_gain", 0.4, 5.0), ("cube_gain", -12.0 if fold else 2.0, 6.0))}
    return dataclasses.replace(pulses, **tables)


def group_of_ends(external=False):
    links = []
    for e in range(16):
        pulses = synthetic(("tt", "ss_cold", "ff_hot")[e % 3], ("long", "short")[e % 2])
        pulses = with_levels(pulses, e % 8 == 3) if e % 4 == 3 else pulses
        # some ends take a latency that is no whole word, so their words straddle the history's end
        latency = dict(tx_latency=5, rx_latency=19) if e % 5 == 2 else {}
        links.append(Link(pulses, 1 + e, far_phase=e / 16, noise=5e-3, far_silent=e == 5,
                          far_external=external and e < 2, **latency))
    return links


@pytest.mark.parametrize("external", [False, True])
def test_group_decides_as_single_links(external):
    alone, grouped = group_of_ends(external), group_of_ends(external)
    group = Links(grouped)
    rng = np.random.default_rng(3)
    codes = [reference_codes(link.pulses, link.far_phase) for link in alone]
    expected, got = [], []
    for w in range(0, 2000, 2):
        for e in range(16):
            if w == 0 or rng.random() < 0.05:
                codes[e]["thresholds"] = [t + int(rng.integers(-2, 3)) for t in codes[e]["thresholds"]]
                codes[e]["weight"] += int(rng.integers(-1, 2)) if w else 0
                apply(alone[e], codes[e])
                apply(grouped[e], codes[e])
        words = rng.integers(0, 256, (16, 2, 4))
        for half in range(2):
            expected.append([link.word(*words[e, half, :2], *(words[e, half, 2:] if link.far_external else ()))
                             for e, link in enumerate(alone)])
        far = (words[:, :, 2], words[:, :, 3]) if external else ()
        group.send(words[:, :, 0], words[:, :, 1], *far)
        got += group.decide(2).T.tolist()
    assert np.array_equal(expected, got)
    assert len({tuple(row) for row in expected}) > 100


@pytest.mark.parametrize("fold", [False, True])
def test_level_terms_match_the_pulse_set_functions(fold):
    # the engine's own forms of the per-phase tables and level terms must give the same bits as the pulse set's
    pulses = with_levels(load(CASES / "lane_pulses_long_tt.json"), fold)
    link = Link(pulses, 1)
    assert link.levels and link.compress and link.folds == fold
    rng = np.random.default_rng(8)
    instants = rng.uniform(-pulses.ui, 3 * pulses.ui, 64)
    values = link._phase_values(link._position(instants))
    expected = np.array([phase_value(pulses.offset, instants, pulses.ui),
                         phase_value(pulses.offset_per_weight, instants, pulses.ui),
                         *pulses.level_coefficients(instants)])
    assert values.tobytes() == expected.tobytes()

    reads = rng.integers(0, link.amplitude_wrap.size, (64, 2))
    setup = np.zeros((6, 64 // WORD, WORD))
    link._level_setup(values[2:], reads, setup)
    now, before = link.amplitude_wrap[reads].T
    reference = level_setup(values[2:], now, before)
    assert setup.reshape(6, -1).tobytes() == reference.tobytes()

    ours = rng.choice([-3.0, -1.0, 1.0, 3.0], 64)
    linear = rng.normal(0.0, 0.15, 64)
    added, applied = level_added(reference, ours, linear, fold), level_apply(reference, ours, linear)
    assert added.tobytes() == applied.tobytes()
    if fold:
        assert np.any((linear < reference[4]) | (linear > reference[5])), "no sample reaches a turning point"


def test_zero_level_tables_add_nothing():
    # the engine leaves out level terms whose tables are all zero; the pulse set's own functions add exact zeros
    pulses = load(CASES / "lane_pulses_long_tt.json")
    assert Link(pulses, 1).levels
    pulses = dataclasses.replace(pulses, **{name: np.zeros(pulses.phases) for name in LEVEL_TERMS})
    assert not Link(pulses, 1).levels
    assert Link(with_levels(pulses, False), 1).levels
    rng = np.random.default_rng(4)
    instants = rng.uniform(0.0, 2 * pulses.ui, 256)
    now, before, ours = (rng.choice([-3.0, -1.0, 1.0, 3.0], 256) for _ in range(3))
    linear = rng.normal(0.0, 0.1, 256)
    sample = linear + level_apply(level_setup(pulses.level_coefficients(instants), now, before), ours, linear)
    assert sample.tobytes() == linear.tobytes()


def test_folds_need_a_negative_cube_gain():
    pulses = synthetic()
    assert not Link(pulses, 1).folds
    cube = np.zeros(pulses.phases)
    cube[5] = -1e-9
    assert Link(dataclasses.replace(pulses, cube_gain=cube), 1).folds


RECORDED_DIGEST = "0759d9d554b4d8e8b228b440c323f19bfd1b502da2210a1071db431fca20a1b9"


def recorded_run(engine, calls=300):
    """Digest of the decisions of a group of six ends driven as the bench drives it, with codes that move."""
    sets = [synthetic("tt", "long"), synthetic("ss_cold", "short"), load(CASES / "lane_pulses_long_tt.json"),
            with_levels(synthetic("ff_hot", "long"), True), with_levels(synthetic("ss_hot", "short"), False),
            load(CASES / "lane_pulses_short_ss_hot.json")]
    options = [dict(far_external=True), dict(far_external=True, far_phase=0.4), dict(far_phase=0.3, far_offset=2),
               dict(noise=4e-3), dict(far_silent=True), dict(far_phase=0.7, echo_scale=2.0)]
    # the recorded engine's latencies, two and four words
    links = [engine.Link(pulses, 1 + e, tx_latency=16, rx_latency=32, **option)
             for e, (pulses, option) in enumerate(zip(sets, options))]
    group = engine.Links(links)
    names = ("weight", "taps", "half", "thresholds", "delay")
    codes = [{name: value for name, value in reference_codes(pulses).items() if name in names} for pulses in sets]
    for link, code in zip(links, codes):
        link.set_codes(**code, rp=4)
    rng = np.random.default_rng(12)
    digest = hashlib.sha256()
    for call in range(calls):
        for link, code in zip(links, codes):
            draw = rng.random()
            if draw < 0.02:
                code["weight"] = int(np.clip(code["weight"] + rng.integers(-1, 2), 0, 63))
                code["delay"] = int(np.clip(code["delay"] + rng.integers(-2, 3), 0, 127))
                code["taps"] = [int(np.clip(t + rng.integers(-1, 2), -31, 31)) for t in code["taps"]]
                link.set_codes(**code, rp=int(rng.integers(3, 6)))
            elif draw < 0.05:
                code["thresholds"] = [int(np.clip(t + rng.integers(-1, 2), -127, 127)) for t in code["thresholds"]]
                link.set_codes(**code, rp=link.codes["rp"])
        words = rng.integers(0, 256, (len(links), 1 if call == 0 else 2, 2))
        theirs = words[[1, 0, 2, 3, 4, 5]]
        group.send(words[:, :, 0], words[:, :, 1], theirs[:, :, 0], theirs[:, :, 1])
        digest.update(np.asarray(group.decide(2), dtype=np.int64).tobytes())
    return digest.hexdigest()


def test_decisions_match_the_recorded_engine():
    # the digest was taken from the engine of commit 915af72, before its per-call work was cut, on this same run
    # with the lane pulse sets that carry level terms and the loop timing, its latencies in words.
    # A change of any decision means that the logic's testbench no longer reproduces its earlier results case by
    # case. A change to the synthetic or recorded pulse sets or to reference_codes needs the digest taken again
    # with that engine.
    assert recorded_run(model.link) == RECORDED_DIGEST


def test_decision_ahead_of_our_word():
    # a decision made before our word of that call is sent must not read it
    late = Link(plain(inbound=0.0, echo=CURSOR), 1, far_silent=True, tx_latency=16, rx_latency=32)
    late.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    early = Link(plain(inbound=0.0, echo=CURSOR), 1, far_silent=True, tx_latency=16, rx_latency=32)
    early.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    sent = np.random.default_rng(2).integers(0, 256, (60, 2)).tolist()
    decided = []
    for msb, lsb in sent:
        decided.append(early.decide())
        early.send(msb, lsb)
    assert decided == [late.word(msb, lsb) for msb, lsb in sent]
    assert any(decided)

    short = Link(plain(inbound=0.0, echo=CURSOR), 1, far_silent=True, tx_latency=0, rx_latency=4)
    short.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    with pytest.raises(LinkError):
        short.decide()


def code_vector(codes):
    magnitude = lambda value, width: (abs(value) | (1 << (width - 1) if value < 0 else 0))
    vector = codes["weight"] | codes["half"] << 30 | codes["delay"] << 79 | codes["rp"] << 86
    for j, tap in enumerate(codes["taps"]):
        vector |= magnitude(tap, 6) << (6 + 6 * j)
    for j, threshold in enumerate(codes["thresholds"]):
        vector |= magnitude(threshold, 8) << (31 + 8 * j)
    return vector


def test_bench_codes_carry_rp():
    codes = dict(weight=41, taps=[-3, 5, 0, -31], half=1, thresholds=[-45, 2, 44, -127, 0, 127], delay=100, rp=6)
    assert decode_codes(code_vector(codes)) == codes


class Port:
    def __init__(self, value=0):
        self.value = value


class Counted(Link):
    def set_codes(self, **codes):
        self.calls = getattr(self, "calls", 0) + 1
        super().set_codes(**codes)


def test_bench_sets_codes_only_where_they_changed():
    pulses = synthetic()
    first = dict(weight=30, taps=[1, -2, 0, 0], half=0, thresholds=[-40, 0, 40, -40, 0, 40], delay=60, rp=4)
    second = dict(first, weight=31, thresholds=[-41, 1, 40, -40, 0, 40])
    dut = Shim(3)
    bench = Bench(dut)
    links = [Counted(pulses, 1 + e) for e in range(3)]
    dut.codes.value = sum(code_vector(first) << (CODE_BITS * e) for e in range(3))
    bench.attach(links)
    assert [link.calls for link in links] == [1, 1, 1]

    dut.codes.value = code_vector(first) | code_vector(second) << CODE_BITS | code_vector(first) << 2 * CODE_BITS
    bench.apply_codes()
    assert [link.calls for link in links] == [1, 2, 1]
    assert links[1].codes == second
    assert bench.codes[1] == second and bench.codes[0] == bench.codes[2] == first

    dut.codes.value = sum(code_vector(first) << (CODE_BITS * e) for e in range(3))
    bench.apply_codes()
    assert [link.calls for link in links] == [1, 3, 1]
    assert links[1].codes["weight"] == 30


class Shim:
    """The word pairs of tsu_bench: per end the earlier word in bits 0 to 15 of a 32-bit field."""

    def __init__(self, ends):
        self.rst_n = [Port() for _ in range(ends)]
        self.joined, self.tx_pair, self.rx_pair, self.codes = Port(), Port(), Port(), Port()


@pytest.mark.parametrize("joined", [False, True])
def test_bench_pairs_give_the_decisions_of_single_words(joined):
    ends = 3
    pulses = synthetic()
    codes = {**reference_codes(pulses), "rp": 4}
    # a larger echo than the codes expect makes the decisions hang on our own words
    settings = dict(noise=5e-3, echo_scale=3.0, far_external=joined)
    delays = [0, 0, 0] if joined else [0, 8, 3]
    count = 2 if joined else ends
    reference = [Link(pulses, 1 + e, **settings) for e in range(count)]
    links = [Link(pulses, 1 + e, **settings) for e in range(count)]
    delayed = [SymbolDelay(d) for d in delays]

    dut = Shim(ends)
    bench = Bench(dut)
    dut.codes.value = sum(code_vector(codes) << (CODE_BITS * e) for e in range(ends))
    bench.attach(links, delays, joined=joined)
    for link in reference:
        apply(link, codes)

    words = np.random.default_rng(6).integers(0, 256, (400, ends, 2)).tolist()
    expected, got = [], []
    for k in range(400):
        if k == 200:
            codes["weight"] += 1
            codes["thresholds"][0] -= 3
            for link in reference:
                apply(link, codes)
            dut.codes.value = sum(code_vector(codes) << (CODE_BITS * e) for e in range(ends))
            bench.apply_codes()
        ours = words[k]
        expected.append([link.word(*delayed[e](*ours[e]), *(ours[1 - e] if joined else ()))
                         for e, link in enumerate(reference)])
        if k % 2 == 1:
            dut.tx_pair.value = sum((words[k - 1][e][0] | words[k - 1][e][1] << 8 | ours[e][0] << 16 | ours[e][1] << 24)
                                    << (32 * e) for e in range(ends))
            bench.exchange()
            pair = [(dut.rx_pair.value >> (48 * e + 24 * half)) & 0xFFFFFF for half in range(2) for e in range(count)]
            got += [pair[:count], pair[count:]]
    assert got == expected
    assert len({tuple(row) for row in expected}) > 100


# two ends joined


@pytest.mark.parametrize("far_offset", [0, 3])
def test_external_far_end_is_heard_after_the_latency(far_offset):
    link = Link(plain(), 1, far_external=True, far_offset=far_offset)
    link.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    theirs = np.random.default_rng(9).integers(0, 256, (80, 2))
    rxd = [link.word(0x55, 0x0F, msb, lsb) for msb, lsb in theirs.tolist()]
    latency = link.tx_latency + link.rx_latency + far_offset
    assert np.array_equal(received(rxd)[latency:], words_to_levels(theirs)[:-latency])


def test_joined_ends_hear_each_other():
    pulses = synthetic()
    trained = reference_codes(pulses)
    ends = [Link(pulses, seed, far_external=True) for seed in (1, 2)]
    for link in ends:
        apply(link, trained)
    sent = np.random.default_rng(4).integers(0, 256, (2, 300, 2))
    rxd = [[], []]
    for w in range(300):
        a, b = sent[0, w].tolist(), sent[1, w].tolist()
        rxd[0].append(ends[0].word(*a, *b))
        rxd[1].append(ends[1].word(*b, *a))
    shift = int(np.floor(pulses.delay(trained["delay"]) / UI))
    latency = ends[0].tx_latency + ends[0].rx_latency - shift
    for end in (0, 1):
        heard = received(rxd[end])[latency:]
        assert np.array_equal(heard, words_to_levels(sent[1 - end])[:heard.size])


def test_external_far_words_are_required_exactly_when_external():
    external, internal = Link(plain(), 1, far_external=True), Link(plain(), 1)
    for link in (external, internal):
        link.set_codes(32, [0] * 4, 0, MIDDLE, 32)
    with pytest.raises(LinkError):
        external.word(0, 0)
    with pytest.raises(LinkError):
        internal.word(0, 0, 1, 1)
    with pytest.raises(LinkError):
        external.far_symbols(0, 8)
    with pytest.raises(LinkError):
        Link(plain(), 1, far_external=True, far_silent=True)
