Coarse reference arms as 50-75-50 Ohm lines
===========================================

The reference arm of b4 and b5 is a lumped line of three sections between the two SPDTs. The middle section
is 75 Ohm by its own coil and capacitance, and the two outer sections, which hold the SPDT's arm capacitance,
match it to the 50 Ohm ports. The matched loss pad sits in the middle section.

.. list-table:: Reference line sections (element values, the SPDT's arm node from an AC probe of one SPDT at tt, not kept)
   :header-rows: 1

   * - Section
     - Coil, nH
     - Capacitance at its ends, fF
     - Impedance, Ohm
     - Delay, ps
   * - b4 outer (rs to r1, r2 to re)
     - 0.654
     - 138 at rs, 99.6 at r1
     - 52.5
     - 12.5
   * - b4 middle (r1 to r2)
     - 0.5
     - 44.4 at r1 and at r2
     - 75.0
     - 6.7
   * - b5 outer
     - 0.64
     - 138 at rs, 98.1 at r1
     - 52.1
     - 12.3
   * - b5 middle
     - 0.5
     - 44.4 at r1 and at r2
     - 75.0
     - 6.7

Nodes r1 and r2 hold 144 fF in b4 (135 fF of MIM, 5 fF of wire and 4 fF of the shunt pad resistor's plate)
and 143 fF in b5, so each is shared as 44.4 fF for the middle section and the rest for the outer one. The
SPDT puts 128 fF on its on arm (with COM held at AC ground, Ron 3.8 Ohm), and rs carries 10 fF of wire besides.
The outer sections are slightly capacitive against 50 Ohm, which cancels the excess inductance of the 75 Ohm
section, and the whole arm with its SPDTs and half links meets the first-order match (the sum of L equals
Z0 squared times the sum of C).

The pad is unchanged: a series res_generic_po of 1.93 Ohm (b4) or 4.59 Ohm (b5) at 27 C between the middle
coil and r2, and res_high_po shunts at r1 and r2. It leaves the delay arm 0.01 dB (b4) and 0.05 dB (b5) lossier
than the reference arm at 3 GHz (``bits``, tt).

Cause
-----

The first reference arm was sized as a matched two-port and nothing more. Its capacitance sat at the arm
ends, in the SPDT and a 4.6 or 4.85 um MIM, while r1 and r2 held 15 fF (b4) and 7.4 fF (b5). The middle coils
of 0.469 and 0.546 nH were then 150 and 210 Ohm sections, and the arm behaved as a single pi-section of about
28 ps.

Fix
---

A 8.07 um MIM square at r1 and r2 gives the middle section its 75 Ohm, the end MIMs are removed, and the outer
coils were set for the arm's match. The reference arm got about 7.5 ps longer, so the delay arms were
lengthened to keep 50 and 100 ps.

The three-section line has far less dispersion over 2 to 4 GHz than the single section it replaces, and the
old delay arms (5 and 10 sections of about 14 and 12 ps) then left b4's step 0.6 to 0.9 ps less flat across
the band (``bits``, tt, trial runs not kept, made without the sign-off's ngspice start-up file). The delay arms are now ladders of 9 (b4) and 16 (b5) sections, of
8.4 ps at 51.5 Ohm and 7.5 ps at 50.2 Ohm inside, with larger end coils because the SPDT puts about 130 fF on
ds and de. The link coils and COM pads were set again with the arms for the match. The delay arms were
centred last, each step midway between its slow_cold and fast_hot errors.

Figures
-------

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
     - -27.6
     - -0.09 / +0.02
     - 0.11
     - -27.6
     - -0.02 / +0.18
     - 0.34
   * - slow_cold
     - -24.7
     - +3.03 / +3.52
     - 0.61
     - -24.3
     - +5.62 / +7.23
     - 1.65
   * - fast_hot
     - -23.8
     - -3.50 / -3.26
     - 0.24
     - -24.0
     - -6.33 / -6.27
     - 0.25

The reference states match to -30.9 dB (b4) and -28.0 dB (b5) at tt, and the delay states set the figures
above.

.. list-table:: Whole line (``states``, extracted core)
   :header-rows: 1

   * - Corner
     - rms_error_ps
     - il_variation_db
     - rl_in_db
     - rl_out_db
     - il_ref_4ghz_db
     - b4 / b5 flatness, ps
   * - tt
     - 0.656
     - 0.36
     - 22.6
     - 25.0
     - 14.01
     - 0.41 / 0.63
   * - slow_cold
     - 7.99
     - 0.35
     - 20.5
     - 23.3
     - 13.65
     - 1.25 / 1.33
   * - fast_hot
     - 7.86
     - 0.39
     - 23.3
     - 23.1
     - 15.02
     - 0.31 / 0.75

Every row of the specification that held before still holds. The cascade of the bit runs (``bits``) gives
the same figures within 0.003 ps and 0.02 dB.

Open points
-----------

- In the line b4 is flat to 0.41 ps and b5 to 0.63 ps at tt, against 0.24 and 0.56 ps with the old arms and
  budgets of 0.4 and 0.6 ps. The excess is interaction ripple of about 0.2 ps with the neighbours. A bounded
  search over the link coils and COM pads traded it against the RMS error at tt and gained nothing (not
  kept).
- At slow_cold the RMS error is 7.99 ps against 7.19 ps with the old arms, because b5's step grows 1.6 ps
  across the band there (0.86 ps before). Over 2 to 4 GHz b5's delay arm rises 2.40 ps at slow_cold and
  1.21 ps at tt, as its end reflections grow with the cap corner. The new reference line rises 0.79 and
  1.01 ps, while the old single-section arm rose 1.86 and 1.75 ps and so followed the delay arm
  (``bits``, slow_cold and tt). A three-corner search over the delay arms' end sections did not reduce it
  (not kept). The row was already out of reach at this corner.
- b4 matches to -23.8 dB at fast_hot, 0.2 dB short of the -24 dB budget for every corner.
