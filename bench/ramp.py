import re
import resource
import sys
import types
from pathlib import Path

import chain as ch
import lane

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import pulses as pp  # noqa: E402
from model import ramp as rp  # noqa: E402
from model import stateye as se  # noqa: E402

ROUTES = ("long", "short")
# the ramp's ends as (temperature in C, supply in V), on the diagonal where the clock path's temperature and
# supply drifts add
ENDS = {"cold": (0.0, 0.735), "hot": (105.0, 0.665)}
CLOCK_NS = 1.0


def end_header(header, temperature, vdd):
    """The corner's header with its temperature and supply replaced."""
    text = Path(header).read_text()
    for pattern, line in ((r"(?m)^\.temp\s.*$", f".temp {temperature:g}"), (r"(?m)^\.param vdd=\S+.*$", f".param vdd={vdd:g}")):
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise ch.ChainError(f"the header {header} has {count} lines matching {pattern!r}, not one")
    return text


def end_corner(corner, name, folder):
    temperature, vdd = ENDS[name]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(end_header(corner.header, temperature, vdd))
    args = types.SimpleNamespace(corner=corner.name, header=str(header), netlist=str(corner.netlist), kit=None,
                                 folder=str(folder))
    try:
        return lane.Corner(args)
    except lane.LaneError as error:
        raise ch.ChainError(str(error)) from None


def characterise(corner, args):
    """The lane and its pulse set for both routes at both ends, one tx_clk2g run an end, and the ends that
    failed."""
    ends, failures = {}, []
    for name in ENDS:
        rise = None
        for route in ROUTES:
            folder = corner.folder / f"{route}_{name}"
            chain_lane = lane.Lane(end_corner(corner, name, folder), route, args.wire, args.stop)
            try:
                if rise is None:
                    rise = chain_lane.ser2_clock()
                pulses = lane.characterise(chain_lane, rise, workers=2)[0]
            except (lane.LaneError, ch.ChainError) as error:
                failures.append(f"{route} route, {name} end: {error}")
                continue
            pp.save(pulses, folder / "pulses.json")
            ends[route, name] = chain_lane, folder / "pulses.json"
    return ends, failures


def least_squares_eye(pulses):
    """Smallest model eye height (V) at the least-squares codes, to go with a failed bring-up."""
    return float(se.eye(pulses, se.reference_codes(pulses)).smallest_height)


def cpu_seconds():
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def write_points(path, points):
    lines = ["fraction,height_mV,width_UI,delay,weight,taps,thresholds"]
    lines += [f"{p.fraction:.4f},{p.height * 1e3:.3f},{p.width:.4f},{p.delay},{p.weight},{' '.join(map(str, p.taps))},"
              f"{' '.join(map(str, p.thresholds))}" for p in points]
    path.write_text("\n".join(lines) + "\n")


def run(corner, args):
    ends, failures = characterise(corner, args)

    # one bring-up at each end, the lane bench's own, and every failure gathered before the bench stops
    records = {}
    for (route, name), (chain_lane, path) in ends.items():
        try:
            pulses = pp.load(path)
        except pp.PulseError as error:
            raise ch.ChainError(str(error)) from None
        try:
            records[route, name] = lane.train(chain_lane, pulses)
        except lane.LaneError as error:
            failures.append(f"{route} route, {name} end: {error} (model eye at least-squares codes "
                            f"{least_squares_eye(pulses) * 1e3:.1f} mV)")
    if failures:
        raise ch.ChainError("; ".join(failures) + f" (cpu_s {cpu_seconds():.0f})")
    sets = {}
    for route in ROUTES:
        try:
            sets[route] = rp.load_pair(pp.load, *(ends[route, name][1] for name in ENDS))
        except rp.RampError as error:
            raise ch.ChainError(f"{route} route: {error}") from None

    # from each end to the other and back
    figures, heights, widths = {}, [], []
    for route in ROUTES:
        route_heights, route_widths, drifts, moves, restores, untracked = [], [], [], [], 0, []
        pair = list(zip(ENDS, sets[route]))
        for (first, start), (_, end) in (pair, pair[::-1]):
            record = records[route, first]
            codes = {key: record[key] for key in ("weight", "taps", "half", "thresholds", "delay")}
            try:
                points, tracker = rp.ramp(start, end, codes)
                untracked.append(float(min(rp.eye_about(end, codes)[0])))
            except rp.RampError as error:
                raise ch.ChainError(f"{route} route from the {first} end: {error}") from None
            write_points(corner.folder / f"ramp_{route}_from_{first}.csv", points)
            lowest, narrowest = rp.smallest(points)
            route_heights.append(lowest.height)
            route_widths.append(narrowest.width)
            drifts.append(abs(rp.drift(start, end, codes["delay"])) / start.ui)
            moves.append(max(abs(p.delay - codes["delay"]) for p in points))
            restores += tracker.restores
        figures[f"{route}_height_mV"] = min(route_heights) * 1e3
        figures[f"{route}_width_UI"] = min(route_widths)
        figures[f"{route}_clock_drift_UI"] = max(drifts)
        figures[f"{route}_phase_codes"] = max(moves)
        figures[f"{route}_restores"] = restores
        figures[f"{route}_untracked_height_mV"] = min(untracked) * 1e3
        heights += route_heights
        widths += route_widths

    return {"ramp_height_mV": min(heights) * 1e3, "ramp_width_UI": min(widths),
            "reset_to_trained_us": max(r["cycles"] for r in records.values()) * CLOCK_NS * 1e-3,
            "train_attempts": max(r["attempts"] for r in records.values()), **figures,
            "cpu_s": cpu_seconds()}
