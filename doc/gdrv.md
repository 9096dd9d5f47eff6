# Compute-switch gate driver

## Design

The gate driver sets the rate at which CS falls as the compute switches open. At ss the ramp returns little of the reference unit's channel charge, and the pedestal row is met because the steps of the units at vref_i and at ground largely cancel (pending, ramp-tracking).

When CSF rises, a mirrored current discharges CS at a controlled rate. The current is set by an rppd resistor from VDD into a diode-connected NMOS. The resistor only conducts while CS is high (MBE), and MDS opens at the CSF rise, so the mirror gate is sampled on its own gate capacitance and the bias draws no current during the share. A replica of the ramp (a 1/20 mirror into a small cap_cmim) times the hold: when it has run down, a NOR of the replica and the inverted CSF turns on MH, which holds CS firmly low for the share. When CSF falls, the hold is released at once and a wide PMOS pulls CS to VDD.

The schematic (xschem/porcim_gdrv.sch) is drawn with wires and a symbol, from the input buffer on the left through the bias leg and the ramp to the hold timer and its NOR.

| port | direction | function |
|---|---|---|
| CSF | in | 1 commands the controlled fall of CS, 0 the fast rise |
| CS | out | gates of the 18 compute switches and the CS line |
| VDD | supply | core supply |
| VSS | supply | ground |

## Sizes

| device | size | reason |
|---|---|---|
| MI1P, MI1N | 0.6/0.13 um, 0.3/0.13 um | input inverter, restores the phase generator's edge |
| MI2P, MI2N | 1/0.13 um, 0.5/0.13 um | drives the pull-up, the ramp switch and the timer |
| MUP | 3/0.13 um | CS rises in about 0.3 ns |
| MBE | 1/0.13 um | enables the bias while CS is high, drop well below that of RB |
| RB | rppd 0.5 um by 230 um, about 118 kOhm | sets the bias current, about 5 uA at tt by hand |
| MB | 0.5/2 um | long diode, low saturation voltage |
| MDS | 0.6/0.13 um | samples the mirror gate, opens at the CSF rise |
| MR | 6/2 um | twelve times the bias current into CS |
| MSW | 0.65/0.13 um | ramp switch between CS and the mirror |
| MTP, MTS, MTD, CTD | 0.3/0.13, 0.3/0.13, 0.3/2 um, cap_cmim 1.14 by 1.14 um | hold timer, a 1/20 replica of the ramp, about 1.3 ns after CS reaches 50 mV at tt |
| MHP1, MHP2, MHN1, MHN2 | 0.3/0.13, 0.3/0.5, 0.3/0.13, 0.3/0.13 um | NOR of the inverted CSF and the timer |
| MH | 0.5/0.13 um | holds CS low after the ramp |

## Ramp rate

Eq. 8 of Sheu and Hu ("Switch-Induced Error Voltage on a Switched Capacitor", Section II) gives the step on the held node for a gate falling at rate U. With K = (C_ol + C/2) / C_L and S = sqrt(2 U C_L / beta), the step is -K (sqrt(pi)/2) S erf(V_ov / S) - (C_ol / C_L)(V_S + V_T - V_L). The difference between a unit opening at vref and one opening at ground is then the channel residual K (sqrt(pi)/2) S [erf(V_ov,g / S) - erf(V_ov,v / S)], which is positive, less the overlap difference (C_ol / C_L)(0.5 + V_T,v - V_T,g), which is negative. The first ramp rate was taken where the two cancel.

| corner | beta | C_L | V_ov at vref | V_ov at ground | overlap difference | S at cancellation | U at cancellation |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 0 C | 162 uA/V2 | 28 fF | 0.172 V | 0.733 V | 3.4 mV | 0.30 V | 0.26 V/ns |
| ff, 1.32 V, 85 C | 144 uA/V2 | 23 fF | 0.616 V | 1.18 V | 4.4 mV | 0.68 V | 1.45 V/ns |

The unit opening at vref at ss has the smallest erf argument (0.57 at cancellation) and limits the design. Because the overdrive at vref is 3.6 times larger at ff, the residual there vanishes unless the ramp is 5.6 times faster than at ss, so no single rate cancels at both corners. The bias current from VDD through RB rises by about 1.5 times from ss to ff, which helps in the right direction but does not close the gap.

The testbench showed two effects beyond eq. 8. The units opening at vref return their charge through the row driver's pull-up and the 1 kOhm source of vref_i, which dips by several millivolts at ff while those units open. This adds to the vref units' step with the sign of the overlap term. The ramp also proved less steep than the mirrored current alone predicts, because MR and MSW approach the linear region at the largest currents.

## Ramp sweep

`make ramp-sweep` sweeps the ramp current by the length of RB with scripts/ramp_sweep.py, which runs the pedestal bench through signoff sim. The pedestal bench runs the whole column, so vref_i hangs on the threshold string and the phase generator's CS-low detector loads CS. The ramp rate is taken between 0.7 and 0.3 V of CS in the ground run, and the turn-off time from the CSF edge to CS at 0.05 V. At ss the vref units step more negatively than the ground units and at ff less, and the sweep reports the magnitude. Last run: the present column with the drawn array's extraction, the 7.89 kOhm string and the two-stage comparator (runs rs_ss and rs_ff).

| corner | RB l (um) | ramp (V/ns) | turn-off (ns) | vref step (mV) | ground step (mV) | pedestal (LSB) |
|---|---|---|---|---|---|---|
| ss | 90 | 0.685 | 2.07 | -9.81 | -14.94 | 0.186 |
| ss | 130 | 0.662 | 2.13 | -9.80 | -14.72 | 0.178 |
| ss | 180 | 0.634 | 2.23 | -9.79 | -14.42 | 0.168 |
| ss | 260 | 0.579 | 2.42 | -9.78 | -13.81 | 0.146 |
| ss | 380 | 0.469 | 2.88 | -9.74 | -12.38 | 0.096 |
| ff | 90 | 1.417 | 0.97 | -27.44 | -27.05 | 0.014 |
| ff | 130 | 1.212 | 1.07 | -27.14 | -25.26 | 0.068 |
| ff | 180 | 1.023 | 1.22 | -26.76 | -23.14 | 0.131 |
| ff | 260 | 0.845 | 1.45 | -25.93 | -20.34 | 0.202 |
| ff | 380 | 0.664 | 1.81 | -24.58 | -17.39 | 0.260 |

At the same RB the ramp is 18 to 27 % slower than on the first, unloaded bench, with the detector on CS and the string on vref_i. The two curves cross near RB = 210 um at about 0.16 LSB. RB = 130 um was chosen instead, because it leaves ss at 0.178 LSB, inside the 0.2 LSB margin, and turns off 0.15 ns sooner at ss, where the cycle is tightest. One resistor therefore serves both corners, and no tracking bias was needed. The sweep was made with MB at 1/2 um. MB is now 0.5/2 um with RB at 230 um, which gives the ramp of RB = 130 um at half the bias current (see Energy).

## Results

Pedestal bench in CI run C2 (`signoff run`, commit 9cd8264), RB = 130 um, schematic leaves and
the extracted array, with the string on vref_i and the phase generator's detector on CS.

| corner | pedestal (LSB) | vref step (mV) | ground step (mV) | ramp (V/ns) | turn-off (ns) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.100 | -17.2 | -20.0 | 0.99 | 1.29 |
| ss, 1.08 V, 0 C | 0.181 | -9.6 | -14.7 | 0.65 | 2.17 |
| ff, 1.32 V, 85 C | 0.064 | -26.8 | -25.0 | 1.19 | 1.10 |
| sf, 1.08 V, 0 C | 0.175 | -11.5 | -16.4 | 0.73 | 1.67 |
| fs, 1.08 V, 85 C | 0.114 | -15.3 | -18.5 | 0.75 | 1.55 |

Every corner meets the 0.25 LSB limit and the 0.2 LSB margin kept for the extraction of the
other leaves, and only ff meets the 0.1 LSB target. The turn-off takes under 2.2 ns at every
corner.

## Energy

The bias leg conducts while CS is high, about 8 ns at tt, and took 0.106 pJ per operation of the
gate driver's 0.248 pJ in the energy bench at tt. Halving MB's width and nearly doubling RB keep
the mirror gate's voltage and so the ramp, at half the bias current. RB = 230 um matched the CS
fall of RB = 130 um with the former MB to within 7 ps at tt and ff and made it 25 ps faster at ss
(phase bench deck with a 20 ps step, scratch). MBE was narrowed to 1 um with the smaller current.
The bias leg now takes 0.070 pJ and the block 0.210 pJ per operation (scratch copy of run en_c3,
see the column note). The phase bench at tt gives 0.203 pJ a cycle (run phase_tt_c3). The pedestal
bench gives 0.185 LSB at ss (0.657 V/ns, turn-off 2.14 ns) and 0.052 LSB at ff (1.234 V/ns, turn-off
1.07 ns), against 0.181 and 0.064 LSB in C2 (runs ped_ss and ped_ff, schematic leaves and the
extracted array). The other corners were not run.

MB's area is halved, so the ramp current's mismatch grows by about the square root of two. No
mismatch run of the pedestal was made, before or after.

## Design failures

The first ramps, near the eq. 8 rate for ss and run with scratch stand-ins for the bitcell and row driver, left a pedestal of about -0.25 LSB at tt and -0.47 LSB at ff, because the overlap term and the vref_i dip were not cancelled. Raising the current moved ss and ff to opposite sides of zero and placed both under the limit.

The first timer (10 kOhm and 55 fF) enabled the hold 0.9 ns after the fall began, which cut the ramp short and turned the ground units' opening into an abrupt one. The timer was lengthened to about 4 ns, and later replaced by the replica of the ramp, which tracks the ramp over corners.

The bias resistor first conducted all cycle, and with the earlier timer's 10 x 10 um cap_cmim the block spent about 0.49 pJ a cycle at tt. Sampling the mirror gate and the small replica timer brought it to 0.20 pJ (phase bench).

A quarter of the bias current (RB 520 um, MB 0.25/2 um) left the sampled mirror gate short of its level at the end of the compute phase. CS reached 50 mV 0.35 ns later at tt and ff, and at ss the phase bench lost its SH rise (phase bench deck with a 20 ps step, scratch). The bias was halved instead.

## Planted faults

tests/faults/gdrv_mirror_length.patch draws the ramp mirror MR at the minimum length of 0.13 um instead of 2 um. signoff applies it to a copy, remakes the netlists and runs the pedestal row, which must fail. It was caught at fs (0.285 LSB). The mirror fault was run again at fs with the half-current bias and failed the row with 0.311 LSB (run fault_mirror_fs, a patched copy of the project). A second slip, the bias resistor entered as 13 um instead of 130 um (tests/faults/gdrv_bias_typo.patch), is not caught: the pedestal reached 0.199 LSB at ss, under the 0.25 LSB limit. The ramp rate under this slip was not measured. The patch is kept as a listed miss and is not in the configuration. It was written against RB = 130 um and no longer applies to the schematic.

## Not run

No mismatch run of the pedestal was made, and the bias current was not measured directly. The
gate driver is a schematic leaf, so the pedestal is not yet judged on an extracted column. The
crossings of the operating window are recorded in the column note.
