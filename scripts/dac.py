#!/usr/bin/env python3
"""Threshold DAC figures from the dac bench: tap order, step size, string energy and VTH settling."""

import os
import sys

from bench_files import BenchError, read_columns, run_folder_main

CODES = 64
BITS = 6
CYCLE_S = 20e-9
SETTLE_BAND_V = 2.5e-3
EDGE_GROUP_S = 0.5e-9
RAIL_FRACTION = 0.05


def decode(bits, high):
    """Code from six bit voltages, or None while any bit is away from both rails."""
    code = 0
    for weight, level in enumerate(bits):
        if level > high * (1 - RAIL_FRACTION):
            code |= 1 << weight
        elif level > high * RAIL_FRACTION:
            return None
    return code


def taps_from_sweep(rows):
    """Tap voltage for each code, with vref_i and the string current, from the dc sweep rows."""
    high = max(max(row[4:4 + BITS]) for row in rows)
    if high <= 0:
        raise BenchError("code bits never rise")
    taps = {}
    for row in rows:
        code = decode(row[4:4 + BITS], high)
        if code is None:
            continue
        if code in taps:
            raise BenchError(f"code {code} appears twice in the sweep")
        taps[code] = (row[1], row[2], abs(row[3]))
    missing = [code for code in range(CODES) if code not in taps]
    if missing:
        raise BenchError(f"codes missing from the sweep: {missing}")
    return [taps[code][0] for code in range(CODES)], taps[0][1], taps[0][2]


def crossing(t0, v0, t1, v1, level):
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def code_events(rows):
    """Start time, old code and new code of each code change in the transient."""
    high = max(max(row[2:2 + BITS]) for row in rows)
    if high <= 0:
        raise BenchError("code bits never rise in the transient")
    half = high / 2
    crossings = []
    for previous, row in zip(rows, rows[1:]):
        for bit in range(BITS):
            a, b = previous[2 + bit], row[2 + bit]
            if a < half <= b or a > half >= b:
                crossings.append(crossing(previous[0], a, row[0], b, half))
    crossings.sort()
    starts = []
    for time in crossings:
        if not starts or time - starts[-1] > EDGE_GROUP_S:
            starts.append(time)

    def code_at(time):
        row = min(rows, key=lambda r: abs(r[0] - time))
        code = decode(row[2:2 + BITS], high)
        if code is None:
            raise BenchError(f"code undefined at {time:.3e} s")
        return code

    events = []
    ends = starts[1:] + [rows[-1][0]]
    for start, end in zip(starts, ends):
        before = code_at(start - EDGE_GROUP_S)
        after = code_at(end - 0.1e-9 if end < rows[-1][0] else end)
        events.append((start, end, before, after))
    if not events:
        raise BenchError("no code change in the transient")
    return events


def settle_time(rows, start, end, final):
    """Time from start until VTH stays within the band around final, or end - start if it never does."""
    window = [row for row in rows if start <= row[0] <= end]
    outside = [k for k, row in enumerate(window) if abs(row[1] - final) > SETTLE_BAND_V]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(window) - 1:
        return end - start
    (t0, v0), (t1, v1) = window[last][:2], window[last + 1][:2]
    edge = final + SETTLE_BAND_V if v0 > final else final - SETTLE_BAND_V
    return crossing(t0, v0, t1, v1, edge) - start


def figures(folder):
    sweep = read_columns(os.path.join(folder, "dac_taps.txt"), 3 + BITS)
    taps, vref_level, current = taps_from_sweep(sweep)
    steps = [b - a for a, b in zip(taps, taps[1:])]
    result = {
        "monotonic": 1 if all(step > 0 for step in steps) else 0,
        "tap0_mv": taps[0] * 1e3,
        "tap63_mv": taps[-1] * 1e3,
        "lsb_mv": (taps[-1] - taps[0]) / (CODES - 1) * 1e3,
        "step_min_mv": min(steps) * 1e3,
        "step_max_mv": max(steps) * 1e3,
        "vref_i_mv": vref_level * 1e3,
        "string_ua": current * 1e6,
        "string_pj": vref_level * current * CYCLE_S * 1e12,
    }

    step_rows = read_columns(os.path.join(folder, "dac_step.txt"), 1 + BITS)
    worst = 0.0
    for start, end, before, after in code_events(step_rows):
        settle = settle_time(step_rows, start, end, taps[after])
        result[f"settle_{before}_{after}_ns"] = settle * 1e9
        worst = max(worst, settle)
    result["settle_ns"] = worst * 1e9
    return result


def main(argv):
    return run_folder_main("dac.py", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
