#!/usr/bin/env python3
"""Types out xschem/porcim_ccell.sch and porcim_gdrv.sch."""

from pathlib import Path

FOLDER = Path(__file__).parent
PR = "sg13g2_pr/"
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {typed out by xschem/compute.py} -400 -460 0 0 0.3 0.3 {}"]
        self.n = 0

    def label(self, x, y, net):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, x, y, w, l, d, g, s, b, why):
        sym = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        self.lines.append(f"C {{{PR}{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model={sym} spiceprefix=X}}")
        for pin, net in (("D", d), ("G", g), ("S", s), ("B", b)):
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        self.text(x + 40, y - 10, why)

    def cmim(self, name, x, y, w, l, top, bottom, why):
        self.lines.append(f"C {{{PR}cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(x + 20, y - 10, why)

    def rppd(self, name, x, y, w, l, p, m, body, why):
        self.lines.append(f"C {{{PR}rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.text(x + 20, y - 10, why)

    def ports(self, names):
        for k, net in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} -400 {-400 + 20 * k} 0 0 {{name=p{k} lab={net}}}")

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


def ccell(path):
    s = Sheet()
    s.ports(["D", "T", "CL", "CS", "SH", "VSS"])
    s.mos("nmos", "MC", 0, 0, "0.3u", "0.5u", "D", "CS", "T", "VSS",
          "l 0.5u passes vref at ss, w 2x min: T settles in 6.6 ns at ss")
    s.cmim("CU", 0, 200, "4u", "4u", "T", "VSS", "16 um2 unit: matching and 16 Col/Cu near 0.1 LSB")
    s.mos("nmos", "MS", 0, 400, "0.3u", "0.5u", "T", "SH", "CL", "VSS",
          "long l: passes vref at ss, small charge onto CL")
    s.write(path)


def gdrv(path, lrb="200u"):
    s = Sheet()
    s.ports(["CSF", "CS", "VDD", "VSS"])
    s.mos("pmos", "MI1P", 0, 0, "0.6u", "0.13u", "CSFB", "CSF", "VDD", "VDD", "input buffer")
    s.mos("nmos", "MI1N", 0, 100, "0.3u", "0.13u", "CSFB", "CSF", "VSS", "VSS", "input buffer")
    s.mos("pmos", "MI2P", 0, 250, "1u", "0.13u", "EN", "CSFB", "VDD", "VDD", "drives the pull-up and the ramp switch")
    s.mos("nmos", "MI2N", 0, 350, "0.5u", "0.13u", "EN", "CSFB", "VSS", "VSS", "drives the pull-up and the ramp switch")
    s.mos("pmos", "MUP", 400, 0, "3u", "0.13u", "CS", "EN", "VDD", "VDD", "wide: CS rises in about 0.2 ns")

    # bias, on while CS is high, sampled at the CSF rise
    s.mos("pmos", "MBE", 400, 150, "2u", "0.13u", "RBT", "EN", "VDD", "VDD", "drop well below the RB drop")
    s.rppd("RB", 400, 250, "0.5u", lrb, "RBT", "ND", "VSS", "sets the ramp current, swept by ramp_sweep")
    s.mos("nmos", "MB", 400, 400, "1u", "2u", "ND", "NB", "VSS", "VSS", "long l: mirror reference, low vdsat")
    s.mos("nmos", "MDS", 400, 550, "0.6u", "0.13u", "ND", "CSFB", "NB", "VSS", "samples NB, opens at the CSF rise")

    # ramp
    s.mos("nmos", "MR", 800, 400, "6u", "2u", "X", "NB", "VSS", "VSS", "6x mirror: ramp current into CS")
    s.mos("nmos", "MSW", 800, 250, "0.65u", "0.13u", "CS", "EN", "X", "VSS", "narrow: keeps the ramp rate of the RC-held design")

    # hold timer, a replica of the ramp
    s.mos("pmos", "MTP", 1200, 0, "0.3u", "0.13u", "TD", "EN", "VDD", "VDD", "precharges the timer while CS is high")
    s.mos("nmos", "MTS", 1200, 150, "0.3u", "0.13u", "TD", "EN", "TX", "VSS", "starts the timer with the ramp")
    s.mos("nmos", "MTD", 1200, 300, "0.3u", "2u", "TX", "NB", "VSS", "VSS", "1/20 of MR")
    s.cmim("CTD", 1200, 450, "1.14u", "1.14u", "TD", "VSS", "hold about 1.3 ns after CS at 0.05 V, tt")
    s.mos("pmos", "MHP1", 1600, 0, "0.3u", "0.13u", "HM", "CSFB", "VDD", "VDD", "hold gate: nor of CSFB and the timer")
    s.mos("pmos", "MHP2", 1600, 150, "0.3u", "0.5u", "HOLD", "TD", "HM", "VDD", "long l: trips low on the slow timer")
    s.mos("nmos", "MHN1", 1600, 300, "0.3u", "0.13u", "HOLD", "CSFB", "VSS", "VSS", "releases the hold at once")
    s.mos("nmos", "MHN2", 1600, 450, "0.3u", "0.13u", "HOLD", "TD", "VSS", "VSS", "hold gate")
    s.mos("nmos", "MH", 800, 0, "0.5u", "0.13u", "CS", "HOLD", "VSS", "VSS", "holds CS low after the ramp")
    s.write(path)


if __name__ == "__main__":
    ccell(FOLDER / "porcim_ccell.sch")
    gdrv(FOLDER / "porcim_gdrv.sch")
