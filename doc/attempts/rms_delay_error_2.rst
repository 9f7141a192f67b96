rms_delay_error, attempt 2: the fine bits leaned
================================================

Design change
-------------

b2 is leaned as in the present circuit: its arms differ by 240 fF of MIM and 0.656 nH of coil, against
266 fF and 0.583 nH when both were matched, and each state still reflects -30 dB at tt. b3 was run matched
(the present circuit) and with its two leans of the fine_step_b3 records, on the line at the three corners.
The coarse bits are unchanged. Figures are from the schematic, ``states`` bench, with the common scale fitted
as in the first record.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - rms_error_ps, b2 leaned, b3 matched (kept)
     - 0.427
     - 7.51
     - 7.59
   * - rl_in_db / rl_out_db, the same
     - 24.9 / 23.9
     - 22.2 / 22.5
     - 25.7 / 22.8
   * - il_variation_db, the same
     - 0.32
     - 0.40
     - 0.39
   * - il_ref_4ghz_db, the same
     - 14.7
     - 14.4
     - 15.7
   * - band-wide a, the same
     - 0.999
     - 1.063
     - 0.936
   * - error left after the band-wide a, ps, the same
     - 0.33
     - 0.46
     - 0.42
   * - rms_error_ps, b3 leaned to -19.6 dB
     - 0.624
     - 7.26
     - 7.60
   * - band-wide a / error left, ps, the same
     - 0.998 / 0.56
     - 1.061 / 0.82
     - 0.935 / 0.86
   * - rms_error_ps, b3 leaned to -15 dB
     - 0.841
     - 7.22
     - 7.75
   * - band-wide a / error left, ps, the same
     - 0.997 / 0.82
     - 1.060 / 1.15
     - 0.935 / 1.24

Why it falls short
------------------

The fine bits hold 46.875 of the 196.875 ps, so even a fine lean that removed their whole corner shift would
leave the coarse bits' 6.5 % on the rest. The leans that were run move the band-wide scale by 0.003 at most
and add code-dependent error of their own, because the coarse error of two codes that share their fine bits
differs by a whole coarse step. The kept design is 7.51 and 7.59 ps at the cap corners.

Revision
--------

The kept design (b2 leaned, b3 matched) is revision 7d44fe4 as committed, so it needs no patch. The two b3 leans
are fine_step_b3_2.patch and fine_step_b3_3.patch, which apply to the same revision (see the second and third
fine_step_b3 records).
