Coarse loss pads without their inductance
=========================================

The reference arms of b4 and b5 carry a matched pad, so that both arms of a coarse bit lose the same at 27 C.
Its series part was drawn as a met5 strip 4 um wide, 275 um long in b4 and 652 um in b5, and simulated as a
bare resistor. A 4 um met5 strip is about 1.2 nH per mm, so those strips are 0.3 and 0.8 nH coils in series
with the reference arm, which the plan review (section "Review of the first line", D2) found would shorten
b4 and b5 by several picoseconds and spoil b5's match in code 0.

Cause
-----

The strip's length came from the resistance it had to give (1.93 and 4.59 Ohm at 27 C) at the sheet
resistance of top metal, and the element was modelled by its resistance alone.

Fix
---

The series part is now a compact res_generic_po block, 30 um wide and 1.20 um (b4) or 2.85 um (b5) long,
which gives the strip's resistance at 27 C with a current path of a few micrometres, so its inductance is
negligible. A 5 fF estimated load at its coil-side node stands for the poly plate and its feed. The delay arms
were then set again so that each step sits midway between its errors at slow_cold and fast_hot.

Poly changes its resistance about a quarter as much with temperature as the coil metal (the kit's tc1 is
0.89e-3 against 3.5e-3 per K), so the pad no longer follows the delay arm's coil loss exactly. The pad is a
small part of the arm's loss, and the loss spread of the whole line is the same as with the met5 strip.

.. list-table:: b4 and b5 as two-ports (``bits``, schematic)
   :header-rows: 1

   * - Corner
     - b4 match, dB
     - b4 step error at 2 / 4 GHz, ps
     - b4 flatness, ps
     - b5 match, dB
     - b5 step error at 2 / 4 GHz, ps
     - b5 flatness, ps
   * - tt
     - -27.9
     - -0.19 / -0.15
     - 0.05
     - -27.0
     - -0.08 / -0.01
     - 0.11
   * - slow_cold
     - -24.7
     - +2.94 / +3.13
     - 0.27
     - -24.1
     - +5.76 / +6.60
     - 0.89
   * - fast_hot
     - -24.3
     - -3.53 / -3.36
     - 0.17
     - -24.1
     - -6.54 / -6.13
     - 0.47

.. list-table:: Whole line (``states``, schematic)
   :header-rows: 1

   * - Corner
     - rms_error_ps
     - il_variation_db
     - rl_in_db
     - rl_out_db
     - il_ref_4ghz_db
   * - tt
     - 0.395
     - 0.30
     - 24.9
     - 23.8
     - 14.83
   * - slow_cold
     - 7.62
     - 0.31
     - 22.2
     - 22.4
     - 14.55
   * - fast_hot
     - 7.49
     - 0.39
     - 25.9
     - 22.8
     - 15.76

In the line b4 is flat to 0.22 ps and b5 to 0.50 ps at tt (``states``, tt), within the 0.4 and 0.6 ps of
their flatness budgets. Both bits stay short of the -30 dB that b3's lean asks of its neighbours at tt. The
worst reflection of b5 is in its delay state and lies near -28 dB across the whole band. Bounded searches at tt over the delay arm's coils
and capacitors, and then also over the COM pads, link coils and reference-arm ends, gained under 0.3 dB
(the searches are not kept).
At slow_cold b5 is 0.89 ps flat, over its budget, as the cap corner stretches its sections.

The tables above belong to the first reference arm, a single pi-section of about 28 ps. The arms are now
50-75-50 Ohm lines with the same pad, and their figures are in the note on coarse reference arms as
50-75-50 Ohm lines.

On the SPDT with its body floated in an isolated p-well the pad is unchanged. The delay arm is then 0.003 dB
less (b4) and 0.04 dB more (b5) lossy than the reference arm at 3 GHz (``bits``, tt, schematic), and the loss
spread of the whole line is 0.37, 0.38 and 0.45 dB at tt, slow_cold and fast_hot (``states`` in ``make
signoff``, revision ceec456d5172, extracted core).
