# Phase generator

## Design

Every phase is timed from the CLK rise. CLK and a slow inverted copy of it (a 2 um long NMOS) form a short set pulse that sets the run latch. While run is high:

- a NAND of run and WEN starts the write timer, an rppd of 85 um into a 3 x 3 um cap_cmim with a slicer that snaps through a feedback PMOS. A second timer of the same kind (90 um) ends the pulse, and a NAND of the two gives WLP. WLP only pulses when WEN is high.
- an inverter drives the compute timer, a single rppd of 0.5 x 578 um with no capacitor: its own distributed capacitance sets the delay. The far end of the line clears the run latch, which ends the compute phase.

RSTL is the arm latch, set when run rises and cleared by the CS-low detector. CSF is a NAND of RSTL and run, so CS rises after the line reset begins and falls through gdrv once run falls. SH is a NOR of RSTL and run and rises once RSTL has fallen, and CMPCLK rises after a share timer (RSTL through a 270 um rppd into a NOR with run) and falls with SH at the next CLK rise.

The CS-low detector is a PMOS pair with a tail resistor and an NMOS mirror. It draws current only while the arm latch is set, run is low and CS is below VDD less a PMOS threshold, that is during the last part of the ramp. Its reference is a kick: the compute timer's driver rises at the run fall and couples through a 2.2 x 2.2 um cap_cmim into a 12 x 12 um one, about 42 mV at tt, so the detector needs no bias and no divider current.

The schematic (xschem/porcim_phase.sch) is drawn with wires and a symbol, its stages placed left to right: clock latch, run latch and line timer, write timers, arm latch with the outputs, share timer and CS-low detector.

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
| compute | 578 um | 16 of 36.125 um (RLINE[15:0]) | its own | compute end, CSF rise |
| share | 270 um | 8 of 33.75 um (RSHARE[7:0]) | gate load | SH rise to CMPCLK rise |

Each timer is drawn as a series of rppd segments, one arrayed instance, as it will be laid out. The kit's rppd is a single element with its body capacitance split between its two ends, so one long resistor would simulate as one pi section and not as a distributed line. Every segment carries its own head resistance (70e-6/w, 140 Ohm at w 0.5 um), which adds 0.3 to 0.7 % to each timer's resistance.

A distributed rppd line gives its delay from R C of one material, so the compute phase spans less between ss and ff than MOS delays would, and it needs no cap_cmim.

## Edge times

The phase bench (benches/phase.sp, schematic, signoff sim at each corner) runs phase and gdrv with the compute array (8 units at vref, 8 at ground), the comparator on CL, a 40 fF WLP load, CLK and WEN through 1 kOhm, and takes the edges of the second cycle, which writes. Times in ns from the CLK rise at the pin.

| edge | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| CMPCLK fall | 0.19 | 0.30 | 0.14 | 0.24 | 0.23 |
| SH fall | 0.36 | 0.57 | 0.26 | 0.46 | 0.44 |
| RSTL rise | 0.81 | 1.14 | 0.65 | 0.89 | 1.22 |
| CSF fall | 1.27 | 1.80 | 1.11 | 1.44 | 1.76 |
| WLP rise | 1.35 | 1.77 | 1.24 | 1.41 | 1.76 |
| CS rise | 1.61 | 2.38 | 1.35 | 1.85 | 2.26 |
| WLP fall | 2.42 | 3.36 | 2.05 | 2.60 | 2.98 |
| CSF rise | 8.75 | 10.64 | 8.55 | 8.42 | 9.93 |
| CS at 50 mV | 10.18 | 12.86 | 9.73 | 10.03 | 11.39 |
| RSTL fall | 11.80 | 15.44 | 10.94 | 12.15 | 13.35 |
| SH rise | 12.27 | 16.19 | 11.27 | 12.66 | 14.03 |
| CMPCLK rise | 13.91 | 18.03 | 12.90 | 14.16 | 15.76 |

The compute phase, from the CS rise to the CSF rise, lasts 7.2 ns at ff and 8.3 ns at ss, several times the 1.3 ns time constant of vref_i, so every count starts its share from settled units whatever the count before. WLP rises 1.24 ns after CLK at ff and ends 6 ns before CS falls. CS was between -5.0 and -1.4 mV when SH rose.

With the timers drawn in segments the phase bench (schematic, signoff sim) gave the edges below at ss and ff, against the single-resistor timers above. The distributed line ends the compute phase 0.4 ns later at ss and 2.1 ns later at ff, and RSTL no longer carries half of the share timer's body capacitance, so it rises about 0.2 ns sooner. The table above has not been rerun at tt, sf or fs, and the phases have not been retimed.

| edge | ss, one resistor | ss, segments | ff, one resistor | ff, segments |
|---|---|---|---|---|
| RSTL rise | 1.14 | 0.87 | 0.66 | 0.49 |
| CSF fall | 1.80 | 1.52 | 1.11 | 0.96 |
| WLP rise | 1.77 | 1.79 | 1.24 | 1.25 |
| CS rise | 2.38 | 2.11 | 1.35 | 1.16 |
| WLP fall | 3.36 | 3.36 | 2.05 | 2.05 |
| CSF rise | 10.64 | 11.05 | 8.55 | 10.63 |
| CS at 50 mV | 12.86 | 13.24 | 9.73 | 11.87 |
| RSTL fall | 15.44 | 15.54 | 10.94 | 12.81 |
| SH rise | 16.19 | 16.40 | 11.27 | 13.15 |
| CMPCLK rise | 18.03 | 18.30 | 12.90 | 14.90 |

The phase and gdrv energy of a cycle without a write rose from 0.68 to 0.77 pJ at ff (0.38 pJ at ss, unchanged).

In the column (function bench, tt, test mode's write cycle) the later edges come up to 0.2 ns later, from the row drivers' loads, and WLP rises 2.40 ns after CLK. The write timer starts only once WEN is high, and there WEN comes from the sequencer's register after the same CLK rise.

## Special cases

The run latch has no reset. At power-up it can start anywhere between its states, with the compute timer's line part charged, and the first cycle is then cut short and carries no decision. Three ss, 85 C mismatch samples of the levels bench showed it (in one the first run ended after 4.6 ns and that cycle had no CMPCLK rise), and at ff, 0 C the first cycle gave no WLP, so its write was lost. Every later cycle was normal. The sequencer spends its first cycles in reset, and the benches begin with an idle cycle.

## Energy

The same bench integrates the current of the phase and gdrv supplies over one cycle (1.2 V at tt): phase 0.30 pJ and gdrv 0.19 pJ in a cycle without a write, phase 0.53 pJ in one with a write. At ff they are 0.42 and 0.26 pJ.

## Design failures

The first phase generator ran a chain of five cap_cmim timers and a CS-low detector with a VDD/26 divider and a second gain stage. It met its edges, but it spent 1.48 pJ a cycle at tt, most of it in the timers' capacitors and the divider, and the column's energy was 2.79 pJ against a limit of 2 pJ. The present block keeps the run latch and the detector pair and replaces the rest: one distributed rppd line for the compute phase, two small write timers, and a capacitive kick as the detector's reference.

The share timer first had a snap feedback, an NMOS from its end node to ground gated by CMPCLK. The loop was regenerative on a node of a few femtofarads, and ngspice stopped with "timestep too small" at that CMPCLK edge in a function run at tt and in an ss, 85 C mismatch sample of the levels bench. Without the feedback the same sample runs through, with CMPCLK rising within 0.1 ns of its time with the snap and with the same 1.2 ns rise time, so the NMOS was removed.

The first netlist named the internal stack node of the set gate as its output, which shorted the gate and made the run latch follow the CLK fall. Internal stack nodes now carry their own names.

The first detector took its trip from a mirror gain of 3. The pair ran in moderate inversion at the tail current needed for speed, and the trip was 169 mV at tt.

## Not run

The trip level of the present detector was not measured on its own, with or without mismatch: the edges above show only that CS had reached 50 mV and below before RSTL fell. The phase bench has no row; it is run with `signoff sim signoff/porcim.toml phase`. The crossings (slow and cold, fast and hot at 1.08 V) were not run.
