#!/usr/bin/env python3
import argparse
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
    parser.add_argument("data", help="lane.data written by bench/lane.py")
    parser.add_argument("png")
    parser.add_argument("--title", default="slicer input, long route, tt")
    args = parser.parse_args()
    try:
        table = m.read_table(Path(args.data), 11e-9)
    except m.MeasureError as error:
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
    axes.set_xlabel("time within two UI (ps)")
    axes.set_ylabel("differential slicer input (mV)")
    axes.set_title(args.title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, metadata={"Software": None})


if __name__ == "__main__":
    main()
