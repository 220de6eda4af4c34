"""Slicer-input noise of ctle_tb on both CTLE settings, from the spectra that the deck writes, with every
contributor ranked by its own integrated spectrum and grouped by block.

Run by signoff after the deck, in the project's root, with the run's folder in SIGNOFF_DIR; a folder given on the
command line takes its place.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frontend as fe  # noqa: E402

SETTINGS = ("short", "long")
SPECTRA_PLOT = "Noise Spectral Density Curves"
SHOWN_DEVICES = 12

# ctle_tb names the hybrid x1, the taps xt0 to xt3, the slicers xs0 to xs5 and their dacs xd0 to xd5
GROUPS = (
    ("hybrid dividers", r"^r\.x1\.r[123][vs][pn]$"),
    ("hybrid load sources", r"^n\.x1\.nl[pn]$"),
    ("hybrid load resistors", r"^r\.x1\.rl[pn]$"),
    ("hybrid tails", r"^n\.x1\.nt(vb|s|v\d)[pn]$"),
    ("hybrid degeneration", r"^r\.x1\.r(vb|s|v\d)$"),
    ("hybrid input pairs", r"^n\.x1\.n(vb|s|v\d)[pn]$"),
    ("hybrid bias, trim and common mode", r"^[rn]\.x1\."),
    ("ctle first stage", r"^[rn]\.xctle\.(rl1[pn]|ni[pn]|nt[pn]|rs|rzs)$"),
    ("ctle long peaking", r"^[rn]\.xctle\.(rzl[pn]|nsw|rb[pn])$"),
    ("ctle gain stage", r"^[rn]\.xctle\.(rl2[pn]|ng[pn]|nt2[pn]|rs2)$"),
    ("ctle other", r"^[rn]\.xctle\."),
    ("fir taps", r"^[rn]\.xt\d\."),
    ("slicers", r"^[rn]\.xs\d\."),
    ("threshold dacs", r"^[rn]\.xd\d\."),
    ("bias", r"^[rn]\.xbias\."),
    ("driver", r"^[rn]\.xdrv\."),
    ("far end", r"^rf[pn]$"),
)


class NoiseError(Exception):
    pass


def group_of(device):
    for group, pattern in GROUPS:
        if re.match(pattern, device):
            return group
    return "other"


def plot_name(path):
    try:
        with open(path) as raw:
            head = [raw.readline() for _ in range(8)]
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"can't read {path}: {error}") from None
    found = [line.split(":", 1)[1].strip() for line in head if line.startswith("Plotname:")]
    if not found:
        raise NoiseError(f"{path} names no plot")
    return found[0]


def setting_figures(path):
    """Output noise (V rms) over the band, and the groups' and devices' mean-square shares, largest first."""
    if plot_name(path) != SPECTRA_PLOT:
        raise NoiseError(f"{path} holds '{plot_name(path)}', not the noise spectra")
    try:
        rms, _, devices = fe.noise_figures(*fe.read_raw(path))
    except fe.FrontendError as error:
        raise NoiseError(str(error)) from None
    groups = {}
    for device, share in devices:
        groups[group_of(device)] = groups.get(group_of(device), 0.0) + share
    return rms, fe.ranked(groups), devices


def report(folder):
    lines = []
    for setting in SETTINGS:
        rms, groups, devices = setting_figures(Path(folder) / f"ctle_noise_{setting}.raw")
        ctle = sum(share for group, share in groups if group.startswith("ctle"))
        hybrid = sum(share for group, share in groups if group.startswith("hybrid"))
        lines += [f"noise_{setting}_uVrms = {rms * 1e6:.1f}", f"noise_{setting}_ctle_share_pct = {ctle * 100:.2f}",
                  f"noise_{setting}_hybrid_share_pct = {hybrid * 100:.2f}",
                  f"{setting} setting, {fe.NOISE_START:.3g} to {fe.NOISE_STOP:.3g} Hz, share by group:"]
        lines += [f"  {group:<36s}{share * 100:7.2f} %" for group, share in groups]
        lines += [f"{setting} setting, largest devices:"]
        lines += [f"  {device:<36s}{share * 100:7.2f} %" for device, share in devices[:SHOWN_DEVICES]]
    return lines


def main(arguments):
    if len(arguments) > 1:
        print("usage: ctle_noise.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ctle_noise: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 1
    try:
        lines = report(folder)
    except NoiseError as error:
        print(f"ctle_noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
