#!/usr/bin/env python3
"""The sequencer's self-checking testbench around the column model, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/seqbench.sv", "benches/seq_column.sv", "rtl/porcim_seq.sv", "model/porcim_model.sv"]
TIMEOUT_S = 300
SUMMARY = re.compile(r"seqbench checks (\d+) failures (\d+)")


class SeqbenchError(Exception):
    pass


def failures(log):
    """Failed checks from the simulator's output, which must end in exactly one summary line."""
    summaries = [line.strip() for line in log.splitlines() if line.startswith("seqbench ")]
    if not summaries:
        raise SeqbenchError("no summary line, the testbench did not finish")
    if len(summaries) > 1:
        raise SeqbenchError(f"{len(summaries)} summary lines")
    found = SUMMARY.fullmatch(summaries[0])
    if not found:
        raise SeqbenchError(f"summary not understood: {summaries[0]}")
    checks, failed = int(found.group(1)), int(found.group(2))
    if checks == 0:
        raise SeqbenchError("no check was made")
    listed = sum(1 for line in log.splitlines() if line.startswith("FAIL "))
    if listed != failed or failed > checks:
        raise SeqbenchError(f"summary gives {failed} failures of {checks} checks, the log lists {listed}")
    return failed


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SeqbenchError(f"{tool} not found")
    for source in SOURCES:
        if not (ROOT / source).is_file():
            raise SeqbenchError(f"{source} missing")

    image = folder / "seqbench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "seqbench", "-o", str(image), *SOURCES],
                              cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SeqbenchError(f"iverilog failed:\n{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "seqbench.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SeqbenchError(f"vvp exited with {ran.returncode}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        log = simulate(folder)
        failed = failures(log)
    except (SeqbenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("FAIL "):
            print(line, file=sys.stderr)
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
