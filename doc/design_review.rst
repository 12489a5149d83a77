=====================
VARTWA design review
=====================

1. Faults found in the plan
===========================

The plan was reviewed before any circuit work, by reading and hand calculation, for
ordinary operation, for limits, errors and mode changes, and for budgets. A second
reading of the plan and the specification added S1 and S2. Each fault below names the
case in which it fails, the fix, and the test or run that covers it. Figures quoted as
met come from the schematic runs named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Replica off with no defined state: at 2.75 V and 85 C its middle node floats and
       one HBT sees about 2 V; keeping it on from VCC instead costs 9 to 13 mW.
     - high
     - With TEST low the replica's bases, middle node and collector are pulled to VSS and
       its collector switch to IREP is open, so every replica HBT sits at 0 V V_CE and it
       draws nothing from IREP.
     - dc bench: ``replica_vce*_v`` and ``vce_max_v`` at 2.75 V and 85 C (row vce_max),
       ``test_shift_pct`` at every corner (row test_shift), rows at both temperature ends
       (vce_budget).
   * - R2
     - A design centred on 10.5 dB typical gives 8.6 to 8.8 dB least S21 at the slow
       corner.
     - high
     - Cells sized at the slow corner: six cells, 8 emitters, 16 ohm degeneration.
     - ``make sizing`` corner table in the design notes; sp bench at slow; rows s21 and
       flatness.
   * - R3
     - NPN legs switched at their emitters give uneven steps, and legs sourced into the
       reference node leave the switches 0.47 V of gate drive at 2.25 V and -40 C.
     - high
     - Binary NMOS mirror legs built from equal fingers, each switched at its source next
       to VSS, so a static pin gives full drive.
     - dac bench at every corner and at the slow corner at -40 C and 85 C (rows
       dac_span_low, dac_span_high, dac_step, dac_step_least, dac_monotonic_ends).
   * - R4
     - The collector-line DC drop was budgeted at 80 mV and is about 135 to 180 mV.
     - high
     - The real drop is carried, and VCAS = VCC/2 + VBE centres both cascode devices on
       the supply less that drop.
     - dc bench prints each cell's collector voltage; rows rf_headroom and vce_budget at
       2.25 and 2.75 V, -40 and 85 C, at every corner.
   * - R5
     - Cell 1 on the port node and unequal line inductance give S11 of -6.8 dB at 20 GHz.
     - medium
     - Both lines run Cin, Lg/2, cell 1, Lg, ..., cell 6, Lg/2, termination.
     - Row s11 at every corner; the macro netlist holds six shunt nodes and 6 L on each
       line.
   * - R6
     - 10 pF DC blocks cap mu near 1.04 at 0.1 GHz and leave S11 at 1 GHz near -10 dB.
     - medium
     - Cin, Cout, CB and CD are 22 pF, 19.8 pF at the low capacitor corner.
     - sp bench prints ``mu_min_ghz`` and ``s11_1ghz_db``; rows mu, mu_code_ends and s11.
   * - R7
     - The reference device did not fit the V_CE window, and a reference 13 times below
       the cells' density drifts the cell current by 10 % over temperature.
     - medium
     - The reference HBTs run at the cells' current density with the cells' degeneration
       scaled by emitter count, diode-connected (V_BC = 0). The IREF pin is an NMOS
       diode, one gate-source voltage above VSS.
     - dc bench prints ``vbc_max_v``, ``iref_pin_v`` and ``iref_headroom_v``; row
       iref_headroom.
   * - R8
     - A sample beyond the DAC range silently gets code 15; ties depend on the order of
       the readings; an out-of-range sample that exits non-zero voids the yield row.
     - medium
     - The procedure returns code, residual and a range flag; ties go to the higher
       reading; only invalid readings are errors; an out-of-range sample is measured.
     - tests/test_trim.py with the inputs in tests/cases/trim; the sp bench prints
       ``trim_out_of_range`` and still prints its pass figure.
   * - R9
     - Printing the trim and measurement readings proves nothing about sharing a
       mismatch sample.
     - medium
     - Trim and measurement run in one ngspice session on one netlist, and the bench
       re-reads the replica at 2.5 V and 25 C afterwards and fails unless the reading
       repeats within 1e-6.
     - ``reread_error`` in every trimmed run; tests/test_bench.py loads a netlist with one
       cell fewer after the trim and expects the check to fail.
   * - R10
     - One replica instance has 10 % area sigma, which the trim copies onto every cell.
     - medium
     - Each replica HBT is four repeated one-emitter instances; the DAC spans 0.69 to
       1.36 in 4.5 % steps.
     - sp bench prints the replica current before trim, the code and the mean cell
       current on each of the 50 yield samples; ``make yield`` puts 10000 model samples
       through the trim (datasheet, section 13).
   * - S1
     - The binding rows sit on schematics with estimated wiring, and a shared ground of
       1 ohm between the cells would cost about 1 dB at 1 GHz unnoticed.
     - high
     - The macro is drawn whole apart from its inductors (vartwa_core), with its ground
       and supply wiring, and every binding row runs on its extraction.
     - ``signoff run signoff/vartwa_core.toml`` (DRC, LVS, extraction and a row on the
       core alone) and ``signoff run signoff/vartwa.toml`` on the extraction.
   * - S2
     - A compensation follower in the IREF path puts the pin near 1.96 V at 2.25 V and
       -40 C, above the 1.75 V that the chip's source allows, and an ideal bench source
       hides it.
     - medium
     - No follower stands in the IREF path. The pin is the gate of an NMOS diode, about
       1.3 V at that crossing.
     - Row iref_headroom (at least 0.5 V) at 2.25 V and -40 C at every process corner.

2. Review of the first cut
==========================

The first cut was reviewed on its schematic netlists, its benches and its own sign-off
run, with runs at the crossings of the specification's ranges. Each fault below names the
failing case, the fix and the test or run that covers it. Figures quoted as met come from
the extracted core (``signoff run signoff/vartwa.toml``) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The port DC blocks' bottom plate (about 120 fF on each line end) is left out of the
       schematic, and a 22 pF cap_cmim is above the PCell's 8 pF maximum. With the plate,
       S11 and S22 at fast read -8.6 and -8.2 dB and the least S21 at slow 9.39 dB.
     - high
     - Every 22 pF capacitor is three 69.9 um units. The plate was carried as a marked
       120 fF estimate until the extraction replaced it (158 and 162 fF drawn), and the end
       half-sections are re-centred at 0.40 nH (base) and 0.42 nH (collector), with
       800 ohm across the output half-section for mu.
     - Rows s11, s22, s21 and flatness at every corner on the extraction: -10.3, -10.1,
       9.73 and 1.29 dB worst.
   * - T2
     - With IREP held at 2.5 V while VCC ramps from 0, the replica's cascode HBTs sit
       near 2.5 V V_CE with a floating base, and S5 and S6 fight once VCC comes up.
     - high
     - S5 and S6 are driven by a NAND of TEST and VCC powered from IREP, so the path
       from IREP is open and the replica collector is held at VSS unless both are high.
     - dc bench prints ``vce_ramp_peak_v`` over the ramp from VCC at 0 V with IREP held
       (row ramp_vce, at most 1.5 V at 2.75 V and both temperature ends, every corner),
       and ``unpowered_vce_max_v`` and ``unpowered_irep_ua`` at VCC of 0 V.
   * - T3
     - At a fixed code the cell current drifts by -3.9 to +5.1 % (typ) and -5.3 to +6.9 %
       (slow) over 2.25 to 2.75 V and -40 to 85 C.
     - medium
     - DAC legs and input diode 4 um long, and the reference bases fed through 2.7 kohm,
       which compensates the cells' base current.
     - dc bench prints ``cell_drift_pct`` against 2.5 V and 25 C at the same code (row
       bias_drift, within 4 % either way at both supply and temperature ends, every
       corner).
   * - T4
     - The planted fault vcas_divider_length is caught by 14 mV at one corner only.
     - medium
     - The fault is aimed at the 1.4 V budget row, and its patch draws the short resistor
       into the layout as well, since the rows now simulate the extraction. The design is
       not changed for it.
     - The fault check of ``signoff run signoff/vartwa.toml``, which runs the dc bench on
       the patched extraction at both supply and temperature ends of every corner: on the
       final design vce_max_v lies above 1.4 V at 2.75 V at every corner and both
       temperature ends, by 40 mV at the least (1.440 V, slow, -40 C) and 110 mV at the
       most (fast, 85 C), and every point at 2.25 V passes.
   * - T5
     - A replica that reads low trims to code 15 with the range flag set, and every gain
       row still passes.
     - medium
     - Rows on the trim's range flag and on its residual in mean DAC steps.
     - Rows trim_in_range (flag 0) and trim_residual (within half a step) at every
       corner; the flag itself has unit cases in ``tests/test_trim.py``.
   * - T6
     - The line inductors' Q rises linearly with frequency, so the margins at 20 GHz rest
       on a loss form kinder than a spiral's.
     - medium
     - A skin-effect form with the same Q at 10 GHz, selected by
       ``VARTWA_LINE_INDUCTOR=skin`` without touching the product netlist.
     - ``make skin`` on the extraction. With the skin form the least S21 at slow is
       8.96 dB and the flatness 1.82 dB, both beyond their limits, so the case stands
       in signoff/pending with its figures.
   * - T7
     - One 0.1 ohm resistor joins every ground, and the reference shares it with the
       cells.
     - medium
     - A Metal3 and Metal4 plane under the cells, the bias side and the terminations, a
       TopMetal2 strap over the row with via stacks under every cell, and VSS pins at both
       ends of the row and of the core. The shared ground works out at 0.019 ohm.
     - ``make layout`` prints the shared ground and supply resistances, and the macro
       carries them. Every row runs on the extraction.
   * - T8
     - A missing SIGNOFF_IREF falls back to 100 uA, two simulator messages go
       unexplained, comments disagree with the kit, and the sizing deck copies the cell.
     - low
     - A missing or garbled IREF stops every bench. Both messages arise in the first
       Newton iterates of an operating point and are explained in the design notes.
       Comments are corrected against the kit's models, and the sizing deck is built from
       the cell's netlist.
     - ``tests/test_bench.py``, ``tests/test_dac_deck.py``, ``tests/test_sizing.py`` and
       the design notes, section 6.

3. Review of the drawn macro
============================

The drawn and extracted macro was reviewed on its CI run, its scripts, netlists, benches,
model and documents, and trial runs on copies of its extraction with resistance extracted
and with inductance at the collector taps. The faults below are what the
capacitance-only extraction left out or got wrong, with what the datasheet did not tell
a chip team and what the trim command and the README did not tell a tester or a new
user (U5, U8).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - Each collector tap ran about 150 um of TopMetal2 over the bias side, 0.07 to
       0.12 nH carried nowhere; with 0.07 nH S21 at 30 GHz fell from +6.3 to -10.9 dB
       at slow.
     - high
     - The bias side moved under the right-hand column and the pitch grew to 80 um, so
       every tap ends at the row's edge and a section's spiral spans one pitch. What is
       left inside the cell (19.8 pH on the collector, 2.8 pH on the base, 13.0 pH and
       2.7 pH in the cascode-base bypass loop) is added to the extraction at the device
       terminals, the terminations' paths (14.7 and 4.5 pH) are carried in the macro, and
       the sections were re-centred (0.46 nH).
     - ``make layout`` prints the terminations' taps, ``python3 -m vartwa.wiring`` the
       cell's paths, ``make spirals`` the spirals at the pitch; the sp bench prints
       ``s21_22ghz_db`` and every row runs with the inductance in place; mu on codes 0
       and 15 at every corner (row mu_code_ends), design notes sections 4.23 and 5.1.
   * - U2
     - The drawn wiring's resistance was left out of every row (about 0.35 dB of S21 at
       slow), and the row core_wire_resistance said Magic gives no resistance to wires
       that reach an HBT.
     - high
     - The wiring is worked out from the drawing with the kit's typical, high and low
       sheet and via sets, taken with the corner's resistor models: the cells' and the
       matched row's own paths are added to the extraction by ``vartwa/wiring.py``, and
       the terminations' taps, ground and supply are carried in the macro. Magic's
       artefacts are named in the 'tool:' row, which now states what the run showed.
     - Every row of ``signoff run signoff/vartwa.toml`` on that view; ``make rcview`` at
       typ and slow with its resistors classified (design notes, section 5.6);
       ``tests/test_wiring.py``.
   * - U3
     - The ground analysis ended the strap at a VSS pin that was not drawn, used typical
       values at every corner and left out each cell's via rows.
     - medium
     - VSS pins are drawn on the strap at the row's left end, in every gap and at the
       right edge, and the analysis uses the drawn pins, each cell's emitter via rows and
       the corner's sheet and via set.
     - ``make layout`` prints the shared ground at the three corners (0.0125, 0.0224 and
       0.0071 ohm), design notes section 5.2.
   * - U4
     - 0.73 dB of S21 and 0.21 dB of flatness were left at slow, less than the wiring, the
       taps and the skin-effect form take.
     - medium
     - Re-centred on the new view with the padding capacitors, the sections and RB;
       stretch rows hold the targets. The specified rows are met; the skin-effect form
       and the targets are missed after three recorded attempts and stand in
       signoff/pending.
     - ``make skin`` and ``make crossings`` (no miss of a binding row at the crossings),
       the stretch rows of ``signoff run``, design notes sections 7, 8 and 11.
   * - U5
     - The datasheet gave the chip no table of the parts it must supply, no limit on their
       wiring, no ground guidance, no supply rejection, no ratings and no open items;
       supply current, IREF pin voltage, control levels, settling, tester accuracy, the
       model's reach and the Touchstone files were missing; the plots had no limit lines
       and the layout picture clipped its labels.
     - medium
     - New datasheet sections: absolute maximum ratings (3), external components with
       their DC currents and a 5 % tolerance (7), ground, supply and supply rejection
       with the decision to hold no decoupling in the macro (8), open items (14). Supply
       current, power and IREF pin voltage at every corner and end, control levels and
       settling times, the tester's accuracy, the model's reach and the Touchstone files
       in their sections. Limit lines on every plot with a limit, and a core picture with
       its size and a scale bar. Every table from a run is written by a script from that
       run's logs.
     - The psrr bench in ``signoff run`` (stretch row psrr_target) and ``make psrr``; the
       stress bench in ``make ratings``; the settle bench in ``make settle``; ``make
       tolerance``; the dc bench's supply and section currents; ``make results`` writes
       the parts, supply, psrr, power-up and open-item tables (tests/test_bench_tables.py,
       tests/test_pending_table.py); design notes sections 12 to 14.
   * - U6
     - The matched row sat 65 to 80 um from the cells, and the current offset from their
       temperature difference was not estimated.
     - low
     - Estimated by hand on the new floorplan: the cells run 0.51 K above the reference
       (0.73 K at the hot end), most of it from each cell's own second HBT. The offset
       raises the trimmed cell current by 0.42 % (0.58 % hot), a seventh of the drift
       budget, so the row stays and the offset is recorded.
     - One dc run with ``VARTWA_CELL_DTEMP`` at the estimate, design notes section 5.7.
   * - U7
     - The IREP line carried 2.55 mA in 1 um of Metal2; the fault vcas_divider_length was
       quoted with a larger margin than its smallest and its patch also moved a layout
       script onto the shared procedures; the p1db bench settled 6 periods.
     - low
     - IREP is 2 um wide in the replica, the bias side and the core. The fault's patch
       holds only the slip, and its smallest margin is quoted (row T4). The p1db bench
       settles 120 periods, where twice as long moves OP1dB by 0.038 dB.
     - The core script's current table; the fault check of ``signoff run``; design notes
       section 4.21.
   * - U8
     - The trim command took a target in mA and exited 0 with code 15 and its range flag
       set; the row iref_headroom skipped the hot end; the README gave no run time for
       ``make signoff``, no word that ``make results`` needs a finished run, no command
       for the other configurations and no word on the shared folder; the yield study's
       trim residual was not stated.
     - medium
     - The command refuses a target or reading outside 0.1 to 10 mA (status 2) and exits
       3 on a pick flagged out of range; the row takes 2.25 V at -40 and 85 C; the README
       gives the run time, what ``make results`` needs, ``make signoff-all`` and the
       shared folder; the yield study prints its largest residual, which the datasheet
       quotes.
     - tests/test_trim.py (target and readings in mA, out-of-range picks at both ends);
       the row in ``signoff run``; the README's commands on a clean clone; ``make
       yield``; design notes sections 4.26 and 4.27.

4. Review of the faithful view
==============================

The macro on its faithful view was run at the crossings, on a second set of mismatch
seeds, with an estimate of the spirals' coupling and with the skin-effect form of the line
inductors. Every binding row held, and the faults below concern margin and what the view
left out, and V7 the datasheet's statements. V5 is not covered yet and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The spirals' mutual inductance was not in the view; with a filament estimate on the
       line sections, mu at fast on code 15 fell to 0.947 at 33.6 GHz, where the gain
       peaks at the lines' cutoff with little loss to hold it.
     - high
     - The coupling of all 91 pairs is worked out from the PCell's turns and the placement
       that the datasheet fixes (section 7.1), and is carried as K lines in the sign-off
       macro. The cell's damping near the cutoff was re-sized (RB, the cascode base's
       return, the peaking branch's series resistor), so that mu holds with the rows'
       coupling of either sign.
     - tests/test_coupling.py (coaxial loops against Maxwell's formula, parallel
       filaments); every row of ``signoff run`` on the coupled macro; ``make stability``
       (fast, trimmed code and codes 0 and 15, each sense, mu, K and S21 peak to
       100 GHz); design notes sections 5.9 and 16.3.
   * - V2
     - A neighbour k of +0.05 took the flatness at slow to 1.60 dB; mismatch seeds
       1001-1050 gave 1.473 dB at slow and S22 of -8.66 dB at fast.
     - high
     - The cell was re-sized with the coupling carried (V3). The worst flatness is now
       1.06 dB at fast and 0.66 dB at slow (row 1.5 dB), and S22 at fast -10.03 dB (row
       -8 dB). With the skin-effect form the flatness at slow is 1.35 dB, and on seeds 1001 to 1050 at slow at most 0.88 dB.
     - ``signoff run`` on the coupled macro; the sp bench on seeds 1001 to 1050 at slow
       (design notes section 16.4); ``make skin``.
   * - V3
     - The degeneration, current and base resistor had never been sized against the
       margin, and the skin-effect form missed at slow (8.62 dB, 2.03 dB).
     - high
     - Degeneration, RB, the padding and the cascode-base return were swept with an
       emitter peaking branch (441 fF and 15 ohm across RE) at slow under both inductor
       forms and at fast on code 15; the chosen cell was drawn and signed off. Emitter size
       and current were not swept on the macro (design notes section 16.1 gives the
       reason).
     - The candidate table of design notes section 16.1; ``make skin`` with every binding
       row met at the three corners; the sign-off run.
   * - V4
     - The choke and the DC blocks set a lower corner near 160 MHz, with a 25 Gb/s eye
       that sags on long runs and supply rejection of -2.35 dB near 0.19 GHz, none of it
       in the datasheet.
     - medium
     - The datasheet states the lower corner, the eye and its sag on PRBS7 and on 31-bit
       runs, the supply rejection near the corner, and the larger choke and damped
       decoupling that the chip must add (section 8.4).
     - The prbs bench in ``make prbs`` (typ, with 15, 30 and 60 nH); the psrr bench;
       tests/test_eyes.py; design notes section 15.
   * - V6
     - Padding comments gave 103 and 114 fF for plates of 8.8 and 10 um; the core script
       and vartwa/wiring.py each kept the core's wiring geometry (a TopMetal2 height of
       11.23 and 11.16 um); a package outside the imports was asked for.
     - low
     - Every device comment was checked against the kit's values; one geometry table,
       ``layout/vartwa_core_geometry.txt``, is read by the core script, vartwa/wiring.py and
       layout/spirals.py; requirements.txt holds exactly the imported packages.
     - tests/test_geometry.py (both readers, bad tables); tests/test_requirements.py;
       the layout and the sign-off run from the one table; design notes section 5.8.
   * - V7
     - The datasheet set TEST levels inside the rails, kept a curves table of the earlier
       cell, spared the band in its decoupling rule and named no ground condition.
     - medium
     - Sections 4, 6, 8.1 and 8.3 rewritten.
     - ``make curves``.
