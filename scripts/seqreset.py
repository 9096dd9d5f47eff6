#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches/porcim_reset.sv", ROOT / "benches/column_stub.sv", ROOT / "rtl/porcim_seq.sv"]
TIME_LIMIT_S = 300

# lines each run must print once, besides its count
REQUIRED = {
    "functional": {"cleared": 1},
    "test": {"test_done": 1, "test_pass": 1},
}


class ResetError(Exception):
    pass


def unknown_outputs(text, run):
    values = {}
    for line in text.splitlines():
        if line.startswith("unknown ") or "$finish" in line:
            continue
        match = re.fullmatch(r"(\w+) = (\w+)", line.strip())
        if not match:
            raise ResetError(f"{run}: unexpected line {line!r}")
        name, value = match.groups()
        if name in values:
            raise ResetError(f"{run}: {name} printed twice")
        values[name] = value

    if values.get("run") != run:
        raise ResetError(f"{run}: the log is of run {values.get('run')}")
    for name, wanted in {**REQUIRED[run], "rises": None, "unknown_outputs": None}.items():
        if name not in values:
            raise ResetError(f"{run}: no {name}")
        if not values[name].isdigit():
            raise ResetError(f"{run}: {name} = {values[name]} is not a count")
        if wanted is not None and int(values[name]) != wanted:
            raise ResetError(f"{run}: {name} = {values[name]}, not {wanted}")
    if int(values["rises"]) < 10:
        raise ResetError(f"{run}: only {values['rises']} rises checked")
    return int(values["unknown_outputs"])


def simulate(folder, run):
    result = subprocess.run(["vvp", "-n", str(folder / "porcim_reset.vvp"), f"+{run}"],
                            capture_output=True, text=True, timeout=TIME_LIMIT_S, cwd=folder)
    (folder / f"reset_{run}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise ResetError(f"{run}: vvp failed\n{result.stderr}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown "):
            print(f"{run}: {line}", file=sys.stderr)
    return unknown_outputs(result.stdout, run)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
    if not str(folder) or not folder.is_dir():
        print("no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 1
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "porcim_reset.vvp"),
                                   *map(str, SOURCES)], capture_output=True, text=True, timeout=TIME_LIMIT_S)
        if compiled.returncode != 0:
            raise ResetError(f"iverilog failed\n{compiled.stderr}")
        total = sum(simulate(folder, run) for run in REQUIRED)
    except (ResetError, OSError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
