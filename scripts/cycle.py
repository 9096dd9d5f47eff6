#!/usr/bin/env python3
"""Cycle time of the whole column: a write, a share and a compare, to a settled latched decision.

A first run finds the line levels at counts 1 and 16. For each level the nearest code on
each side that leaves at least 2 mV of input is chosen, and each of the four cases gets a
measured cycle that also writes a row and steps TH from the far end of its range, so that
DOUT must change. cycle_ns is the slowest of the four, from the CLK rise to DOUT within 10%
of its new rail. A wrong decision or too small an input prints no figure and fails.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vectors  # noqa: E402

PERIOD_NS = 20.0
MARGIN = 2e-3
TAPS = 64
COUNTS = (1, 16)
WRITTEN_ROW = 15


class CycleError(Exception):
    pass


def choose_codes(level, reference):
    """The highest code below the level and the lowest above it, each at least MARGIN away."""
    step = reference / TAPS
    below = math.floor((level - MARGIN) / step + 1e-9)
    above = math.ceil((level + MARGIN) / step - 1e-9)
    if below < 0 or above > TAPS - 1:
        raise CycleError(f"a level of {level * 1e3:.2f} mV has no code {MARGIN * 1e3:g} mV away inside the range")
    return below, above


def cases(levels, reference):
    """(count, code, expected DOUT) for the four measured cycles."""
    found = []
    for count in COUNTS:
        below, above = choose_codes(levels[count], reference)
        found += [(count, below, 1), (count, above, 0)]
    return found


def probe_cycles():
    return vectors.power_up() + [vectors.cycle(count) for count in COUNTS for _ in range(2)]


def measured_cycles(chosen):
    """Before each measured cycle a cycle at the far code leaves DOUT at the other value."""
    cycles = vectors.power_up()
    for count, code, expected in chosen:
        cycles.append(vectors.cycle(count, code=0 if expected == 0 else TAPS - 1))
        cycles.append(vectors.cycle(count, write_rows=(WRITTEN_ROW,), din=1, code=code))
    return cycles


def deck(title, vector_file, cycles, control):
    digital = " ".join(f"{pin.lower()}_d" for pin in vectors.PINS)
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'benches' / 'column_drive.spice'}",
        f'.model cycle_vectors d_source(input_file="{vector_file}")',
        f"avectors [{digital}] cycle_vectors",
        ".save v(vdd) v(CLK) v(DOUT) v(VREF) v(xcol.cl) v(xcol.vth) v(xcol.cmpclk)",
        f".tran 20p {len(cycles) * PERIOD_NS:g}n",
        ".control",
        "run",
        "let early = 0.1 * v(vdd)[0]",
        *control,
        ".endc",
        ".end",
        "",
    ])


def sample_lines(indices):
    """ngspice lines that print the line, threshold and reference before the CMPCLK rise of each cycle."""
    lines = []
    for index in indices:
        start = index * PERIOD_NS
        lines.append(f"meas tran sample_{index} when v(xcol.cmpclk)=$&early rise=1 "
                     f"from={start + 1:g}n to={start + PERIOD_NS + 0.05:g}n")
        for name, node in (("line", "v(xcol.cl)"), ("threshold", "v(xcol.vth)"), ("reference", "v(VREF)")):
            lines.append(f"meas tran {name}_{index} find {node} at=$&sample_{index}")
    return lines


def edge_lines(indices, chosen):
    """ngspice lines that time the CLK rise and DOUT's settling in each measured cycle."""
    lines = ["let half = 0.5 * v(vdd)[0]", "let high = 0.9 * v(vdd)[0]", "let low = 0.1 * v(vdd)[0]"]
    for index, (_, _, expected) in zip(indices, chosen):
        start = index * PERIOD_NS
        level, sense = ("high", "rise") if expected else ("low", "fall")
        lines.append(f"meas tran clock_{index} when v(CLK)=$&half rise=1 from={start - 1:g}n")
        lines.append(f"meas tran dout_{index} when v(DOUT)=$&{level} {sense}=1 from={start:g}n")
        lines.append(f"meas tran final_{index} find v(DOUT) at={start + PERIOD_NS - 0.1:g}n")
    return lines


VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def values(log):
    found = {}
    for name, number in VALUE.findall(log):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def need(found, name):
    if name not in found or found[name] != found[name]:
        raise CycleError(f"the run printed no {name}")
    return found[name]


def judge(found, chosen, indices, vdd):
    """Slowest settled decision in ns, after checking every decision and its input."""
    slowest = 0.0
    for index, (count, code, expected) in zip(indices, chosen):
        line, threshold = need(found, f"line_{index}"), need(found, f"threshold_{index}")
        if abs(line - threshold) < MARGIN * 0.999:
            raise CycleError(f"count {count} code {code}: only {abs(line - threshold) * 1e3:.2f} mV of input")
        if (line > threshold) != bool(expected):
            raise CycleError(f"count {count} code {code}: the line lies on the wrong side of the threshold")
        final = need(found, f"final_{index}")
        if abs(final - expected * vdd) > 0.1 * vdd:
            raise CycleError(f"count {count} code {code}: DOUT ends the cycle at {final:.3f} V, not at {expected * vdd:.2f} V")
        took = (need(found, f"dout_{index}") - need(found, f"clock_{index}")) * 1e9
        if not 0 < took < PERIOD_NS:
            raise CycleError(f"count {count} code {code}: DOUT settled {took:.3f} ns after the CLK rise")
        slowest = max(slowest, took)
    return slowest


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|aborted", log):
        raise CycleError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return values(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        probe = probe_cycles()
        (folder / "probe.vec").write_text(vectors.text(probe, "cycle probe"))
        found = simulate(folder, "probe", deck("porcim cycle probe", folder / "probe.vec", probe, sample_lines([3, 5])))
        levels = {1: need(found, "line_3"), 16: need(found, "line_5")}
        reference = (need(found, "reference_3") + need(found, "reference_5")) / 2
        chosen = cases(levels, reference)
        for attempt in range(3):
            cycles = measured_cycles(chosen)
            indices = [3 + 2 * case for case in range(len(chosen))]
            (folder / "cycle.vec").write_text(vectors.text(cycles, "cycle"))
            found = simulate(folder, "cycle", deck("porcim cycle", folder / "cycle.vec", cycles, sample_lines(indices) + edge_lines(indices, chosen)))
            short = [case for case, index in enumerate(indices) if abs(need(found, f"line_{index}") - need(found, f"threshold_{index}")) < MARGIN]
            if not short:
                break
            for case in short:
                count, code, expected = chosen[case]
                chosen[case] = (count, code - 1 if expected else code + 1, expected)
        for count, code, expected in chosen:
            print(f"case count {count} code {code} expects {expected}")
        print(f"level_1_mv = {levels[1] * 1e3:.4f}")
        print(f"level_16_mv = {levels[16] * 1e3:.4f}")
        print(f"cycle_ns = {judge(found, chosen, indices, vdd):.4f}")
    except (CycleError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
