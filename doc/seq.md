# Sequencer

`rtl/porcim_seq.sv` registers the column's inputs and, in test mode, finds the sixteen
transitions of the column by itself. Every register is clocked on the CLK rise and cleared by
a synchronised copy of RST_N. The column decides within the cycle in which its inputs are
given, so a decision is read at the next CLK rise.

## Ports

| port | direction | width | function |
|---|---|---|---|
| CLK | in | 1 | the column clock, 50 MHz |
| RST_N | in | 1 | reset, active low, asserted asynchronously and released through two registers |
| TEST | in | 1 | test mode while high (tester pin, synchronised by two registers) |
| A_IN, WLS_IN | in | 16 each | activations and row selects in functional mode |
| WEN_IN, DIN_IN | in | 1 each | write enable and write data in functional mode |
| TH_IN | in | 6 | threshold code in functional mode |
| DOUT | in | 1 | the column's decision (1: line above threshold) |
| TSEL | in | 4 | selects the transition read on TCODE (0 for a count of 1) |
| A, WLS, WEN, DIN, TH | out | as above | the column's inputs, registered |
| TCODE | out | 6 | transition code c_n for n = TSEL + 1 |
| PASS | out | 1 | all sixteen transitions found in order |
| DONE | out | 1 | the test mode has finished |

## Reset

RST_N clears the two registers of the reset synchroniser at once, and their output clears every
other register of the sequencer, TEST's synchroniser included. All outputs therefore fall
through the reset tree alone, with no CLK edge needed. When RST_N rises, a one is
shifted through the synchroniser, so the registers leave reset just after the second CLK rise
and never close to an edge. Inputs are first registered at the third rise, and a test started
with TEST already high writes the rows after the fifth rise.

| register | bits | reset by |
|---|---|---|
| reset_sync | 2 | RST_N |
| test_sync | 2 | reset_sync[1] |
| state, count, step, code | 2, 4, 3, 6 | reset_sync[1] |
| A, WLS, WEN, DIN, TH, PASS, DONE | 42 | reset_sync[1] |
| codes | 16 x 6 | reset_sync[1] |

## Functional mode

While TEST is low the inputs are registered on every CLK rise and passed to the column. PASS
and DONE are held low.

## Test mode

A TEST rise starts the sequence below, one step a cycle.

1. All sixteen rows are written with ones in one cycle (WLS all high, WEN and DIN high, no
   activation).
2. For n = 1 to 16, activations A0 to A(n-1) are driven and TH is searched by successive
   approximation, most significant bit first. A trial bit is kept when DOUT is high. After six
   decisions the code is stored as c_n. DOUT only sets the trial bit of the search register
   and bit 0 of c_n, because TH always equals the kept code with the trial bit set. This keeps
   the late decision off the wide multiplexers of the code store.
3. PASS is set when 0 < c_1 < c_2 < ... < c_16 < 63, and DONE is set. A transition at code 0 or
   63 is taken as not found, so it clears PASS.

The whole test takes 2 synchronising cycles, one write cycle, 96 search cycles and one cycle to
set PASS and DONE. A TEST fall or a reset at any point returns the sequencer to functional mode
with PASS and DONE low. A TEST fall keeps the codes until the next test, and a reset clears them.

## Verification

The function testbench (`benches/function.sp`) co-simulates the sequencer in Verilator through
ngspice's d_cosim (vlnggen) with the whole transistor column. Icarus (ivlng) stopped advancing
there once the sequencer's outputs changed (see the column note), so Verilator stands in.
The wrapper (`benches/porcim_function.sv`) holds RST_N low until its first counted CLK rise
(RESET_CYCLES = 1, 3 before the synchroniser), so the test mode's write still falls on the CLK
rise at 120 ns, where the deck measures the phase edges. `tests/test_function_wrapper.py` runs
the wrapper in Icarus around a behavioural column, which reads the cells as unknown until they
are written and decides 15 ns after each rise. It ends with ok = 1 within the deck's 2.9 us,
and the wrapper's outputs at every CLK rise equal those of the previous sequencer and wrapper.
The transistor function bench was not rerun with this sequencer.

### Logic bench

The logic bench (seqbench, `benches/seqbench.sv` run by `scripts/seqbench.py`) simulates the
sequencer with the real-number column model (`model/porcim_model.sv`) in Icarus, with CLK at
50 MHz and the model's typical parameters. The script compiles with `iverilog -g2012`, runs
`vvp`, and prints `failures = N` for the logic_bench row. A missing simulator or source, a
compile error, a non-zero exit or a log without exactly one summary line fails the bench. Every
failed check is printed with its time. The testbench changes its inputs and reads the outputs
at the CLK fall, and the model takes the sequencer's registered outputs 1 ns after the rise, as
the column's phases do.

The expected transition codes are found without the sequencer's search. All rows are written
with ones through functional mode, the model's `line` is read for every count, and c_n is the
highest code whose tap (code / 64 of vref_i, the model's own tap) lies below level n less the
comparator offset, found by comparing every code from 1 to 63. The column around the sequencer is
a stand-in of the testbench's own (`benches/seq_column.sv`): the product model, whose line the
testbench shifts count by count to plant column faults, decided by the model's own rule. The
testbench checks that each planted shift gives the codes it aims at.

| phase | checked |
|---|---|
| reset | every output low while RST_N is low, functional mode from the third rise after the release |
| functional mode | 64 cycles of random inputs appear on A, WLS, WEN, DIN and TH one CLK rise later, PASS and DONE low |
| nominal test | one write cycle (WLS all high, WEN and DIN high, A low), 96 search cycles, PASS low until DONE, then PASS and DONE high and TCODE equal to c_n for TSEL 0 to 15, with the functional inputs ignored |
| level out of order | level 1, 8 or 15 raised two taps above the next level: TCODE equal to c_n, PASS low, DONE high |
| level below tap 1 | c_1 = 0, PASS low, DONE high |
| level above tap 63 | c_16 = 63, PASS low, DONE high |
| TEST fall after DONE | functional mode from the third CLK rise after the fall, PASS and DONE low, codes kept |
| TEST fall mid-search | functional mode from the third CLK rise after the fall, PASS and DONE low |
| reset mid-search | outputs cleared at once, functional mode after the synchroniser, then a whole test that passes |

The bench gave 0 failures, and 102 with the planted fault `tests/faults/seq_last_bit.patch`
(each code stored without the search's last decision) applied to a copy (runs of
`scripts/seqbench.py` on this sequencer). With the model's typical parameters the codes c_1 to
c_16 are 8, 11, 14, 18, 21, 24, 28, 31, 34, 37, 41, 44, 47, 50, 54 and 57.

### Reset test

The reset testbench (`benches/porcim_reset.sv`, run by `scripts/seqreset.py` in Icarus) starts
with RST_N and every other input unknown, lowers RST_N, and releases it 3.7 ns after the third
CLK rise. From the release on it drives the inputs and records every output bit that is unknown
(X or Z) at a CLK rise. The functional run drives random inputs for 70 cycles and asserts RST_N
once more between two rises, where every output must read 0 within 1 ns. The test run raises
TEST at the release, takes DOUT from a behavioural column whose cells are unknown until
written (`benches/column_stub.sv`, which the function wrapper's Icarus test also uses), waits for DONE, reads all sixteen codes through TSEL and returns to functional mode.
Its DONE and PASS must be high. The figure `seqreset.unknown_outputs` is the number of unknown
output bits, summed over both runs, and a failed compile, a missing line or an unfinished run
prints no figure.

### Layout flow

`scripts/seqflow.sh` runs the stock OpenROAD flow (ORFS) on the sequencer with
`flow/config.mk` and `flow/constraint.sdc`, in the run folder, on two cores. It times the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a 5 % derate early and
late on cells and nets and a hold margin of 0.05 ns. Once the clock tree is built, the SDC is
read again and timing is repaired with propagated clocks. `flow/report.tcl` then reads the
routed block and its extracted parasitics and prints the worst setup and hold slack of each
corner and the antenna count. `scripts/seqflow.py` adds the detailed router's DRC markers, the
antenna nets and the KLayout DRC markers into `seqflow.violations`, and takes the worse of
setup and hold at each corner as `seqflow.slack_slow_ns` and `seqflow.slack_fast_ns`. The
flow's LVS is not run. The whole bench takes about 3 minutes on two cores (run dc1).

Density fill is made in two passes. The flow places decap cells ahead of the plain fill cells,
for the Activ density, and its own metal fill uses `flow/fill.json`, the platform's rules with
shapes down to 1 um and 0.42 um from wiring on Metal1 to Metal3 (0.42 um between fill shapes on
Metal2 and Metal3). After `finish`, the PDK's KLayout filler adds Activ, GatPoly and metal fill
to `6_final.gds`, which is the GDS that the KLayout DRC checks and the flow hands over. The
filler fills only inside an EdgeSeal ring, so `flow/seal_frame.py` draws a 10 um EdgeSeal frame
around the die before the fill and removes it afterwards.

Port budgets count from the mean clock arrival at the registers (signoff's `at_mean_arrival`),
so the column's CLK is taken at the tree's mean latency.

| ports | constraint |
|---|---|
| A, WLS, WEN, DIN, TH | valid from 0 to 0.5 ns after the CLK rise (output delay 19.5 ns, hold 0) |
| TCODE, PASS, DONE | output delay 5 ns, hold 0 |
| A_IN, WLS_IN, WEN_IN, DIN_IN, TH_IN | input delay 0 to 10 ns, launched at the previous rise |
| TSEL | input delay 0 to 5 ns |
| DOUT | input delay 11.0 to 17.8 ns, driven by sg13g2_inv_4 |
| RST_N, TEST | false paths into their synchronisers |
| other inputs, all outputs | driven by sg13g2_buf_4, 10 fF load |

DOUT's window comes from the column. The comparator drives DOUT through an inverter of
sg13g2_inv_4's sizes, so that cell is DOUT's driving cell. Loaded with the synthesised
sequencer's 58.5 fF of inputs and 100 um of Metal2, DOUT crosses mid-rail at the latest 17.65 ns
after CLK at ss, 0 C and 17.58 ns at ss, 85 C, with edges of at most 0.15 ns (cycle bench on the
schematic leaves, run cyc_b2). The budget of 17.8 ns takes the later crossing and leaves 0.15 ns
for the column's wiring, which is not extracted. The driving cell's own delay into the port's
net is counted on top of it, which errs on the safe side. DOUT holds its decision until the next
CMPCLK rise, at least 11.7 ns after CLK. The earlier budget of 18.0 ns was built from a crossing
at 17.5 ns with about 2 fF on DOUT and assumed a sg13g2_buf_4 behind it. Under the sequencer's
load the comparator's NAND latch, which then drove DOUT directly, crossed at 17.91 ns with a
0.60 ns edge (run cyc_base), so the comparator was given its output inverter.

### Results

Run dc1 is `signoff sim signoff/porcim.toml seqreset seqflow` on this sequencer, and run flow1
is `signoff sim signoff/porcim.toml seqflow` with DOUT's present budget (17.8 ns, driven by
sg13g2_inv_4). The flow's figures come from the routed, filled and extracted layout. The block
holds 1,069 cells on 0.063 mm2 of die at 41 % utilisation, with 18,746 um2 of cells besides fill
(run f1).

| row | limit | figure | status |
|---|---|---|---|
| logic_reset | at most 0 | 0 unknown output bits (run dc1) | met |
| flow_violations | at most 0 | 0 (routing, antenna and KLayout, run flow1) | met |
| flow_slack_slow | at least 0 ns | 0.037 ns (setup 0.037, hold 0.243, run flow1) | met |
| flow_slack_fast | at least 0 ns | 0.101 ns (setup 0.310, hold 0.101, run flow1) | met |

The slow corner's worst path is a column input (A or WLS), which must settle within 0.5 ns of
the CLK rise. With the budget of 18.0 ns and a sg13g2_buf_4 on every input the same flow gave
0.042 ns slow and 0.104 ns fast (run flow0). The flow places an input buffer (sg13g2_buf_1) at
DOUT and two more on the way to the code store. The worst path from DOUT, into a bit of the
code store, has 0.781 ns of setup slack at the slow corner and 1.642 ns at the fast one (the
routed block of run flow1 read again in OpenROAD, `report_checks -from DOUT`), so DOUT could
cross as late as about 18.58 ns at the slow corner.

The density rules took three steps. With the flow's fill alone, 11 whole-layout density
markers remained (Activ, GatPoly, Metal1 to Metal5, run f1). The PDK's filler and the denser
metal fill left only the global Activ density, at 31.7 % against 35 %, because Activ fill keeps
1.0 um from NWell and so fits only around the cell rows (runs fill/r2 to fill/r6). Decap cells
in place of plain fill cells in the rows then met it (run dc1). The fill's coupling is not in
the timed parasitics, because the PDK filler's shapes exist only in the GDS. With DOUT's budget
first taken as 19.5 ns, the path from DOUT into bit 0 of the code store missed at the slow corner
by 0.318 ns, and before TH and code took DOUT as a last OR term the flow gave -0.869 ns at the
slow corner and -0.043 ns at the fast one (runs final and flow2). The flow's LVS was not run.
