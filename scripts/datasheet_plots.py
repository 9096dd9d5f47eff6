#!/usr/bin/env python3
"""The datasheet's plots, from a signoff run of signoff/porcim.toml and the runs of make ramp-sweep,
make sweep and the phase bench.

Usage: datasheet_plots.py --signoff build/signoff/porcim --phase RUN --ramp TABLE --sweep RUN --out doc
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import levels  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
PHASES = ("wlp", "csf", "rstl", "sh", "cmpclk")


class PlotError(Exception):
    pass


def printed(path):
    """name = value lines of a bench's output."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, where):
    if name not in found:
        raise PlotError(f"{where}: no {name}")
    return found[name]


def sample_values(values_csv, row):
    """Per-sample values of a row in signoff's values.csv."""
    if not values_csv.is_file():
        raise PlotError(f"{values_csv}: missing")
    with open(values_csv, newline="") as table:
        found = [float(line["value"]) for line in csv.DictReader(table) if line["row"] == row and "sample" in line["where"]]
    if not found:
        raise PlotError(f"{values_csv}: no samples of {row}")
    return found


def ramp_table(path):
    """(corner, ramp V/ns, pedestal LSB) from the markdown table that make ramp-sweep prints."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 7 or cells[0] in ("corner", "") or cells[0].startswith("-"):
            continue
        try:
            rows.append((cells[0], float(cells[2]), float(cells[6])))
        except ValueError:
            raise PlotError(f"{path}: unparsed row {line!r}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def transfer(signoff, out):
    figure, (axis, error) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    for corner in CORNERS:
        data = levels.read_levels(ROOT / "benches" / "levels.vec", signoff / "spec" / "levels" / corner / "levels.txt")
        slope, intercept = levels.fit(data)
        counts = list(range(levels.COUNTS))
        volts = [sum(data[count]) / len(data[count]) for count in counts]
        axis.plot(counts, [value * 1e3 for value in volts], "o-", markersize=3, linewidth=0.8, label=corner)
        error.plot(counts, [(value - intercept - slope * count) / slope for count, value in zip(counts, volts)],
                   "o-", markersize=3, linewidth=0.8)
    axis.set_ylabel("line level (mV)")
    axis.legend()
    axis.grid(alpha=0.3)
    for limit in (0.25, -0.25):
        error.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    error.set_xlabel("active products")
    error.set_ylabel("from fit (LSB)")
    error.grid(alpha=0.3)
    figure.suptitle("transfer at every corner, schematic leaves and extracted array", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "ds_transfer.png", dpi=90)
    plt.close(figure)


def mismatch(signoff, out):
    spec = signoff / "spec"
    inl = sample_values(spec / "values.csv", "levels_mismatch")
    low, high = [], []
    for folder in sorted((spec / "comparator").glob("*sample*")):
        found = printed(folder / "post.log")
        low.append(need(found, "offset_low_mv", folder))
        high.append(need(found, "offset_high_mv", folder))
    if not low:
        raise PlotError(f"{spec / 'comparator'}: no mismatch samples")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.hist(inl, bins=12)
    left.set_xlabel("worst level from its sample's fit (LSB)")
    left.set_ylabel("samples")
    left.set_title(f"levels, {len(inl)} samples, ss, 0 and 85 C", fontsize=9)
    right.hist([low, high], bins=12, label=["0.05 V", "0.41 V"])
    right.set_xlabel("comparator offset (mV)")
    right.set_title(f"comparator, {len(low)} samples, ss, 0 and 85 C", fontsize=9)
    right.legend()
    figure.tight_layout()
    figure.savefig(out / "ds_mismatch.png", dpi=90)
    plt.close(figure)


def pedestal(path, out):
    rows = ramp_table(path)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in sorted({corner for corner, _, _ in rows}):
        points = sorted((ramp, value) for name, ramp, value in rows if name == corner)
        axis.plot([ramp for ramp, _ in points], [value for _, value in points], "o-", label=corner)
    axis.axhline(0.25, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("CS ramp (V/ns)")
    axis.set_ylabel("pedestal (LSB)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.suptitle("pedestal against the ramp rate, bias resistor swept", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "ds_pedestal.png", dpi=90)
    plt.close(figure)


def timing(phase, out):
    found = printed(phase / "spec" / "phase" / "tt" / "run.log")
    edges = {name: (need(found, f"{name}_rise_ns", "phase tt"), need(found, f"{name}_fall_ns", "phase tt")) for name in PHASES}
    edges["cs"] = (need(found, "cs_rise_ns", "phase tt"), need(found, "cs_low_ns", "phase tt"))
    figure, axis = plt.subplots(figsize=(7, 3.4))
    names = ["clk", "wlp", "cs", "rstl", "sh", "cmpclk"]
    for index, name in enumerate(names):
        base = (len(names) - 1 - index) * 1.5
        if name == "clk":
            times, levels_ = [0, 0, 10, 10, 20], [0, 1, 1, 0, 0]
        elif name == "cs":
            rise, low = edges["cs"]
            start = edges["csf"][0]
            times, levels_ = [0, rise, rise, start, low, 20], [0, 0, 1, 1, 0, 0]
        else:
            rise, fall = edges[name]
            if rise < fall:
                times, levels_ = [0, rise, rise, fall, fall, 20], [0, 0, 1, 1, 0, 0]
            else:
                times, levels_ = [0, fall, fall, rise, rise, 20], [1, 1, 0, 0, 1, 1]
        axis.plot(times, [base + level for level in levels_], linewidth=1.2)
        axis.text(-0.4, base + 0.4, name.upper(), ha="right", fontsize=8)
    axis.set_yticks([])
    axis.set_xlim(-3, 20)
    axis.set_xlabel("time from the CLK rise (ns)")
    axis.grid(axis="x", alpha=0.3)
    figure.suptitle("phases of a cycle with a write at tt (phase bench, schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "ds_timing.png", dpi=90)
    plt.close(figure)


def sweep(run, out):
    path = run / "sweep.csv"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    figure, axis = plt.subplots(figsize=(5, 3.4))
    with open(path, newline="") as table:
        for line in csv.reader(table):
            if line[0] == "corner":
                continue
            firsts = [int(value) for value in line[1:]]
            if len(firsts) != levels.COUNTS:
                raise PlotError(f"{path}: {len(firsts)} counts for {line[0]}")
            axis.step(range(levels.COUNTS), firsts, where="mid", label=line[0])
    axis.set_xlabel("active products")
    axis.set_ylabel("first code with DOUT low")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.suptitle("threshold sweep on the model, 64 codes against 17 counts", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "ds_sweep.png", dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", required=True)
    parser.add_argument("--phase", required=True)
    parser.add_argument("--ramp", required=True)
    parser.add_argument("--sweep", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    try:
        transfer(Path(arguments.signoff), out)
        mismatch(Path(arguments.signoff), out)
        pedestal(Path(arguments.ramp), out)
        timing(Path(arguments.phase), out)
        sweep(Path(arguments.sweep), out)
    except (PlotError, levels.LevelsError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
