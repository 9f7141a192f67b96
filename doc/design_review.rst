Plan review
===========

The plan was reviewed against the specification before design work started, a second set of cases came from
reading the plan and the specification again, and a third (D and A) from reading the first transistor-level
line. A fourth (E) came from reading and running the signed-off line, its drawn core, its model and its records.
The table keeps each finding, its severity, what was done about it, and the test or run that covers it.
Runs named ``bits``, ``states``, ``mismatch``, ``p1db``, ``idd`` and ``function`` are the benches of the same
names in the sign-off configuration, and ``core`` is the drawn core's bench in its own configuration. Figures
say whether they come from the schematic or the extracted core. Unless a row names another, the figures come
from ``make signoff`` at revision ceec456d5172, the line with the drawn core as extracted.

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
       analysis note, with three recorded attempts (matched arms, fine leans, coarse leans). The kept line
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
       the transient stops above 13 dBm in a coarse bit's driver, so P1dB there is open (pending).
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
     - ``bits`` at slow_cold and fast_hot beside ``states``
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
       dB in code 0 at 4 GHz against 20 to 22 dB tied at 300 Ohm to 1 kOhm. ttd_spdt shows the body as drawn,
       and the join takes fingers on the unordered drain and source pair. Two failures are kept in the body
       note: the tapped core (about 700 Ohm of p-well per group) and the deep n-well at VSS (P1dB run stopped
       at 6 dBm).
     - ``body`` at tt, switch body note, ``p1db`` at three corners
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
     - The function bench prints dip_db: 68.8, 91.1 and 67.1 dB at tt, slow_cold and fast_hot, for 3.42 to
       3.67 ns of dropout (code-change note). The review's "make before break" is corrected in D1. Equal
       gate time constants would not cure it, so the gates are kept, and the README and datasheet give
       settle, dropout and dip at the three corners.
     - ``function`` at three corners
   * - E5
     - P1dB lies past the onset of junction current.
     - Minor
     - The p1db bench probes every junction of b4's input SPDT and the p-well's well junction and prints
       max_input_dbm at 10 uA: 14.5 dBm at tt, above 15 dBm at slow_cold and 12.4 dBm at fast_hot, beside
       P1dB of above 15, above 15 and 14.3 dBm (junction note). The datasheet gives both.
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
     - A [[goal]] of 0.25 ps on model_agreement. The model gives 0.011 ps at worst. The crude models now miss
       by 0.19 to 0.39 ps (sum of steps) and 0.41 to 0.49 ps (index order), so the goal still fails both at
       their worst corner, with less room than before (model note).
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
