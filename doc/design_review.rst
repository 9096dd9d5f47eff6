Design review
=============

The plan was read against the specification alone, and each finding below was shown with a
failing case before any design work. The second group (S1 to S3) came from a later reading of
the plan and was carried into the first landing. The third group (F1 to F5, L1 to L5 and C1)
came from a review of the first column, its netlists, benches, scripts and CI run. The fourth
(P1 to P5, Q1 to Q6 and C2) came from a review of the signed-off column, before any further leaf
was drawn. A finding whose test is not built yet names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss and sf, 1.08 V, 0 C a minimum-length NMOS with its gate at VDD passes only 0.34 to
       0.44 V, so the AL pull-up, M7, MC, MS and the mux leave units short of vref and the top
       taps unreachable.
     - serious
     - Every device that passes vref has l = 0.5 um or longer, chosen from a DC sweep for at
       least 0.1 V of overdrive at V_S = 0.5 V, V_G = 1.08 V, ss and sf, 0 C.
     - The DC checks in the bitcell, compute cell and DAC notes; the levels bench at ss; the dac
       bench reaching code 63 at ss.
   * - R2
     - Phases held until the CLK fall leave no room for the write and the share and compare at
       ss within 20 ns.
     - serious
     - Every phase is timed from the CLK rise by the phase generator's own RC delays, with gaps
       of at least 0.2 ns.
     - The cycle bench, which begins with a write, at every corner and at 0 and 85 C; the phase
       edges printed by the function bench.
   * - R3
     - A minimum-length PMOS pair with a PMOS tail runs out of headroom at an input common mode
       of 0.47 V at ss, 0 C, 1.08 V.
     - serious
     - Long-channel PMOS pair, wide tail, and a line range that ends at least two codes below
       tap 63.
     - The comparator bench at common modes of 0.05 and 0.47 V; the cycle bench at count 16.
   * - R4
     - A NAND SR latch after a StrongARM whose outputs reset low sees set and reset together, so
       DOUT goes high in every reset phase and every search returns code 63.
     - serious
     - An SR latch that holds while both outputs of the latch stage are in reset. The first
       comparator had inverters ahead of a NAND latch. The present one resets its latch outputs
       high, so they drive the NAND latch directly.
     - The comparator bench fails when DOUT changes between a CMPCLK fall and the next rise; the
       function bench finds codes between 0 and 63.
   * - R5
     - VTH, a string tap, moves about 55 mV more than CL under the comparator's kick-back.
     - serious
     - VTH carries a cap_cmim replica of the line capacitance, and the string and mux are sized
       to settle that load before CMPCLK.
     - The comparator bench with the line's and the string's impedances at its inputs; the
       cycle bench after a full-range TH step.
   * - R6
     - The overlap term of Sheu and Hu (eq. 9) leaves 16 C_ol / C_u LSB whatever the ramp, and
       the ramp had been judged on the unit that opens at ground.
     - serious
     - C_u of 24 fF, MC near minimum width, and the ramp chosen from eq. 8 for the unit that
       opens at vref at ss and ff.
     - The pedestal bench at every corner on the extracted array; the ramp-current sweep at ss
       and ff (make ramp-sweep), recorded in the gate driver note.
   * - R7
     - The first bench list came to about 230 core-minutes, twice the 120-minute limit on a
       2-core machine.
     - serious
     - Levels in one transient, the dac bench at DC, faults aimed at short benches. Not enough
       at first: a PSP transistor costs about 10 us a Newton iteration, and the first column's
       signoff came to about 420 core-minutes. See C1 for the cuts.
     - .ci/run prints its wall time, and the README records the core-minutes of each bench.
   * - M1
     - A level that falls on a tap gives the comparator no input, so the cycle figure is
       metastable.
     - moderate
     - The cycle bench takes the nearest codes on each side that leave at least 2 mV, at counts
       1 and 16, and reports the slowest.
     - The cycle bench, which fails when the input at the decision is under 2 mV.
   * - M2
     - A plain inverter cannot sense CS below 0.2 V.
     - moderate
     - A CS-low detector whose trip lies below the lowest MC threshold at ff and 85 C less five
       sigma.
     - The phase note; the levels mismatch run covers the detector.
   * - M3
     - 1 to 7 pF on vref_i slows the units' charging behind the 1 kOhm source.
     - moderate
     - No decoupling on vref_i beyond its wiring.
     - The levels bench at ss with the bench's 1 kOhm source.
   * - M4
     - At ff the share-switch charge lifts level 16 to within one code of tap 63.
     - moderate
     - SH shielded from CL, two codes of range margin at each end, and a transition at code 0
       or 63 taken as not found.
     - The function bench at ff; the logic bench case with a saturated transition is pending
       (seqbench).
   * - M5
     - The gate driver's bias and the string over the whole cycle were missing from the energy
       budget.
     - moderate
     - Budget redone with both.
     - The energy bench, every supply and the reference.
   * - M6
     - A unit that reaches only VDD - V_T loses its tracking with the string.
     - moderate
     - As R1.
     - The levels bench at ss and sf, and the mismatch levels run.
   * - S1
     - Only CL is reset, so each unit starts from the previous level. With phases that scale
       with the gates, the compute phase at ff is about 3 ns against 1.3 ns of reference
       settling, and a count of 16 after 0 sits 0.5 LSB low, which a bench that steps the count
       by one never shows.
     - serious
     - Phase delays come from rppd timers: the compute phase is one distributed rppd line, 7.2 ns
       at ff and 8.3 ns at ss (phase bench, schematic).
     - The history bench (row levels_history, ff) precedes every count once by count 0 and
       once by count 16; make history runs it at every corner.
   * - S2
     - The write pulse starts on the clock edge that changes the row select and data, so a DIN
       that falls before the old WLS can overwrite the previous row.
     - serious
     - WLP starts at least 1.2 ns after the CLK rise, after the sequencer's outputs settle.
     - The phase edges printed by the function bench; the write_skew row (write_skew bench at ff,
       DIN 0.1 ns and WLS 0.8 ns after CLK, the old row unchanged). The flow's output constraint
       is pending (seqflow).
   * - S3
     - Phases that scale with the gates fire the comparator near 6 ns at ff, before a string
       with 0.5 pF of replica load has settled after a large code step.
     - serious
     - RC-timed phases, and a string and mux sized to settle to 0.1 LSB before CMPCLK at ff.
     - The cycle bench steps TH from the far end of its range at the measured cycle's CLK rise,
       at every corner.
   * - F1
     - The pedestal bench fed vref_i with no threshold string on it and had nothing but the array
       on CS. With the column's loads at ff the ramp fell from 1.25 to 1.03 V/ns and the pedestal
       rose from 0.203 to 0.352 LSB.
     - serious
     - The pedestal bench runs the whole column (string, DAC and the CS-low detector in place).
       RB was chosen again on it: 130 um gives 0.178 LSB at ss and 0.068 LSB at ff, so one
       resistor serves both corners.
     - The pedestal row at every corner on the extracted array; the ramp sweep in the gate driver
       note; the planted fault gdrv_mirror_length.
   * - F2
     - The cycle figure stopped at DOUT within 10 % of its rail with no setup time, the measured
       write was a no-op, and the long rppd timers simulated as one pi section.
     - serious
     - The figure runs to DOUT's 50 % crossing plus the setup time of the kit's sg13g2_dfrbp_1 at
       the corner (its Liberty, at DOUT's slew); the measured cycle writes a cell of an active row
       from 0 to 1; the timers are drawn in segments; the phase generator was retimed (turn-off and
       share phases shorter, sharp CMPCLK and SH edges).
     - The cycle row at every corner, 0 and 85 C, on the extracted array.
   * - F3
     - The energy bench never wrote a row or changed the code. The specification's cycle (a write,
       a new code, new activations) gave 2.06 pJ at tt.
     - serious
     - The energy bench runs that cycle and prints the figure with and without the write. The
       string units were lengthened from 1 to 1.63 um (7.89 kOhm, 0.50 pJ a cycle against 0.67).
     - The energy row at tt, with the write.
   * - F4
     - The StrongARM's PMOS pair lost its gain at 0.05 V, so the offset sigma was 7.0 to 7.2 mV
       (ss, 30 samples) and about one column in ten misjudged the 0 to 1 transition. The two
       common modes came from two comparators.
     - serious
     - A PMOS-input integrating first stage ahead of a StrongARM-type latch. Four StrongARM sizings
       stayed at 5.5 to 7.3 mV at 0.05 V. This departs from the specification's PMOS-input
       StrongARM in the first stage.
     - The rows comparator_offset_low and comparator_offset_high (sigma at most 3 mV, ss, 0 and
       85 C, one comparator at both common modes in each sample).
   * - F5
     - The range margin was never measured. At ff level 16 lay 7 to 13 mV below tap 63.
     - serious
     - The levels bench prints the margin in codes at both ends from the measured vref_i. The
       string's longer units raised vref_i and the taps, and a 20.6 fF trim capacitor on CL
       (with its copy in the DAC's replica) centres the range.
     - The rows range_margin (every corner) and range_margin_mismatch (every sample of the ss
       mismatch run), at least 2 codes.
   * - L1
     - The comparator bench drove SH from a 2 um PMOS and CMPCLK from an ideal edge.
     - lesser
     - The bench copies the phase generator's SH and CMPCLK stages, CMPCLK on a copy of the share
       timer.
     - The comparator bench.
   * - L2
     - Verilator is two-state, so a late decision cannot reach the sequencer as unknown.
     - lesser
     - The function bench fails when DOUT crosses mid-rail from 0.3 ns before to 0.1 ns after a
       CLK rise.
     - The function rows; before the retiming it flagged two decisions at ss.
   * - L3
     - The sequencer releases its asynchronous reset without a synchroniser.
     - lesser
     - Goes with the logic.
     - Pending (logic_reset, seqbench).
   * - L4
     - The notes called the latch a NOR latch where it was a NAND latch on inverted outputs, and
       gave the unit capacitor as 24 and as 25 fF.
     - lesser
     - The notes name the NAND latch and give C_u as 24.6 fF.
     - The block notes.
   * - L5
     - The leaf schematics and the column netlist were typed out by scripts.
     - lesser
     - The leaves are drawn in xschem with wires and symbols, the column netlist is written by
       hand, and the writers are removed.
     - The netlists of the drawn leaves, compared device by device with the old ones when they
       were drawn.
   * - C1
     - A CI run took 238 core-minutes by its file times, so on a 2-core machine it fills CI's 120
       minutes before the extraction, faults, model and logic benches.
     - serious
     - Trap integration with xmu 0.45 (the levels at tt within 0.49 mV of gear at reltol 1e-4),
       step caps of 0.1 ns in place of the cycle bench's 20 ps print step (17.725 against
       17.755 ns at ss, 0 C) and of gear at reltol 1e-4 in the history bench, no rows, corners
       or samples dropped. CI run C2 came to 195 core-minutes and 28 minutes on 8 cores. C3,
       with the model, logic and fault benches added, came to 286 core-minutes under about 25 %
       host steal time, and C4, the same benches, to 223 core-minutes and 33 minutes.
     - The bench-cost table of the README, from the final CI run. The time of a run varied by
       up to a factor of two between two CI runs on the same machine, so the margin to 120
       minutes on 2 cores is small.
   * - P1
     - The energy bench fed the 40 inputs and CLK from ideal bridges, so their charge came from no
       supply of the column. With a meter at each pin the figure was 2.028 pJ at tt, over 2 pJ.
     - serious
     - The energy bench drives every input and CLK through the kit's sg13g2_inv_1, the size of
       the register's output stage, from the integrated supply, and prints the full-activity
       operation as energy_max_pj. The energy was won back in the phase generator's write
       slicer, the gate driver's bias, the DAC's first level, decoders and string, and the row
       selects (column note, Energy).
     - The energy row with the pins counted: 1.766 pJ at tt, 2.094 pJ at full activity (CI run
       C5).
   * - P2
     - DOUT was timed into one minimum inverter (about 2 fF) while the sequencer hangs 22 cell
       inputs (58.5 fF) on it; with that load the cycle at ss, 0 C was 18.21 ns.
     - serious
     - An output inverter of the kit's inv_4 sizes in the comparator; every column bench loads
       DOUT with 58.5 fF and 100 um of Metal2 (75.4 fF); the flow's DOUT delay and driving cell
       come from the measured DOUT at ss.
     - The cycle row, 17.87 ns at ss, 0 C (C5); the flow rows, 0.037 ns of slack at the slow
       corner.
   * - P3
     - The cycle bench took codes 2 mV from each level, measured from zero, while the comparator
       trips 2.1 to 2.7 mV below zero, and never timed a mid-scale step after the DAC's slowest
       code change.
     - serious
     - Codes at least a quarter of a level step from each level, and count 8 after the code
       step from 0 to 32, at 0 and 85 C.
     - The cycle row.
   * - P4
     - The ramp returns little of the channel charge of the unit that opens at the reference
       (eq. 8 argument 0.36 at ss), so the pedestal is met by cancellation.
     - serious
     - Goes with the ramp that tracks the corners and the gate driver's layout.
     - Pending (ramp-tracking); the pedestal row, 0.185 LSB at ss (C5).
   * - P5
     - The crossings ran only the pedestal, phase and cycle benches, and never fast and hot at
       1.08 V nor ss at 85 C with bcs passives.
     - serious
     - scripts/crossings.py runs every block's shortest bench at six crossings and judges each
       figure against its row's limit.
     - `make crossings` (column note, Crossings).
   * - Q1
     - The carray bench loaded vref_i with 5.27 kOhm and let CS fall at a fixed 1.1 V/ns.
     - lesser
     - The 64-unit string, held to the DAC's unit by tests/test_bench_copies.py, and the gate
       driver's own netlist, with the CS-low detector's gates on CS.
     - The carray_levels row.
   * - Q2
     - The comparator's offset was taken at codes 8 and 63 only, never at mid-scale.
     - lesser
     - The comparator bench also searches at code 32 in the same sample.
     - The project row comparator_offset_mid.
   * - Q3
     - Every level was taken with all weights at 1, so no unit was held at ground through the
       bitcell's M8.
     - lesser
     - Row 15 holds a 0 with its activation high in every count below 16; the levels script
       counts the rows whose cell holds a 1.
     - The levels rows at every corner and in the mismatch run.
   * - Q4
     - The product model carried a level_shift array that only a testbench sets.
     - lesser
     - The sequencer's bench plants its faults in a column stand-in of its own.
     - The logic_bench row and the seq_last_bit fault.
   * - Q5
     - The noise of the line and of the comparator was never estimated.
     - lesser
     - The noise bench (.noise) checks rppd against 4kTR and gives a unit's kT/C and the
       comparator pair's input-referred noise; the datasheet combines them.
     - The noise bench at every corner, printed only.
   * - Q6
     - Stale notes (compute cell, comparator figures) and duplicated testbenches (model sweep and
       levels, reset and function stand-ins).
     - lesser
     - The notes were rewritten from new runs; one model testbench with +levels and +sweep and
       one behavioural column stub serve both pairs.
     - The block notes; tests/test_model.py, tests/test_sweep.py, tests/test_seqreset.py and
       tests/test_function_wrapper.py.
   * - C2
     - CI took 223 to 292 core-minutes, 112 to 146 minutes on a 2-core machine.
     - serious
     - The function bench writes its pattern in two cycles and stops at its report (126 cycles
       in place of 145). A 0.2 ns step cap, KLU and looser absolute tolerances were measured on
       one levels run and not taken. Taking the DAC's decoders out of the transistor netlist
       cut a levels run by 9 %; moving them into the sequencer is the planned fix. C5 came to
       285 core-minutes and C6, the same benches, to 258, with the mid-scale comparator search,
       the new cycle cases and the leaves configuration added.
     - Pending (ci-time); the bench-cost table of the README.
