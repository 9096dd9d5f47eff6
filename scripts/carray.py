#!/usr/bin/env python3
"""Line levels of the compute array alone against their least-squares line.

The deck writes one 'count volts' line for each of the 17 counts, in any order.
The level step (LSB) is the fitted slope.
"""

import os
import sys
from pathlib import Path

from bench_files import report
from levels import COUNTS, LevelsError, figures


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise LevelsError(f"{path}: no such file")
    levels = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            count, volts = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise LevelsError(f"{path}:{number}: not 'count volts': {line!r}") from None
        if len(words) != 2 or volts != volts or not -0.1 < volts < 1.5:
            raise LevelsError(f"{path}:{number}: garbled level: {line!r}")
        if count in levels or not 0 <= count < COUNTS:
            raise LevelsError(f"{path}:{number}: count {count} repeated or out of range")
        levels[count] = [volts]
    missing = [count for count in range(COUNTS) if count not in levels]
    if missing:
        raise LevelsError(f"{path}: no level for counts {missing}")
    return levels


def main(argv):
    path = argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "carray.txt"
    try:
        result = figures(read_levels(path))
    except LevelsError as error:
        print(f"carray: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
