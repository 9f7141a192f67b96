rms_delay_error, attempt 3: the coarse bits leaned
==================================================

Design change
-------------

Run on the coarse bits of the first line (ttd_bit_coarse as committed with the first line, unchanged since),
with the fine bits of the present circuit (b2 leaned, b3 matched). In b4 and b5 every delay-arm coil was
raised by 12 % and every mid MIM of the delay arm lowered by 12 % in capacitance, which lifts the arm's
impedance by about 12 % and moves part of the step from the capacitors to the coils. The coils were then
trimmed by -0.86 % (b4) and -1.5 % (b5) to bring the mean step back to nominal at tt. The reference arms
were not changed. A lean of 12 % takes each coarse bit to about -20 dB of match and the line's return loss to
about 18 dB at tt, and b5's step ripple at tt past its 0.6 ps budget, so the lean was taken no further. The
circuit was restored after the runs. Figures are from the schematic.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
   * - rms_error_ps (``states``)
     - 0.811
     - 7.90
     - 8.15
   * - rl_in_db / rl_out_db (``states``)
     - 18.5 / 19.1
     - 19.1 / 21.4
     - 17.6 / 16.9
   * - il_variation_db (``states``)
     - 0.46
     - 0.47
     - 0.47
   * - il_ref_4ghz_db (``states``)
     - 14.7
     - 14.4
     - 15.7
   * - band-wide a (``states``)
     - 1.000
     - 1.066
     - 0.935
   * - error left after the band-wide a, ps (``states``)
     - 0.79
     - 0.51
     - 1.13
   * - b4 match, dB / step error at 2 and 4 GHz, ps (``bits``)
     - -20.6 / +0.08, -0.09
     - -22.6 / +3.45, +3.45
     - -17.9 / -3.39, -3.63
   * - b5 match, dB / step error at 2 and 4 GHz, ps (``bits``)
     - -20.2 / -0.65, +0.87
     - -24.2 / +6.09, +6.92
     - -17.3 / -7.90, -4.93

A half lean was run the same way (coils +6 %, mid MIM -6 %, coils trimmed by -0.4 % on b4 and -0.7 % on b5):

.. list-table::
   :header-rows: 1

   * - Figure (``states``)
     - tt
     - slow_cold
     - fast_hot
   * - rms_error_ps
     - 0.670
     - 7.84
     - 7.42
   * - rl_in_db / rl_out_db
     - 21.7 / 22.3
     - 21.5 / 23.0
     - 20.8 / 19.5
   * - il_variation_db
     - 0.37
     - 0.41
     - 0.38
   * - band-wide a / error left, ps
     - 1.002 / 0.43
     - 1.067 / 0.35
     - 0.938 / 0.68

Why it falls short
------------------

The common scale did not fall. From tt to the cap corners a moves by +0.066 and -0.065 with the 12 % lean and
by +0.065 and -0.064 with the 6 % lean, against +0.064 and -0.063 for the matched coarse bits of the kept
design. The coarse arms are 1 to 2 rad long in band, where the low-frequency sum of the closed form no longer
holds: the delay of an arm that is off 50 Ohm also depends on how far off it is, and the cap corner moves a
leaned arm back toward 50 Ohm, which lengthens it by about as much as the smaller capacitor share saves. The
lean also ripples the step (b5 is flat to 1.5 ps at tt and 3.0 ps at fast_hot with the 12 % lean). The closed
form asks for 110 to 120 ps of tL - tC over code 63, and a 12 % lean of b4 and b5 is about 20 ps of it even where
the first order holds.

Revision
--------

rms_delay_error_3.patch (the 12 % lean) and rms_delay_error_3_half.patch (the 6 % lean) beside this record each
apply with ``git apply`` to revision 7d44fe4, which added this record. The record gives the lean and the trims
but not the coil values, so every delay-arm coil is its value at 7d44fe4 times 1.12 x 0.9914 on b4 and
1.12 x 0.985 on b5 (1.06 x 0.996 and 1.06 x 0.993 for the half lean), and every mid MIM side is set so that
:math:`C_a (s + 0.15\,\mu m)^2` falls by 12 % (6 %). We checked it with ``git apply --check`` in a temporary worktree at 7d44fe4, outside the project, which was removed afterwards. The original edit was never committed, so the patch was recreated from the sizes given above, and the figures above were not rerun on it.
