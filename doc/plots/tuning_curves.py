#!/usr/bin/env python3
"""Ring tuning curves"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nundax import ring_figures as rf  # noqa: E402
import ring_sweep  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TARGET_GHZ = (2.4, 3.2)


def arguments():
    parser = argparse.ArgumentParser(description="Draw every band's tuning curve from the ring bench's run folders.")
    parser.add_argument("runs", type=pathlib.Path, help="the ring bench's folder, holding one folder a corner")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    return parser.parse_args()


def band_curve(folder, band):
    """Control voltages and frequencies in GHz of one band, low end first."""
    points = []
    for side in ring_sweep.SIDES:
        path = folder / ring_sweep.wave_name(band, side)
        if not path.exists():
            raise SystemExit(f"tuning_curves: {path} is missing")
        try:
            data = ring_sweep.wave_data(path)
            hertz = rf.frequency(data[:, 0], data[:, 1], ring_sweep.SETTLE)
        except rf.MeasurementError as error:
            raise SystemExit(f"tuning_curves: {path}: {error}") from None
        points.append((float(numpy.median(data[:, 2])), hertz * 1e-9))
    return numpy.array(sorted(points)).T


def main():
    options = arguments()
    figure, axes = pyplot.subplots(1, len(CORNERS), figsize=(8, 3.6), sharey=True, constrained_layout=True)
    colours = matplotlib.colormaps["viridis"]

    for axis, corner in zip(axes, CORNERS):
        folder = options.runs / corner
        if not folder.is_dir():
            raise SystemExit(f"tuning_curves: {folder} is not a folder")
        print(f"tuning_curves: reading {ring_sweep.BANDS} bands at {corner}", flush=True)

        # draw each band through its three points
        for band in range(ring_sweep.BANDS):
            volts, ghz = band_curve(folder, band)
            axis.plot(volts, ghz, color=colours(band / (ring_sweep.BANDS - 1)), linewidth=0.8, marker=".",
                      markersize=2)

        # mark the output range
        axis.axhspan(*TARGET_GHZ, color="0.85", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)

    axes[0].set_ylabel("ring frequency (GHz)")
    scale = matplotlib.cm.ScalarMappable(norm=matplotlib.colors.Normalize(0, ring_sweep.BANDS - 1), cmap=colours)
    figure.colorbar(scale, ax=axes, label="band", shrink=0.9)
    figure.text(0.995, 0.005, "made by doc/plots/tuning_curves.py", fontsize=6, color="0.4", ha="right")

    options.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.output, dpi=90, metadata={"Software": None})
    print(f"tuning_curves: wrote {options.output}", flush=True)


if __name__ == "__main__":
    main()
