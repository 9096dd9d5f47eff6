#!/usr/bin/env python3
"""Runs the pedestal, phase and cycle benches once at the crossings of the operating window.

The crossings are not corners of the locked limits, so they get a configuration of their own,
written into build/crossings from the project's cells, benches and spice options.
"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

CROSSINGS = {
    "ss_bcs": {"process": "ss", "vdd": 1.08, "temp": 0, "passives": "bcs"},
    "ff_wcs": {"process": "ff", "vdd": 1.32, "temp": 85, "passives": "wcs"},
    "ss_hot": {"process": "ss", "vdd": 1.08, "temp": 85, "passives": "wcs"},
    "ff_cold_low": {"process": "ff", "vdd": 1.08, "temp": 0, "passives": "bcs"},
}
BENCHES = ("pedestal", "phase", "cycle")


def text(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(text(item) for item in value) + "]"
    return str(value)


def configuration(project):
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
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            lines += ["[[bench]]"] + [f"{key} = {text(value)}" for key, value in bench.items()] + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossings")
    parser.add_argument("-j", type=int, default=2, help="cores")
    arguments = parser.parse_args()
    project = tomllib.loads(Path("signoff/porcim.toml").read_text())
    folder = Path("build/crossings")
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(configuration(project))
    done = subprocess.run(["signoff", "sim", str(config), *BENCHES, "--samples", "0", "-j", str(arguments.j),
                           "--out", str(folder / "runs")], capture_output=True, text=True)
    (folder / "crossings.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    if done.returncode != 0:
        print(done.stderr, file=sys.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
