Plan review
===========

The plan was reviewed against the specification before design work started, a second set of cases came from
reading the plan and the specification again, and a third (D and A) from reading the first transistor-level
line. A fourth (E) came from reading and running the signed-off line, its drawn core, its model and its records.
A fifth (F) came from reading the drawn core against what silicon will do, and P from reading the change of plan
that followed (wells, routes, supply). The table keeps each finding, its severity, what was done about it, and
the test or run that covers it. Runs named ``bits``, ``states``, ``mismatch``, ``p1db``, ``idd`` and
``function`` are the benches of the same names in the sign-off configuration, and ``core`` is the drawn core's
bench in its own configuration. Figures say whether they come from the schematic or the extracted core. Unless
a row names another, the figures come from ``make signoff`` at revision ceec456d5172, the line with the drawn
core as extracted. ``make signoff`` runs only the benches that a row reads, at that row's corners: at that
revision no row read ``bits``, whose figures come from ``make bits-corners``, and idd ran at tt alone. The bits
bench now runs in every sign-off under the bits row (F5).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Bits matched to -20 dB give about 4 ps of delay ripple and a line that fails return loss.
     - Serious
     - Each bit with its switches and half links is sized as one matched two-port, and the line is predicted
       from a scikit-rf cascade of the bit runs. At tt, through the extracted core, the fine bits reach -33.2 (b3) to -44.1 dB (b0),
       and b4 and b5 -25.6 and -26.6 dB, short of the -28 dB target. The cascade predicts 0.498 ps RMS
       and 24.8 dB input return loss, against 0.498 ps and 24.8 dB from the line.
     - ``bits`` at tt beside ``states`` at tt
   * - R2
     - Bare switch resistance at the junctions reflects -16 dB, and large gate resistors settle slowly.
     - Serious
     - 200 um series switches with a res_high_po pad at each common node, 10 kOhm gate resistors. The line
       gives 24.8 dB input and 25.4 dB output return loss at tt. The delay settles within 1 ps 6.9, 6.4 and
       7.5 ns after D changes at tt, slow_cold and fast_hot.
     - ``states`` at tt, ``function`` at every corner (settle_ns)
   * - R3
     - A model that adds per-bit steps misses the 1 ps agreement through bit interaction.
     - Serious
     - Fixed. rtl/ttd_model.sv cascades each bit's S11, S21, S12 and S22 per state at 2.975, 3.0 and
       3.025 GHz as transfer matrices, from block runs at the same corner. Worst error 0.006, 0.003 and
       0.011 ps at tt, slow_cold and fast_hot (model bench, extracted core).
     - model_agreement; planted route coil
   * - R4
     - Matched coarse arms follow half of the MIM and junction change, about 6.5 ps on b5 at the cap corners.
     - Serious
     - Closed form, the in-band law and the 110 to 120 ps of lean that 3 ps would need are in the MIM corner
       analysis note, with four recorded attempts (matched arms, fine leans, coarse leans, the size lever of
       F7). The kept line
       gives 8.23 ps at slow_cold and 7.37 ps at fast_hot, a common scale of 1.064 and 0.940 with 0.90 and
       0.60 ps left over. Pending with that figure.
     - ``states`` at slow_cold and fast_hot, attempt records
   * - R5
     - Fine-step rows judged at tt alone miss the cap corners.
     - Serious
     - The locked rows run 30 seeds at each of the three corners. b0, b1 and b2 hold 1 ps at every corner
       (worst 0.363, 0.564 and 0.948 ps).
     - ``mismatch`` at every corner in the sign-off run
   * - R6
     - b3 with one pi-section per arm leaves 0.9 to 1.75 ps of step error over the band.
     - Serious
     - Two sections per arm in b1 and b2. b3 has three sections on its delay arm against one on its
       reference arm, both about 4 ps longer than the step needs, so that their dispersion cancels (E1). b3
       is flat to 0.31 ps in its block run and to 0.19 ps in the line at tt.
     - ``bits`` and ``states`` at tt
   * - R7
     - A signed worst error goes bimodal under mismatch.
     - Serious
     - The step figure is the largest magnitude of the error over the band.
     - ``test_magnitude_of_two_signed_error``, ``test_two_signed_step_error``
   * - R8
     - The worst loss point (ss, 85 C, 1.62 V, res high) is not a locked corner.
     - Minor
     - Run as the crossing ss_hot_low_vdd: reference loss 14.1 dB against 18 dB (extracted core).
       Recorded in the crossings note.
     - ``make crossings`` (``states`` at ss_hot_low_vdd)
   * - R9
     - P1dB budget was optimistic at fast_hot.
     - Minor
     - Input P1dB is 14.3 dBm at fast_hot and above 15 dBm at tt and slow_cold (extracted core), with the
       SPDT bodies floated over a deep n-well held at VDD. At the crossings ss_cold_cap_low and ff_hot_low_vdd
       the transient stops above 13 dBm while b4's input p-well conducts, so P1dB there is at least 13 dBm
       (pending, F9).
     - ``p1db`` at every corner, ``make crossings``
   * - R10
     - Reset of the holding register alone leaves SDO unknown.
     - Minor
     - RST_N clears both registers. The planted fault reset_holding_only makes reset clear D alone, and
       ctrl_bench catches it with 3 unknown outputs.
     - ``ctrl_bench`` (logic_reset), fault reset_holding_only
   * - R11
     - A phase-based delay past half a 3 GHz period wraps.
     - Minor
     - The function figures unwrap against k x 3.125 ps.
     - ``test_ideal_line_wraps_past_half_period`` and the other function tests
   * - R12
     - -15 dB per bit at the corners cannot give 10 dB of line return loss.
     - Serious
     - Same sizing as R1. Through the extracted core the bits reach -22.0 (b4) to -35.0 dB (b0) at slow_cold and -20.9 (b4) to -33.6 dB (b0) at
       fast_hot, so b3, b4 and b5 at slow_cold and b4 at fast_hot sit short of the -24 dB corner budget.
       The line still gives 21.2 dB or better at both ports, and the cascade predicts it within 0.002 dB.
     - ``bits`` at slow_cold and fast_hot beside ``states``; the bits row (-20 dB) and its goal (-24 dB) in
       the sign-off configuration
   * - R13
     - b3 misses its step row at the cap corners.
     - Serious
     - Three recorded attempts (matched, leaned to -19.6 dB, leaned to -15 dB). A lean helps at 2 GHz but tilts
       the step at 4 GHz and moves b2 in the line. The kept matched b3, now with three delay sections (E1),
       gives 1.70 ps at slow_cold and at fast_hot, centred between them. Pending with that figure.
     - ``bits`` and ``mismatch`` at slow_cold and fast_hot, attempt records
   * - R14
     - Band-edge errors of every bit add coherently and use up the stretch budget.
     - Minor
     - Flat steps and the band-edge step of each bit printed by the states bench. The fine bits are flat to
       0.09 to 0.23 ps at tt, b4 and b5 to 0.41 and 0.66 ps. RMS error at tt is 0.498 ps against 1.5 ps.
     - ``states`` at tt (step_bK_2ghz_ps, step_bK_4ghz_ps)
   * - S1
     - Rows are judged on the schematic core, so a layout that loads one arm of b0 more than the other would
       pass unseen.
     - Serious
     - Closed. The drawn core's extraction replaces the schematic core in every whole-line bench and in the
       block runs, and the core's own configuration judges core_step_error (0.261 ps at tt). A planted pad
       that loads b0's delay arm by about 60 fF passes DRC and LVS and is caught at 1.72 ps.
     - ``core`` at tt, fault arm_load in the core's configuration
   * - S2
     - The serial load leaves bit order, the latch edge and shifting under LE open, so a controller can set the
       wrong code.
     - Serious
     - Defined: MSB first, six shift edges, then LE high across a seventh rising edge that copies the word
       without shifting. Shifting is blocked while LE is high. The README gives the timing.
     - ``ctrl_bench`` (every code in order and in shuffled orders, LE held for three edges, a daisy chain,
       each load checked on D and on the model's delay), ``function`` at tt
   * - D1
     - SEL lags SEL_B by 4.4 ns and the 3 GHz output drops more than 10 dB for 6 to 9 ns at every multi-bit
       change.
     - Serious
     - SEL through an inverter and SEL_B through an always-on pass gate, each into an output inverter of 140
       to 304 Ohm, with SEL and SEL_B within 42 ps of each other. The series gates make before they break, but
       the shunt gates do not: the old arm's shunt turns on 1.7 to 2.0 ns before its series gate turns off,
       so every change blanks the output (E4). dropout_ns is 3.42, 3.46 and 3.67 ns and settle_ns 6.92, 6.42
       and 7.50 ns at tt, slow_cold and fast_hot.
     - ``function`` at three corners, ``driver`` in the crossings configuration
   * - D2
     - The met5 strip of each coarse pad carries 0.3 and 0.8 nH that the schematic left out.
     - Serious
     - The series part of each pad is a compact res_generic_po (30 x 1.20 um in b4, 30 x 2.85 um in b5) with
       its feed as a 5 fF estimated load (note on the coarse pad strip). b4 and b5 are flat to 0.44 and 0.34
       ps at tt as two-ports.
     - ``bits`` and ``states`` at three corners
   * - D3
     - The register's leakage is in no figure, and the drivers draw 0.22 uA at fast_hot.
     - Minor
     - The idd bench holds the register's synthesised sky130_fd_sc_hd netlist at transistor level with the
       drivers, loading each code serially, with its cells extracted from the kit's layout, and gives
       0.0022 uA at tt. The kit's Liberty gives 0.29 uA for the cells at ff and 100 C, not reconciled with
       ngspice (note on the control register). The transient stopped with a timestep too small at fast_hot
       and at the crossing ff_hot_low_vdd until its step was held to 50 ps (crossings note).
     - ``idd`` at tt, ``make crossings``
   * - D4
     - Sizing comments state what the runs contradict.
     - Minor
     - Each reason beside a device states what a kept run shows, with its bench and corner (see also E11).
     - reading of every circuit file
   * - D5
     - The kit's nfet_01v8 is non-reciprocal at Vds = 0 within one mode.
     - Minor
     - The zero-bias note names the cause. Absolute delay carries the spread of +1 mV, -1 mV and S12 as model
       uncertainty: code 0 is 223.5 +- 0.8 ps at 3 GHz (extracted core, tt). The RMS error moves by under
       0.08 ps with the mode.
     - ``zero_bias`` in the studies configuration, ``switch_mode`` in the crossings configuration
   * - D6
     - A flipped phase sign passes silently.
     - Minor
     - A code 0 group delay that is not positive is rejected with a clear error.
     - ``test_flipped_phase_sign_fails``
   * - D7
     - Reference loss at ss, 85 C, 1.62 V, res and cap high is 17.5 dB against 18 dB.
     - Minor
     - Same crossing as R8: 14.1 dB (extracted core).
     - ``make crossings``
   * - A1
     - The out-of-reach arithmetic was stated wrongly.
     - Minor
     - The MIM corner analysis note gives the constant (e / 2)(tL - tC) law and the 110 to 120 ps of lean.
     - MIM corner analysis note
   * - A2
     - b3's lean is eaten by its neighbours' reflections.
     - Serious
     - The leans were set from the cascade of bit runs and run on the line (fine_step_b3 attempts 2 and 3). b2
       is -40.6 dB at tt, b5 -26.6 dB, short of -30 dB. Neither lean met the row, and b3 stays matched.
     - ``bits`` cascade and ``mismatch`` at three corners
   * - A3
     - A layout fault that LVS catches first.
     - Serious
     - The core's row is core_step_error, and the planted fault is an LVS-clean pad that loads one arm by
       about 60 fF.
     - fault arm_load, caught by core_step_error
   * - A4
     - Core baseline over 16 codes.
     - Minor
     - Superseded by A3.
     - none
   * - A5
     - Driver bound.
     - Minor
     - R_gate / 4 is 2.5 kOhm; the drivers give 140 to 304 Ohm.
     - ``driver`` in the crossings configuration
   * - E1
     - Magic counts met4 over met3 under each MIM plate, and the fine bits were trimmed to that count.
     - Serious
     - The finger join (layout/merge_fingers.py) takes the count off as a documented step, 0.08403 fF/um2
       under each plate. Every fine bit was rematched on the corrected extraction. b3 then tilted by 1.2 ps
       across the band (RMS error 0.847 ps at tt), because its two delay sections had more dispersion than
       its one reference section. Its delay arm now has three sections in a core 28 um longer, and both arms
       were lengthened by about 4 ps so that the dispersion cancels (core extraction note). core_step_error
       is 0.261 ps at tt, b0 to b2 hold 1 ps at every corner with mismatch (R5), and the RMS error at tt is
       0.498 ps, below the 0.62 ps before the correction.
     - ``core`` at tt, ``mismatch`` and ``states`` at three corners
   * - E2
     - The switch body resistance is unbounded, and the drawn taps sit far from the fingers.
     - Serious
     - A body sweep (one SPDT and the line's codes 0 and 63, tied from the model's value to 10 kOhm, floated
       from 300 Ohm to 100 kOhm) chose a floated body: every SPDT in its own isolated p-well over a deep
       n-well held at VDD, its body to VSS through a drawn 20 kOhm res_high_po. The floated line loses 12.43
       dB in code 0 at 4 GHz at 20 kOhm, 12.16 dB on the present line, against 19.8 to 21.7 dB tied at
       300 Ohm to 1 kOhm (``body`` in the studies configuration, tt, revision c9252e1). ttd_spdt shows the body as drawn,
       and the join takes fingers on the unordered drain and source pair. Two failures are kept in the body
       note: the tapped core (about 700 Ohm of p-well per group) and the deep n-well at VSS (P1dB run stopped
       at 6 dBm).
     - ``body`` at tt in the studies configuration, switch body note, ``p1db`` at three corners
   * - E3
     - VSS is a thin met1 rail, which C-only extraction makes ideal.
     - Serious
     - A met5 ground strap 11 um wide along the switch row, below the MIM slots; every MIM bottom plate,
       shunt source and tap lands on it by its own via stack, with a VSS pin at each SPDT. Magic's "rc"
       extraction was tried once, on the tapped core: 19,699 resistors, code 0 losing 15.57 dB at 4 GHz
       against 8.39 dB C-only, most of it in the tap and substrate pieces. Its netlist can't be joined, so
       it is not used (core extraction note).
     - ``core`` and ``states`` on the extraction, core extraction note
   * - E4
     - Every code change blanks the output.
     - Serious for a user
     - The function bench prints dip_db, deeper than 60 dB (the simulation floor) at tt, slow_cold and
       fast_hot, for 3.42 to 3.67 ns of dropout (code-change note, F10). The review's "make before break" is corrected in D1. Equal
       gate time constants would not cure it, so the gates are kept, and the README and datasheet give
       settle, dropout and dip at the three corners.
     - ``function`` at three corners
   * - E5
     - P1dB lies past the onset of junction current.
     - Minor
     - The p1db bench probes every junction of b4's input SPDT and the p-well's well junction and prints
       max_input_dbm at 10 uA: 14.5 dBm at tt, above 15 dBm at slow_cold and 12.4 dBm at fast_hot, beside
       P1dB of above 15, above 15 and 14.3 dBm (junction note). Over the crossings the maximum input falls
       to 12.1 dBm at ff_hot_cap_high (F6). The datasheet gives both.
     - ``p1db`` at three corners
   * - E6
     - The coarse reference arms are not the 50-75-50 Ohm lines that the specification names.
     - Serious
     - Each is three sections, the middle 75.0 Ohm by its own 0.5 nH and 44.4 fF at each end, with the pad
       in it; the outer sections came out near 42 Ohm. b4 and b5 were re-centred between their corners: b4
       errs by +3.13 / +3.29 ps at slow_cold and -3.56 / -2.45 ps at fast_hot (2 / 4 GHz), b5 by +5.91 / +7.32
       and -6.10 / -6.24 ps (coarse reference line note).
     - ``bits`` and ``states`` at three corners
   * - E7
     - The model's parameter file is not delivered.
     - Serious for a user
     - ``make model CORNER=...`` writes build/model/ttd_model_CORNER.par with the corner, the source revision
       and the run in its first lines. doc/model.rst and the datasheet give the path and the instance.
     - ``make model`` at three corners (``make model-corners``)
   * - E8
     - The 1 ps model row can't tell the cascade from a crude model.
     - Minor
     - A [[goal]] of our own on model_agreement, 0.25 ps at first and 0.05 ps since F8. The model gives
       0.011 ps at worst, and the crude models miss by 0.19 to 0.39 ps (sum of steps) and 0.41 to 0.49 ps
       (index order) (model note).
     - ``model`` at three corners, goal in the sign-off configuration
   * - E9
     - The Touchstone files are non-reciprocal without saying so.
     - Minor
     - Every file written by ``make touchstone`` and by the bits bench carries comment lines with its S12 lead
       over S21 and the missing DC point, and the datasheet says the same.
     - ``test_caveats_in_every_file``, ``test_block_files_state_their_reverse_phase_and_missing_dc``
   * - E10
     - Figures are stamped with the revision at the time of the table, not of the run.
     - Minor
     - ``make signoff`` and .ci/run keep revision.txt beside the run's values, and ``make datasheet-table``
       names that revision. The zero-bias note was rerun: code 0 is 223.5 +- 0.8 ps at tt.
     - ``make datasheet-table``, ``zero_bias`` at three corners and on the schematic
   * - E11
     - Notes and comments that the kit or the runs contradict.
     - Minor
     - The switch capacitance is +6.0 to +7.1 % and -4.2 to -7.8 % at the cap corners on the floated switch
       (``spdt_cap``), the b2 note gives the 0.656 nH coil difference, and the sizing comments of ttd_spdt,
       ttd_driver and the bits state the present runs.
     - ``spdt_cap`` at three corners, reading of every circuit file
   * - E12
     - Attempts not kept.
     - Minor
     - Each attempt with a design change is a patch beside its record in doc/attempts/, applying to the
       revision that its record names.
     - ``git apply --check`` of each patch on its revision
   * - E13
     - The size lever is missing from the record.
     - Serious for the record
     - The MIM corner analysis note records the two-ladder bench at the three corners and with Ca and dw
       moved apart, and why the matched design is kept.
     - ``ladders`` and ``ladders_split`` in the studies configuration
   * - E14
     - Fine-step mismatch runs show femtoseconds of sigma.
     - Minor
     - The datasheet says that the coils carry no mismatch, so the fine-step rows mostly check the nominal
       step.
     - none (a statement)
   * - E15
     - The layout script has fixed coordinates without guards, and the README calls the planted pad a route.
     - Minor
     - Asserts stand beside the fixed levels (arm bus against the finger length, the COM pad's room, the
       wells, the strap), and the README calls the slip a pad.
     - ``make all`` (the asserts), reading of the README
   * - E16
     - The crossings run no fine step, and the records named only slow_cold and fast_hot for b3, which misses
       by more at the crossings.
     - Minor
     - None in the circuit; the crossings note and the pending list say so.
     - none (a statement)
   * - F1
     - Each SPDT's through path crosses two 1 um via stacks and a 1 um met1 COM bus, about 6.3 Ohm by hand
       and 8.1 Ohm by Magic's rc extraction against 3.8 Ohm of switch, so code 0 loses 16.4 to 18.6 dB at
       4 GHz against 12.1 dB C-only, and the reference loss would fail at fast_hot on silicon.
     - Serious
     - Via arrays along the whole COM and arm buses, the COM bus on upper metal fed at the axis, under 1 Ohm
       of route per SPDT, and the COM pads rematched to the switch and route resistance. A configuration of
       the core's own, khudel_core_rc, simulates Magic's rc extraction and judges the core's code 0 loss at
       4 GHz, with a planted slip that cuts one route stack to one via per level.
     - ``core`` on the rc netlist (khudel_core_rc) and its planted via slip
   * - F2
     - The documents put the rc excess in the tap and substrate pieces of the tied core; on the present core
       it lies mostly in plain metal and vias.
     - Serious
     - The core extraction note and the README and datasheet paragraphs on what the extraction leaves out
       are rewritten from the present core's rc run, with the bound that khudel_core_rc holds.
     - core extraction note, khudel_core_rc
   * - F3
     - The deep n-well under every floated p-well is tied to VDD, which every bench held ideal, so VDD is
       part of the RF circuit: with 1 nH and 0.2 pF on VDD the RMS error at tt rises from 0.50 to 21.5 ps,
       and each n+ diffusion is the emitter of a parasitic npn into the deep n-well.
     - Serious
     - Each SPDT's deep n-well is fed from VDD through about 50 kOhm of res_high_po, simulated as at least
       eight kit segments, with the p-well's junction as the kit's pw2dn diode and the well's own
       resistance. Every whole-line bench feeds VDD through a 1 nH bond wire and a 0.2 pF pad, the supply
       bench compares every code with an ideal supply, and the datasheet's VDD section states what VDD
       needs and the npn's collector current bounded by the feed.
     - ``supply`` at three corners, ``states`` with the supply model, datasheet VDD section
   * - F4
     - The coarse SPDT nodes carry estimated 10 fF loads while the drawn SPDT shows 93.4 fF on COM and
       52 fF on each arm end, and the series pad's contact heads are missing, so b4 and b5 lose flatness
       and the loss spread grows once they are counted.
     - Serious
     - The coarse SPDTs carry the drawn SPDT's couplings and route resistance from the extraction, the pad
       its contact heads, and b4 and b5 are re-centred with the other bits.
     - ``bits`` and ``states`` at three corners
   * - F5
     - No row read the bits and body benches, so ``make signoff`` never ran them, while the documents said
       it did, and the body figures had drifted.
     - Serious
     - A row of the project's own, bits_match, holds the worst match of any bit (both states, S11 and S22,
       2 to 4 GHz) at -20 dB at every corner, with a goal at the -24 dB budget (pending while b3, b4 and b5
       miss it at the corners: -20.9 dB at worst, b4 at fast_hot). The body bench moved to the studies
       configuration and was rerun (12.16 dB and 0.17 ps at 20 kOhm, tt, revision c9252e1). The README,
       the bit-runs note and this table say what ``make signoff`` runs.
     - bits_match in the sign-off configuration, ``test_worst_match_in_either_order``, ``make studies``
       (``body``)
   * - F6
     - The datasheet's worst settle, dropout and maximum input were beaten by the crossing runs.
     - Serious
     - The datasheet and README quote the worst over the corners and crossings, each with its run: 9.33 ns
       settle, 4.92 ns dropout and a maximum input of 12.1 dBm, all at ff_hot_cap_high (revision
       ceec456d5172).
     - ``make crossings`` (p1db), ``function`` at each crossing
   * - F7
     - The out-of-reach record did not rest on the present line, and the size lever had never run on it.
     - Serious
     - A fourth attempt ran the lever on the present line: reference arms of 1 um squares in b4 and b5 meet
       3 ps at the locked corners (1.94 and 2.16 ps) but match to -17.7 dB at fast_hot, add 0.7 dB of
       reference loss and flatten b5 no better than 1.25 ps, and the line errs by 4.57 ps at tt with dw alone
       at 3 sigma (1.30 ps matched) and 6.85 ps with Ca alone (6.95 ps matched). The matched design is kept,
       and the pending reason states what the lever meets and breaks.
     - ``states`` and ``bits`` in the mim-split configuration on the attempt's patch, attempt record 4
   * - F8
     - The model goal of 0.25 ps passed two neighbouring bits swapped (0.10 and 0.22 ps), and a reversed bit
       order or S11 and S22 swapped leave only 0.04 ps.
     - Moderate
     - The goal is 0.05 ps (the cascade reaches 0.011 ps). The documents no longer claim that the goal
       separates a wrong bit order: no figure of the line separates a reversed order or swapped ports, and
       the model's unit test catches them.
     - ``model`` at three corners with the goal, ``test_unequal_bits_cascade_in_line_order``
   * - F9
     - The pending p1db row named a driver as the cause, while the transient stops on a positive peak at b4's
       input when that SPDT's p-well conducts to VSS.
     - Moderate
     - The reason is reworded from the runs: 10 pF on the select lines and resistors for the coarse drivers
       did not help, xmu=0.45 ran through but moved the -10 dBm gain by 0.13 dB, and xmu=0.49 ran through at
       ff_hot_low_vdd but stopped at 15 dBm at ss_cold_cap_low and moved the gain at tt by 0.03 dB. The bench
       keeps the default integration, and P1dB there is given as at least 13 dBm.
     - ``make crossings`` (p1db), junction note, pending list
   * - F10
     - dip_db beyond about 60 dB is the solver's floor (80 dB with default tolerances, 84.5 dB tightened).
     - Minor
     - dip_db is capped at 60 dB with dip_floor_reached beside it, and the documents say "deeper than 60 dB
       (the simulation floor)" where that holds. Settle and dropout stand, and every change, even one LSB,
       blanks the output for about 3.5 ns.
     - ``test_dip_below_the_floor``, ``test_dip_floor_in_either_order``, ``function`` at three corners
   * - P1
     - The core's rc configuration could not pass as first written: with every route piece shorted the rc
       netlist still loses 1.3 dB more than C-only in its body and ground pieces, and it keeps Magic's met4
       over met3 count under the MIMs.
     - Serious
     - core_step_error stays on the joined C-only netlist. khudel_core_rc judges the rc netlist on the code 0
       loss alone, with a limit from the budgets (route, body and ground pieces), and the body and ground
       pieces' effect on each fine step is bounded by the rc netlist with them shorted against not.
     - khudel_core_rc and its planted via slip
   * - P2
     - Floating the deep n-well, the diode model, the routes and the coarse loads each move every bit, and
       repairs run side by side would be re-centred against each other's old figures.
     - Serious
     - The work runs in order: the well feed and supply model, the routes and one extraction, the coarse
       loads from that extraction, then all six bits re-centred together on the final netlists, and every
       figure of the record refreshed from those runs.
     - ``bits``, ``states``, ``mismatch`` and ``model`` at three corners after the re-centring
   * - P3
     - A supply row on the RMS error alone would miss single codes, and decoupling the well needs about
       50 pF, while the shared VDD of the bits fixture couples the six block runs (0.149 ps at code 63).
     - Serious
     - The well is floated through 50 kOhm instead of decoupled. The supply bench holds every code's delay
       within 0.02 ps and loss within 0.05 dB of the ideal supply, a row each, and each bit's block run has
       its own supply model.
     - ``supply`` rows at three corners, ``bits`` and ``model`` with a supply model per bit
