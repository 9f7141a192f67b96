fine_step_b3, attempt 1: matched arms
=====================================

The first line, with both arms of b3 matched to 50 Ohm at tt. b3 has two pi-sections in each arm, 344 Ohm
COM pads, a 16.85 um delay mid MIM, 3.76 um delay end MIMs, 4.95 um reference end MIMs and no reference mid
MIM, with 2 x 1.428 nH of delay coil, 2 x 0.85 nH of reference coil and 0.33 nH half links. b2 was matched as
well. Figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
   * - b3 match, worst state and port, dB (``bits``)
     - -27.9
     - -24.6
     - -26.4
   * - b3 step error at 2 / 4 GHz, ps (``bits``)
     - +0.01 / +0.02
     - +1.69 / +2.07
     - -1.68 / -1.96
   * - b3 flatness, ps (``bits``)
     - 0.08
     - 0.38
     - 0.28
   * - step_error_b3_ps, mean + 3 sigma of 30 seeds (``mismatch``)
     - 0.269
     - 2.05
     - 1.57
   * - step_error_b2_ps, mean + 3 sigma of 30 seeds (``mismatch``)
     - 0.211
     - 1.026
     - 0.886
   * - rms_error_ps (``states``)
     - 0.435
     - 7.59
     - 7.51
   * - rl_in_db / rl_out_db (``states``)
     - 24.9 / 23.7
     - 22.2 / 22.4
     - 25.9 / 22.8

Why it falls short: both arms store equal electric and magnetic energy, so the step moves by half of the
capacitance change of the cap corner (13 to 17 % for these MIM squares by the kit's formula, 5 to 9 % for the
switches' own capacitance in ``spdt_cap``). That is 1.7 to
2.1 ps on a 25 ps step, twice the limit, and mismatch adds only about 0.01 ps of sigma.

Revision
--------

The design is the first line as committed (debf44b), so no patch is kept. Its b3 sizes were read with
``git show debf44b:circuits/ttd_fine_core.spice`` and ``git show debf44b:circuits/ttd_fine_bit.spice`` and agree
with this record.
