# porcim datasheet

porcim is a 16-row charge-domain compute-in-memory column for binary-weight inference, in IHP
SG13G2 with sg13_lv devices. Each row stores one weight in an 8T bitcell and multiplies it by its
activation. The sixteen products charge sixteen unit capacitors to ground or to the reference,
the units are shared onto the column line, and a comparator decides whether the line lies above a
6-bit threshold taken from an rppd resistor string on the same reference. One write, compute and
compare operation takes one cycle of a 50 MHz clock. A sequencer adds a production test mode
that finds the sixteen transitions of the column by itself.

The compute switches open under a controlled gate ramp (Sheu and Hu, "Switch-Induced Error
Voltage on a Switched Capacitor", Section II). At ss the ramp returns little of the reference
unit's channel charge, and the pedestal row is met because the steps of the units at vref_i and
at ground largely cancel (pending, ramp-tracking). The signal-dependent pedestal stays below a
quarter of a level step at every corner without a bootstrapped gate or a dummy switch.

## Block diagram

```
VREF --(source)--+-- vref_i ---------------------------------+
                  |                                           |
A[i]   -> rowdrv[i] -> AL[i]                 dac: 64 rppd units, 8x8 mux <- TH[5:0]
WLS[i] -> rowdrv[i] -> WL[i]                      VTH with a replica of the line
DIN, WEN -> wrdrv -> BL, BLB                                  |
bitcell[i]: D[i] = AL[i] if W = 1, else 0                     v
carray: D[i] -MC- T[i] =C_u= VSS, T[i] -MS- CL ---------> cmp (INP) -> SR latch -> DOUT
        CS <- gdrv (ramped fall)     WLP, RSTL, SH, CMPCLK <- phase <- CLK, CS-low detector
seq (SystemVerilog): registers the inputs; test mode writes ones, steps the count, searches TH
```

## Symbol and pins

```
            +----------------------+
   VREF  -->|                      |
   CLK   -->|                      |
 A[15:0] -->|     porcim_column    |--> DOUT
WLS[15:0]-->|                      |
   WEN   -->|                      |
   DIN   -->|                      |
 TH[5:0] -->|                      |
            +----------------------+
               VDD |        | VSS
```

| pin | direction | range | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core supply |
| VSS | supply | 0 V | ground and substrate |
| VREF | in | 0.5 V, through the source's own 1 kOhm | reference for the units and the string |
| CLK | in | 50 MHz, 0 to VDD, 100 ps edges | every phase is timed from its rise |
| A0 to A15 | in | 0 to VDD | activations, valid 0.5 ns after the CLK rise |
| WLS0 to WLS15 | in | 0 to VDD | row selects of a write, with WEN |
| WEN, DIN | in | 0 to VDD | write enable and write data |
| TH0 to TH5 | in | 0 to VDD | threshold code, TH0 the least significant bit |
| DOUT | out | 0 to VDD | 1 when the line lies above the threshold, valid before the next CLK rise |

The sequencer (`rtl/porcim_seq.sv`) drives A, WLS, WEN, DIN and TH from its registers and reads
DOUT at the next CLK rise. Its own pins are listed in the sequencer note.

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | 0 C | 27 C | 85 C |
| reference VREF | | 0.5 V | |
| clock | | 50 MHz | |
| process corners | ss, sf | tt | ff, fs |

The corners pair slow transistors with 1.08 V and fast ones with 1.32 V, with the kit's matching
resistor and capacitor corners. The cycle is timed at 0 C and at 85 C at each corner.

## Characteristics

Every figure comes from CI run C5 (commit 3376b8c, `signoff run` on the three configurations,
SIGNOFF PASS on porcim and carray, SIGNOFF OPEN on leaves with only its undrawn leaves open),
unless its line names another run. "Schematic" means schematic leaves with the kit's wire-load
estimates and the drawn array as its capacitance extraction, "extracted" the drawn array alone,
and "model" the real-number model.

| characteristic | limit | min | typ | max | where the max lies | source | status |
|---|---|---|---|---|---|---|---|
| line levels from their fit, threshold at code 32 | at most 0.25 LSB | 0.0046 | 0.0125 | 0.0127 LSB | fs | schematic | met |
| array levels from their fit, array alone | at most 0.25 LSB | 0.0178 | 0.0335 | 0.0335 LSB | tt | extracted | met |
| mismatch levels from each sample's fit (60 samples), threshold at code 32 | at most 0.5 LSB (stretch 0.35) | 0.0062 | | 0.0154 LSB | ss, 0 C | schematic | met |
| levels monotonic, every mismatch sample | 1 | 1 | | 1 | | schematic | met |
| threshold taps monotonic, every mismatch sample | 1 | 1 | | 1 | | schematic | met |
| comparator offset, sigma at 0.05 V | at most 3 mV | 1.73 | | 2.07 mV | ss, 85 C | schematic | met |
| comparator offset, sigma at 0.41 V | at most 3 mV | 1.25 | | 1.51 mV | ss, 85 C | schematic | met |
| comparator offset, sigma at code 32 | at most 3 mV | 1.42 | | 1.71 mV | ss, 85 C | schematic | met |
| signal-dependent pedestal | at most 0.25 LSB | 0.053 | 0.113 | 0.185 LSB | ss | schematic | met |
| bitcell hold noise margin, 1.08 V, 85 C, 150 samples | at least 120 mV | 388 | | 451 mV | min at ff | schematic | met |
| cycle to a captured decision, DOUT into 75.4 fF | at most 20 ns (stretch 10) | 11.81 | 13.64 | 17.87 ns | ss, 0 C | schematic | met (stretch missed) |
| energy per operation, with a write and the pins | at most 2 pJ | | 1.766 pJ | | tt | schematic | met |
| energy at full activity, with the pins | reported | | 2.094 pJ | | tt | schematic | reported |
| range margin above tap 0 and below tap 63 | at least 2 codes | 3.24 | 4.60 | 5.01 codes | min at ss | schematic | met |
| range margin, every mismatch sample | at least 2 codes | 3.15 | | 3.37 codes | min at ss, 0 C | schematic | met |
| levels after both ends of the range, threshold at code 32 | at most 0.25 LSB | | | 0.022 LSB | ff | schematic | met |
| write with DIN 0.7 ns ahead of its row select | 1 | | 1 | | ff | schematic | met |
| whole column with the sequencer, pattern and test mode | 1 | 1 | 1 | 1 | every corner | schematic | met |
| model against the transistors, worst level | at most 0.15 LSB | 0.038 | 0.066 | 0.101 LSB | fs | model | met |
| sequencer bench around the model, failed checks | 0 | | 0 | | tt | logic | met |
| sequencer outputs unknown after reset | 0 | | 0 | | tt | logic | met |
| sequencer flow: routing, antenna and DRC violations | 0 | | 0 | | slow, fast | routed sequencer | met |
| sequencer slack, 5 % derate, 50 MHz | at least 0 ns | 0.037 | | 0.101 ns | min at slow | routed sequencer | met |

The line level moves with the threshold code in use, so the level figures hold at code 32.
Levels judged at the codes that decide them were not measured. The level step is 23.45 mV at tt.
Count 0 to 15 carry row 15 with its activation high and a 0 in its cell, so one unit is held at
ground through the bitcell's read port in every level below 16. The energy without the write is
1.564 pJ. The full-activity operation writes a cell so that it flips, steps the code between 0
and 63 and toggles all sixteen activations with every weight at 1. The stretch cycle of 10 ns
is missed at every corner, by 1.8 ns at ff, 0 C.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so these are
estimates from .noise (benches/noise.sp, runs noise_tt to noise_fs, signoff sim, schematic). The
kit's rppd makes thermal noise: a string unit gives 1.00 times 4kTR at every corner.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| one unit's sampled noise, compute switch and C_u | 414 uV | 377 uV | 475 uV | 395 uV | 453 uV |
| comparator pair, input-referred density | 10.9 nV/rtHz | 11.5 nV/rtHz | 11.8 nV/rtHz | 10.7 nV/rtHz | 14.5 nV/rtHz |
| comparator, over 1 GHz (a 0.5 ns integration) | 344 uV | 364 uV | 373 uV | 338 uV | 460 uV |

At the decision the line holds sixteen units' sampled charge on about 475 fF (C_u times vref_i
over the level step), 4 x 414 uV x 24.6 / 475 = 86 uV at tt, and the reset switch's own kT/C of
93 uV. VTH carries the replica of the line, so its string tap adds about the same kT/C. With the
comparator the total is about 0.38 mV rms at tt and 0.49 mV at fs, 0.016 and 0.021 of a level
step. These are hand sums of the .noise figures, not a simulation of the sampled system.

## Plots

`make datasheet` draws the plots below with `scripts/datasheet_plots.py`. The ones in this
document come from C2 (transfer and mismatch, equal in C3), run rs1 of `make ramp-sweep` (pedestal), run
phase1 of the phase bench at tt (timing) and run sweep1 of `make sweep` (threshold sweep).

## Transfer

![transfer at every corner](ds_transfer.png)

## Pedestal against the ramp rate

The gate driver's bias resistor sets the ramp. The sweep (`make ramp-sweep`, run rs1, schematic)
shows the pedestal at ss falling and at ff rising as the ramp slows. The sweep was run with
the earlier bias (RB = 130 um). The bias now runs at half the current into a mirror of twice the
ratio (RB = 230 um) with the same ramp, 0.66 V/ns at ss and 1.23 V/ns at ff (pedestal bench, C5),
and the sweep has not been run again.

![pedestal against the ramp rate](ds_pedestal.png)

## Mismatch

![mismatch histograms](ds_mismatch.png)

## Timing

![phases of a cycle](ds_timing.png)

A cycle begins at the CLK rise. The comparator clock and SH fall, the line reset RSTL rises and
CS rises, so the units follow their rows. WLP writes the selected rows. The phase generator's
timer then starts the CS ramp, and once CS has fallen below 50 mV the line reset opens, SH shares
the units onto the line and CMPCLK fires the comparator, whose latch holds DOUT to the next
decision.

## Layout

![compute array layout](carray_layout.png)

The compute array measures 130 um by 13.6 um. The other blocks are not drawn yet.

## Threshold sweep on the model

![threshold sweep](ds_sweep.png)

`make sweep` runs the model bench at every corner for its parameters, then every code against
every count on the model (run sweep1, model with parameters from schematic leaves and the
extracted array). At every corner DOUT falls exactly once along the codes at each count, and the
first code with DOUT low rises strictly with the count.

| corner | first code with DOUT low, counts 0 to 16 | model against transistors |
|---|---|---|
| tt | 6 9 12 15 19 22 25 29 32 35 38 42 45 48 51 55 58 | 0.074 LSB |
| ss | 4 7 11 14 17 21 24 27 31 34 37 41 44 47 51 54 57 | 0.046 LSB |
| ff | 7 11 14 17 20 23 26 30 33 36 39 43 46 49 52 55 59 | 0.052 LSB |
| sf | 5 8 11 15 18 21 24 28 31 34 37 41 44 47 51 54 57 | 0.051 LSB |
| fs | 5 9 12 15 18 22 25 28 31 35 38 41 44 48 51 54 58 | 0.093 LSB |

## Not characterised

The column is not drawn beyond the compute array, so no row is judged on an extracted column.
The mismatch run covers the levels, the taps, the comparator and the bitcell at ss only. The
model leaves out settling history, mismatch and the comparator's kick-back. The noise figures
are estimates (see Noise).
