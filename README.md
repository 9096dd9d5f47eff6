# porcim

porcim is a 16-row charge-domain compute-in-memory column for a binary-weight inference
accelerator, in IHP SG13G2 with sg13_lv devices, for a supply of 1.08 to 1.32 V and 0 to 85 C.
Each row holds an 8T bitcell whose read port ANDs the stored weight with the row's activation.
A compute switch charges the row's cap_cmim unit capacitor to ground or to the 0.5 V reference,
and opens under a controlled gate ramp, so that most of its channel charge returns to the driven
node (Sheu and Hu, "Switch-Induced Error Voltage on a Switched Capacitor", Section II). Share
switches then merge the sixteen units onto the column line, and a PMOS-input StrongARM
comparator judges the line against a tap of a 6-bit rppd resistor string fed from the same
reference. The main figure is a 17-level transfer, 0 to 16 active products.

```
VREF --(1 kOhm, bench)--+-- vref_i -----------------------------+
                         |                                       |
A[i]   -> rowdrv[i] -> AL[i]                 dac: 64 rppd units, 8x8 mux <- TH[5:0]
WLS[i] -> rowdrv[i] -> WL[i]                      VTH with a cap_cmim line replica
DIN, WEN -> wrdrv -> BL, BLB                                     |
bitcell[i]: D[i] = AL[i] if W = 1, else 0                        v
carray: D[i] -MC- T[i] =C_u= VSS, T[i] -MS- CL ------------> cmp (INP)  -> NOR SR latch -> DOUT
        CS <- gdrv (ramped fall)      WLP, RSTL, SH, CMPCLK <- phase <- CLK, CS-low detector
seq (SystemVerilog): registers the inputs; test mode writes ones, steps the count, searches TH
```

## Results

Figures are from the schematics with the kit's wire-load estimates. No block is drawn yet, so no
figure is extracted, although several rows ask for it. The transfer at tt (levels bench, S2):

![transfer at tt](doc/transfer_tt.png)

| row | limit | figure | corner | netlist | run | status |
|---|---|---|---|---|---|---|
| levels | at most 0.25 LSB | 0.024 LSB | ss (tt 0.008) | schematic | full run F1; tt from S2 | met |
| levels_mismatch | at most 0.5 LSB | 0.114 LSB, worst of 60 | ss, 0 and 85 C | schematic | F1 (56 samples), S3 (4) | met |
| levels_mismatch_stretch | at most 0.35 LSB | 0.114 LSB | ss, 0 and 85 C | schematic | as above | met (stretch) |
| levels_monotonic | 1 | 1 in every sample | ss, 0 and 85 C | schematic | as above | met |
| dac_monotonic | 1 | 1 in every sample | ss, 0 and 85 C | schematic | F1 | met |
| comparator_offset | reported, sigma | 7.1 mV at 0 C, 7.1 mV at 85 C (59 of 60 samples) | ss | schematic | F1 | reported (stretch) |
| pedestal | at most 0.25 LSB | 0.230 LSB | sf (tt 0.130) | schematic | S1 | met |
| hold_margin | at least 120 mV | 379 mV, worst of 150 | every corner, 1.08 V, 85 C | schematic | F1 | met |
| cycle | at most 20 ns | 19.69 ns at ss 0 C; a wrong decision at fs 85 C | every corner, 0 and 85 C | schematic | F1, S4 | pending |
| cycle_stretch | at most 10 ns | 12.7 ns at best (ff 0 C) | every corner | schematic | F1, S4 | missed (stretch) |
| energy | at most 2 pJ | 1.449 pJ | tt | schematic | S2 | met |
| function_typ | 1 | 1 | tt | schematic | S2 | met |
| function | 1 | 1 at every corner, codes 7..58 (ss) to 12..61 (ff) | every corner | schematic | S2, S4 | met |
| model | at most 0.15 LSB | none | | | | pending, not built |
| logic_bench, logic_reset | 0 | none | | | | pending, not built |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | none | | | | pending, not built |
| levels_history (project row) | at most 0.25 LSB | 0.019 LSB | ff | schematic | S4 | met |

Runs, all on 2026-12-25:

- F1, a whole `signoff run`, on the netlists that still had the share timer's snap feedback and
  with benches that had no power-up cycle. Its function and history runs were stopped. Of the ss, 85 C levels
  samples, three lost their first cycle's decision, which the bench then counted wrong, and one
  stopped with "timestep too small", as did one comparator sample.
- S1 to S4, `signoff sim` runs of single benches on the present netlists: S1 pedestal and the
  phase bench at every corner, S2 levels, energy and function at tt, S4 cycle, function and
  history at the other corners.
- S3, the four lost levels samples rerun with ngspice from F1's decks, three on F1's netlists and
  one (sample 22) without the snap feedback.

The CI run of this landing repeats every row on the present netlists.

Every row that is not met, and every part not built yet, stands in `signoff/pending` with its
reason. CI prints that list.

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means
that everything that failed is on the pending list). It also needs ngspice 45 with the kit's
OSDI models, xschem, Verilator 5 (for d_cosim through ngspice's vlnggen), and Python 3 with
pytest and matplotlib.
The PDK is found under `$PDK_ROOT/ihp-sg13g2`.

| command | what it does |
|---|---|
| `make` | netlists the leaves, runs the levels bench at typical and plots the transfer to `build/transfer_tt.png` |
| `make check` | the tests under `tests/` and `signoff run signoff/porcim.toml`, whole |
| `make ramp-sweep` | the gate driver's bias resistor swept at ss and ff (pedestal against ramp rate) |
| `.ci/run` | installs what CI uses, prints `signoff/pending`, runs `make check` and prints its wall time |

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and the scripts that type them out |
| `netlist/` | the compute array and the column, SPICE above the leaves |
| `rtl/` | the sequencer |
| `benches/` | ngspice testbenches and the d_cosim wrapper of the function testbench |
| `scripts/` | measurement and plotting code, tested under `tests/` |
| `signoff/` | the configuration, the locked limits (a copy) and the pending list |
| `doc/` | block notes, the design review and the design failures |

## Bench cost

Core-minutes of each bench in F1, from its run folders' file times (8 cores, `-j 5`). The function
bench is from the S2 and S4 runs.

| bench | runs | core-minutes | a run |
|---|---|---|---|
| levels | 65 | 210 | 3.2 |
| function | 5 | 91 | 18 |
| cycle | 10 | 65 | 6.5 |
| comparator | 60 | 44 | 0.74 |
| dac | 60 | 27 | 0.45 |
| history | 1 | 13.5 | 13.5 |
| energy | 1 | 3.1 | 3.1 |
| pedestal | 5 | 3.0 | 0.6 |
| hnm | 150 | 2.0 | 0.01 |

The whole run is about 460 core-minutes, about 75 minutes on 8 cores but well over the
120 minutes that CI allows on a 2-core machine. This stands open as ci-time in the pending list.
