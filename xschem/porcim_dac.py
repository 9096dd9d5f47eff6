#!/usr/bin/env python3
"""Types out xschem/porcim_dac.sch."""

from pathlib import Path

FOLDER = Path(__file__).parent

UNIT_W = "4u"
UNIT_L = "1u"
FIRST_W = "4u"
SECOND_W = "8u"
SWITCH_L = "0.5u"
REPLICA_UNITS = 14
SHARE_SWITCHES = 16
SHARE_W = "0.3u"
TRIM_CAP = "4.5u"
SHARE_WIRE = "3.8u"

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
counter = {"p": 0}


def label(x, y, net):
    counter["p"] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=p{counter['p']} lab={net}}}")


def note(x, y, text):
    lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")


def nmos(name, x, y, d, g, s, w, l, reason=None, body="VSS"):
    lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}")
    label(x + 20, y - 30, d)
    label(x - 20, y, g)
    label(x + 20, y + 30, s)
    label(x + 20, y, body)
    if reason:
        note(x + 40, y - 20, reason)


def pmos(name, x, y, d, g, s, w, l, reason=None, body="VDD"):
    lines.append(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}}")
    label(x + 20, y + 30, d)
    label(x - 20, y, g)
    label(x + 20, y - 30, s)
    label(x + 20, y, body)
    if reason:
        note(x + 40, y - 20, reason)


def resistor(name, x, y, plus, minus, reason=None):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
                 f"{{name={name} w={UNIT_W} l={UNIT_L} model=rppd body=VSS spiceprefix=X b=0 m=1}}")
    label(x, y - 30, plus)
    label(x, y + 30, minus)
    if reason:
        note(x + 20, y - 20, reason)


def capacitor(name, x, y, top, bottom, size, reason=None):
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cap_cmim w={size} l={size} m=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    if reason:
        note(x + 20, y - 20, reason)


def inverter(tag, x, y, a, y_net, wn, wp, reason):
    pmos(f"MP{tag}", x, y - 60, y_net, a, "VDD", wp, "0.13u", reason)
    nmos(f"MN{tag}", x, y + 60, y_net, a, "VSS", wn, "0.13u")


def nand3(tag, x, y, a, b, c, out, reason):
    for k, net in enumerate((a, b, c)):
        pmos(f"MP{tag}{k}", x + 120 * k, y - 60, out, net, "VDD", "0.6u", "0.13u",
             reason if k == 0 else None)
    mids = [out, f"{tag}_m1", f"{tag}_m2", "VSS"]
    for k, net in enumerate((a, b, c)):
        nmos(f"MN{tag}{k}", x + 120 * k, y + 60 + 100 * k, mids[k], net, mids[k + 1], "0.9u", "0.13u")


def main(path):
    note(-400, -660, "typed out by xschem/porcim_dac.py")
    for k, port in enumerate(("TH0", "TH1", "TH2", "TH3", "TH4", "TH5", "vref", "VTH", "VDD", "VSS")):
        lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * k} 0 0 {{name=p{100 + k} lab={port}}}")

    # resistor string
    for j in range(64):
        plus = "vref" if j == 63 else f"tap{j + 1}"
        minus = "VSS" if j == 0 else f"tap{j}"
        resistor(f"R{j}", 0, 100 * j, plus, minus,
                 "r0 to r63: 82 ohm units, 5.2 kohm sets 0.67 pJ and tau" if j == 0 else None)

    # first level: tap 8g+i onto group bus g
    for g in range(8):
        for i in range(8):
            code = 8 * g + i
            tap = "VSS" if code == 0 else f"tap{code}"
            nmos(f"MA{code}", 400 + 300 * g, 100 * i * 2, tap, f"sel{i}", f"bus{g}", FIRST_W, SWITCH_L,
                 "ma0 to ma63: l 0.5u passes 0.45 V at ss, w 4u keeps junctions off the taps" if code == 0 else None)

    # second level: group bus onto the replica units
    for g in range(8):
        nmos(f"MB{g}", 400 + 300 * g, 1800, f"bus{g}", f"grp{g}", "units", SECOND_W, SWITCH_L,
             "mb0 to mb7: l 0.5u, w 8u, junctions sit on the slow units node" if g == 0 else None)

    # line replica: VTH carries what CL carries and reaches the units through share switches,
    # so that the comparator's kick-back sees the same impedance on both inputs
    for u in range(REPLICA_UNITS):
        capacitor(f"C{u}", 400 + 150 * u, 2100, "units", "VSS", "4u",
                  "c0 to c13: 14 units and the mb junctions match the line's 16 units" if u == 0 else None)
    for k in range(SHARE_SWITCHES):
        nmos(f"MS{k}", 400 + 150 * k, 2400, "VTH", "share", "units", SHARE_W, SWITCH_L,
             "ms0 to ms15: the line's share switches, on" if k == 0 else None)
    for k in range(2):
        nmos(f"MD{k}", 2900 + 150 * k, 2400, "VTH", "VSS", "VSS", SHARE_W, SWITCH_L,
             "md0, md1: the end dummies' share switches, off" if k == 0 else None)
    nmos("MRS", 3200, 2400, "VTH", "VSS", "VSS", "2u", "0.13u", "the line reset switch, off")
    capacitor("CW", 3400, 2400, "VTH", "VSS", TRIM_CAP, "the line's 32 fF of wiring")

    # share line replica: the sequencer's SH driver and wire
    pmos("MPS", 3600, 2400, "share", "VSS", "VDD", "2u", "0.13u", "the SH driver's pull-up, on")
    capacitor("CS", 3800, 2400, "share", "VSS", SHARE_WIRE, "the SH wire, 22 fF")

    # code inverters
    for b in range(6):
        inverter(f"I{b}", 3200 + 200 * b, -400, f"TH{b}", f"THB{b}", "0.3u", "0.6u",
                 "code inverters: min size, light load" if b == 0 else None)

    # decoders
    for half, (base, prefix) in enumerate(((0, "sel"), (3, "grp"))):
        for n in range(8):
            bits = [f"TH{base + k}" if (n >> k) & 1 else f"THB{base + k}" for k in range(3)]
            x = 3200 + 500 * n
            y = 200 + 700 * half
            nand3(f"D{prefix}{n}", x, y, *bits, f"{prefix}b{n}",
                  "decoder nand3: n 0.9u for the stack of 3, p 0.6u" if n == 0 and half == 0 else None)
            inverter(f"O{prefix}{n}", x + 400, y, f"{prefix}b{n}", f"{prefix}{n}",
                     "1.5u" if prefix == "sel" else "1u", "3u" if prefix == "sel" else "2u",
                     ("sel drivers: 8 switch gates, 0.2 pF" if prefix == "sel" else "grp drivers: one switch gate")
                     if n == 0 else None)

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(FOLDER / "porcim_dac.sch")
