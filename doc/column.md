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

| figure (levels bench, tt, schematic leaves and extracted array, CI run C2) | value |
|---|---|
| level step (LSB) | 23.26 mV |
| level 0 | 32.8 mV |
| level 16 | 404.9 mV |
| largest distance from the fit | 0.010 LSB |

The line level moves with the threshold code in use, so these figures hold at code 32, where the
levels bench holds the threshold in every cycle. Levels judged at the codes that decide them were
not measured.

## Energy

The energy bench (benches/energy.sp) integrates the supply and the reference source over seventeen
operations. Each writes a row so that its cell flips, moves the code (the first two between 63
and 0) and drives a new set of activations drawn with a fixed seed, and energy_pj is their mean.
The bench drive (benches/energy_drive.spice) feeds every input pin and CLK through the kit's
sg13g2_inv_1, the output stage of the sequencer's sg13g2_dfrbp_1, from the integrated supply, so
the pins and the drivers' own junctions are counted. The ideal sources that feed the inverters'
inputs are not. The bench also prints the same seventeen operations without the write
(energy_nowrite_pj) and four operations at full activity (energy_max_pj), which no row gates.
Each of the four flips the cell of row 0, steps the code between 0 and 63 and toggles all
sixteen activations, with every other row at 1, so every weight is 1 in the cycles with every
activation on.

| step | energy_pj | energy_nowrite_pj | energy_max_pj | run |
|---|---|---|---|---|
| pins through 1 kOhm rppd from ideal sources | 1.974 | 1.719 | | en_base |
| pins and CLK through sg13g2_buf_1 | 2.115 | 1.846 | 2.457 | en_pins |
| pins and CLK through sg13g2_inv_1 | 2.057 | 1.796 | 2.374 | en_inv |
| write slicer, gate driver bias, DAC mux and decoders, 10.3 kOhm string | 1.784 | 1.561 | 2.058 | en_c1 |
| row select gates, DAC group drivers | 1.759 | 1.554 | 2.035 | en_c2 |
| WLP buffer, DAC code inverters, gate driver bias enable | 1.746 | 1.544 | 2.021 | en_c3 |

Every figure comes from the schematic leaves with the extracted array at tt (signoff sim). The
buffer's first stage made the first drive 0.06 pJ dearer than the flip-flop's output stage that
it stands for, so the inverter was kept. The bench now runs 840 ns, and run en_c3 took 4.4 minutes on one
core with a second run on the machine.

The split below comes from scratch copies of the energy deck with every block, and groups inside
the phase generator, the gate driver and the DAC, on supplies of their own. The first column is the
deck of en_pins with its pins left out, the second that of en_c3. The string is counted at the
0.5 V source, and the remaining reference charge goes to the units.

| block (pJ per operation, tt, with the write) | before | after |
|---|---|---|
| comparator | 0.249 | 0.249 |
| phase generator | 0.551 | 0.493 |
| of it, write timers and WLP | 0.219 | 0.161 |
| gate driver | 0.248 | 0.210 |
| of it, bias leg | 0.106 | 0.070 |
| DAC decoders and select lines | 0.310 | 0.146 |
| threshold string | 0.491 | 0.456 |
| reference into the units | 0.023 | 0.023 |
| row and write drivers, bitcells, DOUT load | 0.105 | 0.104 |
| input pins and CLK | | 0.067 |
| total | | 1.747 |

The phase generator's write slicer no longer fights its own feedback when the run ends, the gate
driver runs its bias at half the current into a mirror of twice the ratio, and the DAC's first
level has a third of its gate area on the select lines (see their notes). The string was lengthened
only as far as the faster mux allows, so the DAC settles as before. The row drivers' select NAND and
the WLP buffer were made smaller, which takes 0.017 pJ off the WLP line.

The rows that the changes touch were run once after the last change (signoff sim, schematic
leaves and the extracted array), against the figures of the README (CI run C3).

| row | limit | before | after | corner | run |
|---|---|---|---|---|---|
| energy | at most 2 pJ | 1.974 pJ, 2.057 pJ with the pins | 1.746 pJ | tt | en_c3 |
| levels | at most 0.25 LSB | 0.011 LSB worst (fs) | 0.0112 LSB, 0.0082 LSB | ff, ss | lev_ff, lev_ss |
| range_margin | at least 2 codes | 3.27 codes | 5.01 codes, 3.23 codes | ff, ss | lev_ff, lev_ss |
| pedestal | at most 0.25 LSB | 0.181 LSB (ff 0.064) | 0.185 LSB (ff 0.052) | ss | ped_ss, ped_ff |
| dac_monotonic | 1 | 1 | 1 (no mismatch) | ss | dac_ss |
| cycle | at most 20 ns | 17.72 ns | 17.72 ns at 0 C, 17.62 ns at 85 C | ss | cyc_ss |
| write_skew | 1 | 1 | 1, WLP 1.27 ns after CLK | ff | skew_ff |

The phase bench at tt (run phase_tt_c3) gives CMPCLK 12.78 ns after CLK and puts 0.523 pJ in
the phase generator with a write and 0.203 pJ in the gate driver. The DAC's 0 to 32 step settles
in 13.01 ns at ss, 0 C (12.89 ns before), and in 13.89 ns at ss, 85 C (13.72 ns before, runs dac_ss
and dac_ss85). The 0.2 LSB pedestal margin kept for the other leaves' extraction still
holds at ss. With the comparator's output inverter and DOUT's 75.4 fF added, CI run C5 gave
1.766 pJ with the write, 1.564 pJ without it and 2.094 pJ at full activity, and every row of the
column at every corner and in the mismatch run was met (README).

## Cycle

The cycle testbench (`scripts/cycle.py`, the cycle row) times one write, share and compare at
50 MHz, from the CLK rise to the moment the sequencer's register can take DOUT. The column's
target is 18 ns at ss on the schematic leaves, inside the row's 20 ns.

DOUT carries the sequencer's load in every column testbench: a kit cparasitic of 75.4 fF, typed
into `benches/column_drive.spice` by `benches/vectors.py` (the comparator testbench has the same
capacitor). The sequencer, synthesised with the kit's slow Liberty, hangs 22 cell inputs on DOUT,
58.5 fF, and the wire to its pin is taken as 100 um of Metal2 at 0.169 fF/um, the kit's value for
the OpenROAD flow, which adds 16.9 fF. The routed sequencer puts an input buffer (sg13g2_buf_1)
on DOUT, so that in the present layout flow the column sees only about 7 fF with the block's own
wiring (run flow0). The column is sized for the synthesised load, which holds whether or not the
flow buffers its ports. Driving the load added 0.020 pJ per operation at tt, measured before the energy changes above
(1.973 against 1.993 pJ, runs en_final and en_b2).

A probe run first takes the line levels at counts 1, 8 and 16, each in the second of two cycles
at the same count, and the level step is their least-squares slope. For each level the testbench
takes the highest code below it and the lowest code above it that lie at least a quarter of a
level step away (about 5.9 mV), so that the comparator's systematic offset of about -2 mV still
leaves more than 3.5 mV of input past its trip point. Each of the six cases is a measured cycle
after a cycle at the far code, 63 ahead of a decision high and 0 ahead of a decision low, so DOUT
must change and the DAC takes its largest step to the measured code. At count 8 the step from
code 0 crosses half the string, which is the DAC's slowest step (12.9 ns to 2.5 mV at ss, 0 C in
the DAC note). The measured cycle also writes a 1 into its highest active row, which the cycle
before cleared, so the count holds only if the write reaches the unit in time.

The line and the threshold are sampled when CMPCLK passes 10 % of its swing, and a case fails
when its input is less than a quarter of a level step, when it lies on the wrong side, or when
DOUT does not end the cycle at the expected level. cycle_ns is the slowest case, from the CLK
rise at the pin to DOUT's mid-rail crossing plus the setup time of the kit's sg13g2_dfrbp_1 at
DOUT's 20 to 80 % edge, from the Liberty file of the corner's supply. The testbench also prints
the latest crossing (dout_ns) and the slowest edge (dout_slew_ns), which set DOUT's budget in the
sequencer's constraints.

| figure (schematic leaves, extracted array) | ss, 0 C | ss, 85 C | ff, 0 C | ff, 85 C |
|---|---|---|---|---|
| cycle_ns | 17.89 ns | 17.82 ns | 11.84 ns | 12.68 ns |
| DOUT crossing, latest | 17.65 ns | 17.58 ns | 11.75 ns | 12.60 ns |
| DOUT edge, slowest | 0.146 ns | 0.153 ns | 0.058 ns | 0.065 ns |
| slowest case | count 16, code 56, high | count 16, code 56, high | count 16, code 57, high | count 16, code 59, low |
| smallest input | 6.26 mV (count 8) | 7.03 mV (count 8) | 7.26 mV (count 16) | 6.36 mV (count 16) |
| level step | 23.76 mV | 23.75 mV | 22.70 mV | 22.73 mV |

The ss figures come from run cyc_b2 and the ff figures from run cyc_ff. At ss the count 16
cases are the slowest by about 0.15 ns, because the comparator's PMOS pair has the least
overdrive at the top of the range. The count 8 cases after the DAC's half-range step decide
within 0.05 ns of the count 1 cases, so the DAC's settling does not set the cycle.

CI run C5, with the energy changes and this load together, gave 17.87 ns at ss, 0 C and 17.81 ns at
85 C, 13.64 and 14.37 ns at tt, 11.81 and 12.64 ns at ff, 14.48 and 14.82 ns at sf and 15.42 and
16.00 ns at fs, and the function testbench passed at every corner with the same load.

## Design failures

**Comparator kick-back on a floating line.** In the cycle bench at tt the decision stayed high
with 4.8 mV and 6.4 mV of input at counts 1 and 16. At the CMPCLK rise the tail's rise couples
through the input pair onto both inputs. CL moved by about 52 mV and VTH by about 25 mV, because
only about 60 fF of the line is fast (each unit capacitor sits behind its share switch's 38 kOhm)
while VTH carries the replica capacitors directly. The fix is in the comparator and the DAC's
replica (see their notes). With both fixes the cycle bench decides correctly at tt, in 14.9 ns at 0 C and 15.7 ns at 85 C.

**Energy.** The energy bench first gave 2.79 pJ per operation at tt against the 2 pJ limit. A run
with each block on its own supply put 1.48 pJ in the phase generator (RC timers and their slicers'
crowbar current), 0.49 pJ in the gate driver (hold timer and bias leg), 0.8 pJ in the threshold
string and 0.1 pJ in the comparator. The phase generator was rebuilt around one distributed rppd
line and a capacitive detector reference, and the gate driver samples its bias and times its hold
with a small replica (see their notes), which gave 1.448 pJ. That bench never wrote a row or
changed the code. Run as the specification's cycle it gave 2.06 pJ, and longer string units, the
retimed phase generator and the two-stage comparator brought it to 1.973 pJ (see Energy).

**Pins left out of the energy.** The energy bench drove the 40 inputs and CLK from ideal sources
through 1 kOhm rppd, so the charge of the pins came from outside the integrated supply. A run
with a meter at each pin put 0.056 pJ there, and the row was met by 1.3 % only without it. With
every pin and CLK driven by the kit's inverter from the integrated supply the bench gave 2.057 pJ
(run en_inv), over the limit. The circuit changes in Energy brought it back to 1.746 pJ.

**Bench cost.** A PSP transistor costs about 10 us of ngspice time per Newton iteration, so a
20 ns cycle of the whole column (about 750 transistors) costs about 8 s at tt on one core. A
levels run at tt took 21,400 iterations over 6,094 time points (823 rejected) and spent 82 % of
its 162 s loading the devices (run lev_tt_acct, one core). ngspice takes the print step as the
largest step, and the cycle bench still printed at 20 ps: with a 0.1 ns cap it reads 17.725 ns
at ss, 0 C against 17.755 ns, in 2.1 minutes against 4.8 (runs cyc_new, cyc_old). A reltol of
2e-3 cut a levels run by 9 % and moved level 16 by 0.4 mV (run lev_tt_rt2), and was not taken.
The function bench (about 140 cycles) takes 12 to 17 minutes a corner, so its time limit is 90
minutes.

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

**Wrong decision at fs, 85 C.** In the cycle bench at fs, 85 C, count 1 against code 9 decided
high, although the line was 3.6 mV below the threshold when sampled at the 10 % point of the
CMPCLK rise. CMPCLK then rose in about 1.2 ns from 10 to 90 %, so the StrongARM started about
0.5 ns after the sample, when the line had risen 2.5 mV more, and its kick-back lifted CL about
6 mV more than VTH. The phase generator now buffers CMPCLK to a 0.1 ns edge, and the two-stage
comparator replaced the StrongARM. The cycle bench decides all its cases right at every corner.
Its count 1 line now lies higher, so at fs, 85 C it takes codes with 5.8 and 8.0 mV of input and
does not repeat the 3.6 mV case.

**Lost mismatch samples.** In the first column's CI run two of the sixty levels mismatch samples
gave no value. In the ss, 0 C sample 5 the operating point failed and the bench's digital sources
stayed unknown, so no row was ever written. In the ss, 85 C sample 9 ngspice stopped with
"timestep too small" at 214.6 ns. The column benches now start the phase generator's latches and
DOUT from their idle state by nodeset and integrate with trap. A later pedestal run at ff stopped
with "timestep too small" at a CLK edge under trap, so the project's options also set xmu = 0.45,
which damps trap's point-to-point ringing. At tt the levels lie within 0.49 mV of gear at reltol
1e-4 with it and within 0.66 mV without (runs lev_tt_xmu, lev_tt_base, lev_tt_ref). The levels
mismatch run then gave a value in all 60 samples, worst 0.029 LSB, monotonic, and a range margin
of at least 3.23 codes (run lev_mm, schematic leaves and the extracted array, before the last
comparator sizing).
Trap then stopped at the CS ramp's start in one ss mismatch sample of the levels bench and in the
function bench at ss. A 0.2 ns step cap ran both through, but the next CI run stopped the levels
bench at ff at 68.5 ns, naming VREF. With a 0.1 ns cap the levels bench runs at ff (0.011 LSB,
against 0.0135 LSB with no cap; runs lev_ff_cap1, lev_ff_nocap). The history bench, which trap
had stopped at 928 ns at ff, runs with the same cap at 0.0239 LSB against 0.0231 LSB under gear
at reltol 1e-4 (run hist_ff_cap1), and no longer needs gear.

**Late decisions at ss.** With the two-stage comparator and the phase generator before its
retiming, the function bench at ss found all 16 transitions but failed its timing check, because
DOUT crossed mid-rail 0.1 ns before two CLK rises (run function_ss). After the retiming it passed
(run function_ss2).

**Cycle inputs at the trip point.** The cycle testbench first took, for each level, the nearest
codes that left 2 mV of input measured from zero, while the comparator trips at about -2.1 to
-2.7 mV. A case decided low could then lie within 1 mV of the trip point, so its nearly
metastable decision set the figure, and only counts 1 and 16 were timed, so the DAC's slowest
step never fell in a timed cycle. The testbench now keeps a quarter of a level step on each side
of the level and times count 8 after the half-range step as well (see Cycle above).

**DOUT under the sequencer's load.** Every column testbench loaded DOUT with a minimum inverter
of about 2 fF, while the synthesised sequencer puts 58.5 fF of cell inputs on it. With the 75.4 fF
load and the present criteria the NAND latch, which drove DOUT directly, gave 18.32 ns at ss,
0 C with a 0.60 ns edge (run cyc_base). The comparator now drives DOUT through an inverter, which
gave 17.89 ns (run cyc_b2, see the comparator note).

## Range margin

The levels bench prints the range margin in codes at both ends, from the measured vref_i: level
0 against tap 0 and level 16 against tap 63. The share switches' charge lifts every level, so the
margin at the top was the smaller one at ff. Two changes centre the range. The string's longer
units raise vref_i from 0.42 to 0.44 V, which lifts the taps more than the levels, and a 20.6 fF
cap_cmim on CL (xtrim, 3.65 um square) lowers the level gain. The DAC's replica of the line
carries the same trim. The project rows range_margin and range_margin_mismatch hold the margin to
two codes at every corner and in every sample of the ss mismatch run.

## Crossings

The crossings of the operating window put the transistor corners against the opposite passives
and the far ends of supply and temperature. `make crossings` (scripts/crossings.py) runs the
shortest bench of every block once at six of them, without mismatch (signoff sim with `--samples
0`), from a configuration of its own under build/crossings that takes the project's cells, benches
and spice options. The netlist is the schematic leaves with the extracted array. Every bench runs
at the crossing's own supply and temperature, the cycle bench too (its row times 0 and 85 C at
each corner) and the hold margin bench too (its row sits at 1.08 V, 85 C), because a crossing is a
single point of the window. Each figure is judged against the limit of the row it stands for. The
comparator offset and the phase generator's edges have no limit and are reported. The compute
phase runs from the CS rise to the CSF rise, and CMPCLK is timed from the CLK rise at the pin, both
in the phase bench. The ss, 1.08 V, 0 C crossing with wcs passives is also the locked ss corner,
and its figures repeat those of the CI run C5 (cycle 17.87 ns, pedestal 0.185 LSB, range margin
3.24 codes).

| crossing | levels (LSB) | range margin (codes) | pedestal (LSB) | compute phase (ns) | CMPCLK after CLK (ns) | cycle (ns) | dac monotonic | comparator offset (mV) | hold margin (mV) | write skew | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | at most 0.25 | at least 2 | at most 0.25 | reported | reported | at most 20 | at least 1 | reported | at least 120 | at least 1 | |
| ss_wcs_cold (ss, 1.08 V, 0 C, wcs passives) | 0.009 | 3.24 | 0.185 | 9.20 | 16.10 | 17.87 | 1 | -1.67 | 470 | 1 | every figure met |
| ss_wcs_hot (ss, 1.08 V, 85 C, wcs passives) | 0.010 | 3.29 | 0.195 | 9.09 | 15.80 | 17.81 | 1 | -1.77 | 446 | 1 | every figure met |
| ss_bcs_hot (ss, 1.08 V, 85 C, bcs passives) | 0.021 | 3.98 | 0.179 | 7.25 | 13.40 | 15.72 | 1 | -1.94 | 446 | 1 | every figure met |
| ff_bcs_low_hot (ff, 1.08 V, 85 C, bcs passives) | 0.010 | 5.00 | 0.092 | 7.87 | 12.45 | 13.57 | 1 | -1.40 | 403 | 1 | every figure met |
| ff_wcs_high_cold (ff, 1.32 V, 0 C, wcs passives) | 0.009 | 4.74 | 0.003 | 8.92 | 12.90 | 13.80 | 1 | -1.83 | 499 | 1 | every figure met |
| ff_bcs_low_cold (ff, 1.08 V, 0 C, bcs passives) | 0.013 | 4.87 | 0.117 | 7.45 | 11.50 | 12.89 | 1 | -2.48 | 428 | 1 | every figure met |
| worst | 0.021 (ss_bcs_hot) | 3.24 (ss_wcs_cold) | 0.195 (ss_wcs_hot) | 7.25 to 9.20 | 11.50 to 16.10 | 17.87 (ss_wcs_cold) | 1 (every crossing) | -2.48 to -1.40 | 403 (ff_bcs_low_hot) | 1 (every crossing) | |

Run cross_final (commit 3376b8c, the design of CI run C5 with the energy changes and DOUT's load,
schematic leaves with the extracted array, six runs at a time) gave a value for every bench at
every crossing, and every judged figure met its limit, so no row was added. The cycle, the range
margin and the pedestal are tightest at ss with wcs passives, as at the locked corners, the levels
at ss with bcs passives and the hold margin at ff, 1.08 V, 85 C. At the crossing where the earliest
CMPCLK meets the slowest settling (ff, 1.08 V, 85 C, bcs passives) CMPCLK rose 12.45 ns after CLK,
while VTH settled to 2.5 mV in 10.23 ns after a half-range code step (dac bench, settle_ns), and
the cycle bench decided its six cases right in 13.57 ns. At ff, 1.08 V, 0 C with bcs passives
CMPCLK came 11.50 ns after CLK against 9.59 ns of DAC settling. The shortest compute phase, 7.25 ns
at ss, 85 C with bcs passives, left the units within 1.01 mV of their row level when the ramp
began (pedestal bench, settle_mv), and the largest distance was 1.07 mV at ss, 85 C with wcs
passives.

The comparator's offset without mismatch, the worst of its three common modes, lies between
-1.40 and -2.48 mV, most negative at the low common mode at ff, 1.08 V, 0 C with bcs passives.
Where it passes 2 mV the comparator bench's correct_2mv figure, which no row judges, is 0 (four of
the six crossings). The write skew case kept the old row at every crossing. The cycle bench adds
the register's setup time from the kit's Liberty file of the crossing's supply, so the ff
crossings at 1.08 V carry the slow library's 0.22 ns.

An earlier run, xr2 (commit 88514e1, before the energy changes and DOUT's load), also met every
figure, with the cycle at 17.72 ns and the pedestal at 0.193 LSB at worst.

Not run at the crossings: the mismatch samples, the history, energy, function and model benches,
the sf and fs corners against either passive corner, ss at 1.32 V and ff at 1.32 V, 85 C with wcs
passives.
