#!/usr/bin/env python3
"""Cycle time of the whole column: a write, a share and a compare, to a decision the sequencer can capture.

The measured cycles step TH from the far end of its range, so that DOUT must change and the
threshold DAC takes its largest step, and write back a 1 into the highest active row, so
that the count holds only if the write reaches the unit in time. At mid-scale the far code
is about half the range away, which is the DAC's slowest step, because the string's taps
have their highest impedance there.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBRARIES = {1.08: "slow_1p08V_125C", 1.2: "typ_1p20V_25C", 1.32: "fast_1p32V_m40C"}
REGISTER = ("sg13g2_dfrbp_1", "D")
sys.path.insert(0, str(ROOT / "benches"))
import vectors  # noqa: E402

PERIOD_NS = 20.0
TAPS = 64
COUNTS = (1, 8, 16)


class CycleError(Exception):
    pass


def level_step(levels):
    """Least-squares slope of the line levels against their counts, in volts a count."""
    counts = sorted(levels)
    if len(counts) < 2:
        raise CycleError("a level step needs at least two levels")
    mean_count = sum(counts) / len(counts)
    mean_level = sum(levels[count] for count in counts) / len(counts)
    spread = sum((count - mean_count) ** 2 for count in counts)
    step = sum((count - mean_count) * (levels[count] - mean_level) for count in counts) / spread
    if not step > 0:
        raise CycleError(f"the levels fall by {-step * 1e3:.2f} mV a count")
    return step


def probe_levels(found):
    """The line level of each count and the mean reference, from the probe run."""
    sampled = probe_indices()
    levels = {count: need(found, f"line_{index}") for count, index in zip(COUNTS, sampled)}
    reference = sum(need(found, f"reference_{index}") for index in sampled) / len(sampled)
    if not 0 < reference:
        raise CycleError(f"a reference of {reference:.4f} V")
    return levels, reference


def choose_codes(level, reference, margin):
    """The highest code below the level and the lowest above it, each at least margin away."""
    tap = reference / TAPS
    below = math.floor((level - margin) / tap + 1e-9)
    above = math.ceil((level + margin) / tap - 1e-9)
    if below < 0 or above > TAPS - 1:
        raise CycleError(f"a level of {level * 1e3:.2f} mV has no code {margin * 1e3:.2f} mV away inside the range")
    return below, above


def cases(levels, reference, margin):
    """(count, code, expected DOUT) for the measured cycles, a code below and a code above each level."""
    found = []
    for count in COUNTS:
        below, above = choose_codes(levels[count], reference, margin)
        found += [(count, below, 1), (count, above, 0)]
    return found


def probe_cycles():
    return vectors.power_up() + [vectors.cycle(count) for count in COUNTS for _ in range(2)]


def probe_indices():
    """The second cycle of each count, which follows the same count."""
    return [len(vectors.power_up()) + 2 * position + 1 for position in range(len(COUNTS))]


def measured_cycles(chosen):
    """Before each measured cycle a cycle at the far code leaves DOUT at the other value and clears the row
    that the measured cycle writes back to 1, the highest active one."""
    cycles = vectors.power_up()
    for count, code, expected in chosen:
        row = count - 1
        cycles.append(vectors.cycle(count, write_rows=(row,), din=0, code=0 if expected == 0 else TAPS - 1))
        cycles.append(vectors.cycle(count, write_rows=(row,), din=1, code=code))
    return cycles


def _block(text, head, where):
    """The body between the braces that follow the first match of head."""
    match = re.search(head, text)
    if not match:
        raise CycleError(f"{where}: no {head}")
    start = text.index("{", match.end() - 1)
    depth = 0
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start + 1:position]
    raise CycleError(f"{where}: unbalanced braces after {head}")


def _numbers(text, where):
    try:
        return [float(word) for word in re.sub(r'[",\\]', " ", text).split()]
    except ValueError:
        raise CycleError(f"{where}: a table holds something that is not a number") from None


def _field(table, name, where):
    match = re.search(rf"\b{name}\s*\(([^)]*)\)", table)
    if not match:
        raise CycleError(f"{where}: no {name}")
    return match.group(1)


def setup_time(liberty, slew_ns, cell=REGISTER[0], pin=REGISTER[1]):
    """Worst setup time in ns of cell's pin at a data slew (20 to 80 %), over both edges and every clock slew."""
    cell_text = _block(liberty, rf'\bcell\s*\(\s*"?{cell}"?\s*\)\s*{{', cell)
    pin_text = _block(cell_text, rf'\bpin\s*\(\s*"?{pin}"?\s*\)\s*{{', f"{cell}/{pin}")
    worst = None
    for timing in re.finditer(r"\btiming\s*\(\s*\)\s*{", pin_text):
        body = _block(pin_text[timing.start():], r"\btiming\s*\(\s*\)\s*{", f"{cell}/{pin}")
        if not re.search(r"timing_type\s*:\s*\"?setup_rising\b", body):
            continue
        for edge in ("rise_constraint", "fall_constraint"):
            table = _block(body, rf"\b{edge}\s*\([^)]*\)\s*{{", f"{cell}/{pin} {edge}")
            rows, columns, values = (_numbers(_field(table, name, f"{cell}/{pin} {edge}"), edge)
                                     for name in ("index_1", "index_2", "values"))
            if len(values) != len(rows) * len(columns) or len(rows) < 2:
                raise CycleError(f"{cell}/{pin} {edge}: {len(values)} values for a {len(rows)} by {len(columns)} table")
            if not rows[0] <= slew_ns <= rows[-1]:
                raise CycleError(f"{cell}/{pin} {edge}: a slew of {slew_ns:.4f} ns lies outside the table")
            upper = next(k for k in range(1, len(rows)) if slew_ns <= rows[k])
            share = (slew_ns - rows[upper - 1]) / (rows[upper] - rows[upper - 1])
            for column in range(len(columns)):
                low = values[(upper - 1) * len(columns) + column]
                high = values[upper * len(columns) + column]
                found = low + share * (high - low)
                worst = found if worst is None else max(worst, found)
    if worst is None:
        raise CycleError(f"{cell}/{pin}: no setup_rising table")
    return worst


def liberty_for(vdd):
    name = LIBRARIES.get(round(vdd, 2))
    if name is None:
        raise CycleError(f"no Liberty file of the kit's cells at {vdd} V")
    path = LIBERTY / f"sg13g2_stdcell_{name}.lib"
    if not path.is_file():
        raise CycleError(f"{path}: missing")
    return path.read_text()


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
        # a 0.1 ns step cap: at ss, 0 C the cycle reads 17.725 ns against 17.755 ns with 20 ps steps, in 43 % of the time
        f".tran 0.1n {len(cycles) * PERIOD_NS:g}n 0 0.1n",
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
    """ngspice lines that time the CLK rise and DOUT's crossings in each measured cycle."""
    lines = ["let half = 0.5 * v(vdd)[0]", "let upper = 0.8 * v(vdd)[0]", "let lower = 0.2 * v(vdd)[0]"]
    for index, (_, _, expected) in zip(indices, chosen):
        start = index * PERIOD_NS
        sense = "rise" if expected else "fall"
        lines.append(f"meas tran clock_{index} when v(CLK)=$&half rise=1 from={start - 1:g}n")
        for name, level in (("dout", "half"), ("upper", "upper"), ("lower", "lower")):
            lines.append(f"meas tran {name}_{index} when v(DOUT)=$&{level} {sense}=1 from={start:g}n")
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


def timings(found, chosen, indices, vdd, setup, margin):
    """The captured decision of each case in ns, after checking the decision and its input.

    setup gives the register's setup time in ns for a DOUT slew in ns."""
    if len(indices) != len(chosen) or not chosen:
        raise CycleError(f"{len(chosen)} cases against {len(indices)} measured cycles")
    took = []
    for index, (count, code, expected) in zip(indices, chosen):
        line, threshold = need(found, f"line_{index}"), need(found, f"threshold_{index}")
        if abs(line - threshold) < margin * 0.999:
            raise CycleError(f"count {count} code {code}: only {abs(line - threshold) * 1e3:.2f} mV of input, "
                             f"less than {margin * 1e3:.2f} mV")
        if (line > threshold) != bool(expected):
            raise CycleError(f"count {count} code {code}: the line lies on the wrong side of the threshold")
        final = need(found, f"final_{index}")
        if abs(final - expected * vdd) > 0.1 * vdd:
            raise CycleError(f"count {count} code {code}: DOUT ends the cycle at {final:.3f} V, not at {expected * vdd:.2f} V")
        slew = abs(need(found, f"upper_{index}") - need(found, f"lower_{index}")) * 1e9
        settled = (need(found, f"dout_{index}") - need(found, f"clock_{index}")) * 1e9 + setup(slew)
        if not 0 < settled < PERIOD_NS:
            raise CycleError(f"count {count} code {code}: DOUT settled {settled:.3f} ns after the CLK rise")
        took.append(settled)
    return took


def judge(found, chosen, indices, vdd, setup, margin):
    """Slowest captured decision in ns."""
    return max(timings(found, chosen, indices, vdd, setup, margin))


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
        liberty = liberty_for(vdd)
        probe = probe_cycles()
        (folder / "probe.vec").write_text(vectors.text(probe, "cycle probe"))
        found = simulate(folder, "probe", deck("porcim cycle probe", folder / "probe.vec", probe, sample_lines(probe_indices())))
        levels, reference = probe_levels(found)
        step = level_step(levels)
        margin = step / 4
        chosen = cases(levels, reference, margin)
        for attempt in range(3):
            cycles = measured_cycles(chosen)
            indices = [3 + 2 * case for case in range(len(chosen))]
            (folder / "cycle.vec").write_text(vectors.text(cycles, "cycle"))
            found = simulate(folder, "cycle", deck("porcim cycle", folder / "cycle.vec", cycles, sample_lines(indices) + edge_lines(indices, chosen)))
            short = [case for case, index in enumerate(indices) if abs(need(found, f"line_{index}") - need(found, f"threshold_{index}")) < margin]
            if not short:
                break
            for case in short:
                count, code, expected = chosen[case]
                chosen[case] = (count, code - 1 if expected else code + 1, expected)
        took = timings(found, chosen, indices, vdd, lambda slew: setup_time(liberty, slew), margin)
        crossings, slews = [], []
        for (count, code, expected), index, settled in zip(chosen, indices, took):
            line, threshold = need(found, f"line_{index}"), need(found, f"threshold_{index}")
            crossings.append((need(found, f"dout_{index}") - need(found, f"clock_{index}")) * 1e9)
            slews.append(abs(need(found, f"upper_{index}") - need(found, f"lower_{index}")) * 1e9)
            print(f"case count {count} code {code} expects {expected}: input {(line - threshold) * 1e3:+.2f} mV, "
                  f"DOUT at {crossings[-1]:.3f} ns with a {slews[-1]:.3f} ns slew, captured at {settled:.3f} ns")
        for count in COUNTS:
            print(f"level_{count}_mv = {levels[count] * 1e3:.4f}")
        print(f"step_mv = {step * 1e3:.4f}")
        print(f"setup_ns = {setup_time(liberty, 0.1):.4f}")
        print(f"dout_ns = {max(crossings):.4f}")
        print(f"dout_slew_ns = {max(slews):.4f}")
        print(f"cycle_ns = {max(took):.4f}")
    except (CycleError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
