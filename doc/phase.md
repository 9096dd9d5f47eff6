# Phase generator

## Design

Every phase is timed from the CLK rise. CLK and a slow inverted copy of it (a 2 um long NMOS) form a short set pulse that sets the run latch. While run is high:

- a NAND of run and WEN starts the write timer, an rppd of 85 um into a 3 x 3 um cap_cmim with a slicer that snaps through a feedback PMOS. The feedback PMOS (MPSNAP) draws from VDD through a PMOS gated by the NAND's output (MPSNAPEN), so it lets go when the run ends and the slicer's NMOS resets write_on without a fight. A second timer of the same kind (90 um) ends the pulse, and a NAND of the two gives WLP. WLP only pulses when WEN is high.
- an inverter drives the compute timer, a single rppd of 0.5 x 560 um with no capacitor: its own distributed capacitance sets the delay. The far end of the line clears the run latch, which ends the compute phase.

RSTL is the arm latch, set when run rises and cleared by the CS-low detector. CSF is a NAND of RSTL and run, so CS rises after the line reset begins and falls through gdrv once run falls. SH is a NOR of run and a copy of RSTL delayed by two inverters, so SH rises a fixed delay after RSTL has fallen and falls at once with the next run. CMPCLK is a NOR of run and the share timer's end (RSTL through a 260 um rppd), buffered by two inverters, and it falls at the next CLK rise.

The CS-low detector is a PMOS pair with a tail resistor and an NMOS mirror. It draws current only while the arm latch is set, run is low and CS is below VDD less a PMOS threshold, that is during the last part of the ramp. Its reference is a kick: the compute timer's driver rises at the run fall and couples through a 3 x 3 um cap_cmim into a 12 x 12 um one, about 80 mV at tt, so the detector needs no bias and no divider current. When CS falls below the reference, the mirror's output (det_out) rises and a 2 x 0.5 um NMOS clears the arm latch against its weak keeper. An NMOS with its gate on CS holds the arm latch set while CS is above an NMOS threshold, so RSTL cannot fall during the early part of the ramp.

The schematic (xschem/porcim_phase.sch) is drawn with wires and a symbol, its stages placed left to right: clock latch, run latch and line timer, write timers, arm latch with the outputs, share timer and CS-low detector. The RSTL delay sits left of the SH gate and the CMPCLK buffer right of its NOR.

| port | function |
|---|---|
| CLK | cycle start on the rise, the fall is not used |
| WEN | WLP pulses only when WEN = 1 |
| CS | compute switch gate, sensed by the CS-low detector |
| CSF | to gdrv, low while the compute phase runs |
| WLP | write pulse |
| RSTL | line reset, from the CLK rise until the detector trips |
| SH | share switches, after the detector trip |
| CMPCLK | comparator clock, after SH and the share timer |

## Timers

| timer | rppd (w 0.5 um) | segments | capacitor | sets |
|---|---|---|---|---|
| set pulse | none, a 0.15 / 2 um NMOS | | gate and junction | set pulse width |
| write start | 85 um | 2 of 42.5 um (RSTART[1:0]) | cap_cmim 3 x 3 um | WLP rise, 1.2 ns or later at ff |
| write stop | 90 um | 3 of 30 um (RSTOP[2:0]) | cap_cmim 3 x 3 um | WLP width |
| compute | 560 um | 16 of 35 um (RLINE[15:0]) | its own | compute end, CSF rise |
| share | 260 um | 8 of 32.5 um (RSHARE[7:0]) | gate load | RSTL fall to CMPCLK rise |
| SH delay | none, a 0.15 / 1 um NMOS | | gate load | RSTL fall to SH rise |

Each timer is drawn as a series of rppd segments, one arrayed instance, as it will be laid out. The kit's rppd is a single element with its body capacitance split between its two ends, so one long resistor would simulate as one pi section and not as a distributed line. Every segment carries its own head resistance (70e-6/w, 140 Ohm at w 0.5 um), which adds 0.3 to 0.7 % to each timer's resistance.

A distributed rppd line gives its delay from R C of one material, so the compute phase spans less between ss and ff than MOS delays would, and it needs no cap_cmim. The delay of such a line goes with the square of its length.

## Retiming

The cycle bench gave no figure at ss before the retiming. At 0 C DOUT crossed 19.86 ns after CLK, so with the flip-flop's 0.22 ns setup the decision came after 20 ns, and at 85 C count 1 at code 7 (3.4 mV below the threshold) was decided high. The cycle was cut by shortening the turn-off and share phases, not the compute phase.

| phase at ss (phase bench) | budget | before | after |
|---|---|---|---|
| CS rise to CSF rise (compute) | | 9.02 ns | 9.18 ns |
| CSF rise (compute end) | 6 ns | 11.14 ns | 10.86 ns |
| CSF rise to RSTL fall (turn-off) | 4 ns | 4.62 ns | 3.07 ns |
| RSTL fall to CMPCLK rise (share) | 3 ns | 2.79 ns | 2.44 ns |
| CMPCLK rise | | 18.55 ns | 16.37 ns |

### Compute timer

The compute phase was kept as long as before. In the pedestal bench at ss (count 16 after a cycle at count 0) the units still lie 0.62 mV from their row level when the ramp starts, while 0.01 LSB on the line asks for about 0.25 mV on every unit, and MC alone needs 6.6 ns to get there (see the compute cell note). A shorter compute timer would therefore have traded accuracy for time.

CSF now falls through a 0.15 / 0.5 um NMOS instead of a 0.15 / 2 um one, so CS rises about 0.45 ns earlier at ss and 0.35 ns after RSTL at ff. The line was shortened from 578 to 560 um to give that time back to the cycle: (560 / 578)^2 = 0.94 of its delay, about 0.5 ns of the 9 ns at ss. The CKICK and detector gates added to run and to the line's driver take some of it again. The same deck with a 20 ps step gives these compute phases (CS rise to CSF rise).

| corner | before | after |
|---|---|---|
| tt | 8.04 ns | 8.09 ns |
| ss | 9.01 ns | 9.21 ns |
| ff | 7.87 ns | 7.89 ns |
| sf | 7.56 ns | 7.69 ns |

### CS-low detector

Before the retiming the detector took 2.6 ns at ss from CS at 50 mV to the RSTL fall. Near a 40 mV reference CS falls along the exponential tail of the ramp, about 0.1 V/ns at ss, so the pair switches slowly. Its output can only rise to about the tail node, near 0.5 V at ss, and there a 1 x 1 um clear NMOS barely outran the keeper at 0 C. Five changes shorten this.

| change | before | after | reason |
|---|---|---|---|
| RTAIL | 55 um | 20 um | tail current 32 uA peak at tt, 14 uA before |
| MPDETRUN, MPDETARM | w 0.3 um | w 1 um | small drop at the larger tail current |
| MNCLEAR | 1 / 1 um | 2 / 0.5 um | outruns the keeper with 0.4 V on its gate at ss, 0 C |
| MPARMA, MPARMB | w 0.3 um | w 1 um | arm_b rises at once after the clear |
| CKICK | 2.2 x 2.2 um | 3 x 3 um | reference 69 mV at ss, 80 mV at tt, 93 mV at ff (40, 47 and 55 mV before) |

The larger reference puts the crossing where CS still falls faster and gives the pair up to 70 mV of overdrive once CS is near ground. The tail's charge per cycle rises only from 31 to 36 fC at tt, because it now conducts for a shorter time. With a 20 ps step RSTL falls 0.99 ns after CS reaches 50 mV at ss, 0.65 ns at tt and 0.45 ns at ff, and CS lies between -6.3 and -3.8 mV at every corner when RSTL falls, because the gate driver's hold has closed by then.

### SH stage

SH used to be a NOR with 0.6 um PMOS on RSTL directly. It rose 0.70 ns after RSTL at ss and took 1.35 ns from 10 to 90 %, so the share switches turned fully on late. SH now comes from a NOR with 1.5 um PMOS, whose RSTL input passes two inverters, the second with a 0.15 / 1 um NMOS. SH rises from 10 to 90 % in 0.62 ns at ss and 0.38 ns at ff. The delay keeps the gap between the reset switch opening and the share switches closing, which is smallest at ff. The table gives the gap between the 50 % points and between the points where RSTL falls and SH rises through 0.3 V (20 ps step).

| corner | RSTL fall to SH rise, 50 % | at 0.3 V |
|---|---|---|
| tt | 0.44 ns | 0.31 ns |
| ss | 0.63 ns | 0.47 ns |
| ss, 85 C | 0.70 ns | 0.52 ns |
| ff | 0.35 ns | 0.24 ns |
| sf | 0.49 ns | 0.36 ns |
| fs | 0.60 ns | 0.44 ns |

### Share timer and CMPCLK

The share timer must last until CL has settled to 0.02 LSB (0.45 mV). The slowest case is a line with units at both ends of the range (count 8), where charge moves between units through two share switches of about 36 kOhm (ss), not the all-ones line (count 16), where every unit moves together. The share timer's rppd was shortened from 270 to 260 um, and its NOR now has 0.3 um gates and drives one small inverter, so share_end carries less load. CMPCLK then rises 0.25 ns after CL has settled at ss, 85 C, the slowest case. The table comes from the phase bench deck with a 20 ps step and the comparator held in reset, times from the SH rise.

| corner | CL settled, count 8 | CL settled, count 16 | CMPCLK rise |
|---|---|---|---|
| tt | 0.70 ns | 0.49 ns | 1.43 ns |
| ss | 1.09 ns | 0.74 ns | 1.73 ns |
| ss, 85 C | 1.32 ns | 0.90 ns | 1.56 ns |
| ff | 0.5 ns | 0.49 ns | 1.33 ns |
| sf | 0.87 ns | 0.59 ns | 1.36 ns |
| fs | 0.90 ns | 0.74 ns | 1.48 ns |

At ff, 85 C the line droops by about 0.075 mV/ns after it has settled, through the off switches, so its settling is given to the nearest 0.1 ns.

The two inverters after the CMPCLK NOR (the last p 1.2 um, n 0.6 um) make the edge sharp: 0.10 ns from 10 to 90 % at ss, against 1.23 ns before. The comparator therefore starts at the point where the line is sampled. The slow edge was one of the two causes of the wrong decision at fs, 85 C in the column note.

### Cycle

The cycle bench (scripts/cycle.py, schematic leaves and the extracted array) decides all four of its cases right at every corner. These runs had the StrongARM comparator of the first column. The README gives the CI run with the present comparator.

| corner | 0 C | 85 C |
|---|---|---|
| tt | 13.50 ns | 14.15 ns |
| ss | 17.54 ns | 17.35 ns |
| ff | 11.67 ns | 12.46 ns |
| sf | 14.25 ns | 14.48 ns |
| fs | 15.12 ns | 15.61 ns |

Before the retiming the bench gave no figure at ss (see above). The count 1 line now lies 1.6 mV higher at ss (46.9 mV against 45.3 mV), so the bench took codes 6 and 8 for count 1, with 5.3 and 8.6 mV of input, where it took codes 6 and 7 with 3.7 and 3.3 mV before. Its slowest case at ss, 0 C is count 1 at code 8, where DOUT falls.

At fs, 85 C, where count 1 at code 9 was decided high with 3.6 mV of input before, the count 1 line now lies at 54.5 mV, so code 9 leaves 8.0 mV and code 7 leaves 5.8 mV. The bench therefore did not repeat the small input of that case.

### Rows that depend on the timing

These rows were run with the retimed block and the StrongARM comparator (signoff sim, schematic leaves and the extracted array).

| row | limit | figure | corner |
|---|---|---|---|
| pedestal | at most 0.25 LSB | 0.092, 0.174, 0.077, 0.166, 0.104 LSB | tt, ss, ff, sf, fs |
| levels_history | at most 0.25 LSB | 0.024 LSB | ff |
| write_skew | 1 | 1, WLP 1.27 ns after CLK | ff |
| levels | at most 0.25 LSB | 0.015 LSB, 0.010 LSB | ss, ff |
| range_margin | at least 2 codes | 3.42 codes, 3.89 codes | ss, ff |
| energy | at most 2 pJ | 1.933 pJ | tt |

## Edge times

The phase bench (benches/phase.sp, signoff sim at each corner) runs phase and gdrv with the extracted compute array (8 units at vref, 8 at ground), the comparator on CL, a 40 fF WLP load, CLK and WEN through 1 kOhm, and takes the edges of the second cycle, which writes. Times in ns from the CLK rise at the pin.

| edge | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| CMPCLK fall | 0.29 | 0.53 | 0.22 | 0.40 | 0.40 |
| SH fall | 0.31 | 0.46 | 0.23 | 0.38 | 0.38 |
| RSTL rise | 0.56 | 0.87 | 0.44 | 0.64 | 0.85 |
| CSF fall | 0.72 | 1.16 | 0.59 | 0.87 | 1.01 |
| CS rise | 1.02 | 1.68 | 0.80 | 1.24 | 1.42 |
| WLP rise | 1.41 | 1.83 | 1.29 | 1.47 | 1.81 |
| WLP fall | 2.49 | 3.46 | 2.12 | 2.65 | 3.08 |
| CSF rise | 9.25 | 10.86 | 8.67 | 8.79 | 10.11 |
| CS at 50 mV | 10.42 | 13.15 | 9.69 | 10.78 | 11.72 |
| RSTL fall | 10.97 | 13.93 | 9.99 | 11.56 | 12.48 |
| SH rise | 11.43 | 14.57 | 10.33 | 12.04 | 13.05 |
| CMPCLK rise | 12.70 | 16.37 | 11.70 | 13.24 | 14.44 |

CS was between -3.8 and -2.8 mV when SH rose. The write timers were not changed, and WLP rises 1.29 ns after CLK at ff (1.25 ns before). CMPCLK now falls after SH at the CLK rise (0.53 against 0.46 ns at ss), through its two inverters, and still 0.22 ns or more before RSTL rises.

The same bench before the retiming, at ss and ff:

| edge | ss, before | ss, after | ff, before | ff, after |
|---|---|---|---|---|
| RSTL rise | 0.86 | 0.87 | 0.49 | 0.44 |
| CSF fall | 1.51 | 1.16 | 0.95 | 0.59 |
| CS rise | 2.12 | 1.68 | 1.19 | 0.80 |
| CSF rise | 11.14 | 10.86 | 8.99 | 8.67 |
| CS at 50 mV | 13.19 | 13.15 | 10.03 | 9.69 |
| RSTL fall | 15.76 | 13.93 | 11.08 | 9.99 |
| SH rise | 16.45 | 14.57 | 11.47 | 10.33 |
| CMPCLK rise | 18.55 | 16.37 | 13.27 | 11.70 |

The bench's print step of 0.5 ns also caps ngspice's time step, and across an edge a step of that size moves the later edges by up to about 0.2 ns against a 20 ps step. The figures under Retiming come from the bench's deck with a 20 ps step, as the cycle bench uses. Before the retiming the bench stopped at tt with "timestep too small" at 16.8 ns (node vref). It runs through now.

## Special cases

The run latch has no reset. At power-up it can start anywhere between its states, with the compute timer's line part charged, and the first cycle is then cut short and carries no decision. Three ss, 85 C mismatch samples of the levels bench showed it (in one the first run ended after 4.6 ns and that cycle had no CMPCLK rise), and at ff, 0 C the first cycle gave no WLP, so its write was lost. Every later cycle was normal. The sequencer spends its first cycles in reset, and the benches begin with an idle cycle.

## Energy

The phase bench integrates the current of the phase and gdrv supplies over one cycle (1.2 V at tt): phase 0.33 pJ and gdrv 0.24 pJ in a cycle without a write, phase 0.56 pJ in one with a write. With a 20 ps step the phase supply takes 0.332 pJ at tt without a write, against 0.298 pJ before. Variants with one change each put about 0.02 pJ of the rise in the detector and about 0.01 pJ in the wider SH gate. The energy bench gave 1.933 pJ at tt, against 1.897 pJ before, both with the StrongARM comparator and the 7.89 kOhm string (the column note has the present figure). With the phase generator on its own supply the energy bench puts 0.55 pJ per operation in it, with the write.

The write timers took 0.142 pJ of a write cycle at tt (phase bench deck with a 20 ps step and the groups of the block on supplies of their own, scratch). When the run ends, the NAND's output rises and the start timer's capacitor charges slowly, so MNSTART turned on along that ramp while MPSNAP still held write_on high, and the two fought for about 2 ns. MPSNAPEN (0.6 / 0.13 um) now cuts the feedback's supply as soon as the NAND's output rises, which brings the write timers to 0.101 pJ. The start slicer still snaps through it while the pulse is being timed, and WLP rises 13 ps later at tt and ff and 20 ps later at ss (20 ps step). The WLP buffer was made smaller (p 1.2 um, n 0.6 um, from 1.6 and 0.8 um) after the row drivers' select gates were halved. With both changes the phase bench at tt puts 0.523 pJ in the block in a cycle with a write and 0.330 pJ in one without, and 0.203 pJ in the gate driver (run phase_tt_c3). The energy bench puts 0.493 pJ per operation in the block, of which 0.098 pJ in the write timers and 0.063 pJ in the WLP buffer (scratch copy of run en_c3, see the column note).

With the same print step the phase bench gives WLP from 1.44 to 2.55 ns after CLK at tt, 1.91 to 3.42 ns at ss and 1.30 to 2.15 ns at ff (runs phase_tt_c3, phase_ss_c3, phase_ff_c3), and the write_skew row takes WLP 1.27 ns after CLK at ff (run skew_ff). In the phase bench deck with a 20 ps step, the feedback's enable and the gate driver's half-current bias together moved the RSTL fall and the CMPCLK rise by 0 ns at tt, 32 ps earlier at ss and 8 ps later at ff (scratch).

## Design failures

The first phase generator ran a chain of five cap_cmim timers and a CS-low detector with a VDD/26 divider and a second gain stage. It met its edges, but it spent 1.48 pJ a cycle at tt, most of it in the timers' capacitors and the divider, and the column's energy was 2.79 pJ against a limit of 2 pJ. The present block keeps the run latch and the detector pair and replaces the rest: one distributed rppd line for the compute phase, two small write timers, and a capacitive kick as the detector's reference.

The share timer first had a snap feedback, an NMOS from its end node to ground gated by CMPCLK. The loop was regenerative on a node of a few femtofarads, and ngspice stopped with "timestep too small" at that CMPCLK edge in a function run at tt and in an ss, 85 C mismatch sample of the levels bench. Without the feedback the same sample runs through, with CMPCLK rising within 0.1 ns of its time with the snap and with the same 1.2 ns rise time, so the NMOS was removed. The present CMPCLK buffer has no feedback.

MPSNAPEN was first drawn on the route of write_on_b to MPSNAP's gate, which joined that gate and MPSNAPEN's body to write_gate. The netlist was compared device by device with the one before, and the PMOS now sits clear of the route with its own labels.

The first netlist named the internal stack node of the set gate as its output, which shorted the gate and made the run latch follow the CLK fall. Internal stack nodes now carry their own names.

The first detector took its trip from a mirror gain of 3. The pair ran in moderate inversion at the tail current needed for speed, and the trip was 169 mV at tt.

In the retiming, a larger tail current alone (RTAIL down to 12 um) brought the RSTL fall only 0.5 ns earlier at ss, because the 1 x 1 um clear NMOS still barely outran the keeper. A minimum-length clear NMOS (1 / 0.13 um) let RSTL fall 1 ns later than the 1 / 1 um one at ss, 0 C, with 0.55 V on its gate, which points to a higher threshold at minimum length.

The first retimed detector had no hold on CS. In the phase bench at sf, RSTL fell 0.03 ns after CSF rose, and CS was still at 0.72 V when SH rose. ngspice had taken one 0.5 ns step across the run fall, and the arm latch came out of that step cleared, while with a 10 ps step arm_b stayed within 19 mV of ground. Other sizes of the arm latch moved the failure to tt or to ff at 0 C. The NMOS on CS now holds arm_b low until CS is below an NMOS threshold, and the phase bench then ran correctly at every corner with print steps of 0.3 to 0.7 ns. With a 1 ns step the bench at ff, 0 C still let RSTL fall early.

## Not run

The trip level of the detector was not measured on its own, with or without mismatch. The pair and the mirror keep their areas (3 um2 a device), so by hand the offset's sigma stays near 3.7 mV (2.2 mV um for the PMOS and 3.9 mV um for the NMOS thresholds) and the five-sigma trip lies between about 50 and 90 mV at ss, which the edges above do not show. The phase bench has no row and is run with `signoff sim signoff/porcim.toml phase`. The crossings (slow and cold, fast and hot at 1.08 V) were not run. The levels mismatch run and the function bench were not run with the retimed block.
