# Column model

## Design

`model/porcim_model.sv` is a real-number model of the column for the logic benches. It holds the
sixteen weights, and on every CLK rise it writes the rows selected by WLS while WEN is high, counts
the rows whose weight and activation are both 1, sets the line to the level of that count and the
threshold to the tap of TH, and drives the decision onto DOUT DECISION_NS after the rise (15 ns by
default, inside the 20 ns period). It takes its inputs INPUT_NS (1 ns) after the rise, so that
it can share CLK with the sequencer, whose registers change the inputs at the rise itself. A row written in a cycle already counts in that cycle, as in the
column. The weights start at 0 and DOUT starts low. The timescale is 1 ns / 1 ps, and the file compiles
in Icarus (`iverilog -g2012`) and passes `verilator --lint-only -Wall --timing`.

| port | direction | function |
|---|---|---|
| CLK | in | cycle start on the rise |
| A | in, 16 | activations |
| WLS | in, 16 | row selects for a write |
| WEN, DIN | in | write enable and write data |
| TH | in, 6 | threshold code |
| DOUT | out | 1 when line - threshold > OFFSET, DECISION_NS after the CLK rise |

| signal | function |
|---|---|
| line | CL before the comparator clock of the current cycle (V) |
| threshold | VTH of the current cycle (V) |

## Line levels

Each unit's top plate holds its row's level plus the step it takes as MC opens, and the line holds
the level that the reset switch leaves on it. The share conserves the charge of the units and the
line, so the level V for a count n solves

    n Q_u(V_ref) + (16 - n) Q_u(V_gnd) + Q_par(V_CL0) + Q_sh(V) = 16 Q_u(V) + Q_par(V)

with Q_u(v) = C_u v + C_u' v^2 / 2 for a unit, Q_par(v) = C_par v + C_par' v^2 / 2 for the line,
and Q_sh(V) = q_0 + q_1 V + q_2 V^2 for the charge that the share switches and the SH wiring put on
the line as SH rises. The model finds V by bisection. The unit's plate before the share is
V_S + ΔV(V_S), with V_S = vref_i + D_ref for a unit at vref_i and D_gnd for a unit at ground.
The step is eq. 8 of Sheu and Hu ("Switch-Induced Error Voltage on a Switched Capacitor",
Section II) with the overlap term of their eq. 9, the gate ending at 0 V:

    ΔV = -(C_ol + C_ch / 2) / C_u (sqrt(pi) / 2) S erf((V_DD - V_S - V_T) / S) - (C_ol / C_u)(V_S + V_T)
    S = sqrt(2 U C_u / beta)

V_T, beta and U are taken for the unit's own level. D_gnd and D_ref are the rows' departure from
their settled level at the unit's cut-off. Eq. 8 takes an ideal source, while in the column MC returns
its channel charge through the bitcell's read transistor and the row driver, which pulls the row
down by a few millivolts just as the unit opens. Without this term the model lay 3.3 to 4.0 mV above
the transistor levels at tt at every count (0.171 LSB, run tt1).

The threshold is tap(TH) = TH vref_i / 64, with tap 0 at VSS (see the threshold DAC note), and
the decision compares the line with it against the comparator's trip point OFFSET, about -2 mV at
both ends of the range (comparator note). Verilog has no erf, so the model carries Abramowitz and
Stegun's approximation 7.1.26, whose error is below 1.5e-7. tests/test_model.py runs it in Icarus
against Python's math.erf at eleven points of both signs.

## Parameters

The defaults are the tt figures of run tt3 (schematic leaves and the extracted array), except
VREF_I, whose default of 0.45 V is part of the fixed interface. The bench measures every parameter
again at its corner.

| parameter | meaning | deck | tt |
|---|---|---|---|
| VREF_I | vref_i, the bench's 0.5 V through 1 kOhm with the threshold string on it | reference | 0.4522 V |
| VDD | CS high level | corner supply | 1.2 V |
| VT_GND, VT_REF | MC threshold (gate to source), linear extrapolation at the largest transconductance, V_DS = 10 mV | device | 0.323 V, 0.376 V |
| BETA_GND, BETA_REF | MC beta at the same point | device | 226 uA/V2, 215 uA/V2 |
| CCH | MC channel capacitance, gate capacitance on less off, mean of both levels | device | 1.61 fF |
| COL | CS to one top plate in the extracted array, MC off, mean over 0 to 0.5 V | capacitance | 0.153 fF |
| CU, CU_SLOPE | a top plate to every node outside the line (units and line driven together, the line's own share removed), fitted over 0 to 0.5 V | capacitance | 26.60 fF, -0.11 fF/V |
| CPAR, CPAR_SLOPE | the line, with its trim capacitor and the comparator (INN at code 32, CMPCLK low), to every node outside the units | capacitance | 65.90 fF, -1.62 fF/V |
| QSH0, QSH1, QSH2 | charge that the rising SH puts on the units and line held at 0 to 0.5 V, quadratic fit | share | 27.10 fC, -28.50 fC/V, 2.42 fC/V2 |
| RAMP_GND, RAMP_REF | CS fall rate over the 0.2 V above each level's cut-off, gate driver with the phase generator and the extracted array | sequence | 0.945 V/ns, 1.224 V/ns |
| VCL0 | line after the reset switch opens, before SH rises | sequence | -12.64 mV |
| DROP_GND, DROP_REF | a weight-1 row (bitcell and row driver) at the cut-off of its unit under a straight ramp at RAMP_GND or RAMP_REF | row | -2.70 mV, -5.21 mV |
| OFFSET | comparator trip point, line minus threshold (comparator note, not measured by the bench) | | -2 mV |
| INPUT_NS | CLK rise to the column taking its inputs, after the sequencer's registers have moved | | 1 ns |
| DECISION_NS | CLK rise to DOUT | | 15 ns |

## Verification

The model bench (`scripts/model.py`, bench `model` of `signoff/porcim.toml`, row model) runs at the
corner that signoff gives it. It starts the levels deck (`benches/levels.sp` with the corner's header
and cells) on one core and, on a second, the six short decks of the table above, each on the leaf
schematics and the array's extraction. It then writes the parameters into the run folder, runs the
model in Icarus (`benches/model_column.sv`, run with +levels) over counts 0 to 16 and codes 0 to 63, and prints
err_lsb, the largest distance between a model level and the transistor level of the same count in
level steps of the transistor levels' fitted slope, with every parameter and both sets of levels.
A failed deck, a missing or unparsed value or a model output that is not exactly 17 levels and 64
taps prints no figure and fails. The sequence deck also prints the unit's own turn-off step at each
level (step_ref_mv, step_gnd_mv), as seen in that deck, for comparison with eq. 8.

Model against schematic leaves and the extracted array, `signoff sim` of the model bench, one
corner a run:

| corner | err_lsb | worst count | level step | model, level 0 and 16 | transistors, level 0 and 16 | run |
|---|---|---|---|---|---|---|
| tt | 0.0741 LSB | 0 | 23.26 mV | 34.54, 403.86 mV | 32.82, 404.86 mV | tt3 |
| ss | 0.0455 LSB | 16 | 23.64 mV | 23.93, 400.35 mV | 23.07, 401.43 mV | ss1 |
| ff | 0.0521 LSB | 16 | 22.69 mV | 46.42, 408.59 mV | 46.37, 409.77 mV | ff1 |
| sf | 0.0514 LSB | 0 | 23.32 mV | 27.75, 398.89 mV | 26.55, 399.80 mV | sf1 |
| fs | 0.0928 LSB | 16 | 23.26 mV | 32.19, 400.96 mV | 30.70, 403.12 mV | fs1 |

A run takes 1.2 to 1.6 minutes of wall time and 1.3 to 1.7 core-minutes, nearly all of it in the
levels deck.

With the rows driven by ideal sources, the sequence deck's line before the comparator clock was
36.72 mV at count 0 and 408.12 mV at count 16 at tt, against 36.74 and 408.21 mV from the model
without the row term (run tt1), so the capacitances, the share charge and eq. 8 together account for
the ideal column to 0.1 mV.

## Not modelled

The model leaves out the dip of vref_i while several units open at once (the row deck holds vref_i
ideal, and one row's drop is taken for every unit), the units' settling in the compute phase and the
history it leaves, mismatch, the comparator's kick-back, its delay and noise, and the line's droop
through the off switches. The comparator's trip point is a parameter and is not measured by the bench.
The model was not run against the function bench or in a mismatch run.

## Planted fault

`tests/faults/rowdrv_pass_length.patch` enters the row driver's vref pass device MPU with
l = 5 um instead of 0.5 um, so that a row at vref settles slowly within the compute phase. At ss
the levels row still passes (0.081 LSB), while the model row fails (0.210 LSB), because the model
takes every row as settled. Its DROP_REF moves from -4.62 to -5.53 mV (run fc ss1, a scratch
copy with the patch). signoff applies the patch to a copy and runs the model row at every
corner.
