import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / ".ci" / "cpu_table.py"


def place(folder, bench, corner, case, log, seconds=None):
    where = folder / "spec" / bench / corner
    where.mkdir(parents=True)
    shutil.copy(CASES / case, where / log)
    if seconds is not None:
        (where / f"{log}.cmd").write_text("cd . && true\n")
        os.utime(where / f"{log}.cmd", (1000, 1000))
        os.utime(where / log, (1000 + seconds, 1000 + seconds))


def table(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "lane"
    folder.mkdir()
    (folder / "report.json").write_text("{}\n")
    return folder


def rows(text):
    return {tuple(line.split()[:2]): line.split()[2:] for line in text.splitlines()[2:]}


def test_printed_figure_and_wall_time(run):
    place(run, "lane", "ss_cold", "bench_cpu_printed_log.txt", "command.log", 1402)
    place(run, "ctle_tb", "tt", "ngspice_bias_tt.txt", "run.log", 21)
    code, text, _ = table(run)
    assert code == 0 and "cpu_s is the figure that the bench printed" in text.splitlines()[0]
    assert rows(text)[("lane", "ss_cold")] == ["command", "2536", "1402"]
    assert rows(text)[("ctle_tb", "tt")] == ["deck", "not", "printed", "21"]


def test_missing_and_garbled_figures_are_never_zero(run):
    place(run, "logic", "tt", "bench_cpu_absent_log.txt", "command.log", 5)
    place(run, "channel", "tt", "bench_cpu_garbled_log.txt", "command.log")
    code, text, _ = table(run)
    assert code == 0
    assert rows(text)[("logic", "tt")] == ["command", "not", "printed", "5"]
    channel = rows(text)[("channel", "tt")]
    assert channel[:2] == ["command", "garbled"] and channel[-3:] == ["no", "start", "time"]
    assert " 0 " not in text and not text.rstrip().endswith(" 0")


def test_last_printed_figure_wins(run, tmp_path):
    log = tmp_path / "two.log"
    log.write_text((CASES / "bench_cpu_printed_log.txt").read_text() + "cpu_s = 2615\n")
    where = run / "spec" / "lane" / "tt"
    where.mkdir(parents=True)
    shutil.copy(log, where / "command.log")
    assert rows(table(run)[1])[("lane", "tt")][1] == "2615"


def test_no_report_fails(tmp_path):
    code, text, error = table(tmp_path)
    assert code == 1 and text == "" and "report.json is missing" in error


def test_no_bench_log_fails(run):
    code, text, error = table(run)
    assert code == 1 and text == "" and "holds no bench log" in error
