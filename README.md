# porcim

porcim is a 16-row charge-domain compute-in-memory column for a binary-weight inference
accelerator, in IHP SG13G2 with sg13_lv devices, for a supply of 1.08 to 1.32 V and 0 to 85 C.
Each row holds an 8T bitcell whose read port ANDs the stored weight with the row's activation.
A compute switch charges the row's cap_cmim unit capacitor to ground or to the 0.5 V reference,
and opens under a controlled gate ramp, so that most of its channel charge returns to the driven
node (Sheu and Hu, "Switch-Induced Error Voltage on a Switched Capacitor", Section II). Share
switches then merge the sixteen units onto the column line, and a comparator with a PMOS-input
integrating first stage and a StrongARM-type latch judges the line against a tap of a 6-bit rppd
resistor string fed from the same reference. The main figure is a 17-level transfer, 0 to 16
active products. The specification names a PMOS-input StrongARM. Its first stage was replaced
because no StrongARM sizing held the offset at the bottom of the range (design review F4).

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
extracted array, not on an extracted column. The transfer at tt (levels bench, C2):

![transfer at tt](doc/transfer_tt.png)

| row | limit | figure | corner | netlist | status |
|---|---|---|---|---|---|
| levels | at most 0.25 LSB | 0.011 LSB (tt 0.010) | fs | schematic leaves, extracted array | met |
| carray_levels | at most 0.25 LSB | 0.016 LSB (tt 0.013) | ss | extracted array alone | met |
| levels_mismatch | at most 0.5 LSB | 0.016 LSB, worst of 60 | ss, 85 C, sample 10 | schematic leaves, extracted array | met |
| levels_mismatch_stretch | at most 0.35 LSB | 0.016 LSB, as above | ss, 85 C | schematic leaves, extracted array | met (stretch) |
| levels_monotonic | 1 | 1 in all 60 samples | ss, 0 and 85 C | schematic leaves, extracted array | met |
| dac_monotonic | 1 | 1 in all 60 samples | ss, 0 and 85 C | schematic | met |
| comparator_offset | reported, sigma | 1.61 mV at 0 C, 1.81 mV at 85 C | ss | schematic leaves, extracted array | reported (stretch) |
| pedestal | at most 0.25 LSB | 0.181 LSB (tt 0.100) | ss | schematic leaves, extracted array | met |
| hold_margin | at least 120 mV | 388 mV, worst of 150 | ff, 1.08 V, 85 C | schematic | met |
| cycle | at most 20 ns | 17.72 ns | ss, 0 C | schematic leaves, extracted array | met |
| cycle_stretch | at most 10 ns | 11.79 ns at best | ff, 0 C | schematic leaves, extracted array | missed (stretch) |
| energy | at most 2 pJ | 1.974 pJ | tt | schematic leaves, extracted array | met |
| function_typ | 1 | 1 | tt | schematic leaves, extracted array | met |
| function | 1 | 1 at every corner | every corner | schematic leaves, extracted array | met |
| model | at most 0.15 LSB | 0.093 LSB (tt 0.074) | fs | model against schematic leaves, extracted array | met |
| logic_bench | 0 | 0 failures | tt | RTL with the model, Icarus | met |
| logic_reset | 0 | 0 unknown output bits | tt | RTL, Icarus | met |
| flow_violations | 0 | 0 | slow, fast | routed sequencer | met |
| flow_slack_slow | at least 0 ns | 0.042 ns | slow | routed sequencer | met |
| flow_slack_fast | at least 0 ns | 0.104 ns | fast | routed sequencer | met |
| comparator_offset_low (project) | at most 3 mV sigma | 1.85 mV | ss, 85 C | schematic leaves, extracted array | met |
| comparator_offset_high (project) | at most 3 mV sigma | 1.46 mV | ss, 85 C | schematic leaves, extracted array | met |
| range_margin (project) | at least 2 codes | 3.27 codes | ss | schematic leaves, extracted array | met |
| range_margin_mismatch (project) | at least 2 codes | 3.17 codes, worst of 60 | ss, 0 C, sample 10 | schematic leaves, extracted array | met |
| levels_history (project) | at most 0.25 LSB | 0.024 LSB | ff | schematic leaves, extracted array | met |
| write_skew (project) | 1 | 1 | ff | schematic leaves, extracted array | met |

Every figure comes from C3, the CI run of commit c3a6b32 (`.ci/run` on a clean clone with an
empty HOME, `signoff run` on both configurations on 8 cores, 2026-12-26), which ended SIGNOFF
PASS on both. The transistor figures equal those of C2, the CI run of commit 9cd8264, to the
last digit. The cycle row is timed at 0 and 85 C at each corner. The crossings of the operating
window (`make crossings`) and the ramp sweep are recorded in the column and gate driver notes.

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

Core-minutes of each bench in C4, the CI run of commit 463f28a (SIGNOFF PASS on both
configurations, the same benches as C3), summed from the time spans of its run folders' files,
faults included.

| bench | runs | core-minutes | a run |
|---|---|---|---|
| levels | 65 | 93.4 | 1.44 |
| function | 5 | 48.7 | 9.75 |
| comparator | 60 | 21.6 | 0.36 |
| cycle | 10 | 16.4 | 1.64 |
| dac | 60 | 10.5 | 0.18 |
| model | 5 | 7.9 | 1.58 |
| fault rowdrv_pass_length (model row) | 5 | 6.1 | 1.22 |
| history | 1 | 5.0 | 5.0 |
| seqflow | 1 | 3.4 | 3.4 |
| energy | 1 | 2.9 | 2.9 |
| pedestal | 5 | 2.1 | 0.43 |
| hnm | 150 | 1.9 | 0.01 |
| fault gdrv_mirror_length (pedestal row) | 5 | 1.8 | 0.37 |
| write_skew | 1 | 0.4 | 0.45 |
| carray | 5 | 0.4 | 0.08 |
| seqbench, seqreset, fault seq_last_bit | 3 | 0.0 | 0.01 |

The whole run came to 223 core-minutes and took 33 minutes of wall time on 8 cores, within the
240 core-minutes that a 2-core machine gives in CI's 120 minutes, with little margin. C3 ran the
same benches in 286 core-minutes while the machine showed about 25 % of its CPU time stolen by
its host, so the time of a run varies by up to a third between CI runs on this machine.
