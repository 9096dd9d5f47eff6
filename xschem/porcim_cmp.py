#!/usr/bin/env python3
"""Types out xschem/porcim_cmp.sch."""

from pathlib import Path

import porcim_dac as g

FOLDER = Path(__file__).parent

P = {"pair_w": "8u", "pair_l": "0.3u", "tail_w": "2u", "tail_l": "0.13u",
     "pc_w": "2u", "pc_l": "0.2u", "nc_w": "1u", "nc_l": "0.3u", "rst_w": "0.5u"}


def main(path):
    g.note(-400, -660, "typed out by xschem/porcim_cmp.py")
    for k, port in enumerate(("INP", "INN", "CMPCLK", "DOUT", "VDD", "VSS")):
        g.lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * k} 0 0 {{name=p{100 + k} lab={port}}}")

    # clock inverter
    g.pmos("MPC", -200, -300, "CLKB", "CMPCLK", "VDD", "2u", "0.13u", "clock inverter: tail and 4 reset gates")
    g.nmos("MNC", -200, -180, "CLKB", "CMPCLK", "VSS", "1u", "0.13u", "half the p: equal edges")

    # tail and input pair
    g.pmos("M0", 200, -400, "tail", "CLKB", "VDD", P["tail_w"], P["tail_l"],
           "tail w 2u: slow tail rise, a quarter of the kick-back rate")
    g.pmos("M1", 0, -250, "x1", "INP", "tail", P["pair_w"], P["pair_l"],
           "l 0.3u: vt 40 mV under min l, wl 2.4 um2 for 2 mV sigma, body at vdd keeps the well off the inputs")
    g.pmos("M2", 400, -250, "x2", "INN", "tail", P["pair_w"], P["pair_l"], "matches m1")

    # regenerative latch
    g.pmos("M3", 0, -100, "outn", "outp", "x1", P["pc_w"], P["pc_l"], "l 0.2u trims its mismatch")
    g.pmos("M4", 400, -100, "outp", "outn", "x2", P["pc_w"], P["pc_l"], "matches m3")
    g.nmos("M5", 0, 50, "outn", "outp", "VSS", P["nc_w"], P["nc_l"], "l 0.3u trims its mismatch")
    g.nmos("M6", 400, 50, "outp", "outn", "VSS", P["nc_w"], P["nc_l"], "matches m5")

    # reset switches
    for k, net in enumerate(("x1", "x2", "outn", "outp")):
        g.nmos(f"MR{k}", 800 + 150 * k, -100, net, "CLKB", "VSS", P["rst_w"], "0.13u",
               "reset: small, light load on the latch")

    # output inverters keep the latch state off the strongarm outputs
    for tag, a, out, x in (("S", "outp", "setb", 1400), ("R", "outn", "resetb", 1600)):
        g.pmos(f"MP{tag}", x, -300, out, a, "VDD", "1u", "0.13u", "inverter: one nand input, fixed load on the output")
        g.nmos(f"MN{tag}", x, -180, out, a, "VSS", "0.5u", "0.13u", "half the p")

    # nand sr latch, DOUT is its set side
    for tag, a, b, out, x in (("Q", "setb", "qb", "DOUT", 1900), ("QB", "resetb", "DOUT", "qb", 2300)):
        g.pmos(f"MP{tag}a", x, -300, out, a, "VDD", "1u", "0.13u", "nand2: parallel p 1u")
        g.pmos(f"MP{tag}b", x + 150, -300, out, b, "VDD", "1u", "0.13u", "nand2: parallel p 1u, drives DOUT")
        g.nmos(f"MN{tag}a", x, -150, out, a, f"n{tag}", "1u", "0.13u", "nand2: series n 1u")
        g.nmos(f"MN{tag}b", x, -30, f"n{tag}", b, "VSS", "1u", "0.13u", "nand2: series n 1u")

    with open(path, "w") as handle:
        handle.write("\n".join(g.lines) + "\n")


if __name__ == "__main__":
    main(FOLDER / "porcim_cmp.sch")
