#!/usr/bin/env python3
import argparse
import pathlib
import re
import subprocess
import sys

LENGTHS_UM = (90, 130, 180, 260, 380)
CORNERS = ("ss", "ff")
FIGURES = ("pedestal_lsb", "ramp_v_per_ns", "turnoff_ns", "step_vref_mv", "step_ground_mv")

CONFIG = """include = "signoff/porcim.limits.toml"

[[cell]]
name = "porcim_ccell"
schematic = "build/porcim_ccell.spice"

[[cell]]
name = "porcim_gdrv"
schematic = "{gdrv}"

[[cell]]
name = "porcim_bitcell"
schematic = "build/porcim_bitcell.spice"

[[cell]]
name = "porcim_rowdrv"
schematic = "build/porcim_rowdrv.spice"

[[bench]]
name = "pedestal"
deck = "benches/pedestal.sp"
post = "python3 scripts/pedestal.py"

[spice]
options = "reltol=1e-4 method=gear"
"""


def variant(folder, length):
    source = pathlib.Path("build/porcim_gdrv.spice").read_text()
    changed, count = re.subn(r"^(XRB \S+ \S+ \S+ rppd w=\S+ l=)\S+", rf"\g<1>{length}u", source, flags=re.M)
    if count != 1:
        sys.exit("ramp_sweep: bias resistor XRB not found in build/porcim_gdrv.spice")
    netlist = folder / f"porcim_gdrv_rb{length}.spice"
    netlist.write_text(changed)
    config = folder / f"ramp_rb{length}.toml"
    config.write_text(CONFIG.format(gdrv=netlist))
    return config


def simulate(config, corner):
    result = subprocess.run(["signoff", "sim", str(config), "pedestal", "--corner", corner, "--samples", "0"],
                            capture_output=True, text=True)
    found = {}
    for name in FIGURES:
        match = re.search(rf"\b{name}=([-+0-9.eE]+)", result.stdout)
        if match:
            found[name] = float(match.group(1))
    if len(found) != len(FIGURES):
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"ramp_sweep: run {config.name} at {corner} failed")
    return found


def main():
    parser = argparse.ArgumentParser(description="pedestal against the gdrv ramp current")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--lengths", nargs="+", type=int, default=list(LENGTHS_UM), help="RB length in um")
    arguments = parser.parse_args()

    folder = pathlib.Path("build/ramp_sweep")
    folder.mkdir(parents=True, exist_ok=True)
    print("| corner | RB l (um) | ramp (V/ns) | turn-off (ns) | vref step (mV) | ground step (mV) | pedestal (LSB) |")
    print("|---|---|---|---|---|---|---|")
    for corner in arguments.corners:
        for length in arguments.lengths:
            found = simulate(variant(folder, length), corner)
            print(f"| {corner} | {length} | {found['ramp_v_per_ns']:.3f} | {found['turnoff_ns']:.2f} | "
                  f"{found['step_vref_mv']:.2f} | {found['step_ground_mv']:.2f} | {found['pedestal_lsb']:.3f} |",
                  flush=True)


if __name__ == "__main__":
    main()
