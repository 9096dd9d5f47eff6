#!/usr/bin/env python3
import math
import os
import sys

UNITS = 16
RUNS = ("vref", "ground")


def fail(message):
    print(f"pedestal: {message}", file=sys.stderr)
    sys.exit(1)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value) or abs(value) > 2.0:
        fail(f"{where}: {value} is not a node voltage (a failed measure)")
    return value


def time(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a time")
    if not 0 < value < 1e-6:
        fail(f"{where}: {value} is not a crossing time (cs never crossed)")
    return value


def read(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if not lines or lines[0].split() != ["run", "unit", "before", "after", "driven"]:
        fail(f"{path}: missing header")
    units = {run: {} for run in RUNS}
    cs = {}
    ramp = {}
    for number_of_line, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number_of_line}"
        if fields[0] == "cs" and len(fields) == 3 and fields[1] in RUNS:
            cs[fields[1]] = number(fields[2], where)
        elif fields[0] == "ramp" and len(fields) == 6 and fields[1] in RUNS:
            ramp[fields[1]] = tuple(time(text, where) for text in fields[2:])
        elif len(fields) == 5 and fields[0] in RUNS:
            unit = int(fields[1]) if fields[1].isdigit() else -1
            if not 0 <= unit < UNITS or unit in units[fields[0]]:
                fail(f"{where}: bad or repeated unit '{fields[1]}'")
            units[fields[0]][unit] = tuple(number(text, where) for text in fields[2:])
        else:
            fail(f"{where}: unparsed line '{line}'")
    for run in RUNS:
        if len(units[run]) != UNITS:
            fail(f"{path}: {len(units[run])} units in the {run} run, {UNITS} expected")
        if run not in cs or run not in ramp:
            fail(f"{path}: no cs or ramp line for the {run} run")
    return units, cs, ramp


def figures(units, cs, ramp):
    steps = {run: [units[run][i][1] - units[run][i][0] for i in range(UNITS)] for run in RUNS}
    swing = sum(units["vref"][i][0] - units["ground"][i][0] for i in range(UNITS)) / UNITS
    if swing < 0.25:
        fail(f"units swing only {swing:.4f} V between the runs")
    pedestal = abs(sum(v - g for v, g in zip(steps["vref"], steps["ground"]))) / swing
    settle = max(abs(units[run][i][0] - units[run][i][2]) for run in RUNS for i in range(UNITS))
    return {
        "pedestal_lsb": pedestal,
        "step_vref_mv": 1e3 * sum(steps["vref"]) / UNITS,
        "step_ground_mv": 1e3 * sum(steps["ground"]) / UNITS,
        "settle_mv": 1e3 * settle,
        "cs_end_mv": 1e3 * max(cs.values()),
        "ramp_v_per_ns": 0.4e-9 / (ramp["ground"][2] - ramp["ground"][1]),
        "turnoff_ns": 1e9 * max(ramp[run][3] - ramp[run][0] for run in RUNS),
    }


def main():
    if len(sys.argv) > 1:
        path = sys.argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "pedestal.dat")
    else:
        fail("no data file given and SIGNOFF_DIR is not set")
    for name, value in figures(*read(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
