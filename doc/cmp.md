# Comparator

## Design

The comparator is a StrongARM latch with a PMOS input pair (M1 on INP, M2 on INN) and a PMOS tail M0. While CMPCLK is low, the tail is off and four NMOS switches hold the pair drains (x1, x2) and both outputs (outn, outp) at VSS. When CMPCLK rises, the tail charges x1 and x2 through the pair, and the side with the lower gate voltage charges faster. The cross-coupled PMOS (M3, M4) and NMOS (M5, M6) then regenerate, and outp ends high when INP is above INN.

Each output drives one inverter, and the inverters drive a NAND SR latch whose set side is DOUT. On the StrongARM's active-high outputs this is the NOR SR latch of the plan: set and reset are never active together, because both outputs reset low. In reset both inverter outputs are high and the latch holds, so DOUT = 1 when INP > INN at the CMPCLK rise and keeps its value through the reset until the next decision. The inverters keep the latch state off the StrongARM outputs, whose load would otherwise depend on the previous decision (see the design failures).

The inputs see very different sources. CL floats during the decision, and only about 55 fF of it is fast, because the sixteen unit capacitors sit behind their share switches. VTH is a string tap of 1.2 to 2.3 kOhm. Charge that the pair draws from both inputs when the tail turns on is therefore common mode only if VTH has the same impedance as CL, and the threshold DAC carries a replica of the line for that purpose (see the threshold DAC note). The comparator itself keeps that charge small and slow. The pair bodies are tied to VDD, so the tail's 1 V swing no longer couples through the gate-to-well capacitance, and the tail switch is narrow, so the pair's charge reaches the inputs at about half the rate.

| port | direction | function |
|---|---|---|
| INP | in | column line CL |
| INN | in | threshold VTH from the DAC |
| CMPCLK | in | high evaluates, low resets the StrongARM |
| DOUT | out | 1 when INP > INN at the last CMPCLK rise |
| VDD | supply | core supply |
| VSS | supply | ground |

## Sizes

| device | size | reason |
|---|---|---|
| M1, M2 | w 8 um, l 0.3 um, body at VDD | l 0.3 um has a threshold 40 mV below minimum length, 2.4 um2 for about 2 mV of pair offset |
| M0 | w 2 um, l 0.13 um | slow tail rise, so the kick-back reaches the inputs at about half the rate of a w 8 um tail |
| M3, M4 | w 2 um, l 0.2 um | l above minimum to reduce their share of the offset |
| M5, M6 | w 1 um, l 0.3 um | l above minimum to reduce their share of the offset |
| reset switches | w 0.5 um, l 0.13 um | light load on the regenerating nodes |
| clock inverter | p 2 um, n 1 um | drives the tail and four reset gates |
| output inverters | p 1 um, n 0.5 um | one NAND input each |
| NAND2 latch | parallel p 1 um, series n 1 um | DOUT is its set node and drives the sequencer input directly |

## Hand calculations

The pair threshold was taken from a DC sweep at ss, 0 C, with the source at 1.08 V, the body tied to the source, the drain at VSS and a criterion of 100 nA times W/L. The threshold is 0.483 V at l 0.13 um, 0.441 V at l 0.3 um and 0.427 V at l 0.5 um. At the top tap (0.41 V) the tail sits near 1.0 V during the decision at ss, so the body at VDD is only about 0.1 V above the source and raises the pair threshold little.

The offset from the mismatch parameters of the PDK is 2.2 mV / sqrt(W L) for each PMOS threshold and 3.9 mV / sqrt(W L) for each NMOS. The pair alone gives sqrt(2) x 2.2 / sqrt(2.4) = 2.0 mV. M3 and M4 give 3.5 mV each and M5 and M6 7.1 mV each, referred to the input by the sensitivities below.

The kick-back charge was measured with both inputs on ideal sources at equal voltage (tt). The pair draws 27 fC from each input at 0.05 V and 18 fC at 0.39 V with the tail w 8 um and the bodies at the tail, and 22 fC and 14 fC with the bodies at VDD. With the tail w 2 um, 9 fC of the 22 fC has arrived 150 ps after the CMPCLK edge, against 22 fC of 27 fC for the first design. On CL, 27 fC gives a spike of about 90 mV and a plateau of about 50 mV. A residual difference between the impedances of the two inputs of a few percent is therefore worth a millivolt, which is why the replica in the DAC and a slow, small kick are both needed.

## Verification

The comparator testbench runs two comparators in one transient at the low and the high common mode. Each has the real inputs. INN is a porcim_dac, its vref fed from the bench's 0.5 V through a 1 kOhm rppd, at code 8 (52.6 mV) and at code 63 (414 mV, the top tap). INP is a porcim_carray line with SH driven by a copy of the sequencer's SH output stage (p 2 um, n 1 um), RSTL low, and the sixteen D inputs tied to a bench target through a 1.2 kOhm rppd. The compute switches (CS through 1.2 kOhm) load the line from D while CMPCLK is low and ramp off in 2.5 ns, 2 ns before each CMPCLK rise, so the line floats through the decision as it does in the column and no bench element touches CL. DOUT drives a minimum inverter. CMPCLK comes through a 1.2 kOhm rppd with 100 ps edges, rising every 20 ns (50 MHz) and high for 7 ns.

The bench first finds VTH at the operating point. The compute switches leave the line 10 to 30 mV below D, so every target is lifted by 16 mV. The first cycle aims 30 mV above VTH with DOUT starting low, and the second 30 mV below, for the rising and falling delays. The remaining seven cycles are a binary search that starts at VTH, moves 20 mV after its first decision and halves the move each cycle. The moves are integrated from DOUT in a window between the decision and the next load, so the search follows the comparator's own decisions. scripts/comparator.py takes INP - INN just before each CMPCLK rise and the decision at the end of the high phase. The trip point is taken midway between the highest input decided low and the lowest decided high, and the resolution is half that gap. A run fails when an input decided low lies more than 0.5 mV above one decided high. correct_2mv is 1 when no input of 2 mV or more was decided wrongly and decisions on both sides lie within 2 mV of zero. The delay runs from the 50 % point of the CMPCLK rise to the 50 % point of DOUT in the two fixed cycles, whose inputs are printed with it. Hold means that DOUT keeps its decision from the CMPCLK fall until the next rise in every cycle.

A reltol of 1e-3 moved the trip point at 0.05 V and ss by 2 mV, so the deck tightens a looser reltol to 3e-4. Between 3e-4 and 1e-4 the trip points differ by up to 0.6 mV (ff, 0.05 V). A run takes about 28 s on one core at ss with the project's options (37 s with two runs sharing the machine), and 35 to 49 s at 1e-4.

| figure | tt, 1.2 V, 27 C | ss, 1.08 V, 0 C | ff, 1.32 V, 85 C |
|---|---|---|---|
| offset at 0.05 V | +0.10 mV | -0.46 mV | +0.59 mV |
| offset at 0.41 V | -0.34 mV | -0.33 mV | -0.09 mV |
| resolution, worst | 0.31 mV | 0.29 mV | 0.34 mV |
| correct at 2 mV | 1 | 1 | 1 |
| delay, rising DOUT (0.05 V, 0.41 V) | 0.55, 0.55 ns | 0.82, 0.99 ns | 0.41, 0.40 ns |
| delay, falling DOUT (0.05 V, 0.41 V) | 0.57, 0.57 ns | 0.87, 0.98 ns | 0.42, 0.41 ns |
| input of the rising delay cycle (0.05 V, 0.41 V) | 22.6, 28.3 mV | 27.3, 35.4 mV | 18.6, 21.4 mV |
| input of the falling delay cycle (0.05 V, 0.41 V) | -37.9, -33.4 mV | -33.8, -26.4 mV | -41.7, -39.9 mV |
| hold_low, hold_high | 1, 1 | 1, 1 | 1, 1 |

Every figure comes from the schematic, with the mismatch samples off, at reltol 1e-4 (signoff sim, comparator bench). The offsets are systematic. The replica's fast capacitance dominates what is left. In this bench 1 fF more on VTH moves the trip point by -0.1 to -0.2 mV at tt and by -0.25 mV at ff. With the first comparator an earlier bench gave -0.4 to -0.6 mV per fF at tt.

The whole column's cycle bench (tt, schematic, reltol 1e-4) decided all four of its cases right, at +8.3, -4.9, +4.3 and -7.1 mV of input at 0 C and at +2.6, -4.0, +5.3 and -14.3 mV at 85 C, with cycle times of 13.3 and 14.1 ns. Its line levels at counts 1 and 16 were 60.9 and 391.7 mV at 0 C, against 61.0 and 388.3 mV in the run that found the fault.

The same bench was run at tt with the first designs. The first comparator with the first DAC (sixteen units directly on VTH) decided high at every input down to -47 mV at both common modes, so its offset lies beyond -47 mV. The present comparator with the first DAC gives -23.2 mV and -20.1 mV, and the first comparator with the present DAC +1.1 mV and +0.2 mV.

## Offset under mismatch

At 0.05 V the pair has about 0.6 V of overdrive and charges x1 and x2 to the tail within 100 ps, before the outputs move, so the pair loses its gain and M3 and M4 decide. A sensitivity study at ss, 0 C, with ideal inputs and a gate shift on one device at a time gave, per mV of shift, 1.0 mV for M1, 1.25 to 1.6 mV for M3 and 0.2 to 0.4 mV for M5 at 0.05 V. The referred sigma is therefore about 6 to 9 mV at 0.05 V and about 2.5 mV at 0.41 V. Longer or wider M3 and M4 and a wider pair did not lower the M3 sensitivity, and a tail limited to about 25 uA (w 1 um, l 0.5 um) brought the low common mode to about 4 mV but doubled the delay. The low common mode needs a different first stage, which was not designed here.

The mismatch run (30 samples at ss, 1.08 V, at 0 C and at 85 C, signoff sim with the project's options, so at the deck's reltol of 3e-4) was made once with the final sizes. One sample (85 C, seed 30) stopped at 173 ns with a timestep too small, while the line at 0.05 V floated through a decision. That sample ran through with a 1 TOhm shunt on every node, which the deck now sets, and was re-run alone from its own deck. The other 59 ran without the shunt, which moves the nominal figures by less than 0.01 mV.

| figure | ss, 0 C | ss, 85 C |
|---|---|---|
| offset at 0.05 V, mean and sigma | +1.5 mV, 7.0 mV | +1.6 mV, 7.1 mV |
| offset at 0.05 V, range | -16.6 to +16.4 mV | -16.6 to +15.9 mV |
| offset at 0.41 V, mean and sigma | -1.1 mV, 2.4 mV | -0.9 mV, 2.8 mV |
| offset_mv (worst of the two), sigma | 7.2 mV | 7.2 mV |
| samples correct at 2 mV | 1 of 30 | 2 of 30 |
| delay, worst | 1.01 ns | 0.97 ns |
| hold_low, hold_high | 1, 1 in every sample | 1, 1 in every sample |

The sigmas are sample standard deviations, as signoff prints them. Every sample found its trip point inside the search, whose reach is about 39 mV either side of VTH. At 0.41 V the sigma is near the 3 mV target, and at 0.05 V it is the 6 to 9 mV that the sensitivities predict.

## Design failures

In the whole column at tt the first comparator decided high with the line 4.8 mV below VTH at count 1 and 6.4 mV below at count 16. With the real line and DAC near the top of the range, CL rose by 86 mV at the CMPCLK rise and settled 38 mV up, while VTH rose by 20 mV, because the kick-back charge met about 55 fF of fast capacitance on CL but 0.52 pF directly on VTH. The replica of the line in the DAC, the pair bodies at VDD and the narrow tail removed the effect.

The first version of this testbench fed CL through a 20 kOhm rppd and took VTH from an rppd string with capacitors, so neither input had its real impedance, and it reported -1.4 mV. A draft of the present testbench fed CL through a 100 kOhm rppd. Against loading through the compute switches it moved the trip point by 2.3 mV at tt, most likely through the resistor's capacitance to the substrate, so the line is now loaded through its own compute switches. With the replica's share switch gates at VDD, the trip point at ff lay 2.3 mV below that at tt (tail w 4 um), because the line's SH is driven through about 1.2 kOhm. A copy of the SH driver and wire in the replica and the narrower tail bring the difference to about 0.5 mV.

With the NOR latch driven straight from outp and outn, the decisions alternated over about 6 mV of input at tt and 0.05 V, because the latch's state changed the load on the two outputs. One inverter per output removes the effect. A single decision at ss from the operating point, with DOUT starting high and starting low, gave the same trip point to 0.1 mV (tail w 4 um).

The two inverters, the NOR latch and the output inverter of the first design took 0.4 to 0.55 ns after the StrongARM outputs at ss. The NAND latch on one inverter takes 0.25 to 0.36 ns (ss, ideal inputs), which pays for the slower tail.

## Not run

The bench was not run at sf or fs, and without mismatch it was run only at the three corners above. The cycle bench was run at tt only, and the levels, energy, function and model benches were not run with this comparator. The cycle bench's level at count 16 moved by 3.4 mV, and whether the comparator's input capacitance or another block moved it was not checked. The delay was measured at 18 to 42 mV of input only. The energy per decision and the input noise were not measured. The replica is matched to the schematic's estimated CL wiring (32 fF) and SH wiring (22 fF), and both must be matched again to the extracted line.
