#!/usr/bin/env python3
"""Line levels against their least-squares line.

The counts come from the bench's vector file (the rows whose A input is high and whose
cell holds a 1, a write counting in its own cycle), the sampled line voltages from the
deck ('cycle volts' a line). A cycle with an active row whose cell was never written is
left out. The fit runs through the mean of each count, so counts sampled more often
weigh no more, and every sample is judged against it. The level step (LSB) is the
fitted slope.
"""

import os
import sys
from pathlib import Path

from bench_files import report

COUNTS = 17
ROWS = 16
TAPS = 64
WEN_COLUMN = 2 * ROWS


class LevelsError(Exception):
    pass


def _rows(path, width):
    path = Path(path)
    if not path.is_file():
        raise LevelsError(f"{path}: no such file")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("*") and not line.lstrip().startswith("#"):
            words = line.split()
            if len(words) != width:
                raise LevelsError(f"{path}:{number}: {len(words)} fields, not {width}: {line!r}")
            yield number, words


def read_counts(path):
    """{cycle: count} for every cycle whose active rows all hold a written weight."""
    counts = {}
    weights = [None] * ROWS
    for index, (number, words) in enumerate(_rows(path, 1 + 2 * ROWS + 2 + 6)):
        bits = words[1:]
        if any(bit not in ("0s", "1s") for bit in bits):
            raise LevelsError(f"{path}:{number}: a bit is not 0s or 1s")
        high = [bit == "1s" for bit in bits]
        if high[WEN_COLUMN]:
            for row in range(ROWS):
                if high[ROWS + row]:
                    weights[row] = high[WEN_COLUMN + 1]
        active = [row for row in range(ROWS) if high[row]]
        if all(weights[row] is not None for row in active):
            counts[index] = sum(1 for row in active if weights[row])
    return counts


def read_samples(vectors, samples):
    """{count: [(line volts, reference volts), ...]} from the vector file and the samples."""
    counts, found = read_counts(vectors), {}
    for number, words in _rows(samples, 3):
        try:
            cycle, volts, reference = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise LevelsError(f"{samples}:{number}: not 'cycle volts reference'") from None
        if volts != volts or not reference > 0:
            raise LevelsError(f"{samples}:{number}: not a level and a positive reference")
        if cycle in counts:
            found.setdefault(counts[cycle], []).append((volts, reference))
    missing = [count for count in range(COUNTS) if count not in found]
    if missing:
        raise LevelsError(f"{samples}: no level for counts {missing}")
    return found


def read_levels(vectors, samples):
    """{count: [volts, ...]} from the vector file and the samples."""
    return {count: [volts for volts, _ in pairs] for count, pairs in read_samples(vectors, samples).items()}


def margins(samples):
    """Codes between level 0 and tap 0, and between level 16 and tap 63, the worst sample of each."""
    low = min(volts * TAPS / reference for volts, reference in samples[0])
    high = min(TAPS - 1 - volts * TAPS / reference for volts, reference in samples[COUNTS - 1])
    return {"margin_low_codes": low, "margin_high_codes": high, "margin_codes": min(low, high)}


def fit(levels):
    """Slope and intercept of the least-squares line through the mean of each count."""
    means = {count: sum(samples) / len(samples) for count, samples in levels.items()}
    mean_x = sum(means) / len(means)
    mean_y = sum(means.values()) / len(means)
    spread = sum((x - mean_x) ** 2 for x in means)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in means.items()) / spread
    return slope, mean_y - slope * mean_x


def figures(levels):
    slope, intercept = fit(levels)
    if slope <= 0:
        raise LevelsError(f"the levels fall with the count (slope {slope * 1e3:.3f} mV)")
    inl = max(abs(volts - (intercept + slope * count)) / slope for count, samples in levels.items() for volts in samples)
    lowest = [min(levels[count]) for count in range(COUNTS)]
    highest = [max(levels[count]) for count in range(COUNTS)]
    monotonic = all(highest[count] < lowest[count + 1] for count in range(COUNTS - 1))
    return {"inl_lsb": inl, "monotonic": int(monotonic), "step_mv": slope * 1e3}


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: levels.py VECTORS [SAMPLES]", file=sys.stderr)
        return 2
    samples = argv[2] if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "levels.txt"
    try:
        found = read_samples(argv[1], samples)
        result = figures({count: [volts for volts, _ in pairs] for count, pairs in found.items()})
        result.update(margins(found))
    except LevelsError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
