#!/usr/bin/env python3
"""Hold noise margin of the bitcell from its butterfly curves.

The margin is the side of the largest square in the smaller lobe, found along
lines at 45 degrees (Seevinck, List and Lohstroh, "Static-Noise Margin Analysis
of MOS SRAM Cells").
"""
import math
import os
import sys
from pathlib import Path

FILES = ("hnm_q.txt", "hnm_qb.txt")
MIN_POINTS = 50


class CurveError(Exception):
    pass


def read_curve(path):
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected two columns, found {len(fields)}")
        try:
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise CurveError(f"{path}:{number}: not finite: {line.strip()}")
        points.append((x, y))
    if len(points) < MIN_POINTS:
        raise CurveError(f"{path}: {len(points)} points, at least {MIN_POINTS} needed")
    for (x0, _), (x1, _) in zip(points, points[1:]):
        if x1 <= x0:
            raise CurveError(f"{path}: the swept column does not rise at {x1}")
    return points


def interpolate(xs, ys, x):
    """Linear interpolation in a rising table, None outside it."""
    if x < xs[0] or x > xs[-1]:
        return None
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    if xs[high] == xs[low]:
        return ys[low]
    t = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + t * (ys[high] - ys[low])


def lobes(curve_q, curve_qb):
    """Largest square side in each lobe, in volts (upper-left, lower-right).

    Along every line Q - QB = c the two curves are crossed once each, since
    both are falling. The square whose diagonal joins the two crossings has a
    side of half the difference in Q + QB, and the largest such side on each
    sign of that difference is the margin of one lobe.
    """
    # curve_q: (Q, QB = f(Q)); curve_qb: (QB, Q = g(QB))
    diff_a = [q - qb for q, qb in curve_q]
    sum_a = [q + qb for q, qb in curve_q]
    pairs_b = sorted((q - qb, q + qb) for qb, q in curve_qb)
    diff_b = [pair[0] for pair in pairs_b]
    sum_b = [pair[1] for pair in pairs_b]
    for values, name in ((diff_a, "hnm_q"), (diff_b, "hnm_qb")):
        if any(b <= a for a, b in zip(values, values[1:])):
            raise CurveError(f"{name}: the transfer curve is not falling")

    low = max(diff_a[0], diff_b[0])
    high = min(diff_a[-1], diff_b[-1])
    if high <= low:
        raise CurveError("the two curves do not overlap")
    steps = 4000
    upper_left = lower_right = 0.0
    for index in range(steps + 1):
        c = min(high, max(low, low + (high - low) * index / steps))
        gap = interpolate(diff_b, sum_b, c) - interpolate(diff_a, sum_a, c)
        # the low-Q lobe has curve B at the lower-left corner of its squares
        if gap < 0:
            upper_left = max(upper_left, -gap / 2)
        else:
            lower_right = max(lower_right, gap / 2)
    return upper_left, lower_right


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        curve_q, curve_qb = (read_curve(folder / name) for name in FILES)
        upper_left, lower_right = lobes(curve_q, curve_qb)
    except CurveError as error:
        print(f"hnm: {error}", file=sys.stderr)
        return 1
    print(f"hnm_lobe_low_mv = {upper_left * 1e3:.2f}")
    print(f"hnm_lobe_high_mv = {lower_right * 1e3:.2f}")
    print(f"hnm_mv = {min(upper_left, lower_right) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
