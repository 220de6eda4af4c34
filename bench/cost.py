#!/usr/bin/env python3
import argparse
import os
import re
import resource
import sys
import tempfile
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane as ln  # noqa: E402
import measure as m  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "ser2", "ser4", "sst_driver", "hybrid", "echo_fir", "ctle", "thr_dac", "slicer", "clk_rx", "demux"]
INSTANCES = {"ser4": 2, "thr_dac": 6, "slicer": 6}
MODELS = {"tt": "TT", "ss": "SS", "ff": "FF"}


def subcircuits(folder):
    """Device and instance lines of every subcircuit in the netlist folder, continuation lines joined."""
    subs, name = {}, None
    for path in sorted(Path(folder).glob("*.spice")):
        for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                subs[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subs[name].append(words)
    return subs


def transistors(subs, cell, seen=None):
    """Transistors in a cell, its instances expanded."""
    seen = {} if seen is None else seen
    if cell not in subs:
        raise m.MeasureError(f"no subcircuit named {cell} in the netlists")
    if cell not in seen:
        total = 0
        for words in subs[cell]:
            if words[0][0] in "Nn":
                total += 1
            elif words[0][0] in "Xx":
                total += transistors(subs, [w for w in words[1:] if "=" not in w][-1].lower(), seen)
        seen[cell] = total
    return seen[cell]


def corner_header(name, folder):
    """A header for one of the locked corners, written as the sign-off tool's headers are."""
    limits = tomllib.loads((ROOT / "signoff/lane.limits.toml").read_text())
    corner = next((c for c in limits["corner"] if c["name"] == name), None)
    if corner is None:
        raise m.MeasureError(f"unknown corner '{name}'")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    lines = [f"* {name}", f".include {kit / 'models/ngspice' / ('7nm_' + MODELS[corner['process']] + '.pm')}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit / 'models/osdi/bsimcmg.osdi'}\n")
    netlist = "\n".join(path.read_text() for path in sorted((ROOT / "build/netlist").glob("*.spice")) if path.stem != "lane")
    (folder / "netlist.spice").write_text(netlist.replace("\n.end\n", "\n"))


def slice_cpu(corner, span):
    """CPU seconds of ngspice for `span` seconds of the lane at mid-range codes, and the simulated span."""
    folder = Path(tempfile.mkdtemp(prefix=f"slice_{corner}_"))
    corner_header(corner, folder)
    args = argparse.Namespace(corner=corner, header=str(folder / "header.spice"), netlist=str(folder / "netlist.spice"),
                              kit=None, folder=str(folder))
    lane = ln.Lane(ln.Corner(args), "long", 0.15e-15, span)
    rise = lane.ser2_clock()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    codes = ln.code_nets(weight=32, rp=4, long=1, taps=[0, 0, 0, 0], half=0, thresholds=[-40, 0, 40, -40, 0, 40], delay=64)
    lane.deck(codes, rise, {})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main():
    parser = argparse.ArgumentParser(description="transistors per block and the lane's CPU per simulated ns")
    parser.add_argument("--slice", metavar="CORNER", help="also time a lane slice at this corner")
    parser.add_argument("--span", type=float, default=1e-9)
    args = parser.parse_args()
    try:
        subs = subcircuits(ROOT / "build/netlist")
        counts = {block: transistors(subs, block) for block in BLOCKS}
        total = transistors(subs, "lane")
        print("| block | transistors | instances in the lane |")
        print("|---|---|---|")
        for block, count in counts.items():
            print(f"| {block} | {count} | {INSTANCES.get(block, 1)} |")
        print(f"| lane | {total} | 1 |")
        if args.slice:
            cpu = slice_cpu(args.slice, args.span)
            print(f"\nlane slice at {args.slice}: {cpu:.1f} CPU s for {args.span * 1e9:.2f} ns, "
                  f"{cpu / (args.span * 1e9):.1f} CPU s per simulated ns, {cpu / (args.span * 1e9) / total * 1e3:.1f} ms "
                  f"per transistor-ns")
    except (m.MeasureError, ln.LaneError) as error:
        sys.exit(f"cost: {error}")


if __name__ == "__main__":
    main()
