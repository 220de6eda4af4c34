import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROUTES = ("long", "short")
LADDER_FOLDER = Path("build/channel")
MEASURE_FREQUENCY = 8e9
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|no such (file|command)"
    r"|unknown subckt|could not find|timestep too small",
    re.I | re.M,
)
FIGURES = (
    "long_loss_dB",
    "short_loss_dB",
    "long_zin_dc_ohm",
    "long_zin_8g_ohm",
    "short_zin_dc_ohm",
    "short_zin_8g_ohm",
)


class BenchFailure(Exception):
    pass


def ac_deck(ladder, subcircuit, name):
    """Differential ac and DC operating point of a subcircuit between 50 ohm ports.

    The sources give 1 V differential, so S21 is twice the differential output. The input
    impedance is taken per pin on the positive side.
    """
    return f"""* {name} between 50 ohm ports
.include "{Path(ladder).resolve()}"
vp sourcep 0 dc 0.5 ac 0.5
vn sourcen 0 dc -0.5 ac -0.5
rsp sourcep inp 50
rsn sourcen inn 50
xchannel inp inn outp outn {subcircuit}
rlp outp 0 50
rln outn 0 50
.control
set wr_singlescale
set wr_vecnames
op
let zin = v(inp) / (-i(vp))
wrdata {name}_op.data zin
ac lin 24 1g 24g
let s21 = 2 * (v(outp) - v(outn))
let zin = v(inp) / (-i(vp))
wrdata {name}_ac.data s21 zin
.endc
.end
"""


def run_ngspice(deck, name, folder):
    """Run a deck in batch mode in folder with a single-thread start-up file. Returns the log text."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=300,
        )
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise BenchFailure(f"ngspice did not run on {name}.sp: {failure}") from failure
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchFailure(f"ngspice exited with code {result.returncode} on {name}.sp, see {name}.log")
    found = FAILURE.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1 :].split("\n")[0].strip()
        raise BenchFailure(f"ngspice reported '{line}' on {name}.sp")
    return log


def read_wrdata(path):
    """Scale and named vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under its name (real, then imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchFailure(f"{path.name} holds no data")
    names = lines[0]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as failure:
        raise BenchFailure(f"{path.name} holds a value that is not a number") from failure
    if table.ndim != 2 or table.shape[1] != len(names):
        raise BenchFailure(f"{path.name} has rows that do not match its header")

    vectors = {}
    for name in dict.fromkeys(names[1:]):
        columns = [i for i, header in enumerate(names) if header == name]
        if len(columns) == 1:
            vectors[name] = table[:, columns[0]]
        elif len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            raise BenchFailure(f"{path.name} has {len(columns)} columns named {name}")
    return table[:, 0], vectors


def measure(operating_point, sweep, frequency=MEASURE_FREQUENCY):
    """Insertion loss (dB, positive) and input impedance magnitudes at DC and at frequency."""
    _, dc = read_wrdata(operating_point)
    frequencies, ac = read_wrdata(sweep)
    for vectors, wanted, path in ((dc, ("zin",), operating_point), (ac, ("s21", "zin"), sweep)):
        for name in wanted:
            if name not in vectors:
                raise BenchFailure(f"vector {name} is missing from {Path(path).name}")

    points = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-9, atol=0))
    if points.size != 1:
        raise BenchFailure(f"{Path(sweep).name} has no point at {frequency / 1e9:g} GHz")
    point = points[0]
    s21 = abs(ac["s21"][point])
    if not np.isfinite(s21) or s21 <= 0:
        raise BenchFailure(f"S21 at {frequency / 1e9:g} GHz reads {s21}")
    return {
        "loss_dB": -20 * np.log10(s21),
        "zin_dc_ohm": abs(dc["zin"][0]),
        "zin_8g_ohm": abs(ac["zin"][point]),
    }


def measure_subcircuit(ladder, subcircuit, name, folder):
    folder = Path(folder)
    run_ngspice(ac_deck(ladder, subcircuit, name), name, folder)
    return measure(folder / f"{name}_op.data", folder / f"{name}_ac.data")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="channel_")
    Path(folder).mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for route in ROUTES:
            ladder = LADDER_FOLDER / f"channel_{route}.sp"
            if not ladder.is_file():
                raise BenchFailure(f"{ladder} is missing (make channels)")
        for route in ROUTES:
            ladder = LADDER_FOLDER / f"channel_{route}.sp"
            results = measure_subcircuit(ladder, f"channel_{route}", f"channel_{route}", folder)
            for key, value in results.items():
                figures[f"{route}_{key}"] = value
    except BenchFailure as failure:
        print(f"channel bench: {failure}", file=sys.stderr)
        return 1

    for key in FIGURES:
        print(f"{key} = {figures[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
