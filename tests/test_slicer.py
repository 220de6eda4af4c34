import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure as m  # noqa: E402
import slicer as sl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

CELLS = """* cells
.subckt thr_dac_steer neg onbus offbus thp thn vdd vss
Nsign pos neg vss vss nmos_lvt l=20n nfin=1 $ static code logic
Nswnon thn pos onbus vss nmos_slvt l=20n nfin=32
.ends
.subckt thr_dac c0 c1 c2 c3 c4 c5 c6 c7 thp thn nb_thr vdd vss
Rp thp vdd {1.93k*rspread}
xswap c7 onbus offbus thp thn vdd vss thr_dac_steer
Nsrc0 tail0 nb_thr vss vss nmos_lvt l=300n nfin=1 $ unit
.ends
.subckt slicer inp inn thp thn clk q vdd vss
Ninp xa inp td vss nmos_lvt l=20n nfin=16
+ $ continued
Cw_td td vss {cwire} m=1
.ends
"""


def binary_search(trip, centre, span, count, memory=0.0):
    """Inputs and decisions of the bench's search against a slicer whose trip point moves by +memory/2 after a
    decision high and -memory/2 after a decision low."""
    inputs, high, x, last = [], [], centre, None
    for n in range(count):
        shift = 0.0 if last is None else (memory / 2 if last else -memory / 2)
        decided = x > trip + shift
        inputs.append(x)
        high.append(decided)
        x += (-1 if decided else 1) * span * 2.0 ** -(n + 1)
        last = decided
    return np.array(inputs), np.array(high)


# trip points

@pytest.mark.parametrize("trip", [7.3e-3, -41.9e-3, 0.02e-3])
def test_trip_point_of_a_search(trip):
    inputs, high = binary_search(trip, 0.0, 64e-3, 11)
    found, overlap = sl.trip_point(inputs, high, "case")
    assert abs(found - trip) < 64e-3 / 2 ** 10
    assert overlap == 0.0


def test_trip_point_with_memory_lies_inside_its_band():
    inputs, high = binary_search(12e-3, 0.0, 64e-3, 11, memory=1e-3)
    found, overlap = sl.trip_point(inputs, high, "case")
    assert 11.5e-3 - 0.1e-3 < found < 12.5e-3 + 0.1e-3
    assert 0.0 <= overlap <= 1e-3


def test_trip_point_reports_decisions_no_single_point_explains():
    found, overlap = sl.trip_point([0.0, -2e-3, 1e-3, 0.6e-3], [True, False, False, True], "case")
    assert found == pytest.approx(0.8e-3)
    assert overlap == pytest.approx(1e-3)


def test_trip_point_from_recorded_decisions():
    """Decisions of slicer 4 of seed 1 at code -3 (tt), read from the run's own table: the last input decided
    low is -35.198 mV and the last decided high -35.135 mV."""
    cycles = sl.CHECK_SEARCH[1]
    table = m.read_table(CASES / "slicer_search.data", sl.search_stop(cycles))
    probe = sl.Probe(4, -3, -35.19794e-3, sl.CHECK_SEARCH[0])
    (inputs, high), = sl.decisions(table, [probe], cycles, 0.7)
    assert inputs.size == cycles and high.any() and not high.all()
    found, _ = sl.trip_point(inputs, high, "case")
    assert abs(found - -35.167e-3) < 0.01e-3


@pytest.mark.parametrize("inputs, high", [
    ([], []),
    ([1e-3, 2e-3], [True]),
    ([1e-3, float("nan")], [True, False]),
    ([1e-3, 2e-3], [1, 0]),
    (["a", "b"], [True, False]),
    ([[1e-3, 2e-3]], [[True, False]]),
])
def test_garbled_decision_record_fails(inputs, high):
    with pytest.raises(m.MeasureError):
        sl.trip_point(inputs, high, "case")


def test_one_sided_or_open_search_fails():
    inputs, high = binary_search(80e-3, 0.0, 64e-3, 11)
    assert high.sum() == 0
    with pytest.raises(sl.OneSided, match="every decision is low"):
        sl.trip_point(inputs, high, "case")
    with pytest.raises(m.MeasureError, match="wide"):
        sl.trip_point([0.0, 5e-3], [True, False], "case")


def test_garbled_search_table_fails():
    with pytest.raises(m.MeasureError):
        m.read_table(CASES / "slicer_search_garbled.data", sl.search_stop(sl.CHECK_SEARCH[1]))


def test_search_deck_steps_down_after_high():
    schedule = sl.schedule(0, 3)
    heights = sorted({value for _, value in schedule} - {0.0}, reverse=True)
    assert heights == [0.5, 0.25, 0.125]
    lines, saves = sl.search_deck(type("C", (), {"vdd": 0.7, "header": "h", "netlist": "n"})(),
                                  type("A", (), {"wire": 0.15e-15})(), "mismatch.spice", 3,
                                  [sl.Probe(4, -5, 1e-3, 8e-3)], 3)
    accumulator = next(line for line in lines if line.startswith("bacc0"))
    assert "v(stepclkb)" in accumulator and "tanh((v(q0) - 0.35)" in accumulator
    assert float(accumulator.split("= ")[1].split("*")[0]) > 0
    assert "xslicer0 inp0 inn0 thp0 thn0 ck0 q0 vdd 0 slicer_3_4" in lines
    assert [line.split()[-1] for line in lines if line.startswith("vc0_")] == ["0.7", "0", "0.7", "0", "0", "0", "0", "0.7"]


# the logic's threshold search

@pytest.mark.parametrize("trip_code", [37, -5, 0, 1, 100, -100])
def test_median_search_finds_the_largest_code_decided_high(trip_code):
    median, trials = sl.median_search(lambda code: code < trip_code)
    assert median == trip_code - 1
    assert trials[0] == 0 and len(trials) == 8


def test_median_search_steps_like_the_logic():
    _, trials = sl.median_search(lambda code: code < 37)
    assert trials == [0, 64, 32, 48, 40, 36, 38, 37]
    _, trials = sl.median_search(lambda code: False)
    assert trials == [0, -64, -96, -112, -120, -124, -126, -127]
    assert sl.median_search(lambda code: False)[0] == -128
    assert sl.at_end(-128) and sl.at_end(127) and not sl.at_end(126)


def test_median_search_follows_a_dac_that_is_not_monotonic():
    # the slicer decides high below 40 except at 32..35, which a carry pushes above the level
    median, trials = sl.median_search(lambda code: code < 40 and not 32 <= code <= 35)
    assert trials[:3] == [0, 64, 32]
    assert median == 31


@pytest.mark.parametrize("low, high, expected", [(10, 20, 15), (1, 2, 2), (3, 6, 4), (-3, -6, -4), (-1, -2, -2),
                                                   (-45, 20, -12), (-7, 8, 0), (-7, 10, 2)])
def test_midway_rounds_to_nearest_with_halves_to_even(low, high, expected):
    assert sl.midway(low, high) == expected
    assert sl.midway(high, low) == expected


@pytest.mark.parametrize("trip, expected", [(36.2, 36), (36.8, 37), (-36.8, -37), (-36.2, -36), (0.4, 0), (0.6, 1)])
def test_median_search_rounds_to_nearest_on_an_ideal_dac(trip, expected):
    # an ideal DAC of one code a volt, the level at a known trip point between codes
    median, trials = sl.median_search(lambda code: code < trip, lambda code: 2 * trip > code + (code + 1))
    assert median == expected
    assert len(trials) == 9 and abs(trials[-1] - trip) < 1


def test_median_search_tries_the_code_its_last_trial_left():
    _, passed = sl.median_search(lambda code: code < 37.5, lambda code: False)
    _, failed = sl.median_search(lambda code: code < 36.5, lambda code: False)
    assert passed[-2:] == [37, 38] and failed[-2:] == [37, 36]


def test_median_search_does_not_round_past_the_top_code():
    assert sl.median_search(lambda code: True, lambda code: True)[0] == 127
    assert sl.median_search(lambda code: False, lambda code: True)[0] == -127


# worst case

@pytest.mark.parametrize("values, index, value", [
    ([1e-3, -4e-3, 3e-3], 1, -4e-3),
    ([3e-3, -4e-3, 1e-3][::-1], 1, -4e-3),
    ([-1e-3, 5e-3, -2e-3], 1, 5e-3),
    ([-2e-3, 5e-3, -1e-3][::-1], 1, 5e-3),
])
def test_worst_takes_the_largest_magnitude(values, index, value):
    assert sl.worst(values) == (index, value)


@pytest.mark.parametrize("values", [[], [1e-3, float("nan")], ["x"]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(m.MeasureError):
        sl.worst(values)


def test_trip_model_holds_its_points_and_fits_between():
    vdiff = np.arange(-127, 128) * 2e-3 + 1e-3
    model = sl.TripModel(vdiff)
    model.add(0, 1.2 * vdiff[127] + 3e-3)
    model.add(50, 1.2 * vdiff[177] + 3e-3)
    assert model(25) == pytest.approx(1.2 * vdiff[152] + 3e-3)
    model.add(20, 1.2 * vdiff[147] + 3.4e-3)
    assert model(20) == pytest.approx(1.2 * vdiff[147] + 3.4e-3)
    assert model(0) == pytest.approx(1.2 * vdiff[127] + 3e-3, abs=1e-9)
    single = sl.TripModel(vdiff)
    single.add(0, 0.0)
    with pytest.raises(m.MeasureError):
        single(3)


# mismatch

def test_draw_scales_sigma_with_the_root_of_fins():
    ones = sl.draw(7, np.ones(20000))
    sixteens = sl.draw(7, np.full(20000, 16))
    assert np.std(ones) == pytest.approx(25e-3, rel=0.03)
    assert np.std(sixteens) == pytest.approx(25e-3 / 4, rel=0.03)
    assert abs(np.mean(ones)) < 1e-3
    assert np.array_equal(sl.draw(7, [1, 4]), sl.draw(7, [1, 4]))
    assert not np.array_equal(sl.draw(7, [1, 4]), sl.draw(8, [1, 4]))


@pytest.mark.parametrize("fins", [[], [0, 4], [float("nan")]])
def test_draw_without_fins_fails(fins):
    with pytest.raises(m.MeasureError):
        sl.draw(1, fins)


def test_seeded_cells_give_every_transistor_its_own_value():
    cells = sl.subcircuits(CELLS, sl.MISMATCHED)
    found = sl.devices(cells)
    assert [(d.name, d.nfin) for d in found] == [("Ninp", 16), ("Nsrc0", 1), ("Nsign", 1), ("Nswnon", 32)]
    lines = sl.seeded_cells(cells, [1e-3, 2e-3, 3e-3, 4e-3], "_5_2")
    assert ".subckt slicer_5_2 inp inn thp thn clk q vdd vss" in lines
    assert "xswap c7 onbus offbus thp thn vdd vss thr_dac_steer_5_2" in lines
    assert "Ninp xa inp td vss nmos_lvt l=20n nfin=16 delvtrand=1.000000e-03" in lines
    assert "Nswnon thn pos onbus vss nmos_slvt l=20n nfin=32 delvtrand=4.000000e-03" in lines
    assert not any("$" in line for line in lines)


def test_cells_missing_from_the_netlist_fail():
    with pytest.raises(m.MeasureError, match="thr_dac_steer"):
        sl.subcircuits(CELLS.replace("thr_dac_steer neg", "other neg"), sl.MISMATCHED)
    with pytest.raises(m.MeasureError):
        sl.devices(sl.subcircuits(CELLS.replace("nfin=16", "w=1u"), sl.MISMATCHED))


def test_dac_table_must_hold_every_code(tmp_path):
    names = ["d0", "d1"]
    path = tmp_path / "dac.data"
    codes = np.arange(-127, 128)
    rows = np.column_stack([codes, codes * 2e-3, codes * 2.1e-3])
    np.savetxt(path, rows, header="v-sweep d0 d1", comments=" ")
    table = sl.read_dac(path, names)
    assert table.shape == (2, 255) and table[1, 127 + 10] == pytest.approx(21e-3)
    np.savetxt(path, rows[:-3], header="v-sweep d0 d1", comments=" ")
    with pytest.raises(m.MeasureError):
        sl.read_dac(path, names)
    with pytest.raises(m.MeasureError):
        sl.read_dac(tmp_path / "none.data", names)
