#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chain as ch  # noqa: E402
import lane  # noqa: E402
import measure as m  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="eye at the slicer input from a lane run's data file")
    parser.add_argument("data", help="lane.data written by bench/lane.py, with its codes.json beside it")
    parser.add_argument("png")
    parser.add_argument("--title", default="slicer input, long route, tt")
    args = parser.parse_args()
    try:
        table = m.read_table(Path(args.data), 11e-9)
        codes = json.loads((Path(args.data).parent / "codes.json").read_text())
        clocks = [table[f"v(xlane.{clock})"] for clock in lane.CLOCKS]
    except (m.MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_eye: {error}")
    time = table["time"]
    slicer = (table["v(xlane.slp)"] - table["v(xlane.sln)"]) * 1e3
    start = lane.SETTLE_TIME
    keep = time > start
    phase = ((time[keep] - ch.FAR_START) % (2 * m.UI)) * 1e12

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    order = np.argsort(time[keep])
    breaks = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
    for piece_time, piece in zip(np.split(phase[order], breaks), np.split(slicer[keep][order], breaks)):
        axes.plot(piece_time, piece, color="tab:blue", linewidth=0.4, alpha=0.5)

    # each clock's mean sampling instant, its rising edges plus its slicers' aperture
    for c, (clock, wave, colour) in enumerate(zip(lane.CLOCKS, clocks, ("tab:red", "tab:green"))):
        edges = m.crossings(time, wave, (wave[keep].max() + wave[keep].min()) / 2, rising=True)
        instants = edges[edges > start] + codes["aperture_ps"][c] * 1e-12
        mean = ch.circular_mean((instants - ch.FAR_START) % (2 * m.UI), 2 * m.UI)
        axes.axvline(mean * 1e12, color=colour, linestyle="--", linewidth=1, label=f"{clock} sampling instant")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_xlabel("time within two UI (ps)")
    axes.set_ylabel("differential slicer input (mV)")
    axes.set_title(args.title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, metadata={"Software": None})


if __name__ == "__main__":
    main()
