import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "tests/cases/header_tt.spice"


def lane(*words, env=None):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")} | (env or {})
    return subprocess.run([sys.executable, str(ROOT / "bench/lane.py"), *words], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def one_line_failure(done, words):
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0 and done.stdout == ""
    assert len(lines) == 1 and all(word in lines[0] for word in words)


def test_wrong_corner(tmp_path):
    one_line_failure(lane("--corner", "tt_warm", "--header", str(HEADER), "--netlist", str(HEADER), "--folder", str(tmp_path)),
                     ["unknown corner", "tt_warm"])


def test_wrong_kit(tmp_path):
    one_line_failure(lane("--corner", "tt", "--kit", "nokit", "--header", str(HEADER), "--netlist", str(HEADER),
                          "--folder", str(tmp_path)), ["unknown kit", "nokit"])


def test_missing_netlist(tmp_path):
    one_line_failure(lane("--corner", "tt", "--header", str(HEADER), "--netlist", str(tmp_path / "absent.spice"),
                          "--folder", str(tmp_path)), ["netlist", "missing"])


def test_no_corner_given(tmp_path):
    one_line_failure(lane("--header", str(HEADER), "--netlist", str(HEADER), "--folder", str(tmp_path)), ["unknown corner"])


def test_corner_outside_the_simulated_ones(tmp_path):
    one_line_failure(lane("--corners", "tt", "--corner", "ss_cold", "--header", str(HEADER), "--netlist", str(HEADER),
                          "--folder", str(tmp_path)), ["simulated at tt only", "ss_cold"])
