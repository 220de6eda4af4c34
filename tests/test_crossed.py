import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossed as c  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HEALTHY = (CASES / "crossed_bias_ss_cold.txt").read_text()
BIAS_FIGURES = ["i_hyb_ua", "i_fir_ua", "i_ctle_ua", "i_thr_ua", "i_clk_ua", "power_uw", "fir_kick_mvpp", "hyb_kick_mvpp"]


@pytest.fixture
def kit(tmp_path):
    folder = tmp_path / "asap7" / "models" / "ngspice"
    folder.mkdir(parents=True)
    for process in ("TT", "SS", "FF"):
        (folder / f"7nm_{process}.pm").write_text("* models\n")
    return tmp_path / "asap7"


@pytest.fixture
def corners():
    locked = c.locked_corners(c.LOCK)
    return locked, {corner.name: corner for corner in c.crossed_corners(locked)}


# corners and header

def test_locked_corners_read_from_the_lock(corners):
    locked, _ = corners
    assert locked["ss_cold"] == c.Corner("ss_cold", "ss", 0.665, 0.0, 1.15, 1.15)
    assert locked["ff_hot"] == c.Corner("ff_hot", "ff", 0.735, 105.0, 0.85, 0.85)


EXPECTED = {
    "ss_cold_high": ("ss", 0.735, 0, 1.15, "ss_cold"),
    "ff_hot_low": ("ff", 0.665, 105, 0.85, "ff_hot"),
    "ss_cold_rc_low": ("ss", 0.665, 0, 0.85, "ss_cold"),
    "ss_hot_rc_low": ("ss", 0.665, 105, 0.85, "ss_hot"),
    "ff_hot_rc_high": ("ff", 0.735, 105, 1.15, "ff_hot"),
}


@pytest.mark.parametrize("name", EXPECTED)
def test_header_of_each_crossed_corner(kit, corners, name):
    process, vdd, temp, spread, reference = EXPECTED[name]
    corner = corners[1][name]
    assert (corner.process, corner.vdd, corner.temp, corner.rspread, corner.cspread, corner.reference) == \
        (process, vdd, temp, spread, spread, reference)
    lines = c.header(corner, kit).splitlines()
    assert lines[0].startswith(f"* run at {name}")
    assert lines[1] == f".include {kit}/models/ngspice/7nm_{process.upper()}.pm"
    assert f".temp {temp:g}" in lines
    assert f".param vdd={vdd:g}" in lines
    assert f".param rspread={spread:g}" in lines and f".param cspread={spread:g}" in lines


def test_crossings_move_one_thing_each(corners):
    locked, crossed = corners
    for corner in crossed.values():
        base = locked[corner.reference]
        moved = [field for field in ("process", "vdd", "temp", "rspread") if getattr(corner, field) != getattr(base, field)]
        assert moved == (["vdd"] if corner.name in ("ss_cold_high", "ff_hot_low") else ["rspread"])


def test_header_with_a_missing_kit_fails(tmp_path, corners):
    with pytest.raises(c.CrossedError, match="no model file"):
        c.header(corners[1]["ss_cold_high"], tmp_path / "nokit")


def test_header_with_an_unknown_process_fails(kit):
    with pytest.raises(c.CrossedError, match="process"):
        c.header(c.Corner("odd", "sf", 0.7, 25, 1, 1), kit)


def test_lock_without_a_slow_corner_fails(tmp_path):
    lock = tmp_path / "lock.toml"
    lock.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\nparams = {rspread = 1.0, cspread = 1.0}\n')
    with pytest.raises(c.CrossedError, match="ss_cold"):
        c.crossed_corners(c.locked_corners(lock))


def test_composed_deck_keeps_the_corner_last(kit, corners, tmp_path):
    deck = tmp_path / "tb.sp"
    deck.write_text("bench title\n.param cwire=0.15f\n* a comment\nXb iref a b vdd 0 cell_a $ inline note\n"
                    ".control\nop\n.endc\n.end\n")
    netlists = tmp_path / "{cell}.spice"
    (tmp_path / "cell_a.spice").write_text(".subckt cell_a i a b vdd vss\nx1 a b vdd vss cell_b\n.ends\n")
    (tmp_path / "cell_b.spice").write_text("** from xschem\n.subckt cell_b a b vdd vss\nR1 a b 1k\n.ends\n")
    library = {"cell_a": "cell_a", "cell_b": "cell_b"}
    body = c.deck_body(deck, library)
    assert body == [".param cwire=0.15f", "Xb iref a b vdd 0 cell_a", ".control", "op", ".endc"]
    cells = c.deck_cells(body, library, str(netlists))
    assert cells.index(".subckt cell_a") < cells.index(".subckt cell_b") and "xschem" not in cells
    text = c.compose(corners[1]["ff_hot_low"], kit, body).splitlines()
    assert text[-1] == ".end" and text[-2].startswith(".param crossed_spare0=0")
    assert text[-5:-2] == [".param vdd=0.665", ".param rspread=0.85", ".param cspread=0.85"]


def test_deck_reaching_a_missing_netlist_fails(tmp_path):
    with pytest.raises(c.CrossedError, match="no netlist"):
        c.deck_cells(["Xb a b cell_a"], {"cell_a": "cell_a"}, str(tmp_path / "{cell}.spice"))


def test_deck_defining_a_library_cell_fails(tmp_path):
    deck = tmp_path / "tb.sp"
    deck.write_text("title\n.subckt cell_a a b\nR1 a b 1\n.ends\n")
    with pytest.raises(c.CrossedError, match="defines the library cell"):
        c.deck_body(deck, {"cell_a": "cell_a"})


# figures and failures

def test_figures_of_a_healthy_log():
    values, garbled = c.figures(HEALTHY)
    assert garbled == []
    assert values["i_hyb_ua"] == pytest.approx(9.2567630351)
    assert values["power_uw"] == pytest.approx(43.86575577)
    assert values["fir_kick_mvpp"] == pytest.approx(1.210843)
    assert values["hyb_kick_mvpp"] == pytest.approx(4.765873e-07)
    assert set(BIAS_FIGURES) <= set(values)


def test_healthy_log_has_no_problem():
    corner = c.Corner("ss_cold", "ss", 0.665, 0, 1.15, 1.15)
    assert c.problems(HEALTHY, corner, BIAS_FIGURES) == []


def test_log_at_the_wrong_temperature_fails():
    corner = c.Corner("ss_hot", "ss", 0.665, 105, 1.15, 1.15)
    assert c.problems(HEALTHY, corner, BIAS_FIGURES) == ["analysis at 0 C, not 105 C"]


def test_aborted_transient_fails():
    text = (CASES / "crossed_bias_aborted.txt").read_text()
    found = c.problems(text, c.Corner("ss_cold", "ss", 0.665, 0, 1.15, 1.15), BIAS_FIGURES)
    assert any("Timestep too small" in line for line in found)
    assert any("aborted" in line for line in found)
    assert "measure fir_kick_mvpp failed" in found and "hyb_kick_mvpp missing" in found


def test_failed_measure_fails():
    text = (CASES / "crossed_bias_failed_measure.txt").read_text()
    assert c.failed_measures(text) == ["fir_kick_mvpp"]
    assert "fir_kick_mvpp" not in c.figures(text)[0]
    found = c.problems(text, c.Corner("ss_cold", "ss", 0.665, 0, 1.15, 1.15), BIAS_FIGURES)
    assert found == ["measure fir_kick_mvpp failed"]


def test_missing_figure_fails():
    corner = c.Corner("ss_cold", "ss", 0.665, 0, 1.15, 1.15)
    assert c.problems(HEALTHY, corner, BIAS_FIGURES + ["i_dac_ua"]) == ["i_dac_ua missing"]


def test_garbled_line_fails():
    text = (CASES / "crossed_bias_garbled.txt").read_text()
    values, garbled = c.figures(text)
    assert "power_uw" not in values and garbled == ["power_uw = 4.38657557.70e+01"]
    found = c.problems(text, c.Corner("ss_cold", "ss", 0.665, 0, 1.15, 1.15), BIAS_FIGURES)
    assert found == ["garbled: power_uw = 4.38657557.70e+01", "power_uw missing"]


@pytest.mark.parametrize("line", ["skew_ps = nan", "skew_ps = ", "skew_ps = -inf", "skew_ps = 1.2e+00,3.0e-01"])
def test_figure_that_is_no_number_is_garbled(line):
    values, garbled = c.figures(f"Circuit: x\n{line}\n")
    assert values == {} and garbled == [line.strip()]


def test_figure_with_a_zero_imaginary_part_reads():
    assert c.figures("return_loss_dB = 1.44e+01,0.000000e+00\n")[0] == {"return_loss_db": 14.4}


def test_empty_log_fails():
    assert c.problems("", c.Corner("tt", "tt", 0.7, 25, 1, 1)) == ["the ngspice log is empty"]


def test_exit_code_fails():
    corner = c.Corner("ss_cold", "ss", 0.665, 0, 1.15, 1.15)
    assert c.problems(HEALTHY, corner, BIAS_FIGURES, returncode=1) == ["ngspice exit code 1"]


# comparison

def test_check_bounds_and_sign():
    floor, ceiling = c.Check("range_ps", low=112.5), c.Check("vth_at_minus127_mv", high=-254)
    assert floor.holds(159.2) and not floor.holds(79.6)
    assert ceiling.holds(-265) and not ceiling.holds(265)
    assert (floor.bound(), ceiling.bound(), c.Check("errors", 0, 0).bound()) == (">= 112.5", "<= -254", "= 0")


def test_judged_names_each_failing_check_and_absent_figures():
    checks = [c.Check("setup_ps", low=15), c.Check("skew_ps", high=10), c.Check("errors", 0, 0)]
    assert c.judged(checks, {"setup_ps": 32.8, "skew_ps": 7.9, "errors": 0}, "ss") == []
    assert c.judged(checks, {"setup_ps": 7.5, "skew_ps": 20.1, "errors": 0}, "ss") == [(checks[0], 7.5), (checks[1], 20.1)]
    assert c.judged(checks, {"setup_ps": 32.8, "skew_ps": 7.9}, "ss") == [(checks[2], None)]


def test_check_held_at_some_processes_only():
    spacing = c.Check("level_spacing_mv", low=72, processes=("tt", "ss"))
    assert c.judged([spacing], {"level_spacing_mv": 51.4}, "ss") == [(spacing, 51.4)]
    assert c.judged([spacing], {"level_spacing_mv": 51.4}, "ff") == []
    assert spacing.bound() == ">= 72 at tt, ss"


def run(bench, corner, values, problems=()):
    return c.Run(bench, corner, Path("."), cpu_s=10.0, problems=list(problems), values=values)


def test_verdict_and_misses_of_a_run():
    corner = c.Corner("ss_cold_high", "ss", 0.735, 0, 1.15, 1.15, "ss_cold")
    good = run("ctle_tb", corner, {"level_spacing_mv": 90.0, "peak_db_long": 5.2, "peak_db_short": 2.1, "compression_pct": 1.0})
    low = run("ctle_tb", corner, {"level_spacing_mv": 60.8, "peak_db_long": 5.2, "peak_db_short": 0.7, "compression_pct": 1.0})
    assert (c.verdict(good), c.misses(good)) == ("works", "none")
    assert c.verdict(low) == "works"
    assert c.misses(low) == "level_spacing_mv 60.8 (target >= 72 at tt, ss); peak_db_short 0.7 (target >= 2)"
    errors = run("demux_tb", corner, {"errors": 3.0, "setup_ps": 66.0, "hold_ps": -5.0})
    assert c.verdict(errors) == ("fails: bit errors errors 3, must be = 0; "
                                 "q hold about rx_clk2g hold_ps -5, must be >= 0")
    void = run("demux_tb", corner, {}, ["measure tr127 failed"])
    assert (c.verdict(void), c.misses(void)) == ("fails: measure tr127 failed", "not judged")


def test_results_set_each_crossed_case_beside_its_locked_corner():
    locked = c.Corner("ss_cold", "ss", 0.665, 0, 1.15, 1.15)
    high = c.Corner("ss_cold_high", "ss", 0.735, 0, 1.15, 1.15, "ss_cold")
    runs = [run("termination", locked, {"return_loss_db": 12.2, "return_loss_8g_db": 12.2}),
            run("termination", high, {"return_loss_db": 9.5, "return_loss_8g_db": 9.5})]
    text = c.results(runs, [locked, high], [("termination", "termination")])
    summary = text[text.index("Summary"):text.index("Figures")]
    assert "- ss_cold_high\n     - works\n     - return_loss_db 9.5 (target >= 10)\n     - works, misses none" in summary
    assert summary.count("   * - termination") == 1
    figures = text[text.index("Figures"):]
    assert "- return_loss_db\n     - >= 10\n     - 12.2\n     - 9.5" in figures
    assert "20 CPU seconds" in text


def test_startup_keeps_one_thread_and_loads_the_kit_devices(kit):
    lines = c.startup(kit).splitlines()
    assert lines[0] == "set num_threads=1"
    assert f"osdi {kit}/models/osdi/bsimcmg.osdi" in lines


def test_every_figure_keeps_each_corner_in_its_column():
    locked = c.Corner("ff_hot", "ff", 0.735, 105, 0.85, 0.85)
    low = c.Corner("ff_hot_low", "ff", 0.665, 105, 0.85, 0.85, "ff_hot")
    runs = [run("bias_tb", low, {"power_uw": 48.0}), run("bias_tb", locked, {"power_uw": 56.0, "i_hyb_ua": 11.1})]
    lines = c.every_figure(runs, [locked, low], [("bias", "bias_tb")]).splitlines()
    assert lines == ["bench,figure,ff_hot,ff_hot_low", "bias_tb,power_uw,56.0,48.0", "bias_tb,i_hyb_ua,11.1,",
                     "bias_tb,state,works,works"]


def test_measures_that_find_no_edge_fail_with_their_followers():
    text = (CASES / "crossed_clk_rx_ss_hot.txt").read_text()
    corner = c.Corner("ss_hot", "ss", 0.665, 105, 1.15, 1.15)
    failed = c.failed_measures(text)
    assert failed[:2] == ["tr126", "tr127"] and "range_ps" in failed and "duty_error_ps" in failed
    values, garbled = c.figures(text)
    assert garbled == [] and "range_ps" not in values
    assert values["delay_code0_ps"] == pytest.approx(150.569) and values["step_mid_ps"] == pytest.approx(1.95695)
    found = c.problems(text, corner, ["delay_code0_ps", "range_ps"])
    assert found == [f"measure {name} failed" for name in failed]
    assert c.verdict(run("clk_rx_tb", corner, values, found)).startswith("fails: measure tr126 failed; measure tr127 failed")


def test_deck_that_includes_a_file_fails(tmp_path):
    deck = tmp_path / "tb.sp"
    deck.write_text("title\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\nXb a b cell_a\n")
    with pytest.raises(c.CrossedError, match="includes nothing else"):
        c.deck_body(deck, {"cell_a": "cell_a"})


def test_abort_is_named_before_the_singular_warnings():
    text = (CASES / "crossed_bias_aborted.txt").read_text()
    found = c.problems(text, c.Corner("ss_cold", "ss", 0.665, 0, 1.15, 1.15), BIAS_FIGURES)
    assert found[0].startswith("doAnalyses: TRAN:  Timestep too small") and found[1] == "tran simulation(s) aborted"
    assert found[2] == "Warning: singular matrix:  check node x1.pgate"
