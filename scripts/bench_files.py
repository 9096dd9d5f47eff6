import math
import os
import sys


class BenchError(Exception):
    pass


def read_columns(path, count, least_rows=1):
    """Reads an ngspice wrdata file of count vectors, each written as a scale and a value column."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise BenchError(f"{path}:{number}: expected {2 * count} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path}:{number}: not a finite number")
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise BenchError(f"{path}: empty")
    if len(rows) < least_rows:
        raise BenchError(f"{path}: too short")
    return rows


def report(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def run_folder_main(script, figures, argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"{script}: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except BenchError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0
