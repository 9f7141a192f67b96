rms_delay_error, attempt 1: matched arms
========================================

The first line, with every arm of every bit matched to 50 Ohm at tt (b2 and b3 as in the first fine_step_b3
record). Figures are from the schematic, ``states`` bench unless another is named. The common scale is the least-squares fit of the
64 delays (against code 0) to a x k x 3.125 ps, at each frequency and once over the whole band. The error left
is the RMS over the codes after the band-wide a is removed, worst over 2 to 4 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - rms_error_ps
     - 0.435
     - 7.59
     - 7.51
   * - rl_in_db / rl_out_db
     - 24.9 / 23.7
     - 22.2 / 22.4
     - 25.9 / 22.8
   * - il_variation_db
     - 0.31
     - 0.39
     - 0.38
   * - il_ref_4ghz_db
     - 14.7
     - 14.4
     - 15.7
   * - a over the band
     - 0.997 to 1.000
     - 1.060 to 1.067
     - 0.934 to 0.938
   * - band-wide a
     - 0.999
     - 1.063
     - 0.936
   * - error left after the band-wide a, ps
     - 0.36
     - 0.53
     - 0.38
   * - b4 step error at 2 / 4 GHz, ps (``bits``)
     - -0.25 / -0.19
     - +2.86 / +3.08
     - -3.56 / -3.38
   * - b5 step error at 2 / 4 GHz, ps (``bits``)
     - -0.07 / +0.11
     - +5.76 / +6.67
     - -6.52 / -6.01

Why it falls short: 96 % of the error at the cap corners is the common scale. Every matched arm follows half of
the MIM and junction capacitance change, so each bit is 6 to 7 % long at slow_cold and short at fast_hot,
and code 63 is 11.7 to 13.0 ps long at slow_cold.

Revision
--------

The design is the first line as committed (debf44b), so no patch is kept. Its sizes were read with
``git show debf44b:circuits/ttd_fine_core.spice`` and agree with the first fine_step_b3 record.
