import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "* measure", "* end measure"
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# the lines that void a run, as signoff reads them
PROBLEM = re.compile(r"^\s*(error\b|fatal\b)|failed!|no such vector|no such variable|simulation\(s\) aborted|timestep too small|"
                     r"undefined parameter|can't evaluate|is not available|= failed\s*$", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class Failed(Exception):
    pass


def section(bench, part=0):
    lines = (ROOT / "bench" / f"{bench}.sp").read_text().split("\n")
    starts = [at for at, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [at for at, line in enumerate(lines) if line.strip() == END]
    pairs = list(zip(starts, ends))
    assert starts and len(starts) == len(ends), f"{bench} needs each '{BEGIN}' closed by an '{END}'"
    assert all(start < end for start, end in pairs) and all(end < start for (_, end), (start, _) in zip(pairs, pairs[1:]))
    start, end = pairs[part]
    return "\n".join(lines[start + 1:end])


def simulate(folder, circuit, measure, control=True, osdi=False):
    """Run the measurement section on a circuit of known signals and return its figures; any failed line raises."""
    body = f".control\n{measure}\n.endc\n" if control else measure + "\n"
    (folder / "deck.sp").write_text(f"known answers\n{circuit}\n{body}.end\n")
    kit = f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n" if osdi else ""
    (folder / ".spiceinit").write_text(INIT + kit)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "HOME": str(folder)}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "deck.log").write_text(text)
    problems = [match.group(0).strip() for match in re.finditer(r"^.*$", text, re.M) if PROBLEM.search(match.group(0))]
    if done.returncode != 0 or problems:
        raise Failed(f"exit code {done.returncode}; " + "; ".join(problems[:3]))
    figures = {}
    for name, word in VALUE.findall(done.stdout):
        try:
            figures[name.lower()] = float(word)
        except ValueError:
            raise Failed(f"{name} = {word} is not a number") from None
    return figures


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def kt_over_c_noise(resistance, capacitance, low, high):
    """rms noise of a resistor across a capacitor between two frequencies."""
    corner = 2 * math.pi * resistance * capacitance
    return math.sqrt(2 * BOLTZMANN * KELVIN / (math.pi * capacitance) * (math.atan(corner * high) - math.atan(corner * low)))


# ctle_tb

CTLE_CIRCUIT = """
.param far_vppd=0.32
.csparam vddc=0.7
.csparam far_vppd={far_vppd}
Vdc vdc 0 0.7
Rdc vdc 0 350 noisy=0
Vlong long 0 0.7
Vfd fd 0 dc 0 ac 1
Vpc pc 0 0.35
Epp padp pc fd 0 {far_vppd/6}
Epn padn pc fd 0 {-far_vppd/6}
Ehd hd 0 padp padn 0.45
Rh hd hf 1k noisy=0
Ch hf 0 HYBRID_C
Vic ic 0 0.4
Eip inp ic hf 0 0.5
Ein inn ic hf 0 -0.5
Xctle inp inn long outp outn ctle_known
.subckt ctle_known inp inn long outp outn
Ed d 0 inp inn 1
R1l d ml 1k noisy=0
C1l d ml 10p
R2l ml 0 1k noisy=0
R1s d ms 3k noisy=0
C1s d ms 10p
R2s ms 0 1k noisy=0
Bm m 0 v = v(long)/0.7*v(ml) + (1 - v(long)/0.7)*v(ms)
Vmc mc 0 0.3
Em1p FIRST mc m 0 0.5
Em1n m1n mc m 0 -0.5
Bo o 0 v = 4*(v(FIRST,m1n) - 20*v(FIRST,m1n)*v(FIRST,m1n)*v(FIRST,m1n))
Rn nz 0 1k
Cn nz 0 1p
Bop outp 0 v = 0.45 + 0.5*v(o) + 0.5*v(nz)
Bon outn 0 v = 0.45 - 0.5*v(o) - 0.5*v(nz)
.ends
"""
HYBRID_POLE = 10e9


def ctle_circuit(first="m1p"):
    capacitance = 1 / (2 * math.pi * 1e3 * HYBRID_POLE)
    return CTLE_CIRCUIT.replace("HYBRID_C", f"{capacitance:.6e}").replace("FIRST", first)


def shelf(series, shunt, frequency):
    """A resistor with 10 pF across it, into a resistor to ground."""
    top = series / (1 + 2j * math.pi * frequency * series * 10e-12)
    return shunt / (shunt + top)


def ctle_expected():
    hybrid = {frequency: 0.45 / (1 + 1j * frequency / HYBRID_POLE) for frequency in (1e6, 8e9)}
    long = {frequency: shelf(1e3, 1e3, frequency) for frequency in (1e6, 8e9)}
    short = {frequency: shelf(3e3, 1e3, frequency) for frequency in (1e6, 8e9)}

    def peak(stages):
        return 20 * math.log10(abs(np.prod([stage[8e9] for stage in stages])) / abs(np.prod([stage[1e6] for stage in stages])))

    def out(level):
        first = 0.5 * 0.45 * 0.32 / 3 * level
        return 4 * (first - 20 * first ** 3)

    def swing(level):
        return 2 * 0.45 * 0.32 / 3 * level

    chain_dc = abs(hybrid[1e6] * long[1e6]) * 4
    return {
        "out_cm_v": 0.45, "in_cm_v": 0.4, "power_mw": 1.4,
        "first_stage_dc": abs(long[1e6]), "first_stage_8g": abs(long[8e9]),
        "dc_gain": 4 * abs(long[1e6]), "dc_gain_db": 20 * math.log10(4 * abs(long[1e6])),
        "pad_to_slicer_gain_dc": chain_dc, "level_spacing_mv": 1000 * chain_dc * 0.32 / 3,
        "peak_db_long": peak([hybrid, long]), "ctle_alone_peak_db_long": peak([long]),
        "peak_db_short": peak([hybrid, short]), "ctle_alone_peak_db_short": peak([short]),
        "input_swing_vppd": swing(3), "compression_pct": 100 * (1 - (out(3) / swing(3)) / (out(0.1) / swing(0.1))),
        "noise_out_uvrms": 1e6 * kt_over_c_noise(1e3, 1e-12, 1e6, 16e9),
    }


def test_ctle_figures_on_known_stages(tmp_path):
    figures = simulate(tmp_path, ctle_circuit(), section("ctle_tb"))
    expected = ctle_expected()
    assert 10 < expected["compression_pct"] < 11
    assert expected["peak_db_short"] - expected["peak_db_long"] > 5
    # newton stops within reltol of the 0.45 V outputs, which leaves about 0.02 points of error in the compression
    tolerance = {"noise_out_uvrms": (0.02, 0), "compression_pct": (0, 0.05)}
    for name, value in expected.items():
        relative, absolute = tolerance.get(name, (1e-3, 1e-6))
        assert figures[name] == pytest.approx(value, rel=relative, abs=absolute), name


def test_ctle_missing_first_stage_fails(tmp_path):
    with pytest.raises(Failed, match="m1p"):
        simulate(tmp_path, ctle_circuit(first="m1x"), section("ctle_tb"))


# clk_rx_tb

CLK_CODES = (0, 1, 7, 8, 15, 16, 31, 32, 63, 64, 95, 96, 126, 127)
PERIOD = 125e-12


def clk_delay(code):
    """150 ps plus 1.75 ps a code, a 3 ps carry jump at 8, a 2 ps dip at 64 and 7 ps lost between 40 and 41."""
    return 150e-12 + 1.75e-12 * code + 3e-12 * (code >= 8) - 2e-12 * (code >= 64) + 7e-12 * (code >= 41)


# high time off half a period, and clkb against clk (falling after clk rises, rising after clk falls)
CLK_DUTY = {0: 2e-12, 64: -5e-12, 127: 3e-12}
CLK_SKEW = {0: (1e-12, -2e-12), 64: (4e-12, 0.5e-12), 127: (-1.5e-12, 6e-12)}


def clock_source(name, node, rise_at, high, rise=20e-12, fall=20e-12, low=0.0, level=0.7):
    """A pulse whose rising crossing of half its swing is at rise_at and whose high time is high, both at half swing."""
    width = high - rise / 2 - fall / 2
    return f"{name} {node} 0 pulse({low} {level} {rise_at - rise / 2:.6e} {rise:.6e} {fall:.6e} {width:.6e} {PERIOD:.6e})"


def clk_rx_circuit(missing=()):
    source = "-0.3" if "srcd" in missing else "pulse(-0.3 0.3 0 20p 20p 42.5p 125p)"
    lines = [".param vdd=0.7", f"Vsrc srcd 0 {source}", "Vdd64 vdd64 0 0.7", "Rdd64 vdd64 0 700"]
    for code in CLK_CODES:
        rise_at = 10e-12 + clk_delay(code)
        high = PERIOD / 2 + CLK_DUTY.get(code, 0)
        edges = (20e-12, 30e-12) if code == 64 else (20e-12, 20e-12)
        if f"clk{code}" not in missing:
            lines.append(clock_source(f"Vclk{code}", f"clk{code}", rise_at, high, *edges))
        if code in CLK_SKEW and f"clkb{code}" not in missing:
            falls, rises = CLK_SKEW[code]
            lines.append(clock_source(f"Vclkb{code}", f"clkb{code}", rise_at + falls, high + rises - falls, low=0.7, level=0.0))
    return "\n".join(lines)


def clk_rx_expected():
    delay = {code: clk_delay(code) * 1e12 for code in CLK_CODES}
    steps = {"step_low_ps": (0, 1), "step_carry8_ps": (7, 8), "step_carry16_ps": (15, 16), "step_carry32_ps": (31, 32),
             "step_mid_ps": (63, 64), "step_carry96_ps": (95, 96), "step_top_ps": (126, 127)}
    figures = {name: delay[high] - delay[low] for name, (low, high) in steps.items()}
    runs = [(1, 7), (8, 15), (16, 31), (32, 63), (64, 95), (96, 126)]
    figures |= {
        "delay_code0_ps": delay[0], "delay_code64_ps": delay[64], "delay_code127_ps": delay[127], "range_ps": delay[127] - delay[0],
        "step_max_ps": max(figures.values()), "step_min_ps": min(figures.values()),
        "step_mean_max_ps": max((delay[high] - delay[low]) / (high - low) for low, high in runs),
        "duty_error_ps": 5.0, "skew_clk_clkb_ps": 6.0, "edge_rise_ps": 12.0, "edge_fall_ps": 18.0, "power_mw": 0.7,
    }
    return figures


def test_clk_rx_figures_on_known_clocks(tmp_path):
    figures = simulate(tmp_path, clk_rx_circuit(), section("clk_rx_tb"), control=False)
    expected = clk_rx_expected()
    assert expected["step_carry8_ps"] == pytest.approx(4.75) and expected["step_mid_ps"] == pytest.approx(-0.25)
    assert expected["step_mean_max_ps"] == pytest.approx(1.75 + 7 / 31)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("node", ["clk64", "clkb127", "srcd"])
def test_clk_rx_missing_clock_fails(tmp_path, node):
    with pytest.raises(Failed):
        simulate(tmp_path, clk_rx_circuit(missing=(node,)), section("clk_rx_tb"), control=False)


# ser_tb

SER_MSB = [int(bit) for bit in "0000001000001100001010001111001000101100111010100111110100001110"]
SER_LSB = [int(bit) for bit in "0010010011011010110111101100011010010111011100110010101011111110"]
SER_UI = 62.5e-12
SER_VDD = 0.68
SER_Q_DELAY = 43e-12
# edge shift by slot, so that each slot's pulses have their own width
SER_SHIFT = (0.0, 1e-12, -2e-12, 2.5e-12)
# a rail flipped at a symbol: msb and msbb at 2, msb at 10, lsbb at 30
SER_FLIPS = {"msb": (2, 10), "msbb": (2,), "lsb": (), "lsbb": (30,)}
SER_TIMING = {
    "direct_setup": {"tin": 3410, "tprev": 3290, "tclose": 3700, "tsel": 3450, "tlaunch": 3600,
                     "tword": 3000, "tcapw": 3045, "tslotd": 3070, "tslot": 3130},
    "direct_hold": {"tin": 3410, "tprev": 3250, "tclose": 3560, "tsel": 3450, "tlaunch": 3800,
                    "tword": 3000, "tcapw": 3045, "tslotd": 3070, "tslot": 3100},
}


def ser_stream(rail):
    """Symbols from 10 before the first sampled one to 4 after the last, with the rail's flips."""
    bits = SER_MSB if rail.startswith("msb") else SER_LSB
    values = {index: bits[index % 64] ^ (rail in ("msbb", "lsbb")) ^ (index in SER_FLIPS[rail]) for index in range(-10, 68)}
    start = 2425e-12 + SER_Q_DELAY
    edges = [(start + index * SER_UI + SER_SHIFT[index % 4], values[index])
             for index in range(-9, 68) if values[index] != values[index - 1]]
    return values[-10], edges


def ramp_source(name, node, first, edges, level):
    points = [(0, first * level)]
    for time, value in edges:
        points += [(time - 5e-12, (1 - value) * level), (time + 5e-12, value * level)]
    return f"{name} {node} 0 {pwl(points)}"


def step_source(name, node, times, first, level):
    """A rail that toggles at each time (ps), crossing half way there."""
    edges = [(time * 1e-12, (first + count + 1) % 2) for count, time in enumerate(times)]
    return ramp_source(name, node, first, edges, level)


def ser_circuit(timing, missing=()):
    lines = [f"vsup vdd 0 {SER_VDD}", "rsup vdd 0 1360", step_source("vclk", "clk2g", [1850], 0, SER_VDD)]
    for rail in ("msb", "msbb", "lsb", "lsbb"):
        if rail not in missing:
            lines.append(ramp_source(f"v{rail}", rail, *ser_stream(rail), SER_VDD))
    lines += [step_source("vdm0", "dm0", [timing["tin"]], 0, SER_VDD), step_source("vqm0", "qm0", [timing["tword"]], 1, SER_VDD)]
    probes = {"xser2": {"cap": ([timing["tprev"], timing["tprev"] + 150, timing["tclose"]], 1), "sel": ([timing["tsel"]], 1),
                        "c270": ([timing["tlaunch"]], 0)},
              "xsermsb": {"cf90": ([timing["tcapw"]], 0), "b0b": ([timing["tslotd"]], 0), "cm180": ([timing["tslot"]], 0)}}
    for instance, nodes in probes.items():
        lines.append(f".subckt {instance}_probes vss")
        lines += [step_source(f"v{node}", node, times, first, SER_VDD) for node, (times, first) in nodes.items() if node not in missing]
        lines += [".ends", f"{instance} 0 {instance}_probes"]
    return "\n".join(lines)


def ser_expected(timing):
    edges = ser_stream("msb")[1]

    def pulse(after, rising):
        first = next(time for time, value in edges if time > after and value == rising)
        return (next(time for time, value in edges if time > first and value != rising) - first) * 1e12

    widths = {"width1_slot0_ps": pulse(3685e-12, 1), "width0_slot1_ps": pulse(5247.5e-12, 0), "width1_slot2_ps": pulse(2810e-12, 1),
              "width0_slot2_ps": pulse(5810e-12, 0), "width1_slot3_ps": pulse(5872.5e-12, 1), "width0_slot3_ps": pulse(3622.5e-12, 0)}
    setup_in = min(timing["tclose"] - timing["tin"], timing["tlaunch"] - timing["tin"])
    setup_word, setup_slot = timing["tcapw"] - timing["tword"], timing["tslot"] - timing["tslotd"]
    return widths | {
        "clk2g_delay_ps": 50.0, "q_delay_ps": (next(time for time, _ in edges if time > 2790e-12) - 2800e-12) * 1e12,
        "width_min_ps": min(widths.values()), "width_max_ps": max(widths.values()),
        "slot_error_ps": max(abs(width - 62.5) for width in widths.values()),
        "setup_in_ps": setup_in, "hold_in_ps": min(timing["tin"] - timing["tprev"], timing["tin"] + 500 - timing["tlaunch"]),
        "setup_word_ps": setup_word, "setup_slot_ps": setup_slot, "setup_ps": min(setup_in, setup_word, setup_slot),
        "power_uw": 0.5e-3 * SER_VDD * 1e6, "errors": 4, "bits": 256,
    }


@pytest.mark.parametrize("case", SER_TIMING)
def test_ser_figures_on_known_streams(tmp_path, case):
    figures = simulate(tmp_path, ser_circuit(SER_TIMING[case]), section("ser_tb"))
    expected = ser_expected(SER_TIMING[case])
    assert len(set(round(expected[name], 3) for name in expected if name.startswith("width") and "slot" in name)) > 2
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("node", ["cm180", "msb", "c270"])
def test_ser_missing_signal_fails(tmp_path, node):
    with pytest.raises(Failed):
        simulate(tmp_path, ser_circuit(SER_TIMING["direct_setup"], missing=(node,)), section("ser_tb"))


# demux_tb

DEMUX_VDD = 0.735
DEMUX_WORDS = (1, 5, 9, 13, 17, 21, 25, 29, 38, 42, 46, 50)
# bits read wrong: flipped at (word, output), and one left 25 % short of its rail
DEMUX_FLIPS = {(9, 3), (42, 20)}
DEMUX_WEAK = (13, 7)


def demux_data():
    return np.random.default_rng(1).integers(0, 2, size=(6, 64))


def demux_read(word):
    """clk2g rises 61 ps after the clk edge that captures slot 3, crossing half way 0.5 ps before that sample."""
    return 100 + 125 * (word + 4) + 61


def demux_delay(bit):
    return 100 + 7 * (bit // 6) + 3 * (bit % 6)


def demux_frames():
    """(read time, the 24 levels as fractions of the rail, delay to the next frame) for every read, and all-zero frames
    after the reset and the last read. The outputs leave those two reads early and late, and the slot timing must ignore both."""
    data, frames = demux_data(), []
    for word in DEMUX_WORDS:
        levels = [float(data[bit % 6][word + bit // 6] ^ ((word, bit) in DEMUX_FLIPS)) for bit in range(24)]
        if word == DEMUX_WEAK[0]:
            levels[DEMUX_WEAK[1]] = 0.25 + 0.5 * data[DEMUX_WEAK[1] % 6][word + DEMUX_WEAK[1] // 6]
        delay = {29: lambda bit: 60 + bit, 50: lambda bit: 250}.get(word, demux_delay)
        frames.append((demux_read(word), levels, delay))
        if word in (29, 50):
            frames.append((demux_read(word) + 500, [0.0] * 24, demux_delay))
    return frames


def demux_output(bit):
    """Each output ramps to the next frame's level over 10 ps, centred a fixed delay after the read before it."""
    frames = demux_frames()
    points, crossings = [(0, frames[0][1][bit])], []
    for (time, levels, delay), (_, following, _) in zip(frames, frames[1:]):
        if following[bit] != levels[bit]:
            middle = time + delay(bit) - 0.5
            points += [(middle - 5, levels[bit]), (middle + 5, following[bit])]
            if (levels[bit] - 0.5) * (following[bit] - 0.5) < 0:
                crossings.append(middle - 5 + 10 * (0.5 - levels[bit]) / (following[bit] - levels[bit]))
    return points, crossings


def demux_circuit(missing=()):
    lines = [f"Vdd vdd 0 {DEMUX_VDD}", f"Vdmx vdmx 0 {DEMUX_VDD}", "Rdmx vdmx 0 1470"]
    clock = [(0, 0)]
    for word in DEMUX_WORDS:
        middle = demux_read(word) - 0.5
        clock += [(middle - 5, 0), (middle + 5, 1), (middle + 245, 1), (middle + 255, 0)]
    lines.append(f"Vclk2g clk2g 0 {pwl([(time * 1e-12, level * DEMUX_VDD) for time, level in clock])}")
    data = demux_data()
    for slicer in range(6):
        launch = 100 + 20 + 62.5 * (slicer > 2)
        points = [(0, data[slicer][0])]
        for slot in range(1, 64):
            if data[slicer][slot] != data[slicer][slot - 1]:
                points += [(launch + 125 * slot - 5, data[slicer][slot - 1]), (launch + 125 * slot + 5, data[slicer][slot])]
        if f"ds{slicer}" not in missing:
            lines.append(f"Vds{slicer} ds{slicer} 0 {pwl([(time * 1e-12, level * DEMUX_VDD) for time, level in points])}")
    for bit in range(24):
        if f"q{bit}" not in missing:
            lines.append(f"Vq{bit} q{bit} 0 {pwl([(time * 1e-12, level * DEMUX_VDD) for time, level in demux_output(bit)[0]])}")
    return "\n".join(lines)


def demux_expected():
    reads = {word: demux_read(word) for word in DEMUX_WORDS}
    setup, hold, first, last = [], [], [1e9] * 4, [0.0] * 4
    for bit in range(24):
        # the bench marks a crossing on the 1 ps sample after it
        crossings = [math.floor(time) + 1 for time in demux_output(bit)[1]]
        for word, read in reads.items():
            setup += [read - max([time for time in crossings if time < read], default=0)]
            hold += [min([time for time in crossings if time > read], default=1e12) - read]
            window = [time - read for time in crossings if read < time < read + 500]
            if window and word not in (29, 50):
                first[bit // 6] = min(first[bit // 6], window[0])
                last[bit // 6] = max(last[bit // 6], window[-1])
    figures = {"errors": len(DEMUX_FLIPS) + 1, "bits": 24 * len(DEMUX_WORDS), "setup_ps": min(setup) - 40, "hold_ps": min(hold) - 40,
               "latency_ps": reads[1] - 225, "power_uw": 0.5e-3 * DEMUX_VDD * 1e6}
    for slot in range(4):
        figures |= {f"slot{slot}_first_ps": first[slot], f"slot{slot}_last_ps": last[slot]}
    return figures


def test_demux_figures_on_known_words(tmp_path):
    figures = simulate(tmp_path, demux_circuit(), section("demux_tb"))
    expected = demux_expected()
    assert expected["slot0_first_ps"] < expected["slot0_last_ps"] < expected["slot3_first_ps"] < expected["slot3_last_ps"]
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("node", ["q17", "ds4"])
def test_demux_missing_signal_fails(tmp_path, node):
    with pytest.raises(Failed):
        simulate(tmp_path, demux_circuit(missing=(node,)), section("demux_tb"))


# echo_fir_tb

FIR_UI = 62.5
FIR_MSB = (1, 1, 0, 0, 0, 0, 1, 1)
FIR_LSB = (1, 0, 0, 1, 0, 1, 1, 0)
FIR_LEVEL = (3, 2, 0, 1, 0, 1, 3, 2)
FIR_START = 1000.0
FIR_PREDRIVER = 30.0
FIR_HALF_AT = 4300.0
# tap current per level and each tap's edge lag, on even and odd symbols, select off then on (uA, ps)
FIR_STEP = (20.0, 15.0, 10.0, 5.0, -18.0, -13.0, -8.0, -4.0)
FIR_LAG = ((1.0, -3.0), (2.0, 0.5), (-1.5, 1.0), (0.0, 4.0), (-2.0, 3.0), (1.0, 2.0), (-4.0, -1.0), (0.5, 2.5))
# stream bits flipped at a driver symbol: the cursor's msb, tap 1's msb (select off) and tap 2's lsbb (select on)
FIR_FLIPS = {"msb": 60, "t1msb": 30, "t2lsbb": 85}


def fir_boundary(symbol):
    return FIR_START + symbol * FIR_UI


def staircase(boundaries, first, ramp):
    """Piecewise-linear points of a signal that moves to each value over a ramp centred on its time."""
    points, value = [(0, first)], first
    for time, following in boundaries:
        if following != value:
            points += [(time - ramp / 2, value), (time + ramp / 2, following)]
            value = following
    return points


def fir_bits(rail, symbol, stream=None):
    bits = FIR_MSB if "msb" in rail else FIR_LSB
    return bits[symbol % 8] ^ rail.endswith("bb") ^ (FIR_FLIPS.get(stream or rail) == symbol)


def fir_tap_stream(tap, rail):
    """Tap tap's copy of a rail, tap UI after the driver, another half UI once the select is on."""
    boundaries = []
    for symbol in range(-16, 110):
        time = fir_boundary(symbol) + tap * FIR_UI + 3
        time += 31.25 * (time >= FIR_HALF_AT)
        boundaries.append((time, fir_bits(rail, symbol, f"t{tap}{rail}")))
    return staircase(boundaries, boundaries[0][1], 10)


def fir_tap_current():
    """Each segment's tap in its own 700 ps, from 1500 ps: the driver's level times its step, at its lag."""
    boundaries = []
    for segment in range(8):
        tap, half = segment % 4, segment >= 4
        start = (FIR_HALF_AT if half else 1500.0) + 700 * tap
        for symbol in range(-16, 110):
            time = fir_boundary(symbol) + tap * FIR_UI + 31.25 * half + FIR_LAG[segment][symbol % 2]
            if start + 15 < time < start + 700 - 15:
                boundaries.append((time, 5.0 + FIR_STEP[segment] * FIR_LEVEL[symbol % 8]))
    return staircase(boundaries, 5.0, 10)


def fir_circuit(missing=()):
    drive = staircase([(fir_boundary(symbol), 0.1 * (FIR_LEVEL[symbol % 8] - 1.5)) for symbol in range(-16, 110)], 0.0, 20)
    lines = ["vsup vdd 0 0.7", "vsupf vddf 0 0.7", "isupf vddf 0 pwl(0 100u 4140p 100u 4160p 150u)",
             f"Vd d 0 {pwl([(time * 1e-12, value) for time, value in drive])}",
             "Esp vsp c d 0 0.5", "Esn vsn c d 0 -0.5", "Vc c 0 0.35",
             "vip loadp 0 0", "iip 0 loadp " + pwl([(time * 1e-12, value * 1e-6) for time, value in fir_tap_current()]),
             "vin loadn 0 0", "iin 0 loadn 5u"]
    for rail in ("msb", "msbb", "lsb", "lsbb"):
        boundaries = [(fir_boundary(symbol) - FIR_PREDRIVER, fir_bits(rail, symbol)) for symbol in range(-16, 110)]
        points = staircase(boundaries, boundaries[0][1], 10)
        if rail not in missing:
            lines.append(f"v{rail} {rail} 0 {pwl([(time * 1e-12, 0.7 * value) for time, value in points])}")
    lines.append(".subckt fir_streams vss")
    for tap in range(4):
        for rail in ("msb", "msbb", "lsb", "lsbb"):
            points = [(time * 1e-12, 0.7 * value) for time, value in fir_tap_stream(tap, rail)]
            if f"t{tap}{rail}" not in missing:
                lines.append(f"v{tap}{rail} t{tap}{rail} 0 {pwl(points)}")
    lines += [".ends", "xfir 0 fir_streams"]
    return "\n".join(lines)


def fir_windows(tz):
    """(n, lag, ts) of every sample that the bench takes of a tap stream."""
    first, last = math.floor((1500 - tz) / FIR_UI) - 4, math.floor((7100 - tz) / FIR_UI) + 1
    for n in range(first, last + 1):
        for lag in range(4):
            ts = tz + (n + lag) * FIR_UI
            if 1500 <= ts < 7000 and (ts < 4290 or ts >= 4425):
                yield n, lag, ts


def fir_expected():
    # the driver falls through zero from level 2 to 0 at symbol 10, a quarter into its 20 ps ramp
    tz = fir_boundary(10) - 5
    symbols = [0] * 8
    for _, lag, ts in fir_windows(tz):
        symbols[lag + 4 * (ts >= FIR_HALF_AT)] += 1
    wrong_lag = sum(1 for n, lag, _ in fir_windows(tz) if lag == 2
                    and (FIR_MSB[(n + 9) % 8] != FIR_MSB[(n + 10) % 8] or FIR_LSB[(n + 9) % 8] != FIR_LSB[(n + 10) % 8]))
    figures = {"power_uw": 70.0, "power_half_uw": 105.0, "predriver_ps": 25.0, "cursor_mismatch": 1, "wrong_lag_mismatch": wrong_lag,
               "symbols_per_tap": min(symbols[:4]), "symbols_half_per_tap": min(symbols[4:]), "edges": 64}
    for tap in range(4):
        figures[f"mismatch_tap{tap}"] = int(tap == 1)
        figures[f"mismatch_half_tap{tap}"] = int(tap == 2)
        figures[f"skew_tap{tap}_ps"] = max(FIR_LAG[tap], key=abs)
        figures[f"half_min_tap{tap}_ps"] = 31.25 + min(FIR_LAG[tap + 4])
        figures[f"half_max_tap{tap}_ps"] = 31.25 + max(FIR_LAG[tap + 4])
        figures[f"step_tap{tap}_ua"] = FIR_STEP[tap]
        figures[f"step_half_tap{tap}_ua"] = FIR_STEP[tap + 4]
    figures["skew_ps"] = max(abs(figures[f"skew_tap{tap}_ps"]) for tap in range(4))
    return figures


def test_echo_fir_figures_on_known_streams(tmp_path):
    figures = simulate(tmp_path, fir_circuit(), section("echo_fir_tb"))
    expected = fir_expected()
    assert expected["wrong_lag_mismatch"] > 80
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("node", ["t3lsb", "msbb"])
def test_echo_fir_missing_stream_fails(tmp_path, node):
    with pytest.raises(Failed):
        simulate(tmp_path, fir_circuit(missing=(node,)), section("echo_fir_tb"))


# hybrid_tb up to its transient

HYBRID_CIRCUIT = """
.csparam vddc=0.7
Vdh vdh 0 0.7
Rdh vdh 0 1k noisy=0
Vw0 w0 0 0
Vw1 w1 0 0
Vw2 w2 0 0
Vw3 w3 0 0
Vw4 w4 0 0
Vw5 w5 0 0
Vmd md 0 dc 1
Vld ld 0 dc 0
Vfd fd 0 dc 0
Vfc fc 0 0.35
Efp fp0 fc fd 0 {0.32/6}
Efn fn0 fc fd 0 {-0.32/6}
Vfap padp fp0 dc 0 ac 0
Vfan padn fn0 dc 0 ac 0
Ehd hd 0 padp padn 0.43
Rh hd hf 1k noisy=0
Ch hf 0 {1/(2*3.14159265359*1k*6g)}
Bod od 0 v = v(hf)*(1 + 0.02*LEVEL) + ECHO*LEVEL + 2m*(LEVEL*LEVEL - 5)
Bsp sp 0 v = 0.45 + 0.5*v(od)
Bsn sn 0 v = 0.45 - 0.5*v(od)
Rop sp outp 1k noisy=0
Ron sn outn 1k noisy=0
Izp 0 outp dc 0 ac 0
Izn 0 outn dc 0 ac 0
X1 outp outn cmfb_known
Chold x1.pg 0 1e-21
Ecp cp cc outp outn 1
Ecn cn cc outp outn -1
Vcc cc 0 0.4
Vx x2 0 0
Vy y2 0 0
Vo2p out2p 0 0.45
Vo2n out2n 0 0.45
Bw out2p 0 i = -1m*(v(x2) - 0.2*v(x2)*v(x2)*v(x2)) + 2m/(2.45 + CODE/63)*(v(y2) - 0.1*v(y2)*v(y2)*v(y2))
.subckt cmfb_known outp outn
Bcm cm 0 v = 100*((v(outp) + v(outn))/2 - 0.45)
R1 cm p1 1k noisy=0
C1 p1 0 {1/(2*3.14159265359*1k*10meg)}
Ep p2 0 p1 0 1
R2 p2 pg 1k noisy=0
C2 pg 0 {1/(2*3.14159265359*1k*2g)}
Gp outp 0 pg 0 1m
Gn outn 0 pg 0 1m
.ends
"""
HYBRID_CODE = "((v(w0) + 2*v(w1) + 4*v(w2) + 8*v(w3) + 16*v(w4) + 32*v(w5))/0.7)"
HYBRID_LEVEL = "(4*v(md) + 2*v(ld) - 3)"
# echo of our own symbol per level at the hybrid output (mV), with a step at the msb carry
HYBRID_ECHO = (4.0, -0.12, -0.3)
HYBRID_INBOUND = 0.43 * 0.32 / 3


def hybrid_echo(code):
    first, slope, carry = HYBRID_ECHO
    return first + slope * code + carry * (code >= 32)


def hybrid_circuit(pole_node="pg"):
    first, slope, carry = HYBRID_ECHO
    echo = f"1m*({first} + {slope}*{HYBRID_CODE} + {carry}*({HYBRID_CODE} > 31.5))"
    circuit = HYBRID_CIRCUIT.replace("ECHO", echo).replace("LEVEL", HYBRID_LEVEL).replace("CODE", HYBRID_CODE)
    return circuit.replace(" pg", f" {pole_node}")


def hybrid_expected():
    def loop(frequency):
        return 100 / ((1 + 1j * frequency / 10e6) * (1 + 1j * frequency / 2e9))

    low, high = 1e8, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    hybrid = 0.43 * 1.02 * abs(1 / (1 + 8j / 6))

    def gain(code, amplitude_x=0.005, amplitude_y=0.005):
        return -1e-3 * (1 - 0.2 * amplitude_x ** 2), 2e-3 / (2.45 + code / 63) * (1 - 0.1 * amplitude_y ** 2)

    echo = {code: 6 * hybrid_echo(code) for code in (0, 31, 32, 63)}
    null = 63 * echo[0] / (echo[0] - echo[63])
    code = min(63, max(0, math.floor(null + 0.5)))
    levels, far = (-3, -1, 1, 3), (-3, -1, 1, 3)
    residue = max(abs(2000 * (0.02 * level * HYBRID_INBOUND * f + 2e-3 * (level * level - 5))) for level in levels for f in far)
    inbound = [2000 * HYBRID_INBOUND * (1 + 0.02 * level) for level in levels]
    figures = {
        "out_cm_v": 0.45, "ctle_out_cm_v": 0.4, "power_mw": 0.49,
        "inbound_gain_dc": 2 * 0.43 * 1.02, "inbound_gain_8g": 2 * hybrid, "hybrid_gain_dc": 0.43 * 1.02,
        "hybrid_rolloff_8g_db": 20 * math.log10(abs(1 / (1 + 8j / 6))),
        "cmfb_ugf_hz": unity, "cmfb_pm_deg": 180 + math.degrees(np.angle(loop(unity))), "cmfb_loop_dc_db": 20 * math.log10(abs(loop(1e6))),
        "weight_step_mv": abs(echo[63] - echo[0]) / 63, "weight_step_msb_mv": abs(echo[32] - echo[31]), "null_code": null,
        "own_symbol_residue_mv": residue, "inbound_gain_modulation_pct": 100 * (max(inbound) - min(inbound)) / max(inbound),
        "compression_v_pct": 100 * (1 - gain(38, 0.385)[0] / gain(38)[0]),
        "compression_vs_pct": 100 * (1 - gain(38, amplitude_y=0.42)[1] / gain(38)[1]),
    }
    for weight_code in (0, 32, 63):
        through, steered = gain(weight_code)
        figures[f"weight_code{weight_code}"] = -2 * through / steered
    return figures, code


def test_hybrid_figures_on_known_stages(tmp_path):
    figures = simulate(tmp_path, hybrid_circuit(), section("hybrid_tb"))
    expected, code = hybrid_expected()
    assert code == 32 and 2 < expected["compression_v_pct"] < 4 and 1 < expected["compression_vs_pct"] < 2
    tolerance = {"cmfb_ugf_hz": (0.01, 0), "cmfb_pm_deg": (0, 0.5), "compression_v_pct": (0, 0.01), "compression_vs_pct": (0, 0.01)}
    for name, value in expected.items():
        relative, absolute = tolerance.get(name, (1e-3, 1e-6))
        assert figures[name] == pytest.approx(value, rel=relative, abs=absolute), name


def test_hybrid_open_loop_gate_fails(tmp_path):
    with pytest.raises(Failed, match="cmfb_ugf_hz"):
        simulate(tmp_path, hybrid_circuit(pole_node="pq"), section("hybrid_tb"))


def test_hybrid_transient_part_is_marked():
    assert "vds_margin_mV" in section("hybrid_tb", 1) and "vds_margin" not in section("hybrid_tb")


# hybrid_tb transient: margins of kit transistors held by ideal sources, each Vds known, Vdsat as the model gives it

MARGIN_NODES = {"svbp": 0.2, "svbn": 0.2, "ssp": 0.2, "ssn": 0.2, "sv0p": 0.2, "sv0n": 0.2, "sv1p": 0.12, "sv1n": 0.2,
                "sv2p": 0.2, "sv2n": 0.2, "sv3p": 0.2, "sv3n": 0.37, "sv4p": 0.2, "sv4n": 0.2, "sv5p": 0.5, "sv5n": 0.2,
                "ta": 0.15, "cd": 0.45, "pg": 0.22, "pbias": 0.45, "ntail": 0.14}
MARGIN_TOP = {"outp": 0.5, "outn": 0.46, "vdh": 0.7}
# sv3n rises by 30 mV for 200 ps, so that the pair's smallest margin lies inside the run
MARGIN_RISE = 0.03
# name, drain, source, group; a p device's source is vdh
# nv5p is held off with its source above its drain, so only the rule for idle devices keeps it from being the worst
MARGIN_DEVICES = [
    *[(f"n{name}", "outn" if name.endswith("p") ^ name.startswith("s") else "outp", f"x1.s{name}", "pair")
      for name in ("vbp", "vbn", "sp", "sn", "v0p", "v0n", "v1p", "v1n", "v2p", "v2n", "v3p", "v3n", "v4p", "v4n", "v5p", "v5n")],
    *[(f"nt{name}", f"x1.s{name}", "0", "tail")
      for name in ("vbp", "vbn", "sp", "sn", "v0p", "v0n", "v1p", "v1n", "v2p", "v2n", "v3p", "v3n", "v4p", "v4n", "v5p", "v5n")],
    ("nlp", "outp", "vdh", "load"), ("nln", "outn", "vdh", "load"),
    ("nct", "x1.ta", "0", "cmfb"), ("nc1", "x1.cd", "x1.ta", "cmfb"), ("nc2", "x1.pg", "x1.ta", "cmfb"),
    ("ncd", "x1.cd", "vdh", "cmfb"), ("ncm", "x1.pg", "vdh", "cmfb"),
    ("nbm", "x1.pbias", "0", "bias"), ("nbp", "x1.pbias", "vdh", "bias"),
    ("nbq", "x1.ntail", "vdh", "bias"), ("nbd", "x1.ntail", "0", "bias"),
]


def margin_circuit(nodes):
    kit = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    lines = [f".include {kit}", ".csparam vddc=0.7", *[f"Vw{bit} w{bit} 0 0" for bit in range(6)],
             *[f"V{node} {node} 0 {volts}" for node, volts in MARGIN_TOP.items()],
             "Vcp cp 0 pwl(0 0.4 0.5n 0.45 1.5n 0.35 2.25n 0.4)", "Vcn cn 0 pwl(0 0.4 0.5n 0.35 1.5n 0.45 2.25n 0.4)",
             "Vpadp padp 0 pwl(0 0.35 0.7n 0.5 1.7n 0.2 2.25n 0.35)", "Vpadn padn 0 0.35",
             "Vvsp vsp 0 pwl(0 0.35 0.9n 0.6 1.9n 0.1 2.25n 0.35)", "Vvsn vsn 0 0.35",
             "X1 outp outn vdh margin_devices", ".subckt margin_devices outp outn vdh"]
    for node, volts in nodes.items():
        if node == "sv3n":
            lines.append(f"V{node} {node} 0 pwl(0 {volts} 1n {volts} 1.05n {volts + MARGIN_RISE} 1.2n {volts + MARGIN_RISE} 1.25n {volts})")
        else:
            lines.append(f"V{node} {node} 0 {volts}")
    for name, drain, source, _ in MARGIN_DEVICES:
        drain, source = drain.removeprefix("x1."), source.removeprefix("x1.")
        if source == "vdh":
            lines.append(f"V{name}g g{name} 0 0.3")
            lines.append(f"{name} {drain} g{name} vdh vdh pmos_lvt l=20n nfin=2")
        else:
            drive = 0 if name == "nv5p" else 0.4
            lines.append(f"V{name}g g{name} {source} {drive}")
            lines.append(f"{name} {drain} g{name} {source} 0 nmos_lvt l=20n nfin=2")
    lines.append(".ends")
    return "\n".join(lines)


def margin_probe():
    """Each device's Vdsat at the start and at its largest, echoed after the bench's own lines."""
    lines = []
    for name, *_ in MARGIN_DEVICES:
        lines += [f"let vdsat_{name} = abs(@n.x1.{name}[vdssat][0])", f"echo vdsat_{name} = $&vdsat_{name}",
                  f"let current_{name} = mean(abs(@n.x1.{name}[ids]))", f"echo current_{name} = $&current_{name}"]
    return "\n".join(lines)


def margin_expected(figures, nodes):
    voltage = {f"x1.{node}": volts for node, volts in nodes.items()} | MARGIN_TOP | {"0": 0.0}
    voltage["x1.sv3n"] += MARGIN_RISE
    groups, worst = {}, (1e3, "")
    for name, drain, source, group in MARGIN_DEVICES:
        high, low = (voltage[source], voltage[drain]) if source == "vdh" else (voltage[drain], voltage[source])
        margin = 1000 * (high - low - figures[f"vdsat_{name}"]) + 1000 * (figures[f"current_{name}"] < 1e-6)
        groups[group] = min(groups.get(group, 1e3), margin)
        worst = min(worst, (margin, name))
    return groups, worst


# the smallest pair and tail margins early in the bench's order, then late
MARGIN_CASES = {"late": {}, "early": {"sv3n": 0.2, "svbp": 0.41, "sv1p": 0.2, "ssp": 0.12}}


@pytest.mark.parametrize("case", MARGIN_CASES)
def test_hybrid_margins_on_known_biases(tmp_path, case):
    nodes = MARGIN_NODES | MARGIN_CASES[case]
    measure = "set nullcode = 32\n" + section("hybrid_tb", 1) + "\n" + margin_probe()
    figures = simulate(tmp_path, margin_circuit(nodes), measure, osdi=True)
    groups, (worst, device) = margin_expected(figures, nodes)
    assert device == {"late": "nc2", "early": "nvbp"}[case]
    assert figures["current_nv5p"] < 1e-6 < min(figures[f"current_{name}"] for name, *_ in MARGIN_DEVICES if name != "nv5p")
    for group, value in groups.items():
        assert figures[f"vds_margin_{group}_mv"] == pytest.approx(value, abs=0.5), group
    assert figures["vds_margin_mv"] == pytest.approx(worst, abs=0.5)
    assert re.search(rf"^worst device {device}$", (tmp_path / "deck.log").read_text(), re.M)
    assert {"ctle_out_swing_vppd": 0.2, "pad_swing_vppd": 0.3, "vs_swing_vppd": 0.5, "out_cm_tran_v": 0.48} == pytest.approx(
        {name: figures[name] for name in ("ctle_out_swing_vppd", "pad_swing_vppd", "vs_swing_vppd", "out_cm_tran_v")}, abs=1e-4)
