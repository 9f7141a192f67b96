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
coil and r2, and res_high_po shunts at r1 and r2. The delay arm is 0.015 dB (b4) less and 0.044 dB (b5) more
lossy than the reference arm at 3 GHz (``bits``, tt, extracted core, this branch at revision c9252e1).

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

.. list-table:: b4 and b5 as two-ports on the floated-body SPDT (``bits``, revision ceec456d5172)
   :header-rows: 1

   * - Corner
     - b4 match, dB
     - b4 step error at 2 / 4 GHz, ps
     - b4 flatness, ps
     - b5 match, dB
     - b5 step error at 2 / 4 GHz, ps
     - b5 flatness, ps
   * - tt
     - -25.6
     - -0.06 / +0.38
     - 0.44
     - -26.6
     - +0.26 / +0.02
     - 0.34
   * - slow_cold
     - -22.0
     - +3.13 / +3.29
     - 0.40
     - -23.2
     - +5.91 / +7.32
     - 1.43
   * - fast_hot
     - -20.9
     - -3.56 / -2.45
     - 1.11
     - -24.3
     - -6.10 / -6.24
     - 0.65

The midpoints of the slow_cold and fast_hot errors are -0.22 / +0.42 ps for b4 and -0.10 / +0.54 ps for b5
at 2 / 4 GHz. The reference loss of b4 and b5 at 4 GHz is 2.16 and 2.32 dB at tt (``bits``). On the schematic
bits, before the deep n-well was tied to VDD, b4 and b5 matched to -28.1 and -26.3 dB at tt.

.. list-table:: Whole line (``states`` in ``make signoff``, revision ceec456d5172, extracted core)
   :header-rows: 1

   * - Corner
     - rms_error_ps
     - il_variation_db
     - rl_in_db
     - rl_out_db
     - il_ref_4ghz_db
     - b4 / b5 flatness, ps
   * - tt
     - 0.498
     - 0.37
     - 24.8
     - 25.4
     - 12.08
     - 0.41 / 0.66
   * - slow_cold
     - 8.23
     - 0.38
     - 22.3
     - 23.7
     - 11.56
     - 1.09 / 1.13
   * - fast_hot
     - 7.37
     - 0.45
     - 21.2
     - 23.9
     - 13.46
     - 0.94 / 1.21

Open points
-----------

- b4 matches to -25.6 dB at tt, short of the -28 dB target, and to -22.0 and -20.9 dB at slow_cold and
  fast_hot, short of the -24 dB corner budget, and b5 to -23.2 dB at slow_cold. b4 and b5 were last set before
  the deep n-well was tied to VDD (about 2 fF less on each arm) and before the fine bits were rematched, and
  were not set again. The line keeps 21.2 dB of return loss or more at both ports.
- In the line b4 is flat to 0.41 ps and b5 to 0.66 ps at tt, against budgets of 0.4 and 0.6 ps. Both run
  just over. b4 is 0.44 ps flat already as a two-port, and b5, flat to 0.34 ps alone, gains its excess from
  its neighbours in the line.
- At slow_cold and fast_hot the RMS error is 8.23 and 7.37 ps; the row was already out of reach at those
  corners.
