# Sequencer

`rtl/porcim_seq.sv` registers the column's inputs and, in test mode, finds the sixteen
transitions of the column by itself. Every register is reset by RST_N (asynchronous, active
low) and clocked on the CLK rise. The column decides within the cycle in which its inputs are
given, so a decision is read at the next CLK rise.

## Ports

| port | direction | width | function |
|---|---|---|---|
| CLK | in | 1 | the column clock, 50 MHz |
| RST_N | in | 1 | asynchronous reset, active low |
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

## Functional mode

While TEST is low the inputs are registered on every CLK rise and passed to the column. PASS
and DONE are held low.

## Test mode

A TEST rise starts the sequence below, one step a cycle.

1. All sixteen rows are written with ones in one cycle (WLS all high, WEN and DIN high, no
   activation).
2. For n = 1 to 16, activations A0 to A(n-1) are driven and TH is searched by successive
   approximation, most significant bit first. A trial bit is kept when DOUT is high. After six
   decisions the code is stored as c_n.
3. PASS is set when 0 < c_1 < c_2 < ... < c_16 < 63, and DONE is set. A transition at code 0 or
   63 is taken as not found, so it clears PASS.

The whole test takes 2 synchronising cycles, one write cycle, 96 search cycles and one cycle to
set PASS and DONE. A TEST fall or a reset at any point returns the sequencer to functional mode
with PASS and DONE low, and the codes are kept until the next test.

## Verification

The function testbench (`benches/function.sp`) co-simulates the sequencer in Verilator through
ngspice's d_cosim (vlnggen) with the whole transistor column. Icarus (ivlng) stopped advancing
there once the sequencer's outputs changed (see the column note), so Verilator stands in.
The self-checking logic bench around the model, the reset test and the OpenROAD flow are not
built yet and stand in `signoff/pending`.
