#!/usr/bin/env python3
"""Types out the column's input vectors (benches/*.vec), the bench drive around the column
(benches/column_drive.spice), which every other whole-column bench includes, and the energy
bench's drive through the kit's cells (benches/energy_drive.spice).

Each line is one cycle of the 50 MHz clock: the inputs change 0.5 ns after the CLK rise,
as the sequencer's registers would drive them. Columns: A0..A15 WLS0..WLS15 WEN DIN TH0..TH5.
"""

import random
from pathlib import Path

PERIOD = 20e-9
SETTLE = 0.5e-9
FOLDER = Path(__file__).parent


def cycle(count=0, write_rows=(), din=1, code=32, active=None):
    if active is None:
        active = range(count)
    return {"A": [int(row in active) for row in range(16)], "WLS": [int(row in write_rows) for row in range(16)],
            "WEN": int(bool(write_rows)), "DIN": din, "TH": [(code >> bit) & 1 for bit in range(6)]}


def write_ones():
    return cycle(0, range(16), 1)


def power_up():
    """The run latch has no reset, so the first cycle after power-up can be cut short."""
    return [cycle(0), write_ones()]


def levels():
    """An idle cycle, all rows written with ones, then the counts from both ends inwards (0 16 1 15 ... 8).

    Half of the counts follow a count far from them, so a unit that settles short of its
    target in the compute phase shows as a level error. Row 15 holds a 0 with its activation
    high in every count below 16, so that its unit is held at ground through the bitcell's
    read port. It is written with a 1 in the cycle of count 16 and with a 0 in the cycles on
    either side.
    """
    order = [count for pair in zip(range(8), range(16, 8, -1)) for count in pair] + [8]
    last = 15
    cycles = power_up()
    for index, count in enumerate(order):
        writes = (last,) if index < 3 else ()
        active = range(16) if count == 16 else [*range(count), last]
        cycles.append(cycle(count, write_rows=writes, din=int(count == 16), active=active))
    return cycles


def history():
    """An idle cycle, all rows written with ones, then each count once after count 0 and once after count 16."""
    cycles = power_up()
    for count in range(17):
        cycles += [cycle(0), cycle(count), cycle(16), cycle(count)]
    return cycles


def pedestal():
    """An idle cycle, all rows written with ones, then count 16 and count 0."""
    return power_up() + [cycle(16), cycle(0)]


def energy():
    """An idle cycle, all rows written with ones, seventeen operations, the same without the write, then full activity.

    Each operation writes one row so that its cell flips, moves to a new code (the first two swing
    between codes 63 and 0) and drives a new set of activations, drawn with a fixed seed.
    """
    draw = random.Random(17)
    operations = []
    for index in range(17):
        code = (63, 0)[index] if index < 2 else draw.randrange(64)
        active = [row for row in range(16) if draw.random() < 0.5]
        operations.append((code, active))
    cycles = power_up()
    for index, (code, active) in enumerate(operations):
        row, din = (index, 0) if index < 16 else (0, 1)
        cycles.append(cycle(write_rows=(row,), din=din, code=code, active=active))
    for code, active in operations:
        cycles.append(cycle(code=code, active=active))
    return cycles + full_activity()


def full_activity():
    """Two setup cycles, then four operations at full activity.

    The setup leaves every row at one but row 0, the code at 0 and every activation off. Each
    operation then flips row 0, steps the code between 0 and 63 and toggles all sixteen
    activations, so that every weight is 1 in the cycles with every activation on.
    """
    cycles = [cycle(write_rows=range(16), din=1, code=0, active=()), cycle(write_rows=(0,), din=0, code=0, active=())]
    for _ in range(2):
        cycles.append(cycle(write_rows=(0,), din=1, code=63, active=range(16)))
        cycles.append(cycle(write_rows=(0,), din=0, code=0, active=()))
    return cycles


def write_skew():
    """Timed lines: row 3 written with a 1, then row 4 with a 0 while DIN moves early and WLS late.

    In the skewed cycle DIN falls 0.1 ns after the CLK rise and the select moves from row 3 to row 4
    0.8 ns after it, so the old row stays selected with the new data until then.
    """
    settled = power_up() + [cycle(write_rows=(3,), din=1)]
    lines = [(index * PERIOD + SETTLE, inputs) for index, inputs in enumerate(settled)]
    start = len(settled) * PERIOD
    early = cycle(write_rows=(3,), din=0)
    late = cycle(write_rows=(4,), din=0)
    lines += [(start + 0.1e-9, early), (start + 0.8e-9, late), (start + PERIOD + SETTLE, cycle())]
    return lines


def timed_text(lines, title):
    rows = [f"* {title}, typed out by benches/vectors.py"]
    for moment, inputs in lines:
        bits = [*inputs["A"], *inputs["WLS"], inputs["WEN"], inputs["DIN"], *inputs["TH"]]
        rows.append(f"{moment:.4e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(rows) + "\n"


PINS = [f"A{row}" for row in range(16)] + [f"WLS{row}" for row in range(16)] + ["WEN", "DIN"] + [f"TH{bit}" for bit in range(6)]


SUPPLY = [
    "* supply and reference",
    "vdd vdd 0 {vdd}",
    "vref vref_src 0 {vref}",
    "xsource vref_src VREF 0 rppd w=1u l=3.6u",
    "",
]

COLUMN = [
    "",
    "* column",
    f"xcol vdd 0 VREF CLK {' '.join(PINS)} DOUT porcim_column",
    "",
    "* latches at their idle state, so that every sample's operating point starts the same way",
    "* the run latch clears itself within one cycle in silicon, so it needs no power-up reset",
    ".nodeset v(xcol.xphase.run)=0 v(xcol.xphase.run_b)={vdd} v(xcol.xphase.line)={vdd} v(xcol.xphase.line_end)={vdd}",
    ".nodeset v(xcol.xphase.arm)=0 v(xcol.xphase.arm_b)={vdd} v(DOUT)=0",
    "",
    "* DOUT into the sequencer: 58.5 fF of cell inputs in its synthesised netlist, and 100 um of Metal2",
    "* at 0.169 fF/um to its pin",
    "xload DOUT 0 cparasitic c=75.4f",
]


def drive():
    """Bridges with real edges, a 1 kOhm rppd from each source, the reference, the clock and DOUT's load."""
    digital = " ".join(f"{pin.lower()}_d" for pin in PINS)
    bridged = " ".join(f"{pin.lower()}_s" for pin in PINS)
    lines = [
        "* bench drive around the column, typed out by benches/vectors.py",
        ".include ../netlist/porcim_column.spice",
        "",
        *SUPPLY,
        "* clock, 50 MHz",
        "vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)",
        "xrclk clk_src CLK 0 rppd w=1u l=3.6u",
        "",
        "* register outputs with real edges",
        ".model register_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=200p t_fall=200p)",
        f"abridge [{digital}] [{bridged}] register_edge",
    ]
    lines += [f"xr{pin.lower()} {pin.lower()}_s {pin} 0 rppd w=1u l=3.6u" for pin in PINS]
    return "\n".join(lines + COLUMN) + "\n"


def energy_drive():
    """Every input pin and CLK from the kit's inverter on the integrated supply, fed by ideal edges."""
    digital = " ".join(f"{pin.lower()}_d" for pin in PINS)
    bridged = " ".join(f"{pin.lower()}_b" for pin in PINS)
    lines = [
        "* energy bench drive around the column, typed out by benches/vectors.py",
        ".include ../netlist/porcim_column.spice",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "",
        *SUPPLY,
        "* clock, 50 MHz, inverted into the last inverter of its tree",
        "vclk clk_b 0 pulse({vdd} 0 0 100p 100p 9.9n 20n)",
        "xdclk CLK clk_b vdd 0 sg13g2_inv_1",
        "",
        "* register outputs, the flip-flop's own output inverter on each pin",
        "* the bridges feed the inverters' inputs with inverted levels, outside the integrated supply",
        ".model register_stage dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1e-15 t_rise=200p t_fall=200p)",
        f"abridge [{digital}] [{bridged}] register_stage",
    ]
    lines += [f"xd{pin.lower()} {pin} {pin.lower()}_b vdd 0 sg13g2_inv_1" for pin in PINS]
    return "\n".join(lines + COLUMN) + "\n"


def text(cycles, title):
    lines = [f"* {title}, typed out by benches/vectors.py"]
    for index, inputs in enumerate(cycles):
        bits = [*inputs["A"], *inputs["WLS"], inputs["WEN"], inputs["DIN"], *inputs["TH"]]
        lines.append(f"{index * PERIOD + SETTLE:.4e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (FOLDER / "levels.vec").write_text(text(levels(), "levels"))
    (FOLDER / "history.vec").write_text(text(history(), "levels after count 0 and after count 16"))
    (FOLDER / "energy.vec").write_text(text(energy(), "energy, with the write, without it and at full activity"))
    (FOLDER / "pedestal.vec").write_text(text(pedestal(), "pedestal"))
    (FOLDER / "write_skew.vec").write_text(timed_text(write_skew(), "write with DIN early and the old WLS late"))
    (FOLDER / "column_drive.spice").write_text(drive())
    (FOLDER / "energy_drive.spice").write_text(energy_drive())
