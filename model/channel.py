import argparse
import math
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares, nnls

MU0 = 4e-7 * math.pi
C0 = 299792458.0
ETA0 = MU0 * C0

# microstrip in the interposer oxide over a ground plane
LINE_WIDTH = 3.5e-6
LINE_THICKNESS = 0.65e-6
DIELECTRIC_HEIGHT = 1.4e-6
GROUND_THICKNESS = 2.0e-6
RELATIVE_PERMITTIVITY = 3.9
LOSS_TANGENT = 0.002
COPPER_RESISTIVITY = 1.72e-8

ROUTE_LENGTHS = {"long": 4.18e-3, "short": 1.36e-3}

PORT_RESISTANCE = 50.0
TOP_FREQUENCY = 24e9
SECTIONS_PER_WAVELENGTH = 10

SKIN_BRANCHES = 3
DIELECTRIC_BRANCHES = 3
FIT_FREQUENCIES = np.geomspace(100e6, TOP_FREQUENCY, 200)


def hammerstad_jensen():
    """Quasi-static Z0 and effective permittivity of the microstrip, after Hammerstad and Jensen,
    "Accurate Models for Microstrip Computer-Aided Design" (IEEE MTT-S, 1980), thickness included."""
    er = RELATIVE_PERMITTIVITY
    u = LINE_WIDTH / DIELECTRIC_HEIGHT
    t = LINE_THICKNESS / DIELECTRIC_HEIGHT

    def air_impedance(u):
        f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
        return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u**2))

    def filled_permittivity(u):
        a = 1 + math.log((u**4 + (u / 52) ** 2) / (u**4 + 0.432)) / 49
        a += math.log(1 + (u / 18.1) ** 3) / 18.7
        b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
        return (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / u) ** (-a * b)

    du_air = t / math.pi * math.log(1 + 4 * math.e / (t / math.tanh(math.sqrt(6.517 * u)) ** 2))
    du_filled = (1 + 1 / math.cosh(math.sqrt(er - 1))) / 2 * du_air
    u_air = u + du_air
    u_filled = u + du_filled

    z0 = air_impedance(u_filled) / math.sqrt(filled_permittivity(u_filled))
    effective = filled_permittivity(u_filled) * (air_impedance(u_air) / air_impedance(u_filled)) ** 2
    return z0, effective


def external_inductance():
    z0, effective = hammerstad_jensen()
    return z0 * math.sqrt(effective) / C0


def capacitance():
    z0, effective = hammerstad_jensen()
    return math.sqrt(effective) / (C0 * z0)


def effective_loss_tangent():
    """Loss tangent seen by the quasi-TEM wave, part of whose field is in air."""
    _, effective = hammerstad_jensen()
    filling = (effective - 1) / (RELATIVE_PERMITTIVITY - 1)
    return filling * RELATIVE_PERMITTIVITY * LOSS_TANGENT / effective


def return_width():
    """Width of ground plane that would carry the return current uniformly at high frequency.

    The plane current is the strip's uniform current spread by the image kernel, and the
    integral of its square has this closed form. It tends to the strip width for a wide strip
    and to 2 pi h for a thin wire.
    """
    w = LINE_WIDTH
    a = 2 * DIELECTRIC_HEIGHT
    return w**2 / (2 / math.pi * (w * math.atan(w / a) - a / 2 * math.log(1 + (w / a) ** 2)))


def dc_resistance():
    return COPPER_RESISTIVITY / (LINE_WIDTH * LINE_THICKNESS)


def slab_impedance(frequency, thickness, width):
    """Internal impedance per metre of a conductor slab driven from one face."""
    k = (1 + 1j) * np.sqrt(math.pi * frequency * MU0 / COPPER_RESISTIVITY)
    return COPPER_RESISTIVITY * k / np.tanh(k * thickness) / width


def skin_impedance(frequency):
    """Series impedance per metre above the strip's DC resistance, strip and plane together.

    The strip carries its current on the face toward the plane. The plane's own DC resistance
    is left out because the DC return spreads across the whole plane.
    """
    frequency = np.asarray(frequency, dtype=float)
    strip = slab_impedance(frequency, LINE_THICKNESS, LINE_WIDTH) - dc_resistance()
    plane_dc = COPPER_RESISTIVITY / (GROUND_THICKNESS * return_width())
    plane = slab_impedance(frequency, GROUND_THICKNESS, return_width()) - plane_dc
    return strip + plane


def series_impedance(frequency):
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return dc_resistance() + skin_impedance(frequency) + 1j * omega * external_inductance()


def shunt_admittance(frequency):
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return omega * capacitance() * (effective_loss_tangent() + 1j)


def rlgc(frequency):
    """R, L, G and C per metre of the continuous line at a frequency above DC."""
    omega = 2 * math.pi * frequency
    z = series_impedance(frequency)
    y = shunt_admittance(frequency)
    return z.real, z.imag / omega, y.real, y.imag / omega


def characteristic_impedance(frequency):
    return np.sqrt(series_impedance(frequency) / shunt_admittance(frequency))


def propagation_constant(frequency):
    return np.sqrt(series_impedance(frequency) * shunt_admittance(frequency))


def phase_delay(route, frequency):
    return propagation_constant(frequency).imag * ROUTE_LENGTHS[route] / (2 * math.pi * frequency)


def line_network(route, frequency):
    """The continuous line between 50 ohm ports (frequencies above DC)."""
    band = skrf.Frequency.from_f(frequency, unit="Hz")
    media = skrf.media.DefinedGammaZ0(
        frequency=band,
        z0_port=PORT_RESISTANCE,
        z0=characteristic_impedance(band.f),
        gamma=propagation_constant(band.f),
    )
    return media.line(ROUTE_LENGTHS[route], "m", name=f"channel_{route}")


def impedance_from_reflection(reflection):
    return PORT_RESISTANCE * (1 + reflection) / (1 - reflection)


def s21(route, frequency):
    return line_network(route, frequency).s[:, 1, 0]


def input_impedance(route, frequency):
    """Input impedance with the far end in 50 ohm, which is what port 2 of the network is."""
    return impedance_from_reflection(line_network(route, frequency).s[:, 0, 0])


def reflection_magnitude(impedance, reference=PORT_RESISTANCE):
    return np.abs((impedance - reference) / (impedance + reference))


def rl_branch(jw, corner):
    """Impedance of R in parallel with L, per ohm of R."""
    return (jw / corner) / (1 + jw / corner)


def rc_branch(jw, corner):
    """Admittance of R in series with C, per farad of C."""
    return jw / (1 + jw / corner)


def branch_fit(target, scale, branch, count, fixed=None):
    """Corners and non-negative weights of count branches that fit target over FIT_FREQUENCIES.

    branch(jw, corner) is one branch's response per unit weight. The corners are found by least
    squares on their logarithms, and the weights are solved exactly for each trial. Real and
    imaginary rows are scaled by the real and imaginary parts of scale.
    """
    jw = 2j * math.pi * FIT_FREQUENCIES[:, None]
    fixed = np.zeros((len(FIT_FREQUENCIES), 0)) if fixed is None else fixed
    rows = np.concatenate([scale.real, scale.imag])[:, None]
    wanted = np.concatenate([target.real, target.imag]) / rows[:, 0]

    def solve(log_corners):
        columns = np.hstack([fixed, branch(jw, 2 * math.pi * 10 ** log_corners[None, :])])
        weights, _ = nnls(np.vstack([columns.real, columns.imag]) / rows, wanted)
        fit = columns @ weights
        return weights, np.concatenate([fit.real, fit.imag]) / rows[:, 0] - wanted

    low, high = np.log10(FIT_FREQUENCIES[[0, -1]])
    start = np.linspace(low + 1, high + 1, count)
    log_corners = np.sort(least_squares(lambda x: solve(x)[1], start, bounds=(7, 12)).x)
    weights, _ = solve(log_corners)
    return 10**log_corners, weights


def skin_branches():
    """Parallel R-L branches in series, per metre: (resistances, inductances)."""
    skin = skin_impedance(FIT_FREQUENCIES)
    total = series_impedance(FIT_FREQUENCIES)
    corners, resistances = branch_fit(skin, total, rl_branch, SKIN_BRANCHES)
    kept = resistances > 0
    return resistances[kept], resistances[kept] / (2 * math.pi * corners[kept])


def dielectric_branches():
    """C in parallel with series R-C branches, per metre: (c_infinity, resistances, capacitances)."""
    y = shunt_admittance(FIT_FREQUENCIES)
    jw = 2j * math.pi * FIT_FREQUENCIES[:, None]
    corners, weights = branch_fit(y, y, rc_branch, DIELECTRIC_BRANCHES, fixed=jw)
    c_infinity, capacitances = weights[0], weights[1:]
    kept = capacitances > 0
    return c_infinity, 1 / (2 * math.pi * corners[kept] * capacitances[kept]), capacitances[kept]


def section_count(route):
    """Sections a tenth of a wavelength long at the top frequency, no more."""
    return math.ceil(phase_delay(route, TOP_FREQUENCY) * TOP_FREQUENCY * SECTIONS_PER_WAVELENGTH)


def ladder(route):
    """Element values of one section: the series arm and the full shunt arm."""
    length = ROUTE_LENGTHS[route] / section_count(route)
    skin_r, skin_l = skin_branches()
    c_infinity, dielectric_r, dielectric_c = dielectric_branches()
    return {
        "sections": section_count(route),
        "r": dc_resistance() * length,
        "l": external_inductance() * length,
        "skin": list(zip(skin_r * length, skin_l * length)),
        "c": c_infinity * length,
        "dielectric": list(zip(dielectric_r / length, dielectric_c * length)),
    }


def ladder_arms(values, frequency):
    """Series impedance and full shunt admittance of one section."""
    jw = 2j * math.pi * np.asarray(frequency, dtype=float)
    z = values["r"] + jw * values["l"]
    for r, l in values["skin"]:
        z = z + r * jw * l / (r + jw * l)
    y = jw * values["c"]
    for r, c in values["dielectric"]:
        y = y + jw * c / (1 + jw * r * c)
    return z, y


def ladder_network(route, frequency):
    """The lumped ladder between 50 ohm ports: half shunt arms at both ends, full ones inside."""
    values = ladder(route)
    z, y = ladder_arms(values, frequency)
    one = np.ones_like(z)
    zero = np.zeros_like(z)

    def matrix(a, b, c, d):
        return np.moveaxis(np.array([[a, b], [c, d]]), -1, 0)

    half_shunt = matrix(one, zero, y / 2, one)
    section = half_shunt @ matrix(one, z, zero, one) @ half_shunt
    abcd = np.linalg.matrix_power(section, values["sections"])
    band = skrf.Frequency.from_f(frequency, unit="Hz")
    s = skrf.network.a2s(abcd, PORT_RESISTANCE)
    return skrf.Network(frequency=band, s=s, z0=PORT_RESISTANCE, name=f"ladder_{route}")


def subcircuit(route):
    """ngspice text of the differential channel: two identical lines, each returning to node 0."""
    values = ladder(route)
    count = values["sections"]
    line = f"channel_{route}_line"
    cards = [
        f"* {route} interposer route, {ROUTE_LENGTHS[route] * 1e3:.2f} mm in {count} sections",
        f".subckt {line} in out",
    ]

    def node(i):
        return "in" if i == 0 else "out" if i == count else f"n{i}"

    def shunt(i, share):
        cards.append(f"c{i} {node(i)} 0 {values['c'] * share:.6e}")
        for j, (r, c) in enumerate(values["dielectric"]):
            cards.append(f"rd{i}_{j} {node(i)} d{i}_{j} {r / share:.6e}")
            cards.append(f"cd{i}_{j} d{i}_{j} 0 {c * share:.6e}")

    shunt(0, 0.5)
    for i in range(1, count + 1):
        chain = [node(i - 1)] + [f"s{i}_{j}" for j in range(len(values["skin"]) + 1)] + [node(i)]
        cards.append(f"r{i} {chain[0]} {chain[1]} {values['r']:.6e}")
        cards.append(f"l{i} {chain[1]} {chain[2]} {values['l']:.6e}")
        for j, (r, l) in enumerate(values["skin"]):
            cards.append(f"rs{i}_{j} {chain[j + 2]} {chain[j + 3]} {r:.6e}")
            cards.append(f"ls{i}_{j} {chain[j + 2]} {chain[j + 3]} {l:.6e}")
        shunt(i, 0.5 if i == count else 1.0)
    cards.append(f".ends {line}")

    cards.append("")
    cards.append(f".subckt channel_{route} inp inn outp outn")
    cards.append(f"xp inp outp {line}")
    cards.append(f"xn inn outn {line}")
    cards.append(f".ends channel_{route}")
    return "\n".join(cards) + "\n"


def write_ladders(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for route in ROUTE_LENGTHS:
        (folder / f"channel_{route}.sp").write_text(subcircuit(route))


def write_plots(folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.linspace(0.1e9, TOP_FREQUENCY, 240)
    colours = {"long": "tab:blue", "short": "tab:orange"}
    metadata = {"Software": None}

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for route, colour in colours.items():
        line_loss = -line_network(route, frequency).s_db[:, 1, 0]
        ladder_loss = -ladder_network(route, frequency).s_db[:, 1, 0]
        axes.plot(frequency / 1e9, line_loss, color=colour, label=f"{route}, line")
        axes.plot(frequency / 1e9, ladder_loss, color=colour, linestyle="--", label=f"{route}, ladder")
    axes.axvline(8, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_xlim(0, TOP_FREQUENCY / 1e9)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(folder / "channel_loss.png", metadata=metadata)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for route, colour in colours.items():
        line_zin = input_impedance(route, frequency)
        ladder_zin = impedance_from_reflection(ladder_network(route, frequency).s[:, 0, 0])
        axes.plot(frequency / 1e9, np.abs(line_zin), color=colour, label=f"{route}, line")
        axes.plot(frequency / 1e9, np.abs(ladder_zin), color=colour, linestyle="--", label=f"{route}, ladder")
    axes.axvline(8, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|Zin| (ohm), far end in 50 ohm")
    axes.set_xlim(0, TOP_FREQUENCY / 1e9)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(folder / "channel_zin.png", metadata=metadata)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="interposer channel ladders for ngspice")
    parser.add_argument("folder", help="where channel_long.sp and channel_short.sp are written")
    parser.add_argument("--plots", action="store_true", help="write the plots into the folder instead")
    arguments = parser.parse_args()
    if arguments.plots:
        write_plots(arguments.folder)
    else:
        write_ladders(arguments.folder)


if __name__ == "__main__":
    main()
