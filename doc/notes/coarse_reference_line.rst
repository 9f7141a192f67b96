Coarse reference arms as 50-75-50 Ohm lines
===========================================

The reference arm of b4 and b5 is a lumped line of three sections between the two SPDTs. The middle section
is 75 Ohm by its own coil and capacitance, and the two outer sections, which hold the SPDT's arm capacitance,
match it to the 50 Ohm ports. The matched loss pad sits in the middle section. The tables below are for the
SPDT with its body floated in an isolated p-well (``ttd_spdt_well``).

.. list-table:: Reference line sections (element values, schematic)
   :header-rows: 1

   * - Section
     - Coil, nH
     - Capacitance at its ends, fF
     - Impedance, Ohm
     - Delay, ps
   * - b4 outer (rs to r1, r2 to re)
     - 0.459
     - 165 at rs, 99.6 at r1
     - 41.7
     - 11.0
   * - b4 middle (r1 to r2)
     - 0.5
     - 44.4 at r1 and at r2
     - 75.0
     - 6.7
   * - b5 outer
     - 0.444
     - 159 at rs, 98.6 at r1
     - 41.5
     - 10.7
   * - b5 middle
     - 0.5
     - 44.4 at r1 and at r2
     - 75.0
     - 6.7

The SPDT puts 112 fF on its on arm with COM at AC ground, 119 fF at slow_cold and 107 fF at fast_hot
(``spdt_cap``, schematic, run with the SPDT instanced as ``ttd_spdt_well`` and its deep n-well at VSS), against
128 fF for the SPDT with its body at VSS. With the deep n-well at VDD, as built, the same run gives 110, 118 and
106 fF, and b4 and b5 were not set again for that 2 fF. rs carries that, 10 fF of wire and a MIM of 43 fF (b4) or 37 fF (b5). Nodes r1 and r2 hold
144 fF in b4 (135 fF of MIM, 5 fF of wire and 4 fF of the shunt pad resistor's plate) and 143 fF in b5, so each
is shared as 44.4 fF for the middle section and the rest for the outer one. The outer sections came out near
42 Ohm rather than 52 Ohm. Restoring the old 138 fF at rs with a 16 fF MIM and the old coils left the
reference state at -17.5 dB (b4) and -17.9 dB (b5) (``bits``, tt, trial not kept), and the match was then set
by a search over the link coils, COM pads, delay-arm ends, outer coils and rs MIMs at tt (not kept).

The pad is unchanged: a series res_generic_po of 1.93 Ohm (b4) or 4.59 Ohm (b5) at 27 C between the middle
coil and r2, and res_high_po shunts at r1 and r2. The delay arm is 0.003 dB (b4) less and 0.04 dB (b5) more
lossy than the reference arm at 3 GHz (``bits``, tt).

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

With the body floated the SPDT's arm capacitance fell to 112 fF, and every section next to a switch was set
again. The delay arms' end MIMs are now 47 fF (b4) and 51 fF (b5), their end coils 0.375 and 0.789 nH, and
b5's inner sections 7.3 ps at 50.2 Ohm.

Figures
-------

.. list-table:: b4 and b5 as two-ports on the floated-body SPDT (``bits``, schematic)
   :header-rows: 1

   * - Corner
     - b4 match, dB
     - b4 step error at 2 / 4 GHz, ps
     - b4 flatness, ps
     - b5 match, dB
     - b5 step error at 2 / 4 GHz, ps
     - b5 flatness, ps
   * - tt
     - -28.1
     - -0.16 / +0.25
     - 0.41
     - -26.3
     - +0.11 / +0.16
     - 0.20
   * - slow_cold
     - -22.3
     - +2.96 / +3.34
     - 0.63
     - -23.2
     - +5.76 / +7.37
     - 1.61
   * - fast_hot
     - -22.8
     - -3.58 / -2.70
     - 0.88
     - -24.2
     - -6.20 / -6.20
     - 0.42

b4's step sits 0.01 ps and b5's 0.18 ps above the midpoint of their slow_cold and fast_hot errors. The
reference states match to -28.1 dB (b4) and -29.5 dB (b5) at tt. The reference loss of b4 and b5 at 4 GHz is
2.15 and 2.33 dB at tt (``bits``).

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
     - 1.86
     - 0.33
     - 16.4
     - 18.2
     - 13.49
     - 1.09 / 0.94
   * - slow_cold
     - 7.64
     - 0.41
     - 14.7
     - 16.3
     - 12.83
     - 1.82 / 4.43
   * - fast_hot
     - 7.83
     - 0.45
     - 17.5
     - 19.9
     - 14.94
     - 0.94 / 1.20

Open points
-----------

- In the line b4 is flat to 1.09 ps and b5 to 0.94 ps at tt, against budgets of 0.4 and 0.6 ps, and the RMS
  error at tt is 1.86 ps against 0.66 ps on the SPDT with its body at VSS. As two-ports both bits meet their
  budgets at tt (0.41 and 0.20 ps), so the excess is interaction with the neighbours, whose reflections the
  new switch changed. b2's step is 1.32 ps flat in the line at tt against 0.38 ps before b4 and b5 were set
  again. The search that set the bits ran on the bits alone; a search on the whole line at tt was started and
  stopped unfinished (not kept).
- b4 matches to -22.3 dB at slow_cold and -22.8 dB at fast_hot, and b5 to -23.2 dB at slow_cold, short of the
  -24 dB budget for every corner. b5 matches to -26.3 dB at tt, short of -28 dB.
- At slow_cold and fast_hot the RMS error stays near 7.7 ps, as before; the row was already out of reach at
  those corners.
