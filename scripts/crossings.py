#!/usr/bin/env python3
"""Each block's shortest bench once at the crossings of the operating window, tabled against its rows' limits.

The crossings are not corners of the locked limits, so they get a configuration of their own, written
into build/crossings from the project's cells, benches and spice options. The table is printed, never
signed off.
"""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CROSSINGS = {
    "ss_wcs_cold": {"process": "ss", "vdd": 1.08, "temp": 0, "passives": "wcs"},
    "ss_wcs_hot": {"process": "ss", "vdd": 1.08, "temp": 85, "passives": "wcs"},
    "ss_bcs_hot": {"process": "ss", "vdd": 1.08, "temp": 85, "passives": "bcs"},
    "ff_bcs_low_hot": {"process": "ff", "vdd": 1.08, "temp": 85, "passives": "bcs"},
    "ff_wcs_high_cold": {"process": "ff", "vdd": 1.32, "temp": 0, "passives": "wcs"},
    "ff_bcs_low_cold": {"process": "ff", "vdd": 1.08, "temp": 0, "passives": "bcs"},
}


@dataclass(frozen=True)
class Column:
    heading: str
    figures: tuple
    row: str = ""
    unit: str = ""
    digits: int = 3


# a second figure is subtracted from the first
COLUMNS = (
    Column("levels", ("levels.inl_lsb",), "levels", "LSB", 3),
    Column("range margin", ("levels.margin_codes",), "range_margin", "codes", 2),
    Column("pedestal", ("pedestal.pedestal_lsb",), "pedestal", "LSB", 3),
    Column("compute phase", ("phase.csf_rise_ns", "phase.cs_rise_ns"), "", "ns", 2),
    Column("CMPCLK after CLK", ("phase.cmpclk_rise_ns",), "", "ns", 2),
    Column("cycle", ("cycle.cycle_ns",), "cycle", "ns", 2),
    Column("dac monotonic", ("dac.monotonic",), "dac_monotonic", "", 0),
    Column("comparator offset", ("comparator.offset_mv",), "comparator_offset", "mV", 2),
    Column("hold margin", ("hnm.hnm_mv",), "hold_margin", "mV", 0),
    Column("write skew", ("write_skew.ok",), "write_skew", "", 0),
)


class CrossingError(Exception):
    pass


def benches(columns=COLUMNS):
    found = []
    for column in columns:
        for figure in column.figures:
            bench = figure.split(".")[0]
            if bench not in found:
                found.append(bench)
    return found


def row_name(figure):
    return "crossing_" + figure.replace(".", "_")


def text(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(text(item) for item in value) + "]"
    return str(value)


def configuration(project, columns=COLUMNS):
    """The crossings as corners, the project's cells and the benches that the columns need, each figure
    a stretch row without a limit, so that signoff lists its value at every crossing."""
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', "", "[models]",
             'no_liberty = "block benches at the crossings of the operating window, printed only"', "",
             "[spice]", f"options = {text(project['spice']['options'])}", ""]
    for name, crossing in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{crossing["process"]}"',
                  f"vdd = {crossing['vdd']}", f"temp = {crossing['temp']}"]
        lines += [f'{kind} = "{crossing["passives"]}"' for kind in ("res", "cap", "hbt")]
        lines += ["params = { vref = 0.5 }", ""]
    for cell in project["cell"]:
        lines += ["[[cell]]"] + [f"{key} = {text(value)}" for key, value in cell.items()] + [""]
    wanted = benches(columns)
    listed = {bench["name"] for bench in project["bench"]}
    absent = [name for name in wanted if name not in listed]
    if absent:
        raise CrossingError(f"signoff/porcim.toml has no bench {', '.join(absent)}")
    for bench in project["bench"]:
        if bench["name"] in wanted:
            lines += ["[[bench]]"] + [f"{key} = {text(value)}" for key, value in bench.items()] + [""]
    for column in columns:
        for figure in column.figures:
            lines += ["[[spec]]", f'name = "{row_name(figure)}"', f'figure = "{figure}"', "stretch = true", ""]
    return "\n".join(lines)


def limits(path):
    """{row: (min, max)} of every [[spec]] row in a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None
    found = {}
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found.update(limits(name))
    for spec in config.get("spec", []):
        found[spec["name"]] = (spec.get("min"), spec.get("max"))
    return found


def read_values(path, columns=COLUMNS):
    """{(figure, crossing): value} from signoff's values.csv, for the columns' rows alone."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    rows = {row_name(figure): figure for column in columns for figure in column.figures}
    found = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, 2):
            if line["row"] not in rows:
                continue
            if line["where"] not in CROSSINGS:
                raise CrossingError(f"{path}:{number}: '{line['where']}' is not a crossing")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}:{number}: '{line['value']}' is not a number") from None
            if not math.isfinite(value):
                raise CrossingError(f"{path}:{number}: {value} is not finite")
            key = (rows[line["row"]], line["where"])
            if key in found:
                raise CrossingError(f"{path}:{number}: {line['row']} at {line['where']} twice")
            found[key] = value
    return found


def figure(column, values, crossing):
    """The column's value at a crossing, or None when a run gave none."""
    parts = [values.get((name, crossing)) for name in column.figures]
    if any(part is None for part in parts):
        return None
    return parts[0] - sum(parts[1:])


def judge(column, value, bounds):
    """(text, status), status one of met, missed, no value and reported."""
    if value is None:
        return "no value", "no value"
    shown = f"{value:.{column.digits}f}"
    low, high = bounds
    if low is None and high is None:
        return shown, "reported"
    if high is not None and low is None and value < 0:
        return f"{shown}, negative against a maximum", "missed"
    if high is not None and value > high:
        return f"{shown}, over {high:g}", "missed"
    if low is not None and value < low:
        return f"{shown}, under {low:g}", "missed"
    return shown, "met"


def worst(column, values, bounds):
    """Text for the bottom row: the worst value and its crossing, or the range of a reported figure."""
    found = [(figure(column, values, crossing), crossing) for crossing in CROSSINGS]
    found = [(value, crossing) for value, crossing in found if value is not None]
    if not found:
        return "no value"
    low, high = bounds
    least, greatest = min(value for value, _ in found), max(value for value, _ in found)
    if low is None and high is None:
        return f"{least:.{column.digits}f} to {greatest:.{column.digits}f}"
    value = greatest if high is not None else least
    where = [crossing for found_value, crossing in found if found_value == value]
    if len(where) == len(CROSSINGS):
        return f"{value:.{column.digits}f} (every crossing)"
    return f"{value:.{column.digits}f} ({', '.join(where)})"


def table(values, bounds, columns=COLUMNS):
    """Markdown lines of the table and the list of (crossing, heading, status) that missed or gave no value."""
    for column in columns:
        if column.row and column.row not in bounds:
            raise CrossingError(f"no row {column.row} among the limits")
    limit_of = {column.heading: bounds[column.row] if column.row else (None, None) for column in columns}
    headings = [f"{column.heading} ({column.unit})" if column.unit else column.heading for column in columns]
    lines = ["| crossing | " + " | ".join(headings) + " | result |",
             "|---" * (len(columns) + 2) + "|"]
    limit_cells = []
    for column in columns:
        low, high = limit_of[column.heading]
        limit_cells.append("reported" if low is None and high is None
                           else f"at most {high:g}" if low is None
                           else f"at least {low:g}" if high is None
                           else f"{low:g} to {high:g}")
    lines.append("| limit | " + " | ".join(limit_cells) + " | |")
    failures = []
    for crossing, where in CROSSINGS.items():
        cells, missed, missing = [], [], []
        for column in columns:
            shown, status = judge(column, figure(column, values, crossing), limit_of[column.heading])
            cells.append(shown)
            if status == "missed":
                missed.append(column.heading)
            elif status == "no value":
                missing.append(column.heading)
            if status in ("missed", "no value"):
                failures.append((crossing, column.heading, status))
        result = []
        if missed:
            result.append("missed: " + ", ".join(missed))
        if missing:
            result.append("no value: " + ", ".join(missing))
        name = f"{crossing} ({where['process']}, {where['vdd']:.2f} V, {where['temp']} C, {where['passives']} passives)"
        lines.append(f"| {name} | " + " | ".join(cells) + " | " + ("; ".join(result) or "every figure met") + " |")
    lines.append("| worst | " + " | ".join(worst(column, values, limit_of[column.heading]) for column in columns) + " | |")
    return lines, failures


def reasons(log, columns=COLUMNS):
    """signoff's own line for every row that some run left without a value."""
    rows = {row_name(figure) for column in columns for figure in column.figures}
    found = []
    for line in log.splitlines():
        match = re.match(r"row (\w+), not measured: (.*)", line.strip())
        if match and match.group(1) in rows:
            found.append(f"{match.group(1)}: {match.group(2)}")
    return found


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "an unknown commit"


def report(values, bounds, log, source, columns=COLUMNS):
    lines, failures = table(values, bounds, columns)
    head = ["# Crossings", "", f"Each block's shortest bench once at every crossing, without mismatch, on {source}.", ""]
    tail = []
    if failures:
        tail += ["", "Missed or without a value:", ""]
        tail += [f"- {crossing}: {heading}, {status}" for crossing, heading, status in failures]
    found = reasons(log, columns)
    if found:
        tail += ["", "Runs that gave no value, as signoff printed them:", ""] + [f"- {line}" for line in found]
    return "\n".join(head + lines + tail) + "\n", failures


def collect(runs, log, returncode, bounds, source):
    if returncode != 0:
        raise CrossingError(f"signoff sim ended with {returncode}: {log.strip().splitlines()[-1] if log.strip() else 'no output'}")
    return report(read_values(Path(runs) / "spec" / "values.csv"), bounds, log, source)


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossings")
    parser.add_argument("-j", type=int, default=2, help="cores")
    parser.add_argument("--out", default="build/crossings", help="folder of the configuration, runs and table")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    markdown = folder / "crossings.md"
    markdown.unlink(missing_ok=True)
    try:
        source = f"commit {commit()}"
        project = tomllib.loads(Path("signoff/porcim.toml").read_text())
        bounds = limits("signoff/porcim.toml")
        config = folder / "crossings.toml"
        config.write_text(configuration(project))
        runs = folder / "runs"
        done = subprocess.run(["signoff", "sim", str(config), *benches(), "--samples", "0", "-j", str(arguments.j),
                               "--out", str(runs)], capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "crossings.log").write_text(log)
        text_out, failures = collect(runs, log, done.returncode, bounds, source)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    markdown.write_text(text_out)
    print(text_out)
    if failures:
        print(f"crossings: {len(failures)} figures missed or gave no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
