import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import frontend as fe  # noqa: E402
import measure as m  # noqa: E402
from model import pulses as pp  # noqa: E402
from model import stateye as se  # noqa: E402

UI = m.UI
AMPLITUDE = np.array([-3.0, -1.0, 1.0, 3.0])

# each tap's delay after the driver edge, select off and on; tap 0 leads the driver with the select off
KNOWN = np.array([[-3.0, 27.0], [UI * 1e12 + 1.5, UI * 1e12 + 29.0], [2 * UI * 1e12 + 0.5, 2 * UI * 1e12 + 31.0],
                  [3 * UI * 1e12 + 4.0, 3 * UI * 1e12 + 34.0]]) * 1e-12


def smooth_step(time, edge, width=4e-12):
    return 0.5 * (1 + np.tanh((time - edge) / width))


def timing_table(delays, latency=7e-12, glitch=15e-6, codes=fe.TIMING_TAP_CODES):
    """A timing run's table: the driver steps at each change of our symbols, and tap j steps `delays[j]` later,
    with a glitch on the taps' current 10 ps ahead of every slot boundary."""
    symbols = fe.timing_symbols()
    time = np.arange(0, fe.timing_stop(symbols), 0.25e-12)
    start = fe.CK4_START + fe.SLOT_LEAD * UI + latency
    driver = np.full(time.shape, 0.11 * AMPLITUDE[symbols[0]])
    current = np.full(time.shape, 2.5e-6 * AMPLITUDE[symbols[0]] * np.sum(codes))
    for n in range(1, len(symbols)):
        edge = start + n * UI
        change = AMPLITUDE[symbols[n]] - AMPLITUDE[symbols[n - 1]]
        driver += 0.11 * change * smooth_step(time, edge)
        current -= glitch * np.exp(-0.5 * ((time - edge - delays[0] + 10e-12) / 1.5e-12) ** 2)
        for code, delay in zip(codes, delays):
            current += 2.5e-6 * code * change * smooth_step(time, edge + delay)
    return {"time": time, "v(vsp)": driver / 2, "v(vsn)": -driver / 2, "i(vtapp)": current / 2, "i(vtapn)": -current / 2}


@pytest.fixture(scope="module")
def tables():
    return [timing_table(KNOWN[:, 0]), timing_table(KNOWN[:, 1])]


def test_tap_delays_of_a_known_waveform(tables):
    found = fe.tap_delays(tables)
    assert found.shape == (4, 2)
    assert np.allclose(found, KNOWN, atol=0.3e-12)


def test_tap_delays_keep_the_half_select_in_its_column(tables):
    swapped = fe.tap_delays(tables[::-1])
    assert not np.allclose(swapped, KNOWN, atol=5e-12)
    assert np.all(fe.tap_delays(tables)[:, 1] - fe.tap_delays(tables)[:, 0] > 25e-12)


def test_tap_delay_sign_is_tap_after_driver(tables):
    found = fe.tap_delays(tables)
    assert found[0, 0] == pytest.approx(-3e-12, abs=0.3e-12)
    assert np.all(np.diff(found[:, 0]) > 0.9 * UI)


def test_glitch_larger_than_half_a_step_is_passed_over():
    delays = KNOWN[:, 1]
    found = fe.tap_delays([timing_table(delays, glitch=40e-6), timing_table(delays, glitch=40e-6)])
    assert np.allclose(found[:, 0], delays, atol=0.5e-12)


def test_timing_table_without_the_tap_current_fails(tables):
    broken = dict(tables[1])
    del broken["i(vtapp)"]
    with pytest.raises(fe.FrontendError, match="select at 1"):
        fe.tap_delays([tables[0], broken])


def test_taps_that_do_not_switch_fail(tables):
    broken = dict(tables[0], **{"i(vtapp)": np.zeros_like(tables[0]["time"]), "i(vtapn)": np.zeros_like(tables[0]["time"])})
    with pytest.raises(fe.FrontendError, match="does not change"):
        fe.tap_delays([broken, tables[1]])


def test_taps_in_the_wrong_proportion_fail():
    table = timing_table(KNOWN[:, 0], codes=(8, 12, 16, 20))
    with pytest.raises(fe.FrontendError):
        fe.tap_delays([table, table])


def test_a_not_a_number_in_the_waveform_fails(tables):
    broken = dict(tables[0])
    broken["v(vsp)"] = broken["v(vsp)"].copy()
    broken["v(vsp)"][1000] = np.nan
    with pytest.raises(fe.FrontendError, match="not a number"):
        fe.tap_delays([broken, tables[1]])


def test_a_run_that_stops_early_fails(tables):
    cut = {name: values[:len(values) * 3 // 4] for name, values in tables[0].items()}
    with pytest.raises(fe.FrontendError):
        fe.tap_delays([cut, tables[1]])


# noise

FLAT = 1e-16


def grid(stop=fe.NOISE_SWEEP_STOP):
    decades = np.log10(stop / fe.NOISE_START)
    return fe.NOISE_START * 10 ** (np.arange(int(decades * fe.NOISE_POINTS + 1e-9) + 1) / fe.NOISE_POINTS)


def test_band_power_of_a_flat_spectrum():
    frequency = grid()
    power = fe.band_power(frequency, np.full(frequency.shape, FLAT), fe.NOISE_START, fe.NOISE_STOP)
    assert power == pytest.approx(FLAT * (fe.NOISE_STOP - fe.NOISE_START), rel=1e-9)


def test_band_power_of_a_one_over_f_spectrum():
    frequency = grid()
    power = fe.band_power(frequency, 1e-6 / frequency, 1e7, 1e9)
    assert power == pytest.approx(1e-6 * np.log(100), rel=1e-9)


def test_spectrum_short_of_the_band_fails():
    frequency = grid(16e9)
    assert frequency[-1] < fe.NOISE_STOP
    with pytest.raises(fe.FrontendError, match="covers"):
        fe.band_power(frequency, np.full(frequency.shape, FLAT), fe.NOISE_START, fe.NOISE_STOP)


def test_noise_figures_of_two_flat_sources():
    rms, groups, devices = fe.noise_figures(*fe.read_raw(CASES / "noise_two_devices_raw.txt"))
    assert rms == pytest.approx(5e-9 * np.sqrt(fe.NOISE_STOP - fe.NOISE_START), rel=1e-9)
    assert [device for device, _ in devices] == ["n.xctle.nip", "r.xhybrid.r1vp"]
    assert devices[0][1] == pytest.approx(16 / 25) and devices[1][1] == pytest.approx(9 / 25)
    assert groups == [("ctle", pytest.approx(16 / 25)), ("hybrid dividers", pytest.approx(9 / 25))]


def test_ranking_takes_the_larger_source_first_in_either_order():
    _, groups, devices = fe.noise_figures(*fe.read_raw(CASES / "noise_two_devices_swapped_raw.txt"))
    assert [device for device, _ in devices] == ["r.xhybrid.r1vp", "n.xctle.nip"]
    assert [group for group, _ in groups] == ["hybrid dividers", "ctle"]


def test_device_spectra_that_miss_the_total_fail():
    names, values = fe.read_raw(CASES / "noise_two_devices_raw.txt")
    values[:, names.index("onoise_spectrum")] *= np.sqrt(2)
    with pytest.raises(fe.FrontendError, match="add up"):
        fe.noise_figures(names, values)


@pytest.mark.parametrize("case", ["noise_garbled_raw.txt", "noise_truncated_raw.txt", "noise_missing_raw.txt"])
def test_garbled_or_missing_noise_output_fails(case):
    with pytest.raises(fe.FrontendError):
        fe.read_raw(CASES / case)


def test_noise_groups():
    assert fe.group_of("n.xhybrid.nlp") == "hybrid load sources"
    assert fe.group_of("n.xhybrid.ntv3n") == "hybrid tails"
    assert fe.group_of("n.xhybrid.ntp0") == "hybrid bias, trim and common mode"
    assert fe.group_of("r.xhybrid.rv2") == "hybrid degeneration"
    assert fe.group_of("r.xhybrid.r3sn") == "hybrid dividers"
    assert fe.group_of("r.xhybrid.rlp") == "hybrid load resistors"
    assert fe.group_of("n.xhybrid.nsp") == "hybrid input pairs"
    assert fe.group_of("n.xtap2.nvb") == "fir taps"
    assert fe.group_of("nothing") == "other"


# pulse set and model

def cursor_only(cursor=20e-3, step=2e-3):
    phases, length = 4, 3
    inbound = np.zeros((phases, length))
    inbound[:, 1] = cursor
    zeros = np.zeros((phases, length))
    return pp.PulseSet(corner="tt", route="long", ui=UI, pre=1, phases=phases, inbound=inbound, echo=zeros,
                       weight_ref=32, per_weight=zeros, inbound_per_weight=zeros, tap=np.zeros((4, 2, phases, length)),
                       offset=np.zeros(phases), our_offset=0.0, threshold_step=step, slicer_offset=np.zeros(6),
                       delay_code=np.array([0, 127]), delay_time=np.array([10e-12, 50e-12]))


CURSOR_CODES = dict(weight=32, taps=[0, 0, 0, 0], half=0, thresholds=[-20, 0, 20, -20, 0, 20], delay=64)


def test_error_rate_of_a_clean_cursor():
    # half the level spacing is the cursor, and the two inner levels have two neighbours each
    rate = se.error_rate(cursor_only(), CURSOR_CODES, 8e-3, jitter=0.0)
    assert rate == pytest.approx(1.5 * 0.5 * (1 + math.erf(-2.5 / math.sqrt(2))), rel=0.02)


def test_error_rate_grows_when_the_thresholds_move():
    moved = dict(CURSOR_CODES, thresholds=[-16, 4, 24, -16, 4, 24])
    centred = se.error_rate(cursor_only(), CURSOR_CODES, 8e-3, jitter=0.0)
    assert se.error_rate(cursor_only(), moved, 8e-3, jitter=0.0) > 1.5 * centred


def test_error_rate_needs_noise():
    with pytest.raises(ValueError):
        se.error_rate(cursor_only(), CURSOR_CODES, 0.0)


def test_tap_delay_round_trip(tmp_path):
    pulses = cursor_only()
    pulses.tap_delay = KNOWN
    pp.save(pulses, tmp_path / "set.json")
    assert np.array_equal(pp.load(tmp_path / "set.json").tap_delay, KNOWN)
    pulses.tap_delay = None
    pp.save(pulses, tmp_path / "ideal.json")
    assert pp.load(tmp_path / "ideal.json").tap_delay is None


def test_tap_delay_of_the_wrong_shape_fails():
    pulses = cursor_only()
    pulses.tap_delay = KNOWN[:3]
    with pytest.raises(pp.PulseError, match="tap_delay"):
        pp.validate(pulses)


def test_pulse_set_places_each_tap_at_its_measured_delay():
    import chain as ch
    from test_chain import clock_table, front_end

    model, table = front_end(cursor_at=ch.PRE + 1), clock_table()
    times = np.arange(-200, 1000) * 1e-12
    model["tap"] = ch.Pulse(times, 1e-3 * np.clip(1 - np.abs(times - 20e-12) / 40e-12, 0, None))
    ours = np.arange(ch.PHASES) * UI / ch.PHASES - UI / 2
    measured = ch.pulse_set(model, table, 0.0, "tt", "long", tap_delays=KNOWN)
    ideal = ch.pulse_set(model, table, 0.0, "tt", "long")
    assert np.array_equal(measured.tap_delay, KNOWN) and ideal.tap_delay is None
    for j in range(4):
        for half in (0, 1):
            expected = [model["tap"].at(offset - KNOWN[j, half]) for offset in ours]
            assert measured.tap[j, half] == pytest.approx(np.array(expected), abs=1e-12)
            lag = (j + half / 2) * UI
            assert ideal.tap[j, half] == pytest.approx(np.array([model["tap"].at(offset - lag) for offset in ours]))
    assert not np.allclose(measured.tap[0, 1], ideal.tap[0, 1])
    with pytest.raises(ValueError, match="tap_delays"):
        ch.pulse_set(model, table, 0.0, "tt", "long", tap_delays=KNOWN[:, :1])
