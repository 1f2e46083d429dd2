=====================
Lofkel design review
=====================

The plan of the converter was reviewed before design work by working
concrete cases through it. Each fault that held is listed below with its
failing case, its severity, the fix taken into the design and the test or run
that covers it. Entries P1 to P3 were found while the circuit was simulated,
and C1 to C4 come from a second reading of the plan, and R11 to R16 from
the review of the first whole circuit. A row that names a pending item is
not covered yet, and that item stays in signoff/pending.

1. Findings of the plan review
==============================

The first review found ten faults, all fixed in the plan before the circuits
were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The Kelvin taps settle through the whole force chain. With one CLK
       period a cycle and 100 fF capacitors, cell 7 at ss_cold read code 229
       against 230.4, and the error differs between the halves.
     - high
     - Two CLK periods a cycle, CA = CB = 50 fF, CI = 100 fF, and a
       capacitor on FA that matches FB.
     - code_error at ss_cold on the extracted matrix. The settling bench
       at ss_cold sets the sampled Kelvin voltages of each half against
       their settled values, prints both halves, and gives the code error
       of the two together (kelvin_settling) and the mirror headroom
       (mirror_headroom).
   * - R2
     - REV kept as a toggle starts the next conversion reversed, the loop
       runs away and CODE reads 0, 128 or 255.
     - high
     - REV, SWAP, the role exchange and the decision inversion are decoded
       from the sequencer step.
     - tests/ctrl/tb_ctrl.sv, two conversions back to back on different
       cells.
   * - R3
     - The OTA left 3 to 4 % unsettled in Φ2, and the feedback factor
       depended on B.
     - medium
     - Both top plates on the summing node in every Φ2, GBW of at least
       15 MHz at the Φ2 feedback factor.
     - ota_phase_margin at every corner. benches/ota_settle.sp at ss_cold
       gives 0.26 % (B = 0) and −0.75 % (B = 1) of the step left at 125 ns,
       run by hand outside CI.
   * - R4
     - A plain count errs from −r to 1 − r LSB, and a half-step preset
       alone does not round it.
     - medium
     - A preset of minus half a step and one final decision added to the
       count.
     - all_cells at typical. The sweep of r from 0.01 to 0.99 needs the
       model (pending: model).
   * - R5
     - The residue had no defined sign or step, and read with the wrong
       sign it doubles.
     - medium
     - The residue is (VCM − VINT)·CI/(CA·Vref) after the negation.
     - tests/unit/test_code_residue.py, a case with a known residue.
   * - R6
     - The comparator fired on the raw CLK edge kicked 11 fC into the
       summing node while CA and CB were on it.
     - low to medium
     - The integrator's clock generator fires the comparator after Φ2 and
       its early phase have opened.
     - convert at every corner. doc/kickback.png, in the datasheet, shows
       the summing node at the comparator edge (hand run of the convert
       deck, cell 4 at tt): the top plates leave VX before FIRE rises, and
       VX is back within 1 mV of VCM some 20 ns later.
   * - R7
     - With EN high during the supply ramp the flip-flops started at random.
     - high
     - The logic is held in reset while EN or the bias block's RDY is low,
       released through two flip-flops.
     - startup, with the logic in the deck and no VALID or PHASE before
       START.
   * - R8
     - The supply-current benches could not see the logic, and a running
       CLK costs microamps.
     - high
     - CLK gated by EN ahead of every flip-flop, the logic simulated as kit
       cells in the iq bench.
     - active_current and off_current, from the iq bench with the logic as
       kit cells and CLK running while EN is low.
   * - R9
     - START raised before the wake-up ended, or held from EN, was lost.
     - medium
     - START is a level request with re-arm, kept until the wake count ends.
     - tests/ctrl/tb_ctrl.sv, START with EN, held, at the two-period minimum
       and during a conversion.
   * - R10
     - The CI time budget did not close with 30 full conversions.
     - medium
     - Only code_error and all_cells run 256 cycles. Offset, supply and
       the model bench's transistor conversion run 16 + 16 cycles and
       scale code plus residue, and the settling bench runs 32 + 32. The
       clock generator has no gate that no interval needs (doc/failures.md,
       entry 28).
     - The time of a full conversion and of CI in the README.

2. Findings in simulation
=========================

These faults were met in simulation of the whole converter at typical.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - RST and PRESET were one cycle long and changed in the middle of Φ1,
       so the first half of the next Φ1 reset CI again and erased the
       preset. The conversion started from the reset state, 0.5 step above
       the intended one.
     - high
     - The reset step takes two cycles, RST in the first and PRESET in the
       second.
     - tests/ctrl/tb_ctrl.sv checks the step table cycle by cycle. A short
       conversion at typical measured the preset at -0.52 step.
   * - P2
     - The VINT side of the CI exchange used transmission gates whose PMOS
       is off below 0.53 V. The NMOS charge shifted the negated state by
       0.13 step.
     - medium
     - Four minimum NMOS switches.
     - A short conversion at typical negated the state to within 0.01
       step. The offset row covers it.
   * - P3
     - A second transient after alterparam and reset does not restart the
       co-simulated logic, and the second result was wrong.
     - medium
     - The supply bench converts at 1.08 V and at 1.32 V in one transient.
     - supply_shift.

3. Cases of the second reading
==============================

The second reading found four cases. Each is listed with what the design
does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - OTA offset and injection add charge with one sign in both halves.
       Above 0.1 of a reference step per cycle the converter overloads at
       cell 0 or cell 7, and the residual offset row does not see it.
     - high
     - The offset bench derives the offset charge per cycle from the counts
       and states of the two halves, and the project row offset_charge
       holds it within ±0.1 step at 3 sigma.
     - offset_charge, 16 mismatch samples at typical.
   * - C2
     - ADDR could change after START and before it was latched at the end
       of the wake count, so another cell was converted.
     - medium
     - The pin table requires ADDR stable from START high until VALID
       rises.
     - README pin table. tests/ctrl/tb_ctrl.sv moves ADDR only after VALID.
   * - C3
     - A START pulse that meets the two-period minimum during wake-up was
       lost.
     - medium
     - The pin table requires the first START after EN to stay high until
       VALID rises. The logic also keeps a request seen during the wake
       count.
     - tests/ctrl/tb_ctrl.sv, START held and START at the minimum inside
       the wake count.
   * - C4
     - The OTA phase margin was measured in Φ2 alone, where the feedback
       factor is lowest.
     - medium
     - ota_loop measures Φ1, Φ2 and reset with their own loads and reports
       the lowest.
     - ota_phase_margin at every corner.

4. Findings of the review of the first circuit
==============================================

The review of the first whole circuit found six faults. Each is listed with
its failing case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - RDY rose 0.7 to 1.0 ns after EN, before the bias carried current,
       because the start-up kick pulled the gate that the ready detector
       watched. With EN tied to a ramping supply the logic left reset while
       its flip-flops could not hold state.
     - high
     - RDY moved into isrc. A 1 um / 2 um NMOS copy of the force loop's
       replica current works against a 0.6 um / 2 um PMOS copy of the bias
       current on a node that is held at VDD while EN is low, and three
       inverters follow it, so RDY needs current in the force loop.
     - wake and startup print RDY (rdy_us) beside the moment the sensed
       voltage passes half its final value (half_us). See the note below
       the table.
   * - R12
     - The leakage bench let FT float to FA's level (0.61 V forward against
       0.42 V in operation at ff_hot).
     - medium
     - benches/leak.sp holds every cell, and FA at FT's operating level in
       each direction, from VRET = 1.125 VBREF.
     - leakage at ff_hot, on the extracted matrix in both configurations.
   * - R13
     - The reverse FB force switch measured about 3.5 kohm at ss_cold, so
       the mirror output rose to 0.728 V in reverse, 52 mV from its
       VDD - 0.30 V limit.
     - medium
     - VRET lowered to 1.125 VBREF (Rret of nine units), which lowers the
       whole force chain.
     - mirror_headroom and kelvin_settling, settling bench at ss_cold.
   * - R14
     - The OTA sizing comments claimed a gm near 80 uS and a GBW of 19 to
       32 MHz that no run had measured.
     - low
     - The comments state the figures of ota_loop with their run.
     - ota_loop at every corner.
   * - R15
     - ota_loop found no operating point at fs, 1.32 V, -40 C.
     - medium
     - Each configuration of the bench first runs a 1.5 us transient with
       the DC loop closed, and every node's final voltage becomes a
       .nodeset. The operating point must then match the transient within
       5 mV, or no figure is printed.
     - ota_loop at every corner, and the fs 1.32 V -40 C case of make
       crossings (doc/crossings.md), 81.6 deg.
   * - R16
     - The 1 Gohm node shunt drew about 0.1 step of charge a cycle out of
       the summing node, so a half could stay flat with B always high.
     - high
     - No deck holds a node shunt. The convert bench prints the ones of B
       in each half (ones_forward, ones_second), each near 128 r.
     - convert at every corner. tests/unit/test_half_counts.py runs the
       count on decks with known answers, and on a missing signal that
       must fail.

RDY now needs current in the force loop, but it still rises a little ahead
of the moment the sensed voltage passes half its final value: by 5 to 28 ns
after EN (wake, CI run of commit 0337aab), and by up to 0.61 us on the fast
supply ramp of the startup bench (hand runs at the three corners). The logic counts
8 CLK periods (2 us) of wake time after RDY before it starts a conversion,
so the lead does not reach a result. It is listed here, not mended.
