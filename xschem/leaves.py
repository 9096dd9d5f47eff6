#!/usr/bin/env python3
"""Types out xschem/porcim_bitcell.sch, porcim_rowdrv.sch, porcim_wrdrv.sch and porcim_phase.sch."""

from pathlib import Path

FOLDER = Path(__file__).parent

PIN = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30)},
    "cap": {"P": (0, -30), "M": (0, 30)},
}


class Sheet:
    def __init__(self, ports):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {typed out by xschem/leaves.py} -400 -660 0 0 0.3 0.3 {}"]
        self.count = 0
        self.slot = 0
        self.names = set()
        for index, port in enumerate(ports):
            self.lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * index} 0 0 {{name=p{self.next()} lab={port}}}")

    def next(self):
        self.count += 1
        return self.count

    def place(self):
        column, row = divmod(self.slot, 8)
        self.slot += 1
        return 400 * column, 200 * row

    def label(self, x, y, net):
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=p{self.next()} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x + 50} {y - 20} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, w, l, why, b=None, ng=1):
        assert name not in self.names, name
        self.names.add(name)
        x, y = self.place()
        if b is None:
            b = "VSS" if kind == "nmos" else "VDD"
        self.lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 "
            f"model=sg13_lv_{kind} spiceprefix=X}}")
        for pin, net in zip("DGSB", (d, g, s, b)):
            dx, dy = PIN[kind][pin]
            self.label(x + dx, y + dy, net)
        self.note(x, y, why)

    def nmos(self, *args, **kw):
        self.mos("nmos", *args, **kw)

    def pmos(self, *args, **kw):
        self.mos("pmos", *args, **kw)

    def res(self, name, p, m, w, l, why):
        x, y = self.place()
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w}e-6 l={l}e-6 model=rppd body=VSS "
            f"spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.note(x, y, why)

    def cap(self, name, p, m, w, l, why):
        x, y = self.place()
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}e-6 l={l}e-6 m=1 "
            f"spiceprefix=X}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.note(x, y, why)

    # gates
    def inv(self, name, a, y, wn, wp, why, ln=0.13, lp=0.13):
        self.nmos(f"MN{name}", y, a, "VSS", wn, ln, why)
        self.pmos(f"MP{name}", y, a, "VDD", wp, lp, why)

    def nand2(self, name, a, b, y, wn, wp, why):
        mid = f"{name.lower()}_stack"
        self.nmos(f"MN{name}A", y, a, mid, wn, 0.13, why)
        self.nmos(f"MN{name}B", mid, b, "VSS", wn, 0.13, why)
        self.pmos(f"MP{name}A", y, a, "VDD", wp, 0.13, why)
        self.pmos(f"MP{name}B", y, b, "VDD", wp, 0.13, why)

    def nor2(self, name, a, b, y, wn, wp, why):
        mid = f"{name.lower()}_stack"
        self.nmos(f"MN{name}A", y, a, "VSS", wn, 0.13, why)
        self.nmos(f"MN{name}B", y, b, "VSS", wn, 0.13, why)
        self.pmos(f"MP{name}A", mid, a, "VDD", wp, 0.13, why)
        self.pmos(f"MP{name}B", y, b, mid, wp, 0.13, why)

    def write(self, path):
        with open(path, "w") as out:
            out.write("\n".join(self.lines) + "\n")


def bitcell():
    s = Sheet(["WL", "BL", "BLB", "AL", "D", "VDD", "VSS"])
    s.nmos("M1", "QB", "Q", "VSS", 0.5, 0.13, "pull-down, cell ratio 1.7 over the access device")
    s.pmos("M2", "QB", "Q", "VDD", 0.3, 0.13, "pull-up, weaker than the access device for writes")
    s.nmos("M3", "Q", "QB", "VSS", 0.5, 0.13, "pull-down, cell ratio 1.7 over the access device")
    s.pmos("M4", "Q", "QB", "VDD", 0.3, 0.13, "pull-up, weaker than the access device for writes")
    s.nmos("M5", "BL", "WL", "Q", 0.3, 0.13, "access, minimum")
    s.nmos("M6", "BLB", "WL", "QB", 0.3, 0.13, "access, minimum")
    s.nmos("M7", "AL", "Q", "D", 1.0, 0.5, "long l passes vref at ss and sf, w for about 12 kohm")
    s.nmos("M8", "D", "QB", "VSS", 0.5, 0.13, "passes ground only, so minimum length")
    s.write(FOLDER / "porcim_bitcell.sch")


def rowdrv():
    s = Sheet(["A", "WLS", "WLP", "AL", "WL", "vref", "VDD", "VSS"])
    s.inv("ACTB", "A", "act_b", 0.3, 0.6, "drives the pull-down and the next inverter")
    s.inv("ACT", "act_b", "act", 0.3, 0.6, "drives the 1 um2 pull-up gate")
    s.nmos("MPU", "vref", "act", "AL", 2.0, 0.5, "long l passes vref at ss and sf, w for about 6 kohm")
    s.nmos("MPD", "AL", "act_b", "VSS", 0.5, 0.13, "passes ground only, so minimum length")
    s.nand2("WLSEL", "WLS", "WLP", "wl_b", 0.6, 0.6, "row select, small")
    s.inv("WLBUF", "wl_b", "WL", 0.6, 1.2, "two access gates and the row wire")
    s.write(FOLDER / "porcim_rowdrv.sch")


def wrdrv():
    s = Sheet(["DIN", "WEN", "BL", "BLB", "VDD", "VSS"])
    s.inv("DINB", "DIN", "din_b", 0.3, 0.6, "input inverter, minimum")
    s.inv("WENB", "WEN", "wen_b", 0.3, 0.6, "input inverter, minimum")
    s.nor2("BLLOW", "wen_b", "DIN", "bl_low", 0.5, 1.0, "drives the 8 um bitline inverter")
    s.nor2("BLBLOW", "wen_b", "din_b", "blb_low", 0.5, 1.0, "drives the 8 um bitline inverter")
    s.inv("BL", "bl_low", "BL", 4.0, 4.0, "sinks 16 cells at once in test mode")
    s.inv("BLB", "blb_low", "BLB", 4.0, 4.0, "sinks 16 cells at once in test mode")
    s.write(FOLDER / "porcim_wrdrv.sch")


def phase():
    s = Sheet(["CLK", "WEN", "CS", "CSF", "WLP", "RSTL", "SH", "CMPCLK", "VDD", "VSS"])

    # set pulse
    s.pmos("MPSLOW", "clk_late_b", "CLK", "VDD", 0.3, 0.13, "resets the pulse before the next rise")
    s.nmos("MNSLOW", "clk_late_b", "CLK", "VSS", 0.15, 2.0, "long l: slow fall sets the pulse width")
    s.nmos("MNSETA", "run_b", "CLK", "set_stack", 0.6, 0.13, "set stack, overrides mplatch")
    s.nmos("MNSETB", "set_stack", "clk_late_b", "VSS", 0.6, 0.13, "set stack, overrides mplatch")

    # run latch, cleared when the line end falls
    s.pmos("MPLATCH", "run_b", "run", "VDD", 0.15, 0.5, "weak, so the set stack wins")
    s.pmos("MPEND", "run_b", "line_end", "VDD", 0.3, 0.5, "long l: trips low on the slow line end, less crowbar")
    s.nmos("MNHOLDA", "run_b", "run", "hold_stack", 0.3, 0.13, "holds the run")
    s.nmos("MNHOLDB", "hold_stack", "line_end", "VSS", 0.3, 0.13, "holds the run")
    s.inv("RUN", "run_b", "run", 0.3, 0.6, "drives most of the block")

    # compute timer
    # The delay is one long rppd and its own capacitance (about 0.1 fF/um), with no cap_cmim. The far end
    # has its own reset PMOS because the line recharges slowly through the small driver.
    s.inv("LINE", "run", "line", 0.3, 0.15, "on resistance well below the line, slow recharge")
    s.res("RLINE", "line", "line_end", 0.5, 578, "csf rise 7.3 ns after the wlp fall at ss")
    s.pmos("MPRESET", "line_end", "run", "VDD", 0.15, 0.13, "resets the line end between runs")

    # write pulse
    s.nand2("WRITE", "run", "WEN", "write_gate", 0.3, 0.3, "small")
    s.res("RSTART", "write_gate", "write_start", 0.5, 85, "wlp rise 1.25 ns after the clk rise at ff")
    s.cap("CSTART", "write_start", "VSS", 3.0, 3.0, "wlp start timer")
    s.nmos("MNSTART", "write_on", "write_start", "VSS", 0.3, 0.13, "start slicer")
    s.pmos("MPSTART", "write_on", "write_gate", "VDD", 0.15, 0.5, "weak, trips low on the slow ramp")
    s.pmos("MPSNAP", "write_on", "write_on_b", "VDD", 0.3, 0.13, "feedback, one clean edge from the slow ramp")
    s.inv("WRITEON", "write_on", "write_on_b", 0.3, 0.3, "small")
    s.res("RSTOP", "write_on_b", "write_stop", 0.5, 90, "wlp width, about 1.6 ns at ss")
    s.cap("CSTOP", "write_stop", "VSS", 3.0, 3.0, "wlp width timer")
    s.nand2("WLPG", "write_on", "write_stop", "wlp_n", 0.6, 0.6, "drives the wlp buffer")
    s.inv("WLP", "wlp_n", "WLP", 0.8, 1.6, "wlp drives 16 row drivers")

    # arm latch, set by run, cleared by the cs-low detector
    s.nor2("ARM", "run", "arm", "arm_b", 0.3, 0.3, "small")
    s.pmos("MPKEEP", "arm", "arm_b", "VDD", 0.15, 1.0, "weak, so the detector clears it")
    s.nmos("MNKEEP", "arm", "arm_b", "VSS", 0.3, 0.13, "small")
    s.nmos("MNCLEAR", "arm", "det_out", "VSS", 1.0, 1.0, "same l as the mirror, trips near balance")

    # reset, compute and share outputs
    s.inv("RSTL", "arm_b", "RSTL", 0.6, 0.15, "fast fall after the trip, slow rise keeps the sh gap", lp=0.2)
    s.pmos("MPCSFA", "CSF", "RSTL", "VDD", 0.3, 0.13, "one gdrv input")
    s.pmos("MPCSFB", "CSF", "run", "VDD", 0.3, 0.13, "one gdrv input")
    s.nmos("MNCSFA", "CSF", "RSTL", "csf_stack", 0.15, 2.0, "long l: slow fall keeps the rstl gap")
    s.nmos("MNCSFB", "csf_stack", "run", "VSS", 0.15, 0.13, "slow fall")
    s.nmos("MNSHA", "SH", "RSTL", "VSS", 0.6, 0.13, "sh drives 40 fF")
    s.nmos("MNSHB", "SH", "run", "VSS", 0.4, 0.13, "fast sh fall at the clk rise")
    s.pmos("MPSHA", "sh_stack", "run", "VDD", 0.6, 0.13, "sh drives 40 fF")
    s.pmos("MPSHB", "SH", "RSTL", "sh_stack", 0.6, 0.13, "sh drives 40 fF")

    # share timer and cmpclk
    # No snap feedback on share_end: the rppd end node is small, and a regenerative loop there stopped the
    # integrator at the cmpclk edge. The nor alone gives the same edge times.
    s.res("RSHARE", "RSTL", "share_end", 0.5, 270, "cmpclk 1.6 ns after the sh rise at ff")
    s.nmos("MNCMPA", "CMPCLK", "share_end", "VSS", 0.8, 0.13, "holds cmpclk low while rstl is high")
    s.nmos("MNCMPB", "CMPCLK", "run", "VSS", 0.15, 0.13, "cmpclk fall at the clk rise")
    s.pmos("MPCMPA", "cmp_stack", "run", "VDD", 0.45, 0.13, "cmpclk drives 20 fF")
    s.pmos("MPCMPB", "CMPCLK", "share_end", "cmp_stack", 0.45, 0.13, "cmpclk drives 20 fF")

    # cs-low detector
    # The tail passes current only while the arm latch is set, run is low and CS is below VDD less a PMOS
    # threshold, so the detector draws current during the last part of the ramp only.
    s.pmos("MPDETRUN", "det_run", "run", "VDD", 0.3, 0.13, "off during the run")
    s.pmos("MPDETARM", "det_arm", "arm_b", "det_run", 0.3, 0.13, "off once tripped")
    s.pmos("MPDETCS", "det_cs", "CS", "det_arm", 1.0, 0.13, "off while cs is high")
    s.res("RTAIL", "det_cs", "det_tail", 0.5, 55, "tail current, about 3 uA at tt")
    s.pmos("MPPAIRA", "det_out", "CS", "det_tail", 6.0, 0.5, "6 um2 pair for the five sigma window", ng=2)
    s.pmos("MPPAIRB", "det_mirror", "det_ref", "det_tail", 6.0, 0.5, "matches mppaira", ng=2)
    s.nmos("MNMIRA", "det_mirror", "det_mirror", "VSS", 3.0, 1.0, "mirror input, 3 um2 for match")
    s.nmos("MNMIRB", "det_out", "det_mirror", "VSS", 3.0, 1.0, "mirror output, matches mnmira")
    s.nmos("MNIDLE", "det_out", "run", "VSS", 0.15, 0.13, "holds the output low during the run")

    # detector reference, a kick from the line at the run end
    s.nmos("MNREF", "det_ref", "run", "VSS", 0.15, 0.13, "clears the reference during the run")
    s.cap("CKICK", "line", "det_ref", 2.2, 2.2, "ref about 42 mV at tt with ckeep")
    s.cap("CKEEP", "det_ref", "VSS", 12.0, 12.0, "ref about 42 mV at tt with ckick")
    s.write(FOLDER / "porcim_phase.sch")


if __name__ == "__main__":
    bitcell()
    rowdrv()
    wrdrv()
    phase()
