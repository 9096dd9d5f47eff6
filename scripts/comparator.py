#!/usr/bin/env python3
"""Comparator figures from the comparator bench: input offset at three common modes, decision delay, hold."""

import os
import sys

from bench_files import BenchError, read_columns, run_folder_main

COMMON_MODES = ("low", "high", "mid")
INP, INN, DOUT = 2, 3, 4
VECTORS = 4
CYCLES = 9
CLEAR_CYCLES = (9, 19)
RISES = len(COMMON_MODES) * CYCLES + len(CLEAR_CYCLES)
DELAY_CYCLES = ((0, True), (1, False))
DELAY_INPUT = 10e-3
RESOLUTION = 2e-3
DISORDER = 0.5e-3


def read_wave(path):
    """Time, clock, inp, inn and dout from the bench's wrdata file."""
    return read_columns(path, VECTORS, least_rows=2)


def crossing_time(rows, column, start, level):
    """First time after row start at which the column crosses level, in either direction."""
    for k in range(max(start, 1), len(rows)):
        a, b = rows[k - 1][column], rows[k][column]
        if a != b and min(a, b) <= level <= max(a, b) and b != level:
            t0, t1 = rows[k - 1][0], rows[k][0]
            return t0 + (level - a) * (t1 - t0) / (b - a)
    return None


def clock_edges(rows):
    """Row of each clock rise (the last row still at the low level), row of each fall, and the half level."""
    high = max(row[1] for row in rows)
    half, low = high / 2, high / 20
    rises, falls = [], []
    for k in range(1, len(rows)):
        a, b = rows[k - 1][1], rows[k][1]
        if a <= low < b:
            rises.append(k - 1)
        elif a > half >= b:
            falls.append(k)
    if len(rises) != RISES:
        raise BenchError(f"{len(rises)} clock rises, expected {RISES}")
    return rises, falls, half


def decisions(rows):
    """One entry per clock rise: rise row, input inp - inn before the rise, decision, and its hold flag."""
    rises, falls, half = clock_edges(rows)
    result = []
    for n, rise in enumerate(rises):
        end = rises[n + 1] if n + 1 < len(rises) else len(rows) - 1
        fall = next((k for k in falls if rise < k <= end), None)
        if fall is None:
            raise BenchError(f"clock rise {n} has no fall before the next rise")
        decision = rows[fall - 1][DOUT] > half
        held = all((rows[k][DOUT] > half) == decision for k in range(fall, end + 1))
        result.append({"rise": rise, "input": rows[rise][INP] - rows[rise][INN], "decision": decision, "held": held})
    return result


def split(entries):
    """The nine cycles at each common mode; each cycle between them only clears DOUT and must decide low."""
    for clear in CLEAR_CYCLES:
        if entries[clear]["decision"]:
            raise BenchError(f"clearing cycle {clear} decided high at {entries[clear]['input'] * 1e3:.2f} mV")
    starts = [0] + [clear + 1 for clear in CLEAR_CYCLES]
    return {mode: entries[start:start + CYCLES] for mode, start in zip(COMMON_MODES, starts)}


def trip(entries, mode):
    """Trip point midway between the highest input decided low and the lowest decided high, and half that gap."""
    lows = [entry["input"] for entry in entries if not entry["decision"]]
    highs = [entry["input"] for entry in entries if entry["decision"]]
    if not lows or not highs:
        raise BenchError(f"{mode}: decisions never take both values")
    below, above = max(lows), min(highs)
    if below > above + DISORDER:
        raise BenchError(f"{mode}: {below * 1e3:.2f} mV decided low but {above * 1e3:.2f} mV decided high")
    return (below + above) / 2, (above - below) / 2, below, above


def correct(entries, below, above):
    """True when every input of RESOLUTION or more is decided by its sign, shown by decisions on both sides of it."""
    wrong = [entry for entry in entries if abs(entry["input"]) >= RESOLUTION and entry["decision"] != (entry["input"] > 0)]
    return not wrong and above <= RESOLUTION and below >= -RESOLUTION


def delays(rows, entries, mode):
    """CMPCLK rise to DOUT crossing in the two fixed-input cycles, with the input of each."""
    _, _, half = clock_edges(rows)
    result = []
    for index, expect in DELAY_CYCLES:
        entry = entries[index]
        if entry["decision"] != expect:
            raise BenchError(f"{mode}: delay cycle {index} decided {int(entry['decision'])}, expected {int(expect)}")
        if abs(entry["input"]) < DELAY_INPUT:
            raise BenchError(f"{mode}: delay cycle {index} has only {entry['input'] * 1e3:.2f} mV of input")
        clock_time = crossing_time(rows, 1, entry["rise"], half)
        out_time = crossing_time(rows, DOUT, entry["rise"], half)
        if clock_time is None or out_time is None:
            raise BenchError(f"{mode}: DOUT does not change after the clock rise at row {entry['rise']}")
        result.append((out_time - clock_time, entry["input"]))
    return result


def figures(folder):
    rows = read_wave(os.path.join(folder, "comparator_wave.txt"))
    entries = decisions(rows)
    lost = [n for n, entry in enumerate(entries) if not entry["held"]]
    if lost:
        raise BenchError(f"DOUT lost its decision in reset after clock rise {lost[0]}")
    result = {}
    offsets = {}
    resolved = True
    worst_delay = 0.0
    for mode, group in split(entries).items():
        value, gap, below, above = trip(group, mode)
        offsets[mode] = value
        result[f"offset_{mode}_mv"] = value * 1e3
        result[f"resolution_{mode}_mv"] = gap * 1e3
        resolved = resolved and correct(group, below, above)
        (rise, rise_input), (fall, fall_input) = delays(rows, group, mode)
        result[f"delay_rise_{mode}_ns"] = rise * 1e9
        result[f"delay_fall_{mode}_ns"] = fall * 1e9
        result[f"input_rise_{mode}_mv"] = rise_input * 1e3
        result[f"input_fall_{mode}_mv"] = fall_input * 1e3
        worst_delay = max(worst_delay, rise, fall)
    worst = max(COMMON_MODES, key=lambda mode: abs(offsets[mode]))
    result["offset_mv"] = offsets[worst] * 1e3
    result["correct_2mv"] = 1 if resolved else 0
    result["delay_ns"] = worst_delay * 1e9
    return result


def main(argv):
    return run_folder_main("comparator.py", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
