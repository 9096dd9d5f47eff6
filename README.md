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

Figures are from the schematics with the kit's wire-load estimates. No block is drawn yet, so no
figure is extracted, although several rows ask for it. The transfer at tt (levels bench,
`signoff sim` at tt):

![transfer at tt](doc/transfer_tt.png)

| row | limit | figure | corner | netlist | run | status |
|---|---|---|---|---|---|---|
| levels | at most 0.25 LSB | 0.033 LSB | ss (tt 0.008) | schematic | C1 | met |
| levels_mismatch | at most 0.5 LSB | 0.134 LSB, worst of 58; 2 samples gave no value | ss, 0 and 85 C | schematic | C1 | pending |
| levels_mismatch_stretch | at most 0.35 LSB | 0.134 LSB, as above | ss, 0 and 85 C | schematic | C1 | 2 samples lost (stretch) |
| levels_monotonic | 1 | 1 in 58 samples; 2 gave no value | ss, 0 and 85 C | schematic | C1 | pending |
| dac_monotonic | 1 | 1 in every sample | ss, 0 and 85 C | schematic | C1 | met |
| comparator_offset | reported, sigma | 6.85 mV at 0 C, 7.00 mV at 85 C | ss | schematic | C1 | reported (stretch) |
| pedestal | at most 0.25 LSB | 0.230 LSB | sf (tt 0.130) | schematic | C1 | met |
| hold_margin | at least 120 mV | 379 mV, worst of 150 | ff, 1.08 V, 85 C | schematic | C1 | met |
| cycle | at most 20 ns | 19.69 ns at ss, 0 C; a wrong decision at fs, 85 C | every corner, 0 and 85 C | schematic | C1 | pending |
| cycle_stretch | at most 10 ns | 12.74 ns at best (ff, 0 C) | every corner, 0 and 85 C | schematic | C1 | missed (stretch) |
| energy | at most 2 pJ | 1.449 pJ | tt | schematic | C1 | met |
| function_typ | 1 | 1, codes 9 to 59 | tt | schematic | C1 | met |
| function | 1 | 1 at every corner, codes 7 to 58 (ss) up to 12 to 61 (ff) | every corner | schematic | C1 | met |
| model | at most 0.15 LSB | none | | | | pending, not built |
| logic_bench, logic_reset | 0 | none | | | | pending, not built |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | none | | | | pending, not built |
| levels_history (project row) | at most 0.25 LSB | 0.019 LSB | ff | schematic | C1 | met |

C1 is the CI run of this landing's first commit (`.ci/run` on a clean clone with an empty HOME,
`signoff run` on 8 cores, 2026-12-25). The phase bench and the transfer plot come from `signoff
sim` runs on the same netlists.

Every row that is not met, and every part not built yet, stands in `signoff/pending` with its
reason. CI prints that list.

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means
that everything that failed is on the pending list). It also needs ngspice 45 with the kit's
OSDI models, xschem, Magic (the array's layout script and extraction), KLayout with its Python
module as `$PYTHON_EXE` (the kit's DRC and LVS, the layout rule script and the layout picture),
Verilator 5 (for d_cosim through ngspice's vlnggen), and Python 3 with pytest and matplotlib,
which `make` installs with pip where they are missing. The PDK is found under
`$PDK_ROOT/ihp-sg13g2`.

| command | what it does |
|---|---|
| `make` | netlists the leaves, draws the array, runs the levels bench at typical and plots the transfer to `build/transfer_tt.png` |
| `make layout` | runs the array's Magic script to `build/layout/porcim_carray.gds` and the project's LU.b and wide-line spacing check on it |
| `make check` | the tests under `tests/`, then `signoff run` on `signoff/carray.toml` and `signoff/porcim.toml`, whole |
| `make ramp-sweep` | the gate driver's bias resistor swept at ss and ff (pedestal against ramp rate) |
| `make history` | the history bench at every corner (CI runs ff alone) |
| `make crossings` | the pedestal, phase and cycle benches at the crossings of the operating window |
| `make doc/carray_layout.png` | the layout picture of the array note |
| `.ci/run` | installs what CI uses, prints `signoff/pending`, runs `make check` and prints its wall time |

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and their symbols |
| `netlist/` | the compute array and the column, SPICE written by hand above the leaves |
| `layout/` | the compute array's Magic script and its picture script |
| `rtl/` | the sequencer |
| `benches/` | ngspice testbenches, the stimulus typed out by `benches/vectors.py`, and the d_cosim wrapper of the function testbench |
| `scripts/` | measurement, sweep and plotting code, tested under `tests/` |
| `tests/` | the tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the two configurations, the locked limits (copies) and the pending list |
| `doc/` | block notes, the design review and the design failures |

## Bench cost

Core-minutes of each bench in C1, from its run folders' file times.

| bench | runs | core-minutes | a run |
|---|---|---|---|
| levels | 65 | 216 | 3.3 |
| function | 5 | 75 | 15 |
| cycle | 10 | 56 | 5.6 |
| comparator | 60 | 27 | 0.45 |
| dac | 60 | 27 | 0.45 |
| history | 1 | 10 | 10 |
| energy | 1 | 3 | 2.7 |
| pedestal | 5 | 2 | 0.35 |
| hnm | 150 | 1 | 0.01 |

The whole run is about 420 core-minutes. C1 took 56 minutes of wall time on 8 cores, but on a
2-core machine the run would take about three and a half hours, well over the 120 minutes that CI
allows. This stands open as ci-time in the pending list.
