#!/usr/bin/env python3
"""Writes the synthetic dac and comparator bench outputs under tests/cases, in ngspice wrdata layout."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2
LSB = 6.5e-3
EDGE = 0.1e-9


def write(folder, name, rows):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, name), "w") as handle:
        for time, *values in rows:
            handle.write("".join(f" {time:.10e} {value:.10e}" for value in values) + " \n")


def gray_bits(index):
    code = index ^ (index >> 1)
    return [(code >> bit) & 1 for bit in range(6)], code


def dac_sweep(taps):
    rows = []
    for quarter in range(64 * 4 - 3):
        index, fraction = divmod(quarter, 4)
        bits, code = gray_bits(index)
        following, _ = gray_bits(min(index + 1, 63))
        levels = [VDD * (a + (b - a) * fraction / 4) for a, b in zip(bits, following)]
        rows.append([quarter / 4, taps[code], 0.42, -80e-6] + levels)
    return rows


def dac_step(taps, schedule, stop=46e-9, spacing=0.1e-9):
    """Codes change at each start with 0.1 ns bit edges, and VTH follows each from its 50 % point with its own tau."""
    codes = [0] + [code for _, code, _ in schedule]
    launches = [start + EDGE / 2 for start, _, _ in schedule]
    taus = [tau for _, _, tau in schedule]
    launch_values = [taps[0]]

    def segment(k, time):
        final = taps[codes[k + 1]]
        return final + (launch_values[k] - final) * math.exp(-(time - launches[k]) / taus[k])

    for k in range(1, len(schedule)):
        launch_values.append(segment(k - 1, launches[k]))

    rows = []
    for n in range(int(round(stop / spacing)) + 1):
        time = n * spacing
        active = max((k for k, (start, _, _) in enumerate(schedule) if time >= start), default=None)
        if active is None:
            levels = [0.0] * 6
        else:
            ramp = min(1.0, (time - schedule[active][0]) / EDGE)
            before, after = codes[active], codes[active + 1]
            levels = [VDD * (((before >> b) & 1) + (((after >> b) & 1) - ((before >> b) & 1)) * ramp)
                      for b in range(6)]
        launched = max((k for k, launch in enumerate(launches) if time >= launch), default=None)
        value = taps[0] if launched is None else segment(launched, time)
        rows.append([time, value] + levels)
    return rows


def settle(delta, tau, band=2.5e-3):
    return tau * math.log(abs(delta) / band)


def dac_cases():
    taps = [code * LSB for code in range(64)]
    mid = [(1e-9, 63, 1.0e-9), (16e-9, 0, 0.4e-9), (31e-9, 32, 1.5e-9)]
    up = [(1e-9, 63, 1.6e-9), (16e-9, 0, 0.4e-9), (31e-9, 32, 1.0e-9)]
    for folder, schedule in (("dac_mid_worst", mid), ("dac_up_worst", up)):
        write(folder, "dac_taps.txt", dac_sweep(taps))
        write(folder, "dac_step.txt", dac_step(taps, schedule))

    swapped = list(taps)
    swapped[40], swapped[41] = swapped[41], swapped[40]
    write("dac_nonmonotonic", "dac_taps.txt", dac_sweep(swapped))
    write("dac_nonmonotonic", "dac_step.txt", dac_step(swapped, mid))

    write("dac_missing", "dac_taps.txt", dac_sweep(taps))

    write("dac_garbled", "dac_taps.txt", dac_sweep(taps))
    path = os.path.join(HERE, "dac_garbled", "dac_taps.txt")
    with open(path) as handle:
        lines = handle.readlines()
    lines[100] = lines[100][:60] + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)


def search_inputs(trip):
    """Inputs of the bench's nine cycles for a comparator that trips at trip: two delay cycles, then a search."""
    inputs = [30e-3, -30e-3, 0.0]
    move = 16e-3
    for _ in range(6):
        inputs.append(inputs[-1] + (-move if inputs[-1] > trip else move))
        move /= 2
    return inputs


def comparator_wave(inputs, trips, delays, lose_low=False, flipped=(), clear=-30e-3, clear_mid=-30e-3):
    """Clock rises at 12 ns and every 20 ns after: nine cycles at 0.05 V, a clearing cycle, nine at 0.41 V,
    a clearing cycle, nine at 0.23 V. Inputs step in mid-reset, and DOUT follows the trip points."""
    rises = [12e-9 + 20e-9 * n for n in range(29)]
    modes = ["low"] * 9 + ["clear"] + ["high"] * 9 + ["clear_mid"] + ["mid"] * 9
    common = {"low": 0.05, "clear": 0.41, "high": 0.41, "clear_mid": 0.23, "mid": 0.23}
    differences = inputs["low"] + [clear] + inputs["high"] + [clear_mid] + inputs["mid"]
    trips = dict(trips, clear=trips["high"], clear_mid=trips["mid"])
    starts = {"low": 0, "high": 10, "mid": 20}
    events = []
    for n, rise in enumerate(rises):
        mode = modes[n]
        index = n - starts.get(mode, n)
        decision = 1 if differences[n] > trips[mode] else 0
        if (mode, index) in flipped:
            decision = 1 - decision
        delay = delays[mode][decision] if mode in starts and index < 2 else 0.6e-9
        events.append((rise, decision, rise + EDGE / 2 + delay))
    times = {0.0, 580e-9}
    for rise in rises:
        times.update([rise - 8e-9, rise - 8e-9 + EDGE, rise, rise + EDGE, rise + 7e-9, rise + 7e-9 + EDGE,
                      rise + 9e-9, rise + 15e-9])
    for _, _, change in events:
        times.update([change - EDGE / 2, change + EDGE / 2])
    times = sorted(time for time in times if time >= 0)

    def clock(time):
        level = 0.0
        for rise in rises:
            if rise <= time < rise + 7e-9 + EDGE:
                up = min(1.0, (time - rise) / EDGE)
                down = max(0.0, min(1.0, (time - rise - 7e-9) / EDGE))
                level = VDD * (up - down)
        return level

    def line(time):
        level = common["low"] + differences[0], common["low"]
        for n, rise in enumerate(rises):
            if time >= rise - 8e-9 + EDGE:
                level = common[modes[n]] + differences[n], common[modes[n]]
        return level

    def dout(time):
        previous = 0
        level = 0.0
        for rise, decision, change in events:
            if time < change - EDGE / 2:
                continue
            fraction = min(1.0, (time - change + EDGE / 2) / EDGE)
            level = VDD * (previous + (decision - previous) * fraction)
            if lose_low and decision == 0 and rise + 7e-9 + EDGE <= time < rise + 9e-9:
                level = VDD
            previous = decision
        return level

    return [[time, clock(time), *line(time), dout(time)] for time in times]


def searched(trips, delays, **options):
    inputs = {mode: search_inputs(trip) for mode, trip in trips.items()}
    return comparator_wave(inputs, trips, delays, **options)


def comparator_cases():
    fast, slow = {0: 0.7e-9, 1: 0.5e-9}, {0: 1.2e-9, 1: 0.9e-9}
    delays_high = {"low": fast, "high": slow, "mid": fast}
    delays_low = {"low": slow, "high": fast, "mid": fast}
    delays_mid = {"low": fast, "high": fast, "mid": slow}
    usual = {"low": 0.6e-3, "high": -1.4e-3, "mid": 0.1e-3}
    write("comparator_high_worst", "comparator_wave.txt", searched(usual, delays_high))
    write("comparator_low_worst", "comparator_wave.txt",
          searched({"low": -1.4e-3, "high": 0.6e-3, "mid": 0.1e-3}, delays_low))
    write("comparator_mid_worst", "comparator_wave.txt",
          searched({"low": 0.6e-3, "high": 0.1e-3, "mid": -1.4e-3}, delays_mid))
    write("comparator_offset_3mv", "comparator_wave.txt",
          searched({"low": 2.6e-3, "high": 0.6e-3, "mid": 0.1e-3}, delays_high))
    write("comparator_hold_lost", "comparator_wave.txt", searched(usual, delays_high, lose_low=True))

    # 4 mV decided low after 1 mV decided high
    write("comparator_disordered", "comparator_wave.txt", searched(usual, delays_high, flipped={("low", 5)}))

    # the clearing cycle at 0.41 V decides high, so the first delay cycle there has no rising edge
    write("comparator_not_cleared", "comparator_wave.txt", searched(usual, delays_high, clear=5e-3))

    # the same for the clearing cycle ahead of the middle common mode
    write("comparator_mid_not_cleared", "comparator_wave.txt", searched(usual, delays_high, clear_mid=5e-3))

    write("comparator_garbled", "comparator_wave.txt", searched(usual, delays_high)[:40])
    path = os.path.join(HERE, "comparator_garbled", "comparator_wave.txt")
    with open(path, "a") as handle:
        handle.write(" 9.0e-08 1.2 9.0e-08 0.05 9.0e-08 0.05 9.0e-08 x.y\n")

    # the run stopped after the top of the range: nineteen clock rises, no middle common mode
    write("comparator_two_modes", "comparator_wave.txt",
          [row for row in searched(usual, delays_high) if row[0] <= 390e-9])


if __name__ == "__main__":
    dac_cases()
    comparator_cases()
