# Threshold DAC

## Design

The threshold DAC is a string of 64 equal rppd units from vref_i to VSS, so tap k sits at k/64 of vref_i and tap 0 is VSS itself. Because the string hangs on vref_i, the drop across the bench's 1 kOhm source moves the taps and the line levels together. A two-level mux of NMOS switches with 0.25 to 0.5 um channels passes the selected tap to VTH. The first level connects tap 8g + i to group bus g when sel i is high, so every bus carries one tap at all times and none floats. The second level connects bus g to the replica's units node, and so to VTH, when grp g is high. Two 3-to-8 decoders (NAND3 and inverter) turn TH2..TH0 into sel7..sel0 and TH5..TH3 into grp7..grp0.

The schematic (xschem/porcim_dac.sch) is drawn with every repeated part as one arrayed instance: the string R[63:0] between the buses vref,tap[63:1] and tap[63:1],VSS, the first level in two parts (MA[47:0] for taps 0 to 47, MA[63:48] for the top two groups), the second level MB[7:0], the replica units C[13:0] and share switches MS[15:0], and each decoder once per gate type with eight-wide instances. xschem netlists every element of an array as a device of its own (XR[0] to XR[63], and so on).

VTH carries a replica of the column line, so that the comparator's kick-back charge sees the same impedance on both inputs and stays common mode. On the line only the wiring and junctions are fast, and the sixteen unit capacitors sit behind their share switches. VTH therefore carries the same fast parts (a 32 fF cap_cmim for the line wiring, two off share switches for the end dummies and an off copy of the line reset switch), and reaches a units node through sixteen copies of the share switch. The units node carries fourteen cap_cmim units, which with the junctions of the eight second-level switches match the line's sixteen units and their switch junctions. The mux drives the units node, not VTH, so that the string's resistance bleeds only the slow part of the kick. The share switch gates hang on a copy of the sequencer's SH output (a p 2 um pull-up with its gate at VSS) and a 22 fF cap_cmim for the SH wiring, because the line's share switches are driven through about 1.2 kOhm, which moved the comparator's trip point at ff by about 2 mV against a stiff gate.

| port | direction | function |
|---|---|---|
| TH0..TH5 | in | threshold code at VDD levels, TH0 the LSB, from the sequencer's registers |
| vref | in | the on-chip reference vref_i |
| VTH | out | selected tap, to the comparator's INN |
| VDD | supply | decoder supply and replica share gates |
| VSS | supply | ground, string bottom and device bodies |

## Sizes

| device | size | reason |
|---|---|---|
| R[63:0] | rppd w 4 um, l 2.2 um (160 ohm) | 10.26 kOhm in all sets 0.41 pJ a cycle and the settling time constant |
| MA[47:0] | w 2 um, l 0.25 um | taps up to 0.33 V, with overdrive to spare, small gates on the sel lines |
| MA[63:48] | w 3 um, l 0.35 um | passes 0.45 V at ss, the 0 to 63 step within 0.4 ns of the former w 4 um, l 0.5 um |
| MB[7:0] | w 8 um, l 0.5 um | passes 0.45 V, wider because only eight junctions load the units node |
| C[13:0] | cap_cmim 4 um by 4 um | with the MB junctions, replica of the 16 line units |
| MS[15:0] | w 0.3 um, l 0.5 um, gate on the share node | the line's share switches, on |
| MD[1:0] | w 0.3 um, l 0.5 um, gate at VSS | the end dummies' share switches, off |
| MRS | w 2 um, l 0.13 um, gate at VSS | the line reset switch, off |
| CW | cap_cmim 5.3 um by 5.3 um (43 fF) | the line's extracted wiring (22.6 fF) and its trim capacitor (20.6 fF) |
| MPS | p w 2 um, l 0.13 um, gate at VSS | the sequencer's SH pull-up, on |
| CS | cap_cmim 3.8 um by 3.8 um (22 fF) | the SH wiring |
| decoder NAND3 | p 0.3 um, n 0.45 um, l 0.13 um | n wider for the stack of three |
| sel drivers | p 1.5 um, n 0.75 um | eight switch gates, about 60 fF |
| grp drivers | p 1 um, n 0.5 um | one switch gate |
| code inverters | p 0.3 um, n 0.15 um | eight NAND3 inputs |

## Hand calculations

A unit is 70e-6/w + 260 l/(w + 6 nm) = 160.3 ohm, so the string is 10.26 kOhm. With the bench's 0.995 kOhm source, the string current is 0.5 V / 11.25 kOhm = 44.4 uA and vref_i is 0.456 V. The string energy is vref_i times the current times 20 ns, 0.41 pJ at tt, and the source delivers 0.44 pJ. A tap step is vref_i/64 = 7.12 mV, so 0.1 of a level step (2.3 mV) is about a third of a tap step. The first string (l 1 um, 5.27 kOhm) drew 79.8 uA and 0.67 pJ, a second (l 1.63 um, 7.89 kOhm) 56.3 uA and 0.50 pJ, and a third (l 2 um, 9.43 kOhm) 48.0 uA and 0.43 pJ. The longer units took the column's energy under 2 pJ (see the column note).

The sel lines carried most of the decoder's energy. A change of the low three code bits raises one sel line and lowers another, and each line drove eight first-level gates of 2 um2, about 0.2 pF, so the DAC's decoders and select lines took 0.31 pJ per operation at tt. The first-level switches only need their width near the top of the range, where the gate overdrive is smallest. Taps 0 to 47 (up to 0.33 V) now pass through w 2 um, l 0.25 um and the top two groups through w 3 um, l 0.35 um, so a sel line carries 5.1 um2 of gate instead of 16 um2. The off switches of a bus see at most seven tap steps across them, so the shorter channels add no leakage that matters. The smaller switches also take junction capacitance off the taps and buses, so the 0 to 32 step settles 0.7 ns sooner at ss, and the string units were lengthened from 2 to 2.2 um with that time. The sel and grp drivers, the NAND3s and the code inverters were sized down with their loads. The decoders and select lines now take 0.146 pJ per operation and the string 0.456 pJ at the source, against 0.310 and 0.491 pJ (scratch copies of the energy deck, see the column note).

The worst Thevenin resistance is near mid-scale: (5.13 k + 1 k) in parallel with 5.13 k gives 2.79 kOhm (2.58 kOhm with the 9.43 kOhm string), and the two switches add about 0.7 kOhm at 0.22 V at tt. With the first string the measured low-frequency impedance at VTH was 2.29 kOhm at code 32 at tt, against 1.53 kOhm by hand. The settling tail is slower than this resistance times the 0.52 pF on VTH (1.2 ns) because the seven other group buses, about 60 fF each, hang on taps of the same string. The AC pole of the VTH impedance gives the time constants below, and the settling time is the time constant times ln(step / 2.5 mV). They were measured with the sixteen units directly on VTH, before the line replica.

The sixteen replica share switches in parallel are about 370 Ohm at 0.05 V and 625 Ohm at 0.39 V (tt), as on the line, so VTH follows the units node within about 30 ps. In an AC test at 10 GHz, VTH shows about 45 fF against about 55 fF on CL (tt and ss), and its resistive part matches the line's to 5 %. The trim was first set by the comparator testbench, whose trip point moves by 0.1 to 0.25 mV per fF on VTH, and the 32 fF that it settled on equalled the line's estimated wiring. CW now equals the drawn line's extracted wiring plus the line's trim capacitor.

| code | corner | time constant | step | estimated settling |
|---|---|---|---|---|
| 32 | tt | 1.56 ns | 210 mV | 6.9 ns |
| 32 | ss | 1.81 ns | 210 mV | 8.0 ns |
| 63 | tt | 1.19 ns | 414 mV | 6.1 ns |
| 63 | ss | 1.62 ns | 414 mV | 8.3 ns |

The mux switches were checked in DC at V_G = 1.08 V, 0 C. At V_S = 0.45 V their pass ceiling (30 nA per square) leaves 0.287 V of overdrive at ss and 0.309 V at sf. The on-resistance at V_S = 0.45 V is 1.47 kOhm (MA) and 0.66 kOhm (MB) at ss, and 1.29 kOhm and 0.59 kOhm at sf.

## Verification

The dac testbench sweeps the 64 codes in DC and then steps the code in a transient. The TH inputs are driven through 1.2 kOhm rppd resistors with 100 ps edges, vref comes from the bench's 0.5 V through 1 kOhm, and VTH is loaded by a porcim_cmp held in reset. The DC sweep counts in Gray code and moves the one changing bit in quarter steps, because a full-swing input step costs the MOS models over 100 Newton iterations at a point. The transient steps the code from 0 to 63, 63 to 0 and 0 to 32, and VTH must stay within 2.5 mV of the DC tap of its code after each step. scripts/dac.py decodes the codes from the TH pins, checks that the taps rise strictly and prints the figures. A run took about 18 s on one core before the line replica, and was not timed since.

| figure | tt, 1.2 V, 27 C | ss, 1.08 V, 0 C | ff, 1.32 V, 85 C | ss, 1.08 V, 85 C |
|---|---|---|---|---|
| monotonic | 1 | 1 | 1 | 1 |
| tap 63 | 448.6 mV | 448.5 mV | 448.6 mV | 448.4 mV |
| tap step, mean | 7.121 mV | 7.119 mV | 7.113 mV | 7.116 mV |
| tap step, min to max | 7.112 to 7.123 mV | 7.119 to 7.120 mV | 6.816 to 7.200 mV | 7.087 to 7.125 mV |
| vref_i | 455.7 mV | 455.6 mV | 455.6 mV | 455.5 mV |
| string current | 44.5 uA | 40.9 uA | 49.0 uA | 40.7 uA |
| string energy | 0.406 pJ | 0.373 pJ | 0.446 pJ | 0.370 pJ |
| settling, 0 to 63 | 7.21 ns | 10.33 ns | 6.17 ns | 11.59 ns |
| settling, 63 to 0 | 2.61 ns | 3.25 ns | 2.52 ns | 4.14 ns |
| settling, 0 to 32 | 10.89 ns | 13.01 ns | 9.57 ns | 13.89 ns |

Every figure comes from the schematic DAC and comparator, with the mismatch samples off (signoff sim, dac bench, runs dac_tt, dac_ss, dac_ff and dac_ss85, with the deck's reltol). Settling is timed from the 50 % point of the first TH edge. The 9.43 kOhm string with the former mux gave 11.05, 12.89, 9.76 and 13.72 ns from 0 to 32 in the same four columns (runs dac_c2 and dac_ss85b), and the first string 6.95, 8.15 and 6.22 ns at tt, ss and ff. At ss and 85 C the 0 to 32 step leaves about 1.9 ns before CMPCLK, which rises about 15.8 ns after CLK there (column note, crossings). In the column the code changes at the CLK rise, and the cycle bench steps it from the far end of the range in the measured cycle. At ff and 85 C the off switches leak enough to lift tap 0 to 0.46 mV and to spread the tap steps by 5 %, which leaves the taps monotonic.

## Design failures

With the sixteen units directly on VTH, the comparator's kick-back moved VTH by about 20 mV and the line by 86 mV at the CMPCLK rise, and the first comparator decided high with the line up to 47 mV below VTH, the present one with the line 20 to 23 mV below (comparator testbench, tt). VTH then had 0.52 pF of fast capacitance where the line has about 55 fF behind which its units sit. The line replica fixed it (see the comparator note).

A first cut used 12 um switches at both levels and a 6.4 kOhm string. It settled after the 0 to 32 step only in 11.1 ns at tt, because the wide first-level switches and the unselected buses put about 1 pF on the string, which gave the VTH impedance a pole at 56 MHz. Narrower first-level switches (4 um), 8 um second-level switches and a 5.27 kOhm string brought the step to 6.7 ns at tt and 7.9 ns at ss.

Narrower first-level switches throughout (w 2 um, l 0.5 um, or w 1.5 um, l 0.25 um) sped the 0 to 32 step but slowed the 0 to 63 step from 9.95 to between 13.4 and 15 ns at ss, 0 C, because the top taps leave the least overdrive (scratch copies of the dac deck). The first level was therefore split, with the wider, longer switches on the top two groups only.

The first DC testbench solved one operating point for each code. Every point needed gmin stepping and the run took 2.5 minutes. The Gray-code sweep with quarter steps brought it to about 18 s.

The mismatch run of the dac testbench (30 samples at ss, 1.08 V, at 0 C and at 85 C) was first made before the line replica and the longer string units, and gave monotonic taps in all 60 samples. CI repeats it with the present DAC for the dac_monotonic row, and the README gives that run. Tap 63 lay between 411.8 and 414.4 mV and the smallest tap step was 6.38 mV. The settling after the 0 to 63 step grew to 9.04 to 9.26 ns at 85 C, close to the 10 ns allowed before CMPCLK, because the switches and the string are both more resistive when hot.

## Not run

The settling was not run at sf or fs, nor with the comparator clocked, so kick-back during the comparison is not part of the settling figures. The SH wiring capacitor (22 fF) is the schematic's estimate, against 22.7 fF extracted on the drawn array's SH, and was not changed. The replica's SH copy is still a single 2 um PMOS pull-up, while the retimed phase generator drives SH through two stacked 1.5 um PMOS, and it was not matched again. The decoder's switching energy was measured only in the energy bench's split. The mismatch run (dac_monotonic) was not repeated with the graded first level and the 10.26 kOhm string.
