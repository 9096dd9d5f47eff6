#!/usr/bin/env python3
"""Full threshold sweep on the model: 64 codes against 17 counts at every corner.

The model bench measures the parameters at each corner (signoff sim), and the model then runs
every code at every count in Icarus with that corner's parameters.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff", "sf", "fs")
COUNTS = 17
CODES = 64
LINE = re.compile(r"^sweep (\d+) (\d+) ([01xz])$")


class SweepError(Exception):
    pass


def decisions(text):
    """DOUT for every count and code, from the sweep testbench's lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("sweep"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SweepError(f"unparsed line: {line!r}")
        count, code, value = int(match.group(1)), int(match.group(2)), match.group(3)
        if value not in "01":
            raise SweepError(f"DOUT is {value} at count {count} code {code}")
        if (count, code) in found:
            raise SweepError(f"count {count} code {code} printed twice")
        found[count, code] = int(value)
    missing = [(count, code) for count in range(COUNTS) for code in range(CODES) if (count, code) not in found]
    if missing:
        raise SweepError(f"{len(missing)} points missing, the first count {missing[0][0]} code {missing[0][1]}")
    return found


def transitions(found):
    """For each count, the first code at which DOUT is low (64 when it never is), and whether DOUT
    falls exactly once along the codes."""
    result = []
    for count in range(COUNTS):
        row = [found[count, code] for code in range(CODES)]
        first = next((code for code, value in enumerate(row) if value == 0), CODES)
        clean = all(value == 1 for value in row[:first]) and all(value == 0 for value in row[first:])
        result.append((first, clean))
    return result


def parameters_file(folder, corner):
    files = sorted((folder / "spec" / "model").glob(f"{corner}*/model_parameters.svh"))
    if len(files) != 1:
        raise SweepError(f"{corner}: {len(files)} parameter files under {folder}")
    return files[0]


def run_model(parameters, work):
    work.mkdir(parents=True, exist_ok=True)
    (work / "model_parameters.svh").write_text(parameters.read_text())
    program = work / "model_sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(work), "-o", str(program),
                               str(ROOT / "benches" / "model_column.sv"), str(ROOT / "model" / "porcim_model.sv")],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise SweepError(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(program), "+sweep"], capture_output=True, text=True, timeout=300)
    (work / "model_sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SweepError(f"vvp failed: {done.stderr.strip()}")
    return decisions(done.stdout)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, found in results.items():
        axis.step(range(COUNTS), [first for first, _ in found], where="mid", label=corner)
    axis.set_xlabel("active products")
    axis.set_ylabel("first code with DOUT low")
    axis.set_xticks(range(0, COUNTS, 2))
    axis.set_ylim(0, CODES)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.suptitle("porcim threshold sweep on the model, 64 codes against 17 counts", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("-j", type=int, default=1)
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    try:
        subprocess.run(["signoff", "sim", "signoff/porcim.toml", "model", "--corner", ",".join(CORNERS),
                        "--samples", "0", "-j", str(arguments.j), "--out", str(folder)], cwd=ROOT, check=True)
        results = {}
        for corner in CORNERS:
            results[corner] = transitions(run_model(parameters_file(folder, corner), folder / "sweep" / corner))
    except (SweepError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as problem:
        print(f"sweep: {problem}", file=sys.stderr)
        return 1
    with open(folder / "sweep.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["corner"] + [f"count_{count}" for count in range(COUNTS)])
        for corner, found in results.items():
            writer.writerow([corner] + [first for first, _ in found])
    plot(results, folder / "sweep.png")
    for corner, found in results.items():
        firsts = [first for first, _ in found]
        ordered = all(low < high for low, high in zip(firsts, firsts[1:]))
        clean = all(flag for _, flag in found)
        print(f"{corner}: first low codes {' '.join(map(str, firsts))}; "
              f"{'strictly rising' if ordered else 'not strictly rising'}, "
              f"{'one fall a count' if clean else 'DOUT falls more than once in a count'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
