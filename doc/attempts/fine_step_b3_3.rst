fine_step_b3, attempt 3: the full lean, -15 dB a state
======================================================

Design change
-------------

The lean of the second attempt was taken to the trade that the closed form asks for, about -15.6 dB a state
at 4 GHz. The delay arm has a 9.97 um mid MIM, 1.97 um end MIMs and 2 x 1.459 nH of coil. The reference arm has a
4.15 um mid MIM, 3.55 um end MIMs and 2 x 0.407 nH of coil. The half links are 0.43 nH. The sizes come from the
same least-squares fit of b3's block run, with the flatness at tt weighted less so that the fit could take the
deeper lean. b2 carries its kept lean and the line order is unchanged. Figures are from the schematic.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
   * - b3 match, worst state and port, dB (``bits``)
     - -15.1
     - -14.8
     - -14.4
   * - b3 step error at 2 / 4 GHz, ps (``bits``)
     - -0.17 / -0.12
     - +0.71 / +1.79
     - -1.12 / -2.02
   * - b3 flatness, ps (``bits``)
     - 0.22
     - 1.08
     - 0.90
   * - step_error_b3_ps, mean + 3 sigma of 30 seeds (``mismatch``)
     - 0.886
     - 2.09
     - 2.32
   * - step_error_b2_ps, mean + 3 sigma of 30 seeds (``mismatch``)
     - 0.409
     - 0.737
     - 1.303
   * - rms_error_ps (``states``)
     - 0.841
     - 7.22
     - 7.75
   * - rl_in_db / rl_out_db (``states``)
     - 24.1 / 18.2
     - 21.5 / 17.8
     - 25.0 / 18.0
   * - il_variation_db (``states``)
     - 1.01
     - 0.98
     - 1.01

Why it falls short
------------------

At 2 GHz the step follows the corner by 0.7 to 1.1 ps, close to what the closed form promises for this lean,
but the tilt across the band grows with the lean (1.1 ps at slow_cold), so the 4 GHz end stays at 1.8 to 2.0 ps.
In the line the -15 dB reflections of b3 meet those of b2 and b5 (-25 to -28 dB at the corners, not the
-30 dB that the lean needs), b3 reaches 2.3 ps at fast_hot, and b2 is pushed to 1.30 ps. The line keeps its
return loss (17.8 dB worst) and loss spread, but the RMS error at tt doubles to 0.84 ps.

The matched b3 of the first attempt, beside the leaned b2, is the best of the three on every row together, and
it is the one kept in the circuit: fine_step_b3 1.94 ps at slow_cold and 1.63 ps at fast_hot (mismatch).

Revision
--------

fine_step_b3_3.patch beside this record applies with ``git apply`` to revision 7d44fe4, which added this record
and holds b2 leaned and b3 matched. We checked it with ``git apply --check`` in a temporary worktree at 7d44fe4, outside the project, which was removed afterwards. The original edit was never committed, so the patch was recreated from the sizes given above, and the figures above were not rerun on it.
