import re
from pathlib import Path

import numpy as np

import chain as ch
import measure as m

ROOT = Path(__file__).resolve().parent.parent
UI = m.UI

# the lane bench's quarter-rate clocks
CK4_START = 50e-12

# tap codes share one sign, so the taps' summed current climbs a staircase of one step a tap
TIMING_TAP_CODES = (20, 12, 16, 8)
TIMING_LEAD = 5
TIMING_SPACING = 5
TIMING_LEVELS = (0, 3, 1, 0, 2, 3, 0)
# the first symbol of a word leaves ser4 in the slot two UI after its ck4_0 edge
SLOT_LEAD = 2
EXPECTED_LATENCY = UI

NOISE_START = 1e6
NOISE_STOP = 16e9
# a decade sweep ends on its last point below the stop, so the sweep runs past the band's top
NOISE_SWEEP_STOP = 18e9
NOISE_POINTS = 20
# our driver held at level 2, the far end at level 2
NOISE_DRIVER = ("vdd", "0", "0", "vdd")
FAR_LEVEL = 2
SLICER_CLOCK = 0


class FrontendError(Exception):
    pass


# echo fir timing

def timing_symbols():
    """Our symbols for the timing run: each level held TIMING_SPACING symbols, after a lead of the first."""
    symbols = [TIMING_LEVELS[0]] * TIMING_LEAD
    for level in TIMING_LEVELS[1:]:
        symbols += [level] * TIMING_SPACING
    return symbols


def transitions(symbols):
    """(symbol index, level before, level after) of every change of level."""
    return [(n, symbols[n - 1], symbols[n]) for n in range(1, len(symbols)) if symbols[n] != symbols[n - 1]]


def clock_lines(vdd, stop):
    """The lane bench's quarter-rate clocks, each loaded by one inverter as ser2 loads them. The inverter's
    output carries 2 fF, because left bare it stops Gear's method with "timestep too small"."""
    lines = []
    for k, phase in enumerate((0, 90, 180, 270)):
        wave = ch.clock_pwl(CK4_START + k * UI - 4 * UI, 4 * UI, stop + 4 * UI, vdd, 0, ch.CLOCK_EDGE)
        wave = [(0.0, float(np.interp(0.0, *zip(*wave[1:]))))] + [point for point in wave[1:] if point[0] > 0]
        lines += [f"vck{phase} ck{phase}s 0 pwl({ch.pwl(wave)})", f"rck{phase} ck{phase}s ck4_{phase} 50",
                  f"xck{phase}load ck4_{phase} ck{phase}load vdd 0 inv", f"cck{phase}load ck{phase}load 0 2f"]
    return lines


def word_lines(symbols, vdd):
    """Quarter-rate words on qm0..qm3 and ql0..ql3, each bit through 200 ohm and an inverter. A word changes
    half a UI before its ck4_0 edge, midway between the edges at which ser4 samples it."""
    words = (len(symbols) + 3) // 4
    padded = list(symbols) + [symbols[-1]] * (4 * words - len(symbols))
    lines = []
    for rail, pick in (("qm", lambda level: level >> 1), ("ql", lambda level: level & 1)):
        for k in range(4):
            bits = [1 - pick(padded[4 * n + k]) for n in range(words)]
            points = [(0.0, vdd * bits[0])]
            for n in range(1, words):
                t = CK4_START + 4 * n * UI - UI / 2
                points += [(t, points[-1][1]), (t + 12e-12, vdd * bits[n])]
            lines += [f"v{rail}{k} {rail}{k}s 0 pwl({ch.pwl(points)})", f"r{rail}{k} {rail}{k}s {rail}{k}i 200",
                      f"x{rail}{k} {rail}{k}i {rail}{k} vdd 0 inv"]
    return lines


def timing_stop(symbols):
    return CK4_START + (SLOT_LEAD + len(symbols) + 0.5) * UI + EXPECTED_LATENCY


def timing_deck(corner, cwire, half):
    """Both ser4 slices from held quarter-rate words, the driver, the hybrid and echo_fir with every tap on its own
    code and the half select at `half`. ser2 is left out: it only supplies the words."""
    vdd, symbols = corner.vdd, timing_symbols()
    stop = timing_stop(symbols)
    lines = [f"echo fir timing, select {half}", f".include {corner.header}", f".include {corner.netlist}",
             f".param cwire={cwire}", f"vsupply vdd 0 {vdd}", "iref vdd iref 10u",
             "xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias"]
    lines += clock_lines(vdd, stop) + word_lines(symbols, vdd)
    lines += ["xsermsb qm0 qm1 qm2 qm3 ck4_0 ck4_90 ck4_180 ck4_270 msb msbb rm0 rm1 rm2 rm3 vdd 0 ser4",
              "xserlsb ql0 ql1 ql2 ql3 ck4_0 ck4_90 ck4_180 ck4_270 lsb lsbb rl0 rl1 rl2 rl3 vdd 0 ser4",
              "xdriver msb msbb lsb lsbb vsp vsn vdd 0 sst_driver"]

    # pads into the far end's termination
    lines += ["cpadp txrx_p 0 {150f*cspread}", "cpadn txrx_n 0 {150f*cspread}", f"vterm term 0 {ch.CM}",
              "rtermp txrx_p term 50", "rtermn txrx_n term 50"]
    lines += ch.code_lines("w", m.bits_of(ch.WEIGHT_REFERENCE, 6), vdd) + ch.code_lines("rp", m.bits_of(4, 3), vdd)
    lines += ["xhybrid txrx_p txrx_n vsp vsn w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 hyb_p hyb_n nb_hyb vdd 0 hybrid"]

    # echo taps on the hybrid's load, their current through 0 V probes
    code_nets = []
    for j, code in enumerate(TIMING_TAP_CODES):
        lines += ch.code_lines(f"c{j}_", m.sign_magnitude(code, 5), vdd)
        code_nets += [f"c{j}_{i}" for i in range(6)]
    lines += [f"vhalf half 0 {vdd if half else 0}", "vtapp hyb_p tap_p 0", "vtapn hyb_n tap_n 0",
              "xfir rm0 rm1 rm2 rm3 rl0 rl1 rl2 rl3 ck4_0 ck4_90 ck4_180 ck4_270 " + " ".join(code_nets)
              + " half tap_p tap_n nb_fir vdd 0 echo_fir"]
    for net in ("vsp", "vsn", "hyb_p", "hyb_n", "tap_p", "tap_n", "msb", "msbb", "lsb", "lsbb"):
        lines.append(f"cw_{net} {net} 0 {{cwire}}")
    return lines, stop


def timing_run(corner, cwire, folder, half):
    """One transient of the timing deck; returns its table."""
    lines, stop = timing_deck(corner, cwire, half)
    saves = ["v(vsp)", "v(vsn)", "i(vtapp)", "i(vtapn)"]
    name = f"fir_timing_{half}"
    operating = ch.operating_point(Path(folder), name, lines)
    lines = [*lines, ch.initial_conditions(ch.start_from(operating, lines), card=".nodeset")]
    return ch.simulate(Path(folder), name, lines, stop, saves)


# noise

def noise_deck(corner, route, cwire, codes, name):
    """The front end at rest for .noise: driver at a steady level, far end at a steady level behind its own 50 ohm
    and 150 fF and the route, hybrid, four taps on steady data, CTLE, six slicers held in reset with their DACs."""
    vdd = corner.vdd
    lines = [f"front end noise {name}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'build/channel' / f'channel_{route}.sp'}", f".param cwire={cwire}",
             f"vsupply vdd 0 {vdd}", "iref vdd iref 10u", "xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias"]

    # far end and route
    unit = ch.FAR_SWING / 6
    lines += [f"vfarlevel farlevel 0 dc {FAR_LEVEL} ac 1",
              f"bfarp farsp 0 v = {ch.CM} + {unit:.6f}*(2*v(farlevel) - 3)",
              f"bfarn farsn 0 v = {ch.CM} - {unit:.6f}*(2*v(farlevel) - 3)",
              "rfarp farsp farp 50", "rfarn farsn farn 50", "cfarp farp 0 150f", "cfarn farn 0 150f",
              f"xfarline farp farn txrx_p txrx_n channel_{route}",
              "cpadp txrx_p 0 {150f*cspread}", "cpadn txrx_n 0 {150f*cspread}"]

    # driver, hybrid, taps, equaliser and slicers
    lines += ["xdriver " + " ".join(NOISE_DRIVER) + " vsp vsn vdd 0 sst_driver"]
    lines += ch.code_lines("w", m.bits_of(codes["weight"], 6), vdd) + ch.code_lines("rp", m.bits_of(codes["rp"], 3), vdd)
    lines += ["xhybrid txrx_p txrx_n vsp vsn w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 hyb_p hyb_n nb_hyb vdd 0 hybrid"]
    for j, code in enumerate(codes["taps"]):
        lines += ch.code_lines(f"c{j}_", m.sign_magnitude(code, 5), vdd)
        lines += [f"xtap{j} 0 vdd 0 vdd " + " ".join(f"c{j}_{i}" for i in range(6)) + " hyb_p hyb_n nb_fir vdd 0 fir_tap"]
    lines += [f"vlong long 0 {vdd if codes['long'] else 0}", "xctle hyb_p hyb_n long slp sln nb_ctle vdd 0 ctle"]
    lines += [f"vclk clk 0 {SLICER_CLOCK}"]
    for s, code in enumerate(codes["thresholds"]):
        lines += ch.code_lines(f"th{s}_", m.sign_magnitude(code, 7), vdd)
        lines += [f"xthr{s} " + " ".join(f"th{s}_{i}" for i in range(8)) + f" thp{s} thn{s} nb_thr vdd 0 thr_dac",
                  f"xslicer{s} slp sln thp{s} thn{s} clk d{s} vdd 0 slicer", f"cd{s} d{s} 0 1f"]
    for net in ("vsp", "vsn", "hyb_p", "hyb_n", "slp", "sln"):
        lines.append(f"cw_{net} {net} 0 {{cwire}}")

    # KLU breaks .noise, so the deck keeps ngspice's own sparse solver
    lines += [".control", "set filetype=ascii",
              f"noise v(slp,sln) vfarlevel dec {NOISE_POINTS} {NOISE_START:.4e} {NOISE_SWEEP_STOP:.4e} 1",
              "setplot noise1", f"write {name}_spectra.raw all", ".endc", ".end"]
    return lines


# timing measurement

def settled_crossing(time, value, level, rising, start, stop, hold):
    """First crossing of `level` in the given direction within [start, stop] after which the wave stays past it for
    `hold` seconds. The FIR's slot switching puts a glitch of a few picoseconds beside every step, and a glitch
    that reaches the level turns back within the hold."""
    ahead = m.crossings(time, value, level, rising)
    back = m.crossings(time, value, level, not rising)
    for t in ahead[(ahead >= start) & (ahead <= stop)]:
        if not np.any((back > t) & (back <= t + hold)):
            return float(t)
    raise FrontendError(f"no settled {'rising' if rising else 'falling'} crossing of {level:.4g} between "
                        f"{start * 1e12:.1f} and {stop * 1e12:.1f} ps")


def plateau(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise FrontendError(f"too few points between {start * 1e12:.1f} and {stop * 1e12:.1f} ps for a plateau")
    return float(np.median(value[inside]))


def driver_edge(time, driver, nominal, spacing):
    """Crossing of the driver output midway between the levels either side of a change near `nominal`."""
    edge = nominal
    for _ in range(2):
        before = plateau(time, driver, edge - 0.6 * spacing, edge - 0.4 * spacing)
        after = plateau(time, driver, edge + 0.4 * spacing, edge + 0.6 * spacing)
        if before == after:
            raise FrontendError(f"the driver output does not change near {nominal * 1e12:.1f} ps")
        edge = settled_crossing(time, driver, (before + after) / 2, after > before, nominal - 0.4 * spacing,
                                nominal + 0.4 * spacing, 0.3 * UI)
    return edge


def tap_steps(time, current, edge, codes, spacing):
    """Times at which each tap's current steps after a driver edge. Every tap carries a code of the same sign,
    so the summed current climbs (or falls) a staircase of one step a tap, in tap order."""
    before = plateau(time, current, edge - 0.9 * UI, edge - 0.45 * UI)
    after = plateau(time, current, edge + (spacing - 0.9) * UI, edge + (spacing - 0.4) * UI)
    total = after - before
    if total == 0:
        raise FrontendError(f"the taps' current does not change after the driver edge at {edge * 1e12:.1f} ps")
    rising = total > 0
    fractions = np.cumsum(codes) / np.sum(codes)
    levels = before + total * np.concatenate([[0.0], fractions])
    window = (edge - 0.5 * UI, edge + (spacing - 0.5) * UI)

    # the second pass takes each plateau as measured between the first pass's steps
    for _ in range(2):
        steps = [settled_crossing(time, current, (levels[j] + levels[j + 1]) / 2, rising, *window, 0.3 * UI)
                 for j in range(len(codes))]
        if np.any(np.diff(steps) <= 0):
            raise FrontendError(f"the taps' steps after {edge * 1e12:.1f} ps are out of order")
        bounds = [window[0]] + steps + [window[1]]
        measured = [before] + [plateau(time, current, bounds[j] + 0.3 * UI, bounds[j + 1] - 0.15 * UI)
                               for j in range(1, len(codes))] + [after]
        sizes = np.diff(measured) / total
        expected = np.diff(np.concatenate([[0.0], fractions]))
        if np.any(sizes < 0.5 * expected) or np.any(sizes > 1.5 * expected):
            found = ", ".join(f"{size:.2f}" for size in sizes)
            raise FrontendError(f"the taps' steps after {edge * 1e12:.1f} ps take shares {found} of the change, "
                                f"not near their codes' shares")
        levels = np.array(measured)
    return np.array(steps)


def tap_delays_from(time, driver, current, changes, first_edge, codes=TIMING_TAP_CODES, spacing=TIMING_SPACING):
    """Each tap's delay after the driver edge (s), averaged over the changes, and the spread over the changes.

    changes lists (symbol index, level before, level after); first_edge is the nominal time of symbol 0's leading
    edge at the driver output.
    """
    time, driver, current = m.waveforms(time, driver, current)
    delays = []
    for index, _, _ in changes:
        edge = driver_edge(time, driver, first_edge + index * UI, spacing * UI)
        if edge + (spacing - 0.4) * UI > time[-1]:
            raise FrontendError(f"the run ends at {time[-1] * 1e12:.1f} ps, before the taps settle after the change "
                                f"at {edge * 1e12:.1f} ps")
        delays.append(tap_steps(time, current, edge, codes, spacing) - edge)
    delays = np.array(delays)
    return delays.mean(axis=0), delays.max(axis=0) - delays.min(axis=0)


def tap_delays(tables):
    """4 x 2 array of tap delays after the driver's symbol (s), from the timing runs with the select off and on."""
    symbols = timing_symbols()
    first_edge = CK4_START + SLOT_LEAD * UI + EXPECTED_LATENCY
    result = np.empty((len(TIMING_TAP_CODES), 2))
    for half, table in enumerate(tables):
        try:
            driver = table["v(vsp)"] - table["v(vsn)"]
            current = table["i(vtapp)"] - table["i(vtapn)"]
        except KeyError as error:
            raise FrontendError(f"the timing run with the select at {half} lacks {error}") from None
        try:
            result[:, half], _ = tap_delays_from(table["time"], driver, current, transitions(symbols), first_edge)
        except (FrontendError, m.MeasureError) as error:
            raise FrontendError(f"timing run with the select at {half}: {error}") from None
    return result


# noise measurement

NOISE_GROUPS = (
    ("hybrid dividers", r"^r\.xhybrid\.r[123][vs][pn]$"),
    ("hybrid load sources", r"^n\.xhybrid\.nl[pn]$"),
    ("hybrid load resistors", r"^r\.xhybrid\.rl[pn]$"),
    ("hybrid tails", r"^n\.xhybrid\.nt(vb|s|v\d)[pn]$"),
    ("hybrid degeneration", r"^r\.xhybrid\.r(vb|s|v\d)$"),
    ("hybrid input pairs", r"^n\.xhybrid\.n(vb|s|v\d)[pn]$"),
    ("hybrid bias, trim and common mode", r"^[rn]\.xhybrid\."),
    ("ctle", r"^[rn]\.xctle\."),
    ("fir taps", r"^[rn]\.xtap\d\."),
    ("slicers", r"^[rn]\.xslicer\d\."),
    ("threshold dacs", r"^[rn]\.xthr\d\."),
    ("bias", r"^[rn]\.xbias\."),
    ("driver", r"^[rn]\.xdriver\."),
    ("far end and route", r"^(rfar[pn]|[rn]\.xfarline\.)"),
)


def read_raw(path):
    """Names and values (points x vectors) of an ngspice ASCII raw file of real vectors."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FrontendError(f"can't read {path}: {error}") from None
    head, found, body = text.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t\S+", head)
    if not found or not count or not points or "Flags: real" not in head:
        raise FrontendError(f"{path} is not an ASCII raw file of real vectors")
    count, points = int(count[1]), int(points[1])
    if [int(index) for index, _ in names] != list(range(count)):
        raise FrontendError(f"{path} lists {len(names)} vectors against {count}")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError:
        raise FrontendError(f"{path} holds a value that is not a number") from None
    if values.size != points * (count + 1):
        raise FrontendError(f"{path} holds {values.size} numbers, not {points} points of {count} vectors")
    values = values.reshape(points, count + 1)
    if np.any(values[:, 0] != np.arange(points)) or not np.all(np.isfinite(values)):
        raise FrontendError(f"{path} has a garbled point")
    return [name for _, name in names], values[:, 1:]


def band_power(frequency, density, low, high):
    """Integral of a power spectral density (V^2/Hz) from low to high, each interval taken as a power law, which
    is exact for a flat or a sloped line on log axes."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise FrontendError("a noise spectrum needs matching frequency and density vectors")
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise FrontendError("a noise spectrum is garbled")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise FrontendError(f"the spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:.4g} to {high:.4g}")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        if s1 <= 0 or s2 <= 0:
            total += (b - a) * (np.interp(a, (f1, f2), (s1, s2)) + np.interp(b, (f1, f2), (s1, s2))) / 2
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        start = s1 * (a / f1) ** slope
        if abs(slope + 1) < 1e-9:
            total += start * a * np.log(b / a)
        else:
            total += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def device_spectra(names, values):
    """Frequency, total output noise density and {device: density} (V/rtHz). A device's own vector is the one whose
    name heads its sources' vectors (onoise_DEVICE_id and so on)."""
    index = {name: k for k, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in index:
            raise FrontendError(f"the noise spectra lack {needed}")
    output = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    heads = {name for name in output if any(other.startswith(name + "_") for other in output)}
    devices = {name[len("onoise_"):]: values[:, index[name]] for name in sorted(heads)}
    if not devices:
        raise FrontendError("the noise spectra name no device")
    return values[:, index["frequency"]], values[:, index["onoise_spectrum"]], devices


def group_of(device):
    for group, pattern in NOISE_GROUPS:
        if re.match(pattern, device):
            return group
    return "other"


def ranked(shares):
    return sorted(shares.items(), key=lambda item: item[1], reverse=True)


def noise_figures(names, values, low=NOISE_START, high=NOISE_STOP):
    """Output noise (V rms) over the band, and every device's and group's mean-square share of it, largest first.

    ngspice's integrated totals of OSDI devices are wrong, so each device's spectrum is integrated here, after a
    check that the devices' spectra add up to the total at every frequency.
    """
    frequency, spectrum, devices = device_spectra(names, values)
    summed = np.sum([density ** 2 for density in devices.values()], axis=0)
    mismatch = np.max(np.abs(summed - spectrum ** 2) / spectrum ** 2)
    if mismatch > 0.02:
        raise FrontendError(f"the devices' noise spectra add up to the total within {mismatch * 100:.1f} % only")
    power = band_power(frequency, spectrum ** 2, low, high)
    if not power > 0:
        raise FrontendError("the output noise is zero")
    shares = {device: band_power(frequency, density ** 2, low, high) / power for device, density in devices.items()}
    groups = {}
    for device, share in shares.items():
        groups[group_of(device)] = groups.get(group_of(device), 0.0) + share
    return float(np.sqrt(power)), ranked(groups), ranked(shares)


def noise_run(corner, route, cwire, folder, codes, name="noise"):
    """Slicer-input noise (V rms) over the band at the given codes (weight, rp, long, taps, thresholds), with the
    groups' and devices' shares, which are also written to NAME_contributors.txt."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text("\n".join(noise_deck(corner, route, cwire, codes, name)) + "\n")
    try:
        ch.run_checked(folder, name)
    except ch.ChainError as error:
        raise FrontendError(f"noise run: {error}") from None
    rms, groups, devices = noise_figures(*read_raw(folder / f"{name}_spectra.raw"))
    lines = [f"slicer-input noise {rms * 1e3:.3f} mV rms, {NOISE_START:.3g} to {NOISE_STOP:.3g} Hz", "", "group share"]
    lines += [f"{group} {share * 100:.2f} %" for group, share in groups]
    lines += ["", "device share"] + [f"{device} {share * 100:.2f} %" for device, share in devices[:40]]
    (folder / f"{name}_contributors.txt").write_text("\n".join(lines) + "\n")
    return rms, groups, devices
