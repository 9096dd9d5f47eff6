#!/usr/bin/env python3
"""Plots the line levels and their distance from the fit. Usage: plot_levels.py VECTORS SAMPLES PNG"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import levels  # noqa: E402


def main(vectors, samples, picture):
    data = levels.read_levels(vectors, samples)
    slope, intercept = levels.fit(data)
    result = levels.figures(data)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for count in range(levels.COUNTS):
        print(f"level {count:2d}: " + " ".join(f"{volts * 1e3:8.3f}" for volts in data[count]) + " mV")

    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    counts = [count for count in range(levels.COUNTS) for _ in data[count]]
    volts = [value for count in range(levels.COUNTS) for value in data[count]]
    transfer.plot(counts, [value * 1e3 for value in volts], "o", markersize=3)
    transfer.plot([0, 16], [intercept * 1e3, (intercept + 16 * slope) * 1e3], "-", linewidth=0.8)
    transfer.set_ylabel("line level (mV)")
    transfer.grid(alpha=0.3)
    error.plot(counts, [(value - intercept - slope * count) / slope for count, value in zip(counts, volts)], "o", markersize=3)
    error.axhline(0.25, color="grey", linewidth=0.8, linestyle="--")
    error.axhline(-0.25, color="grey", linewidth=0.8, linestyle="--")
    error.set_xlabel("active products")
    error.set_ylabel("from fit (LSB)")
    error.grid(alpha=0.3)
    figure.suptitle(f"porcim transfer at tt, schematic leaves and extracted array: step {result['step_mv']:.2f} mV, {result['inl_lsb']:.3f} LSB from fit", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except levels.LevelsError as error:
        print(f"plot_levels: {error}", file=sys.stderr)
        sys.exit(1)
