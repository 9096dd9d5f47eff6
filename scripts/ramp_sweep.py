#!/usr/bin/env python3
import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

LENGTHS_UM = (90, 130, 180, 260, 380)
CORNERS = ("ss", "ff")
FIGURES = ("pedestal_lsb", "ramp_v_per_ns", "turnoff_ns", "step_vref_mv", "step_ground_mv")

CONFIG = """include = "signoff/porcim.limits.toml"

[spice]
options = "{options}"
{cells}
[[bench]]
name = "pedestal"
deck = "benches/pedestal.sp"
post = "python3 scripts/pedestal.py"
"""


def project():
    """The project's spice options and cells, with the gate driver's netlist left to fill in."""
    config = tomllib.loads(pathlib.Path("signoff/porcim.toml").read_text())
    cells = config.get("cell", [])
    if "spice" not in config or not any(cell["name"] == "porcim_gdrv" for cell in cells):
        sys.exit("ramp_sweep: no spice options or no porcim_gdrv cell in signoff/porcim.toml")
    listed = ""
    for cell in cells:
        if cell["name"] == "porcim_gdrv":
            cell = {**cell, "schematic": "{gdrv}"}
        listed += "\n[[cell]]\n" + "".join(f'{key} = "{value}"\n' for key, value in cell.items())
    return config["spice"]["options"], listed


def variant(folder, length):
    source = pathlib.Path("build/porcim_gdrv.spice").read_text()
    changed, count = re.subn(r"^(XRB \S+ \S+ \S+ rppd w=\S+ l=)\S+", rf"\g<1>{length}u", source, flags=re.M)
    if count != 1:
        sys.exit("ramp_sweep: bias resistor XRB not found in build/porcim_gdrv.spice")
    netlist = folder / f"porcim_gdrv_rb{length}.spice"
    netlist.write_text(changed)
    config = folder / f"ramp_rb{length}.toml"
    options, cells = project()
    config.write_text(CONFIG.format(options=options, cells=cells.replace("{gdrv}", str(netlist))))
    return config


def simulate(config, corner):
    out = config.parent / f"{config.stem}_{corner}"
    result = subprocess.run(["signoff", "sim", str(config), "pedestal", "--corner", corner, "--samples", "0",
                             "--out", str(out)],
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
