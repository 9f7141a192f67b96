fine_step_b3, attempt 2: both arms leaned, -19.6 dB a state
===========================================================

Design change
-------------

Both arms of b3 were moved off 50 Ohm by the same amount, so that the capacitor share of the step falls and
the coil share rises. The delay arm lost MIM (mid 16.85 to 14.33 um, ends 3.76 to 3.28 um) and gained coil
(2 x 1.428 to 2 x 1.584 nH). The reference arm gained a 6.92 um mid MIM, its ends went from 4.95 to 4.76 um,
and its coils fell from 2 x 0.85 to 2 x 0.678 nH. The half links went from 0.33 to 0.49 nH. The sizes were set
by a least-squares fit of b3's block run at the three corners, with the step held flat at tt, and then run on
the line. b2 carries its kept lean (the b2 sizes of the present circuit) and the line order is unchanged
(b4 b0 b1 b2 b3 b5). Figures are from the schematic.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
   * - b3 match, worst state and port, dB (``bits``)
     - -19.6
     - -19.3
     - -17.7
   * - b3 step error at 2 / 4 GHz, ps (``bits``)
     - -0.04 / -0.05
     - +1.32 / +2.26
     - -1.40 / -2.27
   * - b3 flatness, ps (``bits``)
     - 0.07
     - 0.93
     - 0.87
   * - step_error_b3_ps, mean + 3 sigma of 30 seeds (``mismatch``)
     - 0.634
     - 2.12
     - 1.95
   * - step_error_b2_ps, mean + 3 sigma of 30 seeds (``mismatch``)
     - 0.244
     - 0.777
     - 1.089
   * - rms_error_ps (``states``)
     - 0.624
     - 7.26
     - 7.60
   * - rl_in_db / rl_out_db (``states``)
     - 24.6 / 21.1
     - 21.9 / 20.2
     - 25.3 / 20.3
   * - il_variation_db (``states``)
     - 0.68
     - 0.68
     - 0.74

Why it falls short
------------------

The lean works at the low end of the band, where b3 moves by 1.32 ps instead of 1.69 ps at slow_cold. At 4 GHz
it does not: the leaned arms are flat against each other at tt only because the dispersion of the high arm
cancels that of the low arm, and the cap corner shifts the two impedance levels in the same direction, so the
cancellation fails and the step tilts by 0.9 ps across the band. In the line, switching b3 between its two
reflections against b2 and b5 adds up to 0.6 ps at tt, and b3's state-0 reflection moves b2's step to 1.09 ps
at fast_hot, which breaks fine_step_b2. The cascade of bit runs with b3 moved between b1 and b2
(b4 b0 b1 b3 b2 b5) or between b0 and b1 (b4 b0 b3 b1 b2 b5) put b3 at 1.6 and 0.95 ps at tt and at 3.5 and 3.1 ps
at the worse cap corner, so the order was not changed (cascade only, with an earlier b2 lean, not run on the
line).

Revision
--------

fine_step_b3_2.patch beside this record applies with ``git apply`` to revision 7d44fe4, which added this record
and holds b2 leaned and b3 matched. We checked it with ``git apply --check`` in a temporary worktree at 7d44fe4, outside the project, which was removed afterwards. The original edit was never committed, so the patch was recreated from the sizes given above, and the figures above were not rerun on it.
