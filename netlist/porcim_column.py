#!/usr/bin/env python3
"""Types out netlist/porcim_column.spice, the column above the leaf cells."""

from pathlib import Path

ROWS = range(16)
WIRES = {"BL": "22f", "BLB": "22f", "WLP": "22f", "VREF": "30f"}


def column():
    addresses = " ".join(f"A{row}" for row in ROWS)
    selects = " ".join(f"WLS{row}" for row in ROWS)
    drains = " ".join(f"D{row}" for row in ROWS)
    codes = " ".join(f"TH{bit}" for bit in range(6))
    lines = [
        "* porcim column, typed out by netlist/porcim_column.py",
        "",
        f".subckt porcim_column VDD VSS VREF CLK {addresses} {selects} WEN DIN {codes} DOUT",
        "",
        "* rows",
    ]
    for row in ROWS:
        lines.append(f"xrow{row} A{row} WLS{row} WLP AL{row} WL{row} VREF VDD VSS porcim_rowdrv")
        lines.append(f"xcell{row} WL{row} BL BLB AL{row} D{row} VDD VSS porcim_bitcell")
    lines += [
        "",
        "* write, compute, share",
        "xwrite DIN WEN BL BLB VDD VSS porcim_wrdrv",
        f"xarray {drains} CL CS SH RSTL VSS porcim_carray",
        "xgate CSF CS VDD VSS porcim_gdrv",
        "xphase CLK WEN CS CSF WLP RSTL SH CMPCLK VDD VSS porcim_phase",
        "",
        "* threshold and decision",
        f"xdac {codes} VREF VTH VDD VSS porcim_dac",
        "xcmp CL VTH CMPCLK DOUT VDD VSS porcim_cmp",
        "",
        "* wire loads along 16 unit pitches of about 7 um",
    ]
    lines += [f"xwire_{net.lower()} {net} VSS cparasitic c={load}" for net, load in WIRES.items()]
    lines += [f"xwire_al{row} AL{row} VSS cparasitic c=2f" for row in ROWS]
    lines += [f"xwire_d{row} D{row} VSS cparasitic c=2f" for row in ROWS]
    lines += [".ends porcim_column", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(column())
