# Compute cell and array

## Design

Each compute cell holds one unit capacitor C_u. The compute switch MC copies the row's level D onto the top plate T while CS is high, and the share switch MS later merges T onto the column line CL. The array contains sixteen cells at one pitch, an end dummy on each side and the line reset switch. The dummies see CS and CL like every unit, with D and SH at VSS, so the outer units have the same surroundings as the inner ones. The bodies of every NMOS are at VSS. The cell is a drawn schematic with a symbol (xschem/porcim_ccell.sch and .sym).

| port | direction | function |
|---|---|---|
| D | in | row level, vref_i or ground, always driven |
| T | inout | unit top plate |
| CL | inout | column line |
| CS | in | compute switch gate, from gdrv |
| SH | in | share switch gate |
| VSS | supply | ground and device bodies |

The array (netlist/porcim_carray.spice) has the ports D0 to D15, CL, CS, SH, RSTL and VSS, and the units are separate instances, never m=.

## Sizes

| device | size | reason |
|---|---|---|
| MC | w 0.3 um, l 0.5 um | l 0.5 um passes vref at ss and sf (0.17 V of overdrive at V_S = 0.5 V), twice the minimum width so that T settles in 6.6 ns at ss |
| C_u | cap_cmim 4 um by 4 um | 24.6 fF typical, 16 um2 for matching, sets the overlap floor near 0.1 LSB |
| MS | w 0.3 um, l 0.5 um | passes vref at ss, small channel charge onto CL |
| reset | w 2 um, l 0.13 um | clears the line (about 0.45 pF) in about 2 ns, gate RSTL |

The unit pitch is 7 um, so the 18 cells span 126 um. netlist/porcim_carray.spice holds the array's devices only, so that it can be compared with its layout, and every bench simulates the array as its capacitance extraction. The threshold DAC's replica of the line capacitance must follow C_u and the CL load if either changes.

## Layout

The array is drawn by a Magic script (layout/porcim_carray.tcl) from the kit's device generators, and written to build/layout/porcim_carray.gds. The eighteen cells sit in one row at a pitch of 7.0 um, with a dummy at each end and the line reset beyond the right dummy. The block measures 130 um by 13.6 um (1768 um2).

![compute array layout](carray_layout.png)

The picture shows the GDS written by the script at the commit that added it, with every level of hierarchy.

Each cell is built in bands from the lower edge upwards.

| band | contents |
|---|---|
| gate lines | five Metal2 lines 0.3 um wide at a 1.2 um pitch: VSS, CS, VSS, SH, VSS, joined by a Metal1 strap in every cell |
| switches | MC and MS side by side, sharing T on Metal1, gate stubs on Metal1 down to their lines, a substrate tie |
| risers | T from Metal1 to TopMetal1 beside the plate, VSS from Metal2 up to the bottom-plate strip |
| capacitor | the cap_cmim unit, its bottom plate part of one grounded Metal5 strip along the row, CL as a 0.6 um Metal3 bus under the strip |

D enters each cell from the lower edge on Metal1, under the gate lines. CS and SH are identical straight lines, and a grounded line lies between each of them and everything else on Metal2, while CL and T stay above the top ground line. CL runs under the grounded Metal5 strip, which screens it from the top plates. Every unit has the same neighbours, because the dummies repeat the unit exactly, except that two vias tie D and the share gate to VSS. The ports are labelled in the top cell: D0 to D15 and RSTL on Metal1, CS, SH and VSS on Metal2, CL on Metal3.

### Extracted wiring

`signoff extract signoff/carray.toml porcim_carray` (capacitance only) gives these wire capacitances, device capacitance excluded.

| net | total | to VSS | largest coupling |
|---|---|---|---|
| CL | 22.6 fF | 20.5 fF | 0.088 fF to each T |
| CS | 29.1 fF | 23.7 fF | 1.4 fF to SH, 0.24 fF to each D |
| SH | 22.7 fF | 20.2 fF | 1.4 fF to CS |
| T (each unit) | 1.9 fF | 1.3 fF | 0.23 fF to each neighbouring T |

CS couples 0.011 fF and SH 0.016 fF into each T, against 0.17 fF of gate overlap in MC. CL carries about 10 fF less than the schematic's 32 fF estimate. The column adds a 20.6 fF trim capacitor on CL for the range margin (see the column note), and the DAC's replica carries the 43 fF of both. CS carries 7 fF more than its estimate, because the compute switch's gate stub crosses under SH and two ground lines.

### Verification

`signoff run signoff/carray.toml` runs DRC with the kit's KLayout deck, LVS with Magic and netgen, capacitance extraction, the carray testbench at every corner on the extracted array, and the planted fault. The last run signed off with no DRC error, 55 devices and 21 ports matched, and the levels below, in 10 s of wall time on 8 cores.

The carray testbench (benches/carray.sp, scripts/carray.py) drives the array alone as in the column. Each D is pulled to vref_i or ground by a copy of the row driver's AL stage and the bitcell's read port (M7 with its gate at VDD, M8 off). vref_i comes from 0.5 V through 1 kOhm and is loaded by the threshold string's 64 units (10.3 kOhm), which tests/test_bench_copies.py holds to the DAC's unit. CS comes from the gate driver's own netlist (build/porcim_gdrv.spice, included by the testbench), driven by CSF through rppd and loaded by the gates of the phase generator's CS-low detector. The gate driver is included rather than listed as a cell, because a listed schematic leaf would leave the row met on the schematic only. SH comes from the phase generator's NOR stage, and CL carries the comparator's input transistor (w 16 um, l 0.3 um) with its drain held low. One warm-up cycle is followed by counts 0 to 16 in cycles of 18 ns, and CL is sampled 0.25 ns before SH starts to fall.

Levels of the array alone (extracted, `signoff run signoff/carray.toml`, run carray2):

| corner | inl (LSB) | step (mV) | level at count 0 (mV) |
|---|---|---|---|
| tt | 0.0335 | 24.25 | 35.8 |
| ss | 0.0250 | 24.75 | 24.7 |
| ff | 0.0217 | 23.67 | 49.7 |
| sf | 0.0178 | 24.41 | 28.7 |
| fs | 0.0198 | 24.32 | 32.9 |

vref_i settled within 1 mV of 0.453 V at every corner. Against the earlier testbench, which loaded vref_i with 5.27 kOhm and let CS fall at a fixed 1.1 V/ns, level 0 lies up to 4.1 mV higher and the largest distance from the fit rose from 0.0135 to 0.0335 LSB at tt. Magic reports 110.7 fF of wiring in all (CELL.wiring_fF).

scripts/layout_rules.py measures LU.b and the wide-line spacings on the GDS and found no violation. The fault tests/faults/layout_missing_via.patch leaves out the via between the share switch's drain riser and the CL bus, and LVS reports the eighteen drains unconnected.

### Not run

The testbench uses copies of the row driver's AL stage, the bitcell's read port and the gate driver, not the whole column, and no mismatch was simulated in it. The column's benches run on the extracted array (signoff/porcim.toml lists it with its layout). Wire resistance was not extracted.

## Hand calculations

DC sweeps of a single sg13_lv_nmos (w 0.3 um, l 0.5 um) gave the figures below. V_T is the gate-source voltage at 100 nA per square with 50 mV across the channel, R_on is taken with 1 mV across the channel at V_S = 0.5 V and the gate at VDD, and C_ol is the gate-drain capacitance of the off device.

| corner | R_on at V_S = 0.5 V | V_T at V_S = 0.5 V | V_T at V_S = 0 | C_ol |
|---|---|---|---|---|
| ss, 1.08 V, 0 C | 35.8 kOhm | 0.408 V | 0.347 V | 0.170 fF |
| tt, 1.2 V, 27 C | 14.7 kOhm | 0.318 V | 0.254 V | 0.173 fF |
| ff, 1.32 V, 85 C | 11.3 kOhm | 0.204 V | 0.136 V | 0.176 fF |

The signal-dependent overlap floor is 16 C_ol / C_u, which is 16 x 0.173 / 24.6 = 0.11 LSB at tt and 0.13 LSB at ff with the bcs capacitor. The eq. 9 term of Sheu and Hu ("Switch-Induced Error Voltage on a Switched Capacitor", Section II) carries V_S + V_T, so the body effect adds about 12% to this.

At ss the unit charges from 0 to 0.5 V through MC alone (D driven by a stiff source, wcs capacitor) and reaches 0.25 mV of D in the times below. Width trades directly against the floor, because the floor scales with W / C_u and the settling time with C_u / W.

| MC width | time to 0.25 mV at ss | time to 5 mV at ss |
|---|---|---|
| 0.15 um | 12.4 ns | 6.8 ns |
| 0.3 um | 6.6 ns | 3.6 ns |
| 0.4 um | 4.9 ns | 2.7 ns |
| 0.5 um | 3.9 ns | 2.2 ns |

## Verification

The pedestal testbench (benches/pedestal.sp) runs this array with the gate driver, the project's bitcells and row drivers, vref_i fed through 1 kOhm, and all sixteen rows written with W = 1. Its results are listed with the gate driver. Before the ramp began, T was within 0.042 mV of D in every unit at every corner, so the compute phase of 14 ns in that testbench was long enough.

## Design failures

A minimum-width MC (0.15 um) would hold the floor near 0.06 LSB but takes 12.4 ns to settle T at ss, far beyond the compute phase. The width was doubled to 0.3 um, which settles in 6.6 ns and raises the floor to 0.11 LSB.

The first drawing spaced the gate lines 0.3 um from their ground lines, which gave 47 fF on CS and 45 fF on SH, twice the estimates, and would have slowed the CS ramp and the share. The spacing was widened to 0.9 um (a 1.2 um line pitch), which brought them to 24 fF and 20 fF to VSS.

In the first drawing the three ground lines met only through the tie of the top one, so LVS found the lower lines apart from VSS. A Metal1 strap with a via on every ground line now joins them in each cell. The 0.3 um via pads of the risers also failed the minimum area of Metal2 to Metal4 (0.144 um2), and the riser pads are now 0.4 um square.

## Not run

The settling time through the full D path (row driver pull-up, M7 and MC in series) was not measured in a timed cycle. With a write that ends at 3.5 ns and compute ending near 9 ns, MC alone already needs 6.6 ns at ss, so this path does not meet the 0.01 LSB settling in the planned budget and must be checked by the cycle and levels benches. The share switch MS was not sized against the share time, and no mismatch run was made. The runs on the drawn array are listed under Layout.
