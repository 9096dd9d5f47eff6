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

The unit pitch is taken as 7 um, so the 18 cells span about 126 um. The wire loads are cparasitic capacitors of 22 fF on CS and on SH (minimum-width lines shielded on both sides, about 0.17 fF/um) and 32 fF on CL (a wider bus over the units, about 0.25 fF/um). The threshold DAC's replica of the line capacitance must follow C_u and the CL load if either changes.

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

## Not run

The settling time through the full D path (row driver pull-up, M7 and MC in series) was not measured in a timed cycle. With a write that ends at 3.5 ns and compute ending near 9 ns, MC alone already needs 6.6 ns at ss, so this path does not meet the 0.01 LSB settling in the planned budget and must be checked by the cycle and levels benches. The share switch MS was not sized against the share time, and no mismatch, layout or extracted run was made.
