Plan review
===========

The plan was reviewed against the specification before design work started, a second set of cases came from
reading the plan and the specification again, and a third (D and A) from reading the first transistor-level
line. The table keeps each finding, its severity, what was done about it, and the test or run that covers it.
Runs named ``bits``, ``states``, ``mismatch``, ``p1db``, ``idd`` and ``function`` are the benches of the same
names in the sign-off configuration, and ``core`` is the drawn core's bench in its own configuration. Figures
say whether they come from the schematic or the extracted core.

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
       from a scikit-rf cascade of the bit runs. At tt, through the extracted core, the bits reach -23.3 (b0)
       to -37.9 dB (b1), so b0, b3, b4 and b5 sit short of the -28 dB target. The cascade predicts 0.638 ps RMS
       and 23.0 dB input return loss, and the line gives 0.622 ps and 23.1 dB.
     - ``bits`` at tt (``make bits``) beside ``states`` at tt
   * - R2
     - Bare switch resistance at the junctions reflects -16 dB, and large gate resistors settle slowly.
     - Serious
     - 200 um series switches (3.8 Ohm) with a res_high_po pad at each common node, 10 kOhm gate resistors. The
       line gives 23.1 dB input and 24.7 dB output return loss and 0.622 ps RMS error at tt. The delay settles
       within 1 ps 6.0 to 7.4 ns after D changes.
     - ``states`` at tt, ``function`` at every corner (settle_ns)
   * - R3
     - A model that adds per-bit steps misses the 1 ps agreement through bit interaction.
     - Serious
     - Fixed. rtl/ttd_model.sv cascades each bit's S11, S21, S12 and S22 per state at 2.975, 3.0 and
       3.025 GHz as transfer matrices, from block runs at the same corner. Worst error 0.046, 0.018 and
       0.095 ps at tt, slow_cold and fast_hot (model bench, extracted core).
     - model_agreement; planted route coil
   * - R4
     - Matched coarse arms follow half of the MIM and junction change, about 6.5 ps on b5 at the cap corners.
     - Serious
     - Closed form, the in-band law and the 110 to 120 ps of lean that 3 ps would need are in the MIM corner
       analysis note, with three recorded attempts (matched arms, fine leans, coarse leans). The kept line
       gives 7.19 ps at slow_cold and 7.87 ps at fast_hot (extracted core), a common scale of 1.062 and 0.935
       with 0.62 ps left over. Pending with that figure.
     - ``states`` at slow_cold and fast_hot, attempt records
   * - R5
     - Fine-step rows judged at tt alone miss the cap corners.
     - Serious
     - The locked rows run 30 seeds at each of the three corners. b0, b1 and b2 hold 1 ps at every corner
       (worst 0.63, 0.48 and 0.88 ps, extracted core).
     - ``mismatch`` at every corner in the sign-off run
   * - R6
     - b3 with one pi-section per arm leaves 0.9 to 1.75 ps of step error over the band.
     - Serious
     - Two sections per arm in b1, b2 and b3. b3 is flat to 0.22 ps at tt in its block run through the
       extracted core.
     - ``bits`` and ``mismatch`` at tt
   * - R7
     - A signed worst error goes bimodal under mismatch.
     - Serious
     - The step figure is the largest magnitude of the error over the band.
     - ``test_magnitude_of_two_signed_error``, ``test_two_signed_step_error``
   * - R8
     - The worst loss point (ss, 85 C, 1.62 V, res high) is not a locked corner.
     - Minor
     - Run as the crossing ss_hot_low_vdd: reference loss 16.6 dB against 18 dB (extracted core). Recorded
       in the crossings note.
     - ``make crossings`` (``states`` at ss_hot_low_vdd)
   * - R9
     - P1dB budget was optimistic at fast_hot.
     - Minor
     - Run early at fast_hot. Input P1dB is +9.6 dBm there (extracted core), so no deep n-well is needed.
     - ``p1db`` at fast_hot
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
     - Same sizing as R1. Through the extracted core the bits reach -20.3 to -27.7 dB at slow_cold and -24.1 to
       -29.1 dB at fast_hot, so b0 at slow_cold sits 3.7 dB short of -24 dB (see the note on the core's
       extracted wiring). The line still gives 21.5 dB or better at both ports, and the cascade predicts it
       within 0.05 dB.
     - ``bits`` at slow_cold and fast_hot (``make bits-corners``) beside ``states``
   * - R13
     - b3 misses its step row at the cap corners.
     - Serious
     - Three recorded attempts (matched, leaned to -19.6 dB, leaned to -15 dB). A lean helps at 2 GHz but tilts
       the step at 4 GHz and moves b2 in the line. The kept matched b3, centred between the corners on the
       extracted core, gives 1.73 ps at slow_cold and 1.65 ps at fast_hot. Pending with that figure.
     - ``bits`` and ``mismatch`` at slow_cold and fast_hot, attempt records
   * - R14
     - Band-edge errors of every bit add coherently and use up the stretch budget.
     - Minor
     - Flat steps (0.03 to 0.27 ps per bit at tt in the block runs) and the band-edge step of each bit printed
       by the states bench. RMS error at tt is 0.622 ps.
     - ``states`` at tt (step_bK_2ghz_ps, step_bK_4ghz_ps)
   * - S1
     - Rows are judged on the schematic core, so a layout that loads one arm of b0 more than the other would
       pass unseen.
     - Serious
     - Closed. The drawn core's extraction replaces the schematic core in every whole-line bench and in the
       block runs, and the core's own configuration judges core_step_error (0.279 ps at tt). A planted route
       that loads b0's delay arm by about 57 fF passes DRC and LVS and is caught at 1.77 ps.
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
     - SEL through an inverter and SEL_B through an always-on pass gate, each into an output inverter of 155 to
       304 Ohm, with SEL and SEL_B within 42 ps of each other. The series switches make before they break. The
       function bench prints dropout_ns: 3.5, 3.4 and 3.8 ns, and settle_ns 6.8, 6.0 and 7.4 ns at tt,
       slow_cold and fast_hot (extracted core). The remaining dropout comes from the shunt gates moving about
       1.3 ns before the new series gate is on (note on the drivers).
     - ``function`` at three corners, ``driver`` in the crossings configuration
   * - D2
     - The met5 strip of each coarse pad carries 0.3 and 0.8 nH that the schematic left out.
     - Serious
     - The series part of each pad is a compact res_generic_po (30 x 1.20 um in b4, 30 x 2.85 um in b5) with
       its feed as a 5 fF estimated load. b4 and b5 match -27.9 and -27.0 dB at tt and -24.1 dB or better at
       the corners, with steps flat to 0.05 and 0.11 ps at tt (note on the coarse pad strip).
     - ``bits`` and ``states`` at three corners
   * - D3
     - The register's leakage is in no figure, and the drivers draw 0.22 uA at fast_hot.
     - Minor
     - The new drivers draw 0.00006, 0.00005 and 0.00041 uA at tt, slow_cold and fast_hot. The idd bench now
       holds the register's synthesised sky130_fd_sc_hd netlist at transistor level with the drivers, loading
       each code serially, with its cells extracted from the kit's layout, and gives 0.0020, 0.0017 and
       0.0074 uA (extracted core). The kit's Liberty gives 0.29 uA for the cells at ff and 100 C, not
       reconciled with ngspice (note on the control register).
     - ``idd`` at three corners
   * - D4
     - Sizing comments state what the runs contradict.
     - Minor
     - Each reason beside a device states what a kept run shows, with its bench and corner. The b1 note no
       longer cites a sizing model that is not kept.
     - reading of every circuit file
   * - D5
     - The kit's nfet_01v8 is non-reciprocal at Vds = 0 within one mode.
     - Minor
     - The zero-bias note names the cause. Absolute delay carries the spread of +1 mV, -1 mV and S12 as model
       uncertainty: code 0 is 299.9 +- 2.5 ps at 3 GHz (schematic, tt). The relative rows do not depend on it.
     - ``switch_mode`` in the crossings configuration, ``states`` at tt
   * - D6
     - A flipped phase sign passes silently.
     - Minor
     - A code 0 group delay that is not positive is rejected with a clear error.
     - ``test_flipped_phase_sign_fails``
   * - D7
     - Reference loss at ss, 85 C, 1.62 V, res and cap high is 17.5 dB against 18 dB.
     - Minor
     - Same crossing as R8: 16.6 dB (extracted core).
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
       is -29.9 dB at tt, b5 -27.0 dB, short of -30 dB. Neither lean met the row, and b3 stays matched.
     - ``bits`` cascade and ``mismatch`` at three corners
   * - A3
     - A layout fault that LVS catches first.
     - Serious
     - The core's row is core_step_error, and the planted fault is an LVS-clean route that loads one arm by
       about 57 fF.
     - fault arm_load, caught by core_step_error
   * - A4
     - Core baseline over 16 codes.
     - Minor
     - Superseded by A3.
     - none
   * - A5
     - Driver bound.
     - Minor
     - R_gate / 4 is 2.5 kOhm; the drivers give 155 to 304 Ohm.
     - ``driver`` in the crossings configuration
