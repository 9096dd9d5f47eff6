# porcim

porcim is a 16-row charge-domain compute-in-memory column for a binary-weight inference
accelerator, in IHP SG13G2 with sg13_lv devices, for a supply of 1.08 to 1.32 V and 0 to 85 C.
Each row holds an 8T bitcell whose read port ANDs the stored weight with the row's activation.
A compute switch charges the row's cap_cmim unit capacitor to ground or to the 0.5 V reference,
and opens under a controlled gate ramp (Sheu and Hu, "Switch-Induced Error Voltage on a Switched
Capacitor", Section II). At ss the ramp returns little of the reference unit's channel charge,
and the pedestal row is met because the steps of the units at vref_i and at ground largely cancel
(pending, ramp-tracking). Share switches then merge the sixteen units onto the column line, and
a comparator with a PMOS-input integrating first stage and a StrongARM-type latch judges the
line against a tap of a 6-bit rppd resistor string fed from the same reference. The main figure
is a 17-level transfer, 0 to 16 active products. The specification names a PMOS-input
StrongARM. Its first stage was replaced because no StrongARM sizing held the offset at the bottom
of the range (design review F4).

```
VREF --(1 kOhm, bench)--+-- vref_i -----------------------------+
                         |                                       |
A[i]   -> rowdrv[i] -> AL[i]                 dac: 64 rppd units, 8x8 mux <- TH[5:0]
WLS[i] -> rowdrv[i] -> WL[i]                      VTH with a cap_cmim line replica
DIN, WEN -> wrdrv -> BL, BLB                                     |
bitcell[i]: D[i] = AL[i] if W = 1, else 0                        v
carray: D[i] -MC- T[i] =C_u= VSS, T[i] -MS- CL ------------> cmp (INP) -> NAND SR latch -> DOUT
        CS <- gdrv (ramped fall)      WLP, RSTL, SH, CMPCLK <- phase <- CLK, CS-low detector
seq (SystemVerilog): registers the inputs; test mode writes ones, steps the count, searches TH
```

## Results

The compute array is drawn (layout/porcim_carray.tcl), and every bench simulates it as its
capacitance extraction. Every other leaf is simulated from its schematic with the kit's wire-load
estimates, so the rows that ask for an extracted layout are met on schematic leaves with the
extracted array, not on an extracted column. Each further leaf is judged alone in
`signoff/leaves.toml` once it is drawn; until then its rows and its layout stand in
`signoff/pending`. The transfer at tt (levels bench, C2):

![transfer at tt](doc/transfer_tt.png)

| row | limit | figure | corner | netlist | status |
|---|---|---|---|---|---|
| levels | at most 0.25 LSB | 0.013 LSB (tt 0.013), threshold at code 32 | fs | schematic leaves, extracted array | met |
| carray_levels | at most 0.25 LSB | 0.034 LSB | tt | extracted array alone | met |
| levels_mismatch | at most 0.5 LSB | 0.015 LSB, worst of 60, threshold at code 32 | ss, 0 C, sample 19 | schematic leaves, extracted array | met |
| levels_mismatch_stretch | at most 0.35 LSB | 0.015 LSB, as above | ss, 0 C | schematic leaves, extracted array | met (stretch) |
| levels_monotonic | 1 | 1 in all 60 samples | ss, 0 and 85 C | schematic leaves, extracted array | met |
| dac_monotonic | 1 | 1 in all 60 samples | ss, 0 and 85 C | schematic | met |
| comparator_offset | reported, sigma | 1.74 mV at 0 C, 2.07 mV at 85 C | ss | schematic leaves, extracted array | reported (stretch) |
| pedestal | at most 0.25 LSB | 0.185 LSB (tt 0.113) | ss | schematic leaves, extracted array | met |
| hold_margin | at least 120 mV | 388 mV, worst of 150 | ff, 1.08 V, 85 C | schematic | met |
| cycle | at most 20 ns | 17.87 ns | ss, 0 C | schematic leaves, extracted array, DOUT into 75.4 fF | met |
| cycle_stretch | at most 10 ns | 11.81 ns at best | ff, 0 C | schematic leaves, extracted array | missed (stretch) |
| energy | at most 2 pJ | 1.766 pJ, with the pins | tt | schematic leaves, extracted array | met |
| function_typ | 1 | 1 | tt | schematic leaves, extracted array | met |
| function | 1 | 1 at every corner | every corner | schematic leaves, extracted array | met |
| model | at most 0.15 LSB | 0.101 LSB (tt 0.066) | fs | model against schematic leaves, extracted array | met |
| logic_bench | 0 | 0 failures | tt | RTL with the model, Icarus | met |
| logic_reset | 0 | 0 unknown output bits | tt | RTL, Icarus | met |
| flow_violations | 0 | 0 | slow, fast | routed sequencer | met |
| flow_slack_slow | at least 0 ns | 0.037 ns | slow | routed sequencer | met |
| flow_slack_fast | at least 0 ns | 0.101 ns | fast | routed sequencer | met |
| comparator_offset_low (project) | at most 3 mV sigma | 2.07 mV | ss, 85 C | schematic leaves, extracted array | met |
| comparator_offset_high (project) | at most 3 mV sigma | 1.51 mV | ss, 85 C | schematic leaves, extracted array | met |
| comparator_offset_mid (project) | at most 3 mV sigma | 1.71 mV | ss, 85 C | schematic leaves, extracted array | met |
| range_margin (project) | at least 2 codes | 3.24 codes | ss | schematic leaves, extracted array | met |
| range_margin_mismatch (project) | at least 2 codes | 3.15 codes, worst of 60 | ss, 0 C, sample 10 | schematic leaves, extracted array | met |
| levels_history (project) | at most 0.25 LSB | 0.022 LSB, threshold at code 32 | ff | schematic leaves, extracted array | met |
| write_skew (project) | 1 | 1 | ff | schematic leaves, extracted array | met |
| leaves_dac_monotonic | 1 | 1 at every corner | every corner | schematic DAC alone | pending, not drawn |
| leaves_comparator_offset | reported | -1.67 to -2.03 mV | every corner | schematic comparator alone | reported, not drawn |
| leaves_hold_margin | at least 120 mV | 403 mV (no mismatch) | ff, 1.08 V, 85 C | schematic bitcell alone | pending, not drawn |

Every figure comes from C5, the CI run of commit 3376b8c (`.ci/run` on a clean clone with an
empty HOME, 8 cores, 2026-12-26), which ended SIGNOFF PASS on porcim and carray and SIGNOFF OPEN
on leaves, whose only open items are its undrawn leaves. C6 and C7, the CI runs of commits e3c2bb9
and 7a98a0b, gave the same figures to the last digit. The energy counts the charge that the
40 inputs and CLK draw through the kit's inverters, and is 2.094 pJ at full activity (a write
that flips a cell, a code step between 0 and 63, all sixteen activations toggling). The cycle is
timed at 0 and 85 C at each corner, with DOUT driving the sequencer's 58.5 fF of cell inputs and
an estimated 100 um of Metal2. The crossings of the operating window (`make crossings`) are
recorded in the column note, the ramp sweep in the gate driver note.

Every row that is not met, and every part not built yet, stands in `signoff/pending` with its
reason. CI prints that list. The datasheet (`doc/datasheet.md`) gives every row with its minimum,
typical and maximum over the corners, and the main curves.

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means
that everything that failed is on the pending list). It also needs ngspice 45 with the kit's
OSDI models, xschem, Magic (the array's layout script and extraction), KLayout with its Python
module as `$PYTHON_EXE` (the kit's DRC and LVS, the layout rule script and the layout picture),
Verilator 5 (for d_cosim through ngspice's vlnggen), Icarus Verilog (the model, the sequencer's
benches and reset test), the OpenROAD flow scripts at `$FLOW_HOME` with OpenROAD and Yosys (the
sequencer's layout flow), and Python 3 with pytest and matplotlib, which `make` installs with pip
where they are missing. The PDK is found under
`$PDK_ROOT/ihp-sg13g2`.

| command | what it does |
|---|---|
| `make` | netlists the leaves, draws the array, runs the levels bench at typical and plots the transfer to `build/transfer_tt.png` |
| `make layout` | runs the array's Magic script to `build/layout/porcim_carray.gds` and the project's LU.b and wide-line spacing check on it |
| `make check` | the tests under `tests/`, then `signoff run` on `signoff/carray.toml`, `signoff/leaves.toml` and `signoff/porcim.toml`, whole |
| `make ramp-sweep` | the gate driver's bias resistor swept at ss and ff (pedestal against ramp rate) |
| `make history` | the history bench at every corner (CI runs ff alone) |
| `make crossings` | every block's shortest bench once at six crossings of the operating window, tabled in `build/crossings/crossings.md` (`JOBS=N` sets the runs at a time, nproc by default) |
| `make sweep` | the model bench at every corner, then the full threshold sweep (64 codes against 17 counts) on the model |
| `make datasheet` | the datasheet's plots, from the last `make signoff` and fresh phase, ramp and model sweeps |
| `make doc/carray_layout.png` | the layout picture of the array note |
| `.ci/run` | installs what CI uses, prints `signoff/pending`, runs `make check` and prints its wall time |

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and their symbols |
| `netlist/` | the compute array and the column, SPICE written by hand above the leaves |
| `layout/` | the compute array's Magic script and its picture script |
| `rtl/` | the sequencer |
| `model/` | the column's real-number SystemVerilog model |
| `flow/` | the sequencer's ORFS configuration, constraints, hooks and timing report |
| `benches/` | ngspice testbenches, the stimulus typed out by `benches/vectors.py`, the d_cosim wrapper of the function testbench, and the model's and sequencer's SystemVerilog testbenches |
| `scripts/` | measurement, sweep and plotting code, tested under `tests/` |
| `tests/` | the tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the two configurations, the locked limits (copies) and the pending list |
| `doc/` | the datasheet, block notes, the design review and the design failures |

## Bench cost

Core-minutes of each bench in C7, the CI run of commit 7a98a0b (`.ci/run` on a clean clone with
an empty HOME, 8 cores, SIGNOFF PASS on porcim and carray, SIGNOFF OPEN on leaves with only its
undrawn leaves open), summed from the time spans of its run folders' files, faults included.

| bench | runs | core-minutes | a run |
|---|---|---|---|
| levels | 65 | 125.8 | 1.93 |
| function | 5 | 50.8 | 10.16 |
| comparator | 60 | 41.4 | 0.69 |
| cycle | 10 | 29.7 | 2.97 |
| dac | 60 | 14.6 | 0.24 |
| model | 5 | 9.5 | 1.91 |
| fault rowdrv_pass_length (model row) | 5 | 9.3 | 1.85 |
| leaves: comparator, dac, hnm | 15 | 7.4 | 0.49 |
| history | 1 | 6.4 | 6.40 |
| energy | 1 | 4.4 | 4.39 |
| seqflow | 1 | 4.0 | 4.02 |
| fault gdrv_mirror_length (pedestal row) | 5 | 2.0 | 0.40 |
| pedestal | 5 | 1.9 | 0.39 |
| carray | 5 | 1.4 | 0.27 |
| hnm | 150 | 1.2 | 0.01 |
| write_skew | 1 | 0.6 | 0.63 |
| seqbench, seqreset, fault seq_last_bit | 3 | 0.0 | 0.01 |

The whole run came to 310 core-minutes and 47 minutes of wall time on 8 cores. C7 changed
documents alone, so its decks are those of C6 (commit e3c2bb9), which took 258 core-minutes and
38 minutes. The time of a run therefore varies by a fifth between CI runs on this machine. Either
figure is more than the 240
core-minutes that a 2-core machine has in CI's 120 minutes, and far above the 170 that leave room
for the other leaves' extraction, so it stands in the pending list (ci-time). Against C4 (223
core-minutes) the comparator bench gained its mid-scale search (29 cycles in place of 19), the
cycle bench its count 8 cases and probe (22 cycles in place of 14), the levels bench its mixed
weights (2 % more iterations), and the leaves configuration came in. The function bench writes
its pattern in two cycles and stops at its report, 126 cycles in place of 145.

Three ways to cut the cost per run were measured on one levels run and not taken (run folders
e1, ffa to ffe, nodec): a 0.2 ns step cap cut the Newton iterations by 10 % at ff, with the
levels within 0.17 mV, but a 0.2 ns cap had stopped the levels bench at ff with timestep too
small before; KLU cut the run by 3.5 to 5.6 %, with the levels within 0.13 mV, but the kit marks
it as unreliable; abstol 1e-10 with vntol 10 uV cut 3 % more. Taking the DAC's decoders out of
the transistor netlist cut a levels run by 9 %, and they are about half of the devices of the
comparator and dac benches; moving them into the sequencer, with their energy counted in the
energy bench, is the change of architecture that can bring the run near 170 core-minutes.
