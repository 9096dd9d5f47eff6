# Column

## Design

`netlist/porcim_column.spice` joins the leaves into the analog IP. It is written by hand and
includes the compute array, `netlist/porcim_carray.spice`. The
reference pin VREF is the on-chip node vref_i. It feeds the sixteen row drivers and the threshold
string, and carries no decoupling beyond its wiring, because a capacitor behind the bench's
1 kOhm source slows the units' charging more than it holds the node (design review M3).

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | core supply and ground |
| VREF | in | 0.5 V reference through the source's own impedance (1 kOhm at the bench) |
| CLK | in | 50 MHz clock, every phase is timed from its rise |
| A0 to A15 | in | activations, one a row |
| WLS0 to WLS15 | in | row selects for a write |
| WEN, DIN | in | write enable and write data |
| TH0 to TH5 | in | threshold code, TH0 the least significant bit |
| DOUT | out | 1 when the line lies above the threshold, held until the next decision |

A cycle writes the selected rows while WEN is high, settles every unit on its row's level,
opens the compute switches under the gate driver's ramp, shares the units onto the line and
compares. The decision is latched before the next CLK rise, where the sequencer reads it.

## Line levels

With n units at vref_i the line settles to n vref_i C_u / (16 C_u + C_par), plus the share
switches' own charge. When SH rises, each share switch draws its channel charge from T and CL,
which lifts every level by about 37 mV at tt (schematic, levels bench). That charge falls as the
level rises, because the channel's overdrive falls, so it shows as a gain error of a few percent
and a small bow. It also keeps the first level well above tap 0.

| figure (levels bench, tt, schematic) | value |
|---|---|
| level step (LSB) | 22.09 mV |
| level 0 | 37.5 mV |
| level 16 | 390.8 mV |
| largest distance from the fit | 0.008 LSB |

## Design failures

**Comparator kick-back on a floating line.** In the cycle bench at tt the decision stayed high
with 4.8 mV and 6.4 mV of input at counts 1 and 16. At the CMPCLK rise the tail's rise couples
through the input pair onto both inputs. CL moved by about 52 mV and VTH by about 25 mV, because
only about 60 fF of the line is fast (each unit capacitor sits behind its share switch's 38 kOhm)
while VTH carries the replica capacitors directly. The fix is in the comparator and the DAC's
replica (see their notes). With both fixes the cycle bench decides correctly at tt, in 14.9 ns at 0 C and 15.7 ns at 85 C.

**Energy.** The energy bench gave 2.79 pJ per operation at tt against the 2 pJ limit. A run with
each block on its own supply put 1.48 pJ in the phase generator (RC timers and their slicers'
crowbar current), 0.49 pJ in the gate driver (hold timer and bias leg), 0.8 pJ in the threshold
string and 0.1 pJ in the comparator. The phase generator was rebuilt around one distributed rppd
line and a capacitive detector reference, and the gate driver samples its bias and times its hold
with a small replica (see their notes). The energy bench now gives 1.448 pJ at tt.

**Bench cost.** A PSP transistor costs about 10 us of ngspice time per Newton iteration, so a
20 ns cycle of the whole column (about 750 transistors) costs about 12 s at tt. A transient step
cap of 20 ps (ngspice takes the print step as the largest step) had doubled that, and every
column bench now uses a print step of 0.5 ns. The function bench (about 140 cycles) takes more
than 30 minutes a corner, so its time limit is 90 minutes.

**Sequencer clocked twice.** The function bench's adc_bridge had an unknown band between 0.3
and 0.7 VDD, so CLK passed through an unknown state at every edge and the registers were
clocked twice. Both thresholds are now at VDD/2.

**Icarus under d_cosim.** With the sequencer in Icarus (ivlng), the co-simulation stopped
advancing at the first cycle in which the sequencer's outputs changed, while the same code ran
to the end in Icarus alone and in the column without its outputs connected. The sequencer now
runs in Verilator through ngspice's vlnggen. Verilator hands an 8-bit output over before a
32-bit one whatever their declared order, and a 40-bit output came back garbled, so the wrapper
has two outputs of at most 32 bits and the deck lists their nodes in Verilator's order. The
mapping was checked in a scratch deck against the sequencer's known outputs (the write cycle's
WLS0 and WEN, the first trial's TH5, and the activations eight counts into the test).

**Runs stopped by the integrator.** With gear integration the function bench stopped at tt with
"timestep too small" and no node named, at 254.06 ns, while CMPCLK rose through the share timer's
snap feedback in a search cycle of the test mode. One of the thirty ss, 85 C mismatch samples of
the levels bench stopped in the same way at a CMPCLK edge, naming VREF. The same decks ran past
that point with reltol 1e-4, with trap integration, with 2 fF on the share timer's end node, or
without the snap feedback. The feedback was removed (see the phase generator's note), and the
function bench also integrates with trap, which ran it at tt in 24 minutes with ok = 1.

**First cycle after power-up.** The levels bench first took the line at the n-th CMPCLK rise of
the run. Three ss, 85 C mismatch samples had no CMPCLK rise in their first cycle, because the run
latch started between its states at the operating point, and every level after it was taken one
cycle late. At ff, 0 C the same cut-short first cycle gave no WLP at all, so the all-ones write
of the cycle bench was lost and count 16 read as count 1. The levels, history, energy and cycle
benches now begin with an idle cycle before the write, take each sample at the CMPCLK rise inside
its own cycle, and fail when a cycle has no rise.

**Wrong decision at fs, 85 C (open).** In the cycle bench at fs, 85 C, count 1 against code 9
decides high, although the line was 3.6 mV below the threshold when sampled at the 10 % point of
the CMPCLK rise. A rerun of that deck with the comparator's nodes saved shows two causes. CMPCLK
rises slowly (about 1.2 ns from 10 to 90 %), so the StrongARM starts about 0.5 ns after the
sample, and the line has risen 2.5 mV more by then, leaving about 1 mV of input. At the start of
the evaluation the kick-back then lifts CL by about 42 mV and VTH by about 36 mV, so the replica
leaves a 6 mV differential error, which the 1 mV input cannot outweigh. The comparator bench,
with the line's and string's impedances but its own sharp clock, gives -0.1 mV at this corner.
A faster CMPCLK edge, a longer share time and a closer replica are the candidates. The cycle row
stays pending.

**Lost mismatch samples (open).** In the levels mismatch run of the CI run, two of the sixty
samples gave no value. In the ss, 0 C sample 5 the operating point failed (gmin and source
stepping), the transient started from it, and the bench's digital vector sources then stayed
unknown, so every bridge drove VDD/2 and no row was ever written. In the ss, 85 C sample 9
ngspice stopped with "timestep too small" at 214.6 ns, naming VREF. Both rows stay pending. A
nodeset of the latches' power-up states (or a start without the operating point) and trap
integration in the column benches are the next steps.
