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


CODES = dict(weight=32, taps=[0, 0, 0, 0], half=0, cursor_index=PRE + 1, sample_ps=[0.5 * UI * 1e12] * 2)
SYMBOLS = {"clk": np.arange(40, 190, 2), "clkb": np.arange(41, 190, 2)}


def cursor_only(size, isi=()):
    response = np.zeros(TAPS)
    response[PRE + 1] = size
    for k, value in isi:
        response[k] = value
    return response


def model_height(pulses, codes=CODES):
    return ln.model_eye(pulses, codes, lane_stub(), 1.0e-9, SYMBOLS)[0]


def test_model_eye_of_a_single_cursor():
    height, width, figures = ln.model_eye(pulse_set(cursor_only(0.05)), CODES, lane_stub(), 1.0e-9, SYMBOLS)
    assert height == pytest.approx(0.1, rel=1e-6)

    # past the table's last phase the cursor fades into the next symbol's, so the scan's last phase is shut
    assert width == pytest.approx(31 / 32)
    assert figures["clk"]["eye_heights"] == pytest.approx([0.1] * 3, rel=1e-6)


def test_model_eye_closes_by_a_reflection():
    assert model_height(pulse_set(cursor_only(0.05, [(PRE + 3, 0.004)]))) == pytest.approx(0.1 - 6 * 0.004, abs=1e-9)


def test_model_eye_counts_our_echo():
    echo = np.zeros(TAPS)
    echo[PRE] = 0.006
    quiet = model_height(pulse_set(cursor_only(0.05)))
    noisy = model_height(pulse_set(cursor_only(0.05), echo))
    assert quiet - noisy == pytest.approx(2 * 3 * 0.006, abs=1e-9)


def test_model_eye_aligns_levels_with_the_cursor():
    late = np.roll(cursor_only(0.05), 1)
    assert model_height(pulse_set(late)) < 0
    assert model_height(pulse_set(late), CODES | {"cursor_index": PRE + 2}) == pytest.approx(0.1, rel=1e-6)


def test_model_eye_scans_each_clock_about_its_own_instant():
    """A pulse open for only the middle half of the UI: a clock predicted a quarter UI late sees the eye cut."""
    rows = np.tile(cursor_only(0.05), (PHASES, 1))
    rows[:PHASES // 4] = rows[3 * PHASES // 4:] = 0.0
    pulses = pp.PulseSet(**{**pulse_set(cursor_only(0.05)).__dict__, "inbound": rows})
    _, _, centred = ln.model_eye(pulses, CODES, lane_stub(), 1.0e-9, SYMBOLS)
    late = CODES | {"sample_ps": [0.5 * UI * 1e12, 0.75 * UI * 1e12]}
    _, _, figures = ln.model_eye(pulses, late, lane_stub(), 1.0e-9, SYMBOLS)
    assert centred["clk"]["centre_UI"] == pytest.approx(0.0, abs=1 / 32)
    assert figures["clkb"]["centre_UI"] < centred["clkb"]["centre_UI"] - 0.1
    assert figures["clk"]["centre_UI"] == pytest.approx(centred["clk"]["centre_UI"], abs=1 / 32)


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


# judging a lane run

VDD, STOP, APERTURE, PREDICTED = 0.7, 6e-9, 5e-12, 20e-12
FIRST_RECEIVED, WORD_START, EDGE = 30, 2.6e-9, 0.3 * UI
OFFSETS = {"clk": 0.06, "clkb": -0.03}
JUDGE_CODES = CODES | {"sample_ps": [PREDICTED * 1e12] * 2, "aperture_ps": [APERTURE * 1e12] * 2}


def steps(time, changes, first):
    """A 0/VDD wave that starts at `first` and moves to each (time, value) in changes over 8 ps."""
    points, values, level = [0.0], [first], first
    for at, value in sorted(changes):
        points += [at - 4e-12, at + 4e-12]
        values += [level, value]
        level = value
    return np.interp(time, points, values)


def judged_run(wrong=()):
    """A lane, a run table and the far symbols of a lane that receives FIRST_RECEIVED as its first word's first
    symbol. Eye centres lie PREDICTED after each symbol's cursor boundary, every eye opens 90 mV over 0.85 UI,
    and each clock samples OFFSETS after the centre. Received symbols at the positions in `wrong` are wrong."""
    lane = lane_stub()
    lane.corner, lane.route = SimpleNamespace(vdd=VDD), "long"
    far, time = lane.far, np.arange(0.0, STOP + 0.5e-12, 1e-12)
    cursor = JUDGE_CODES["cursor_index"] - ch.PRE
    count = int((STOP - ch.FAR_START) / UI)
    centres = ch.FAR_START + (np.arange(count) + cursor) * UI + PREDICTED

    # slicer input
    corners, values = [0.0], [0.09 * (far[0] - 1.5)]
    for i, centre in enumerate(centres):
        corners += [centre - 0.65 * UI + EDGE, centre + 0.35 * UI]
        values += [0.09 * (far[i] - 1.5)] * 2
    wave = np.interp(time, corners, values)
    table = {"time": time, "v(xlane.slp)": VDD / 2 + wave / 2, "v(xlane.sln)": VDD / 2 - wave / 2}

    # clocks and slicer outputs
    edges = {clock: centres + OFFSETS[clock] * UI - APERTURE for clock in ln.CLOCKS}
    even = np.arange(count) % 2 == 0
    table["v(xlane.clk)"] = steps(time, [(t, VDD * e) for t, e in zip(edges["clk"], even) if t > 10e-12], 0.0)
    table["v(xlane.clkb)"] = steps(time, [(t, VDD * (not e)) for t, e in zip(edges["clkb"], even) if t > 10e-12], VDD)
    for s in range(3):
        for group, (clock, chosen) in enumerate((("clk", even), ("clkb", ~even))):
            changes = [(t + UI / 2, VDD * (far[i] > s)) for i, t in enumerate(edges[clock]) if chosen[i] and t > 10e-12]
            table[f"v(xlane.d{3 * group + s})"] = steps(time, changes, 0.0)

    # demultiplexer words
    rising = np.arange(WORD_START, STOP - 1e-12, 8 * UI)
    received = far[FIRST_RECEIVED:FIRST_RECEIVED + 8 * rising.size].copy()
    received[list(wrong)] = (received[list(wrong)] + 1) % 4
    table["v(rx_clk2g)"] = steps(time, [(t, VDD) for t in rising] + [(t + 4 * UI, 0.0) for t in rising], 0.0)
    for bit in range(24):
        slot, phase, s = bit // 6, bit % 6 // 3, bit % 3
        changes = [(t - 4 * UI, VDD * (received[8 * w + 2 * slot + phase] > s)) for w, t in enumerate(rising)]
        table[f"v(rxd{bit})"] = steps(time, changes, 0.0)

    # far end, supply and ports
    for name in ("farp", "farn", "farsp", "farsn"):
        table[f"v({name})"] = np.zeros_like(time)
    table["i(vsupply)"] = np.full_like(time, -0.02)
    for port, current, _ in ln.port_sources():
        table[f"v({port})"], table[current] = np.zeros_like(time), np.zeros_like(time)
    table["v(ck4_0)"], table["i(vck0)"] = np.full_like(time, 0.35), np.full_like(time, -1e-3)
    table["v(fclk_p)"], table["i(vsense_fclk_p)"] = np.full_like(time, 0.3), np.full_like(time, 0.5e-3)
    return lane, table, received


def judge(monkeypatch, far=(3, 1000), wrong=(), codes=JUDGE_CODES):
    monkeypatch.setattr(ln.m, "far_decode", lambda *args, **kwargs: far)
    lane, table, _ = judged_run(wrong)
    return ln.judge(lane, table, codes, 1.0e-9, pulse_set(cursor_only(0.05)))


def test_judge_eye_of_each_clock_and_its_sampling_offset(monkeypatch):
    figures = judge(monkeypatch)
    assert figures["eye_height_mV"] == pytest.approx(90, abs=1e-6)
    assert figures["eye_width_UI"] == pytest.approx(0.85, abs=2e-3)
    for clock, offset in OFFSETS.items():
        assert figures[f"sample_offset_{clock}_UI"] == pytest.approx(offset, abs=2e-3)
        assert figures[f"eye_{clock}_middle_height_mV"] == pytest.approx(90, abs=1e-6)
    assert figures["model_eye_height_mV"] == pytest.approx(100, rel=1e-6)
    assert figures["model_error_pct"] == pytest.approx(100 / 9, rel=1e-6)


def test_judge_adds_errors_and_takes_the_smaller_count(monkeypatch):
    figures = judge(monkeypatch, far=(3, 1000), wrong=(5, 17))
    assert (figures["rx_errors"], figures["rx_symbols"], figures["rx_latency_symbols"]) == (2, 56, -FIRST_RECEIVED)
    assert (figures["errors"], figures["symbols"]) == (5, 56)
    figures = judge(monkeypatch, far=(0, 40), wrong=(5,))
    assert (figures["errors"], figures["symbols"]) == (1, 40)


@pytest.mark.parametrize("miss, found", [(3, True), (-3, True), (4, False), (-4, False)])
def test_judge_searches_three_symbols_about_the_expected_latency(monkeypatch, miss, found):
    monkeypatch.setattr(ln, "expected_latency", lambda *args: -FIRST_RECEIVED + miss)
    figures = judge(monkeypatch)
    if found:
        assert (figures["rx_errors"], figures["rx_latency_symbols"]) == (0, -FIRST_RECEIVED)
    else:
        assert figures["rx_errors"] > 56 / 2 and abs(figures["rx_latency_symbols"] + FIRST_RECEIVED - miss) <= 3


def test_judge_counts_the_power_into_the_ports(monkeypatch):
    figures = judge(monkeypatch)
    assert figures["power_supply_mW"] == pytest.approx(14.0)
    assert figures["power_ports_mW"] == pytest.approx(0.35 + 0.15)
    assert figures["power_mW"] == pytest.approx(14.5)
    assert figures["energy_pJ_per_bit"] == pytest.approx(14.5e-3 / 32e9 * 1e12)


@pytest.mark.parametrize("later, latency", [(0, -FIRST_RECEIVED), (1, -FIRST_RECEIVED - 1), (-1, -FIRST_RECEIVED + 1)])
def test_expected_latency_from_the_lanes_own_edges(later, latency):
    lane, table, received = judged_run()
    codes = JUDGE_CODES | {"aperture_ps": [(APERTURE + later * UI) * 1e12] * 2}
    assert ln.expected_latency(lane, table, codes, received, JUDGE_CODES["cursor_index"] - ch.PRE) == latency


def test_expected_latency_fails_when_the_words_are_not_the_slicers(monkeypatch):
    lane, table, received = judged_run()
    with pytest.raises(ln.LaneError, match="repeat at most"):
        ln.expected_latency(lane, table, JUDGE_CODES, (received + 1) % 4, JUDGE_CODES["cursor_index"] - ch.PRE)


# a receiver that hears no far end, at the bench's own seeds and latency window

def silent_far_end(kind, count):
    """Decisions of a receiver that hears no far end: our own PRBS15 echo, its inverse, or a constant."""
    ours = m.pam4_symbols(count + 8, ch.OUR_SEED, order=15)
    return {"own echo": ours[8:], "inverted own echo": 3 - ours[5:count + 5], "constant": np.full(count, 1),
            "bubbles": np.full(count, -1)}[kind]


@pytest.mark.parametrize("kind", ["own echo", "inverted own echo", "constant", "bubbles"])
def test_silent_far_end_gives_errors_at_every_latency(kind):
    received = silent_far_end(kind, 152)
    far = m.pam4_symbols(300, ch.FAR_SEED, order=7)
    for expected in range(-60, -ln.LATENCY_SLACK):
        lags = range(expected - ln.LATENCY_SLACK, expected + ln.LATENCY_SLACK + 1)
        errors, compared, _ = m.align_errors(received, far, lags, settle=0)
        assert compared == 152 and errors > compared / 2


# the followed lane run

FAKE_NGSPICE = """#!/bin/sh
deck="$2"
if grep -q "method=gear" "$deck" && [ -n "$STOP_UNDER_GEAR" ]; then
    printf 'Error: timestep too small; time = 1.2e-09\\n'
    exit 1
fi
if ! grep -q norefvalue "$SPICE_USERINIT_DIR/.spiceinit"; then
    printf ' Reference value :  1.20000e-09\\r Reference value :  2.5'
    sleep 0.1
    printf '0000e-09\\r Reference value :  3.10000e-09\\r'
fi
printf '\\nNo. of Data Rows : 5\\n'
printf 'time v(a)\\n0 0\\n1e-9 1\\n2e-9 1\\n3e-9 1\\n4e-9 1\\n' > "${deck%.sp}.data"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE_NGSPICE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    lane = SimpleNamespace(corner=SimpleNamespace(folder=tmp_path))
    return lambda: ln.Lane.run(lane, "lane", ["lane"], 4e-9, ["v(a)"], "uic", progress=ln.progress)


def test_lane_run_reports_the_simulated_time_on_stderr(fake_ngspice, capsys):
    table = fake_ngspice()
    assert table["v(a)"][-1] == 1.0
    out, err = capsys.readouterr()
    reached = [line for line in err.splitlines() if line.startswith("lane: lane run at ")]
    assert out == "" and reached and reached[-1] == "lane: lane run at 3 ns of 4.0 ns"
    assert all(int(line.split()[4]) <= 3 for line in reached)


def test_lane_run_keeps_the_start_up_file_but_its_silence(fake_ngspice, tmp_path):
    fake_ngspice()
    assert (tmp_path / "followed" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_lane_run_repeats_a_gear_stop_with_the_trapezoidal_rule(fake_ngspice, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("STOP_UNDER_GEAR", "1")
    assert fake_ngspice()["time"][-1] == pytest.approx(4e-9)
    assert "timestep too small" in (tmp_path / "lane.gear.log").read_text()
    assert "method=trap" in (tmp_path / "lane.sp").read_text()


def test_lane_run_fails_on_an_ngspice_error(fake_ngspice, tmp_path):
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\nprintf 'Error: unknown subckt: lane\\n'\n")
    with pytest.raises(ln.LaneError, match="unknown subckt"):
        fake_ngspice()
