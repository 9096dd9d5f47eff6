Design review
=============

The plan was read against the specification alone, and each finding below was shown with a
failing case before any design work. The second group (S1 to S3) came from a later reading of
the plan and was carried into the first landing. A finding whose test is not built yet names the
pending row that holds it.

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
     - NOR SR latch.
     - The comparator bench prints hold_low, a low decision held through the next reset; the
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
     - The pedestal bench at every corner; the ramp-current sweep at ss and ff (make ramp-sweep),
       recorded in the gate driver note. The extracted array is pending
       (carray-layout).
   * - R7
     - The first bench list came to about 230 core-minutes, twice the 120-minute limit on a
       2-core machine.
     - serious
     - Levels in one transient, the dac bench at DC, faults aimed at short benches. Not enough:
       a PSP transistor costs about 10 us a Newton iteration, the whole signoff came to about
       420 core-minutes (levels 216, function 75, cycle 56), and it stays open under the key
       ci-time in the pending list.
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
     - The phase edges printed by the function bench. The flow's output constraint and a write
       case with DIN early and the old WLS late are pending (seqflow, write-skew).
   * - S3
     - Phases that scale with the gates fire the comparator near 6 ns at ff, before a string
       with 0.5 pF of replica load has settled after a large code step.
     - serious
     - RC-timed phases, and a string and mux sized to settle to 0.1 LSB before CMPCLK at ff.
     - The cycle bench steps TH from the far end of its range at the measured cycle's CLK rise,
       at every corner.
