# Comparator

## Design

The comparator has two dynamic stages. The first is an integrating preamplifier: a PMOS pair (M1 on INP, M2 on INN) with a PMOS tail M0 charges the two drains d1 and d2 from VSS. The second is a latch of the StrongARM kind: cross-coupled inverters (M5 to M8) whose NMOS sources sit on M3 and M4, gated by d1 and d2. While CMPCLK is low, NMOS switches hold d1 and d2 at VSS and PMOS switches hold both latch outputs (resetb, setb) at VDD. When CMPCLK rises the tail turns on, the side with the lower gate voltage charges its drain faster, and the first of M3 and M4 to pass its threshold pulls its latch output down. The outputs feed a NAND SR latch whose set input is setb, so its output q = 1 when INP is above INN. Both latch outputs reset high, which the NAND latch reads as hold, so DOUT keeps its decision through the reset until the next CMPCLK rise. An inverter on qb drives DOUT, because DOUT carries the sequencer's load. The sequencer, synthesised with the kit's slow Liberty, hangs 22 cell inputs (58.5 fF) on DOUT, and about 100 um of Metal2 to its pin adds 16.9 fF at the kit's 0.169 fF/um, so the comparator is sized for 75.4 fF. The inverter takes qb rather than q, so a reset reaches DOUT through two gates after resetb falls and a set through three after setb falls, and it has the sizes of the kit's sg13g2_inv_4, which the sequencer's constraints name as DOUT's driving cell.

The first stage keeps its gain at the bottom of the range. The tail is long and narrow, so it limits the current at 0.05 V and the pair settles near weak inversion instead of taking 0.6 V of overdrive, and d1 and d2 have the whole time to the latch's trip to integrate the difference. A StrongARM with its PMOS pair in the same place loses that gain at 0.05 V because its drains charge to the tail within about 100 ps and its own cross-coupled pair decides (see the design failures). The specification names a PMOS-input StrongARM with an SR latch. The input stage is a departure from it, taken because no StrongARM sizing met the offset at 0.05 V, and the design review records it under F4.

CMPCLK comes from the phase generator's NOR of run and the share timer's end, through two inverters that give it an edge of about 0.1 ns at ss. One inverter makes clkb for the tail and the first-stage resets, and a second makes clk2 for the latch resets, so the latch is released one gate delay after the first stage starts.

The inputs see very different sources. CL floats during the decision and only about 55 fF of it is fast, while VTH is a string tap of 1.2 to 2.3 kOhm. The threshold DAC carries a replica of the line so that the kick-back charge stays common mode (see the threshold DAC note). The pair bodies are tied to VDD, so the tail's swing does not couple through the gate-to-well capacitance.

The schematic (xschem/porcim_cmp.sch) is drawn with wires and a symbol, left to right: clock inverters, first stage, latch, NAND SR latch, output inverter.

| port | direction | function |
|---|---|---|
| INP | in | column line CL |
| INN | in | threshold VTH from the DAC |
| CMPCLK | in | high evaluates, low resets both stages |
| DOUT | out | 1 when INP > INN at the last CMPCLK rise |
| VDD | supply | core supply |
| VSS | supply | ground |

## Sizes

| device | size | reason |
|---|---|---|
| MPC, MNC | p 1 um, n 0.5 um | clkb, drives the tail, the two first-stage resets and the next inverter |
| MPC2, MNC2 | p 1 um, n 0.5 um | clk2, drives the two latch resets |
| M0 | w 1.7 um, l 0.5 um | about 40 uA at ss by hand, holds the pair near weak inversion at 0.05 V |
| M1, M2 | w 16 um, l 0.3 um, 4 fingers, body at VDD | 4.8 um2 for about 1.4 mV of pair offset, threshold 40 mV below minimum length for headroom at 0.41 V |
| MR1, MR2 | w 0.3 um, l 0.13 um | d1, d2 reset, light load on the integrating nodes |
| M3, M4 | w 2 um, l 0.5 um | latch inputs, no current until d1 or d2 passes a threshold, so no crowbar |
| M5, M6, M7, M8 | w 1 um, l 0.3 um | latch, length above minimum against its mismatch |
| MR3, MR4 | w 0.5 um, l 0.13 um | latch outputs reset high |
| MPQA, MNQB, MPBA, MNBB | w 2 um, 2 fingers | the setb and resetb inputs of the NAND latch, on the path to DOUT, with equal loads on setb and resetb |
| MNBA | w 2 um, 2 fingers | pulls qb down after q rises, on the set path to DOUT |
| MPQB, MNQA, MPBB | w 1 um | the feedback inputs, light on qb and q |
| MPD, MND | p 4.48 um, n 2.96 um, 4 fingers each | output inverter on qb, the sizes of sg13g2_inv_4, a 0.15 ns edge (20 to 80 %) into 75.4 fF at ss |

## Hand calculations

The mismatch parameters of the PDK give 2.2 mV / sqrt(W L) for each PMOS threshold and 3.9 mV / sqrt(W L) for each NMOS (W L in um2). The pair alone gives sqrt(2) x 2.2 / sqrt(4.8) = 1.4 mV. M3 and M4 give sqrt(2) x 3.9 / sqrt(1) = 5.5 mV at their gates, which the first stage divides by its gain. With the pair near weak inversion (gm / I near 20 /V) and d1, d2 integrating to the NMOS threshold of about 0.4 V, that gain is several times, so M3 and M4 add about 1 mV and the latch devices less. The expected sigma is therefore about 1.7 mV at both common modes. The old pair threshold sweep (ss, 0 C, 100 nA times W/L) gave 0.483 V at l 0.13 um, 0.441 V at l 0.3 um and 0.427 V at l 0.5 um.

## Verification

The comparator testbench (benches/comparator.sp) runs one comparator at the low, the high and the middle common mode in one transient, so the three offsets come from the same mismatch draw. INN is a porcim_dac whose vref comes from the bench's 0.5 V through a 1 kOhm rppd, at code 8 (52.6 mV) for nine cycles, at code 63 (414 mV) for nine more and at code 32, where the tap's source impedance is highest, for the last nine, with a clearing cycle ahead of each change of code. INP is a porcim_carray line (extracted) with SH from a copy of the phase generator's SH stage, RSTL low, and the sixteen D inputs tied to a bench target through a 2 um rppd. The compute switches load the line from D while CMPCLK is low and ramp off 2 ns before each CMPCLK rise, so the line floats through the decision as in the column. CMPCLK comes from a copy of the phase generator's CMPCLK stage (NOR and two inverters) on an eight-segment copy of the share timer, every 20 ns and high for about 7.5 ns. DOUT drives a kit cparasitic of 75.4 fF, the sequencer's load, as in the column testbenches.

At each common mode the first cycle aims 30 mV above VTH with DOUT low, the second 30 mV below, for the delays. A binary search from VTH follows, moving 20 mV after its first decision and halving the move each cycle, integrated from DOUT so that the search follows the comparator's own decisions. scripts/comparator.py takes INP - INN where CMPCLK is still below 5 % of its swing and the decision at the end of the high phase. The trip point lies midway between the highest input decided low and the lowest decided high. A run fails when an input decided low lies more than 0.5 mV above one decided high, when DOUT changes between a CMPCLK fall and the next rise, or when the clearing cycle decides high. correct_2mv is 1 when no input of 2 mV or more was decided wrongly. The delay runs from the 50 % point of CMPCLK to the 50 % point of DOUT.

Trap integration rang point to point after some decisions and stopped with a timestep too small in 3 of the 60 ss mismatch samples, and gear stopped in 3 others. The deck sets xmu = 0.45 and caps the step at 0.1 ns, which ran all six and then all 60. The deck tightens reltol to 3e-4 because 1e-3 moved the trip point at 0.05 V by up to 2 mV.

Nominal figures (schematic comparator and DAC, extracted array, signoff sim, comparator bench, no mismatch, 75.4 fF on DOUT, run cmp_b2):

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| offset at 0.05 V | -2.25 mV | -2.05 mV | -2.03 mV | -2.31 mV | -2.44 mV |
| offset at 0.41 V | -1.91 mV | -1.58 mV | -1.98 mV | -1.97 mV | -1.04 mV |
| delay, worst | 0.91 ns | 1.47 ns | 0.71 ns | 1.14 ns | 1.26 ns |

The offsets are systematic and lie within 1.4 mV of each other at the two common modes, so they shift every transition nearly alike. Every run held its decision through the reset that followed it. At ss, 0 C the worst delay is a rising DOUT at 0.41 V. At 0.05 V with 30 mV of input, setb falls 0.90 ns after the CMPCLK rise and DOUT crosses mid-rail 0.32 ns later with an edge of 0.15 ns, and for a falling DOUT resetb falls after 0.78 ns and DOUT follows 0.30 ns later (run scratch_cmp, a copy of the ss deck that saves the inner nodes over the first two decisions). Before the output inverter, with a minimum inverter on DOUT, the same bench gave a worst delay of 1.29 ns at ss (run cmp_corners3). The mismatch run (30 samples at ss, 1.08 V, 0 C and 85 C, signoff sim, schematic comparator and DAC, extracted array, run cmp_mm) gave a value in all 60 samples:

| figure | ss, 0 C | ss, 85 C |
|---|---|---|
| offset at 0.05 V, mean and sigma | -1.74 mV, 1.76 mV | -1.35 mV, 2.15 mV |
| offset at 0.05 V, range | -5.8 to +1.3 mV | -6.2 to +2.2 mV |
| offset at 0.41 V, mean and sigma | -1.40 mV, 1.25 mV | -1.28 mV, 1.48 mV |
| offset at 0.41 V, range | -3.8 to +0.9 mV | -3.9 to +1.4 mV |
| delay, worst | 1.50 ns | 1.51 ns |

The same mismatch run in CI run C5, with the mid-scale search added and the 10.3 kOhm string of the present DAC, gave a value in all 60 samples:

| figure | ss, 0 C | ss, 85 C |
|---|---|---|
| offset at 0.05 V, mean and sigma | -1.55 mV, 1.73 mV | -1.09 mV, 2.07 mV |
| offset at 0.05 V, range | -5.2 to +1.3 mV | -5.5 to +2.2 mV |
| offset at 0.41 V, mean and sigma | -1.27 mV, 1.25 mV | -1.20 mV, 1.51 mV |
| offset at 0.41 V, range | -3.6 to +1.0 mV | -3.8 to +1.5 mV |
| offset at code 32, mean and sigma | -1.34 mV, 1.42 mV | -1.06 mV, 1.71 mV |
| offset at code 32, range | -4.2 to +1.4 mV | -4.5 to +1.8 mV |
| delay, worst | 1.5 ns | 1.5 ns |

The project rows comparator_offset_low, comparator_offset_high and comparator_offset_mid hold the three sigmas to 3 mV.

## Design failures

The PMOS StrongARM of the first column had an offset sigma of 7.0 to 7.2 mV at 0.05 V (ss, 30 samples). At 0.05 V its pair had about 0.6 V of overdrive and charged x1 and x2 to the tail within 100 ps, before the outputs moved, so its cross-coupled PMOS decided. In the present testbench four StrongARM sizings gave, at ss and 0 C over 30 samples: tail w 2 um l 0.13 um with pair w 8 um, 7.3 mV at 0.05 V and 1.6 mV at 0.41 V; a tail of w 1.5 um l 0.5 um, 6.1 and 2.9 mV with a 2.1 ns delay; pair w 16 um with latch PMOS w 4 um l 0.3 um and latch NMOS w 3 um l 0.5 um, 5.5 mV with the tail w 3 um l 0.5 um and 5.9 mV with the strong tail. The latch's own mismatch set the floor, so the first stage was replaced by the integrating preamplifier, which keeps a StrongARM-type latch as its second stage.

The first two-stage comparator (pair w 10 um, M3 and M4 w 2 um) gave sigmas of 2.3 to 2.7 mV at 0.05 V with the bench's first CMPCLK. With the retimed phase generator's CMPCLK stage and SH stage copied into the bench, the same sizes gave 2.86 mV at 0 C and 3.10 mV at 85 C at 0.05 V (run cmp_mm3), above the row's 3 mV. On those draws at 85 C, M3 and M4 at w 4 um gave 2.67 mV, the pair at w 16 um 2.57 mV, and both 2.13 mV with 0.18 ns more delay. Both were kept at first and the two clock inverters below were removed, which gave 1.36 and 1.48 mV at 0.05 V (run cmp_D). The comparator then took 0.31 pJ of the column's 2.11 pJ at tt (energy bench with the comparator on its own supply), against about 0.12 pJ for the StrongARM, so M3 and M4 went back to w 2 um. That cost about 0.3 mV of sigma and saved 0.05 pJ and 0.08 ns.

The first version of the present bench drove CMPCLK from an ideal 100 ps edge through a 2 um rppd. The phase generator's NOR gives an edge of about 1 ns. With that edge and a single clock inverter the trip point at 0.05 V moved from -1.3 to -2.9 mV at ss, one 0 C sample lay at -23.5 mV, and the StrongARM sizings decided inputs of -33 mV high. Two inverters added in the comparator brought the 0.05 V sigma from 4.8 to 2.3 mV at 0 C. Once the phase generator squared CMPCLK itself they only added delay, and they were removed.

In the whole column at tt the first comparator decided high with the line 4.8 mV below VTH at count 1 and 6.4 mV below at count 16. With the real line and DAC near the top of the range, CL rose by 86 mV at the CMPCLK rise and settled 38 mV up, while VTH rose by 20 mV, because the kick-back charge met about 55 fF of fast capacitance on CL but 0.52 pF directly on VTH. The replica of the line in the DAC, the pair bodies at VDD and the narrow tail removed the effect.

The first version of this testbench fed CL through a 20 kOhm rppd and took VTH from an rppd string with capacitors, so neither input had its real impedance, and it reported -1.4 mV. A draft of the present testbench fed CL through a 100 kOhm rppd. Against loading through the compute switches it moved the trip point by 2.3 mV at tt, most likely through the resistor's capacitance to the substrate, so the line is now loaded through its own compute switches. With the replica's share switch gates at VDD, the trip point at ff lay 2.3 mV below that at tt (tail w 4 um), because the line's SH is driven through about 1.2 kOhm. A copy of the SH driver and wire in the replica and the narrower tail bring the difference to about 0.5 mV.

With a NOR latch driven straight from the StrongARM outputs, the decisions alternated over about 6 mV of input at tt and 0.05 V, because the latch's state changed the load on the two outputs. In the present latch setb and resetb each drive the lower NMOS of their NAND stack, whose source sits at VSS, and the stored state drives the upper one.

**DOUT under the sequencer's load.** The NAND latch drove DOUT directly with 1 um devices, and every testbench loaded DOUT with a minimum inverter of about 2 fF. With the sequencer's 75.4 fF the comparator's worst delay at ss grew from 1.29 ns (run cmp_corners3) to 1.68 ns and its trip point at 0.05 V moved from -2.06 to -2.69 mV (run cmp_base). In the cycle bench at ss, 0 C DOUT crossed mid-rail 17.91 ns after CLK with an edge of 0.60 ns, and the cycle came to 18.32 ns against the column's target of 18 ns (run cyc_base). An inverter of inv_4's sizes on qb brought the cycle to 17.95 ns (run cyc_b1), and the setb-, resetb- and q-driven devices of the NAND latch at 2 um to 17.89 ns (run cyc_b2). In the scratch deck an inverter of inv_2's sizes was 0.05 ns slower with a 0.27 ns edge, and one of 1.5 times inv_4's sizes only 0.01 ns faster (run scratch_cmp). The faster output costs some offset at 0.05 V. On the same 30 draws at ss, 85 C the sigma there is 2.15 mV (run cmp_mm), against 1.90 mV for the unbuffered latch under the same load (run cmp_mm_unbuf) and 1.85 mV for the unbuffered latch with the 2 fF load (CI run C3). Both NMOS stacks of the NAND latch at 2 um gave 2.12 mV (run cmp_mm_sym), so the difference between the stacks is not its cause. The output inverter without the wider NAND devices was not run with mismatch.

## Not run

The mismatch run was made at ss only, as its rows ask. The comparator testbench with the output inverter was not run at the crossings of the operating window. The delay was measured at 20 to 40 mV of input only. The energy per decision and the input noise were not measured. The systematic offset of about -2 mV was not trimmed by the replica on VTH. The crossings are in the column note.
