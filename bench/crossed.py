#!/usr/bin/env python3
import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

ROOT = Path(__file__).resolve().parent.parent
LOCK = ROOT / "signoff" / "lane.limits.toml"
CONFIG = ROOT / "signoff" / "lane.toml"
PROCESSES = ("tt", "ss", "ff")
SPARES = 100

# each block's shortest unit bench
BLOCKS = {
    "bias": "bias_tb",
    "ser2, ser4": "ser_tb",
    "echo_fir": "echo_fir_tb",
    "sst_driver": "sst_driver_tb",
    "hybrid": "hybrid_tb",
    "ctle": "ctle_tb",
    "slicer": "slicer_tb",
    "thr_dac": "thr_dac_tb",
    "clk_rx": "clk_rx_tb",
    "demux": "demux_tb",
    "termination": "termination",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
IMAGINARY_ZERO = re.compile(r",-?0\.0*e\+00$")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.IGNORECASE)
FAILED_VALUE = re.compile(r"^\s*(\w+) *= +failed *$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class CrossedError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rspread: float
    cspread: float
    reference: str = ""


@dataclasses.dataclass(frozen=True)
class Check:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    what: str = ""
    processes: tuple = PROCESSES

    def holds(self, value):
        return self.low <= value <= self.high

    def bound(self):
        if self.low == self.high:
            bound = f"= {self.low:g}"
        elif self.high == math.inf:
            bound = f">= {self.low:g}"
        elif self.low == -math.inf:
            bound = f"<= {self.high:g}"
        else:
            bound = f"{self.low:g} to {self.high:g}"
        return bound if self.processes == PROCESSES else f"{bound} at {', '.join(self.processes)}"


# a run that breaks one of these has stopped working
FUNCTION = {
    "ser_tb": [Check("errors", 0, 0, "bit errors at the slot centres")],
    "echo_fir_tb": [Check(f"mismatch{half}_tap{tap}", 0, 0, "tap stream mismatches")
                    for half in ("", "_half") for tap in range(4)]
                   + [Check("cursor_mismatch", 0, 0, "cursor stream mismatches")],
    "hybrid_tb": [Check("null_code", 0, 63, "weight null inside the DAC")],
    "thr_dac_tb": [Check("dnl_lsb", -math.inf, 1, "monotonic")],
    "clk_rx_tb": [Check("step_min_ps", 0, math.inf, "delay monotonic"),
                  Check("step_mean_max_ps", -math.inf, 4, "no lost clock pulse")],
    "demux_tb": [Check("errors", 0, 0, "bit errors"), Check("setup_ps", 0, math.inf, "q setup about rx_clk2g"),
                 Check("hold_ps", 0, math.inf, "q hold about rx_clk2g")],
}

# block targets; return loss is the specification's row, the eye's level spacing is budgeted at tt and ss, and the
# threshold range is held at the slicer input, where the threshold pair's gain adds to the DAC's own swing
TARGETS = {
    "ser_tb": [Check("setup_ps", 15, math.inf, "setup margin")],
    "echo_fir_tb": [Check("skew_ps", -math.inf, 10, "tap-to-cursor skew")],
    "hybrid_tb": [Check("weight_code0", -math.inf, 2.45, "weight a at code 0"),
                  Check("weight_code63", 3.4, math.inf, "weight a at code 63"),
                  Check("weight_step_mv", -math.inf, 1.5, "weight step at the slicer"),
                  Check("vds_margin_mv", 50, math.inf, "Vds margin"),
                  Check("own_symbol_residue_mv", -math.inf, 4, "own-symbol residue"),
                  Check("compression_v_pct", -math.inf, 3, "compression on V"),
                  Check("compression_vs_pct", -math.inf, 3, "compression on Vs")],
    "ctle_tb": [Check("level_spacing_mv", 72, math.inf, "level spacing at weight code 0", ("tt", "ss")),
                Check("peak_db_long", 5, math.inf, "long peaking from the pad"),
                Check("peak_db_short", 2, math.inf, "short peaking from the pad"),
                Check("compression_pct", -math.inf, 3, "compression")],
    "slicer_tb": [Check("resolve_5mv_ps", -math.inf, 40, "5 mV resolved"),
                  Check("kickback_mv", -math.inf, 4, "kickback"),
                  Check("vth_at_plus127_mv", 254, math.inf, "threshold range, top"),
                  Check("vth_at_minus127_mv", -math.inf, -254, "threshold range, bottom")],
    "clk_rx_tb": [Check("range_ps", 112.5, math.inf, "delay range, 1.8 UI"),
                  Check("step_max_ps", -math.inf, 2.5, "largest delay step"),
                  Check("duty_error_ps", -math.inf, 2, "duty error")],
    "termination": [Check("return_loss_db", 10, math.inf, "return loss, DC to 8 GHz")],
}

# figures printed in the results beside the checked ones
SHOWN = {
    "bias_tb": ["i_hyb_ua", "i_ctle_ua", "i_clk_ua", "power_uw"],
    "ser_tb": ["width_min_ps", "width_max_ps", "hold_in_ps", "power_uw"],
    "echo_fir_tb": ["half_min_tap0_ps", "half_max_tap3_ps", "power_uw"],
    "sst_driver_tb": ["swing_mvppd", "rlm", "rout_ohm", "power_mw"],
    "hybrid_tb": ["inbound_gain_dc", "inbound_gain_8g", "null_code", "out_cm_v", "cmfb_pm_deg", "power_mw"],
    "ctle_tb": ["dc_gain_db", "out_cm_v", "power_mw"],
    "slicer_tb": ["clk_to_q_ps", "vth_step_mv"],
    "thr_dac_tb": ["lsb_mv", "vdiff_127_mv", "vdiff_m127_mv", "inl_lsb", "settle_ps"],
    "clk_rx_tb": ["delay_code0_ps", "power_mw"],
    "demux_tb": ["bits", "power_uw"],
    "termination": ["return_loss_8g_db"],
}


# corners

def locked_corners(path=LOCK):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"can't read the locked corners in {path}: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            params = entry.get("params", {})
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                            float(params["rspread"]), float(params["cspread"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CrossedError(f"locked corner {entry.get('name', '?')} lacks {error}") from None
    return corners


def crossed_corners(locked):
    """The crossings of the locked corners, each with the locked corner that it leaves."""
    try:
        ss_cold, ss_hot, ff_hot = locked["ss_cold"], locked["ss_hot"], locked["ff_hot"]
    except KeyError as error:
        raise CrossedError(f"the lock has no corner {error}") from None
    if ss_cold.vdd != ss_hot.vdd or ss_cold.rspread != ss_hot.rspread:
        raise CrossedError("ss_cold and ss_hot differ in supply or passives, so the crossings are not defined")
    ss_passives = {"rspread": ss_cold.rspread, "cspread": ss_cold.cspread}
    ff_passives = {"rspread": ff_hot.rspread, "cspread": ff_hot.cspread}
    return [
        dataclasses.replace(ss_cold, name="ss_cold_high", vdd=ff_hot.vdd, reference="ss_cold"),
        dataclasses.replace(ff_hot, name="ff_hot_low", vdd=ss_cold.vdd, reference="ff_hot"),
        dataclasses.replace(ss_cold, name="ss_cold_rc_low", **ff_passives, reference="ss_cold"),
        dataclasses.replace(ss_hot, name="ss_hot_rc_low", **ff_passives, reference="ss_hot"),
        dataclasses.replace(ff_hot, name="ff_hot_rc_high", **ss_passives, reference="ff_hot"),
    ]


# decks

def model_file(kit, process):
    if process not in PROCESSES:
        raise CrossedError(f"process {process} is none of {', '.join(PROCESSES)}")
    path = Path(kit) / "models" / "ngspice" / f"7nm_{process.upper()}.pm"
    if not path.is_file():
        raise CrossedError(f"no model file {path}")
    return path


def header(corner, kit):
    return "\n".join([
        f"* run at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        f".include {model_file(kit, corner.process)}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        *corner_params(corner),
    ]) + "\n"


def corner_params(corner):
    return [f".param vdd={corner.vdd:g}", f".param rspread={corner.rspread:g}", f".param cspread={corner.cspread:g}"]


def startup(kit):
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {Path(kit) / 'models' / 'osdi' / 'bsimcmg.osdi'}",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
    ]) + "\n"


def clean_lines(text):
    """Lines without comments, blanks or continuations."""
    lines = [re.sub(r"\s+(\$\s|;).*", "", line.strip()) for line in text.split("\n")]
    text = "\n".join(line for line in lines if line and line[0] != "*")
    return [line for line in text.replace("\n+", " ").split("\n") if line]


def instance_cell(line):
    words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split()
    return words[-1].lower() if line[0] in "xX" and len(words) > 1 else None


def deck_body(path, library):
    """The deck less its title and .end, checked to define none of the library's cells."""
    text = Path(path).read_text(errors="replace").replace("$ROOT", str(ROOT))
    lines = text.split("\n")
    if lines and not lines[0].startswith("."):
        lines = lines[1:]
    body = []
    for line in clean_lines("\n".join(lines)):
        first = line.split()[0].lower()
        if first in (".include", ".inc", ".lib"):
            raise CrossedError(f"{path}: '{line}': the kit's models come from the header and a deck includes nothing else")
        if first == ".subckt" and line.split()[1].lower() in library:
            raise CrossedError(f"{path} defines the library cell {line.split()[1]} itself")
        if first != ".end":
            body.append(line)
    return body


def deck_cells(body, library, netlists):
    """Text of the library cells that the deck reaches, parents first."""
    control, todo = False, []
    for line in body:
        first = line.split()[0].lower()
        control = first == ".control" or control and first != ".endc"
        if not control and (cell := instance_cell(line)) in library:
            todo.append(cell)
    reached, texts = [], []
    while todo:
        cell = todo.pop(0)
        if cell in reached:
            continue
        reached.append(cell)
        path = Path(netlists.format(cell=library[cell]))
        if not path.is_file():
            raise CrossedError(f"no netlist {path} for cell {cell}; run make netlists")
        lines = clean_lines(path.read_text(errors="replace"))
        texts.append(f"* {library[cell]}\n" + "\n".join(lines))
        todo += [name for line in lines if (name := instance_cell(line)) in library]
    if not reached:
        raise CrossedError("the deck instantiates no library cell")
    return "\n".join(texts) + "\n"


def compose(corner, kit, body):
    # every parameter is given again after the deck, so that the corner's value wins over a deck's default, and
    # ngspice loses one of a set of twice-defined parameters unless another .param line follows them
    spare = ".param " + " ".join(f"crossed_spare{n}=0" for n in range(SPARES))
    return header(corner, kit) + "\n".join([".include cells.spice", *body, *corner_params(corner), spare, ".end"]) + "\n"


# logs

def failed_measures(text):
    names = [(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, text.split("\n")) if match]
    names += [match[1].lower() for match in map(FAILED_VALUE.match, text.split("\n")) if match]
    return list(dict.fromkeys(names))


def figures(text):
    """{name in lower case: last value} of the 'name = number' lines, and the lines of that form that hold no number."""
    values, garbled = {}, []
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        token = IMAGINARY_ZERO.sub("", (match[2].split() or [""])[0])
        if token.lower() == "failed":
            continue
        if NUMBER.fullmatch(token) and math.isfinite(float(token)):
            values[match[1].lower()] = float(token)
        else:
            garbled.append(line.strip())
    return values, garbled


def problems(text, corner, expected=(), returncode=0):
    """What voids a run: an exit code, an ngspice error, a failed or missing measure, a garbled figure, a wrong temperature."""
    found = [f"ngspice exit code {returncode}"] * bool(returncode)
    failed = failed_measures(text)
    try:
        errors = measure.ngspice_errors(text)
    except measure.MeasureError as error:
        return found + [str(error)]
    follow_on = {f"undefined parameter [{name}]" for name in failed}
    errors = [line.strip()[:160] for line in errors
              if not FAILED_MEASURE.match(line) and not FAILED_VALUE.match(line) and line.strip().lower() not in follow_on]
    # singular-matrix warnings only count before an abort, so the abort itself is named first
    found += sorted(errors, key=lambda line: bool(measure.SINGULAR.search(line)))[:3]
    found += [f"measure {name} failed" for name in failed]
    values, garbled = figures(text)
    found += [f"garbled: {line[:120]}" for line in garbled]
    found += [f"{name} missing" for name in expected if name not in values and name not in failed]
    temperatures = {float(value) for value in TEMPERATURE.findall(text)}
    if not temperatures:
        found.append("no analysis ran")
    elif temperatures != {corner.temp}:
        found.append(f"analysis at {', '.join(f'{t:g}' for t in sorted(temperatures))} C, not {corner.temp:g} C")
    return found


def judged(checks, values, process):
    """(check, value) of each check that holds at the process and fails; an absent figure fails."""
    return [(check, values.get(check.figure)) for check in checks if process in check.processes
            and (check.figure not in values or not check.holds(values[check.figure]))]


# runs

@dataclasses.dataclass
class Run:
    bench: str
    corner: Corner
    folder: Path
    text: str = ""
    returncode: int = 0
    cpu_s: float = 0.0
    problems: list = dataclasses.field(default_factory=list)
    values: dict = dataclasses.field(default_factory=dict)


def library_cells(config=CONFIG):
    table = tomllib.loads(Path(config).read_text())
    library = table["library"]
    decks = {entry["name"]: (ROOT / entry["deck"], entry.get("minutes", 30)) for entry in table.get("bench", []) if "deck" in entry}
    return {cell.lower(): cell for cell in library["cells"]}, str(ROOT / library["schematic"]), decks


def prepare(run, kit, library, netlists, deck):
    run.folder.mkdir(parents=True, exist_ok=True)
    body = deck_body(deck, library)
    (run.folder / "cells.spice").write_text(f"* The cells of bench {run.bench}\n" + deck_cells(body, library, netlists))
    (run.folder / "run.sp").write_text(compose(run.corner, kit, body))


def simulate(run, startup_folder):
    environment = os.environ | {"SPICE_USERINIT_DIR": str(startup_folder), "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    with open(run.folder / "run.log", "w") as log:
        # stdbuf keeps stderr from landing inside a printed number
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=run.folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    run.returncode = os.waitstatus_to_exitcode(status)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    (run.folder / "status").write_text(f"{run.returncode} {run.cpu_s:.2f} 0\n")


def read_back(run):
    try:
        run.text = (run.folder / "run.log").read_text(errors="replace")
        returncode, cpu_s, _ = (run.folder / "status").read_text().split()
        run.returncode, run.cpu_s = int(returncode), float(cpu_s)
    except (OSError, ValueError) as error:
        run.problems.append(f"no log or status: {error}")
        return
    run.values, _ = figures(run.text)


# results

def number(value):
    if value is None:
        return "none"
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3g}"


def shown(run, name):
    if name not in run.values:
        return "none"
    return f"({number(run.values[name])})" if run.problems else number(run.values[name])


def verdict(run):
    if run.problems:
        return "fails: " + "; ".join(run.problems[:3]) + (f" (and {len(run.problems) - 3} more)" if len(run.problems) > 3 else "")
    broken = judged(FUNCTION.get(run.bench, []), run.values, run.corner.process)
    if broken:
        return "fails: " + "; ".join(f"{check.what} {check.figure} {number(value)}, must be {check.bound()}" for check, value in broken)
    return "works"


def misses(run):
    if run.problems:
        return "not judged"
    missed = judged(TARGETS.get(run.bench, []), run.values, run.corner.process)
    return "; ".join(f"{check.figure} {number(value)} (target {check.bound()})" for check, value in missed) or "none"


def list_table(widths, rows, indent=""):
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", f"{indent}   :widths: {' '.join(map(str, widths))}", ""]
    for row in rows:
        for n, cell in enumerate(row):
            lines.append(f"{indent}   {'*' if n == 0 else ' '} - {cell}")
    return "\n".join(lines) + "\n"


def results(runs, corners, order):
    """The rst: one summary table of the crossed cases, then each bench's figures beside its locked corners."""
    by = {(run.bench, run.corner.name): run for run in runs}
    crossed = [corner for corner in corners if corner.reference]
    cpu = sum(run.cpu_s for run in runs)
    text = ["Crossed corners", "===============", "",
            "Each block's shortest unit bench was run by ``make crossed-corners`` (``bench/crossed.py``, transistors, "
            "one ngspice thread a run) at the crossed corners and at the locked corners that they leave. "
            f"The {len(runs)} runs took {cpu:.0f} CPU seconds. A figure in parentheses comes from a run that failed "
            "and is not judged.", ""]
    text.append(list_table([16, 10, 8, 8, 8, 14], [["corner", "process", "vdd V", "temp C", "R, C", "locked corner left"]] + [
        [corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", f"{corner.rspread:g}", corner.reference or "\\"]
        for corner in corners]))
    text += ["", "Summary", "-------", ""]
    rows = [["block (bench)", "corner", "state", "targets missed", "at the locked corner"]]
    for block, bench in order:
        for corner in crossed:
            run, base = by.get((bench, corner.name)), by.get((bench, corner.reference))
            if run is None:
                continue
            was = "not run" if base is None else (verdict(base) if base.problems or judged(FUNCTION.get(bench, []), base.values, base.corner.process)
                                                  else "works, misses " + misses(base))
            rows.append([f"{block} ({bench})", corner.name, verdict(run), misses(run), was])
    text.append(list_table([16, 14, 26, 26, 26], rows))
    text += ["", "Figures", "-------", ""]
    for block, bench in order:
        runs_here = [by[(bench, corner.name)] for corner in corners if (bench, corner.name) in by]
        if not runs_here:
            continue
        checked = {check.figure: check for check in FUNCTION.get(bench, []) + TARGETS.get(bench, [])}
        names = list(dict.fromkeys([*checked, *SHOWN.get(bench, [])]))
        rows = [["figure", "target"] + [run.corner.name for run in runs_here]]
        for name in names:
            rows.append([name, checked[name].bound() if name in checked else "\\"] + [shown(run, name) for run in runs_here])
        rows.append(["CPU s", "\\"] + [f"{run.cpu_s:.0f}" for run in runs_here])
        text += [f"{block} ({bench})", "~" * len(f"{block} ({bench})"), ""]
        text.append(list_table([22, 10] + [8] * len(runs_here), rows))
        text.append("")
    return "\n".join(text)


def every_figure(runs, corners, order):
    by = {(run.bench, run.corner.name): run for run in runs}
    lines = [",".join(["bench", "figure", *(corner.name for corner in corners)])]
    for _, bench in order:
        mine = [by.get((bench, corner.name)) for corner in corners]
        for name in dict.fromkeys(name for run in mine if run for name in run.values):
            lines.append(",".join([bench, name, *(repr(run.values[name]) if run and name in run.values else "" for run in mine)]))
        lines.append(",".join([bench, "state", *(verdict(run).replace(",", ";") if run else "" for run in mine)]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest unit bench at the crossed corners and the locked corners they leave")
    parser.add_argument("table", type=Path, help="results table to write (rst)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossed", help="run folders")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--benches", help="comma-separated benches (default every block's)")
    parser.add_argument("--corners", help="comma-separated corners (default the crossed ones and the locked ones they leave)")
    parser.add_argument("--no-run", action="store_true", help="judge the logs already in the run folders")
    args = parser.parse_args(argv)
    args.folder = args.folder.resolve()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    locked = locked_corners()
    crossed = crossed_corners(locked)
    references = dict.fromkeys(corner.reference for corner in crossed)
    corners = [corner for name in references for corner in [locked[name], *(other for other in crossed if other.reference == name)]]
    every = {corner.name: corner for corner in [*locked.values(), *crossed]}
    if args.corners:
        try:
            corners = [every[name] for name in args.corners.split(",")]
        except KeyError as error:
            raise CrossedError(f"no corner {error}; there are {', '.join(every)}") from None
    order = list(BLOCKS.items())
    if args.benches:
        wanted = args.benches.split(",")
        if unknown := set(wanted) - set(BLOCKS.values()):
            raise CrossedError(f"no block bench {', '.join(sorted(unknown))}")
        order = [(block, bench) for block, bench in order if bench in wanted]

    library, netlists, decks = library_cells()
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / ".spiceinit").write_text(startup(kit))
    runs = []
    for _, bench in order:
        if bench not in decks:
            raise CrossedError(f"bench {bench} has no deck in {CONFIG.name}")
        for corner in corners:
            run = Run(bench, corner, args.folder / bench / corner.name)
            if not args.no_run:
                prepare(run, kit, library, netlists, decks[bench][0])
            runs.append(run)

    # longest benches first, so that the two queues end together
    if not args.no_run:
        queue = sorted(runs, key=lambda run: -decks[run.bench][1])
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for run, _ in zip(queue, pool.map(lambda run: simulate(run, args.folder), queue)):
                print(f"{run.bench} {run.corner.name}: {run.cpu_s:.0f} CPU s", flush=True)

    for run in runs:
        read_back(run)
    for _, bench in order:
        mine = [run for run in runs if run.bench == bench]
        expected = list(dict.fromkeys(name for run in mine for name in run.values))
        for run in mine:
            run.problems += problems(run.text, run.corner, expected, run.returncode) if run.text else []

    table = results(runs, corners, order)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(table)
    args.table.with_suffix(".csv").write_text(every_figure(runs, corners, order))
    print(table)
    failed = [run for run in runs if verdict(run) != "works"]
    print(f"{len(runs)} runs, {sum(run.cpu_s for run in runs):.0f} CPU s, {len(failed)} failing", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossedError as error:
        sys.exit(f"crossed: {error}")
