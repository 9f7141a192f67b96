Coarse loss pads without their contact heads
============================================

The series part of each coarse bit's loss pad is a res_generic_po block (see the note on coarse loss
pads without their inductance). The kit models res_generic_po as sheet x l / w alone, with no
contact heads, so the pads were simulated as if current entered the poly at no cost.

Cause
-----

Magic's tech file gives 152 Ohm for one licon on poly and 9.3 Ohm for one mcon. One row of licon
across a 30 um pad holds 88 contacts, about 1.7 Ohm at each end. With one row at each end b4's pad
would be about 5.6 Ohm instead of 1.93 Ohm, and the line's loss spread at tt would rise from 0.37 to
about 0.91 dB (the plan review, section "Review of the drawn core true to silicon", F4).

Fix
---

Each pad now has four rows of licon at each end, with three rows of mcon over them up to met1, and
its body is shortened so that the pad keeps the resistance that the loss balance needs at 27 C.
``ttd_coarse_pad`` in ttd_bit_coarse.spice models each head as a ladder: a plain resistor for each
row (152 Ohm over the licon count), the kit's poly between the rows, and one resistor for the mcon
rows, all named as the heads' estimates. Current enters the inner row first, so a fifth row would
take off only about 0.02 Ohm. With 30 um of width the two heads alone would be 1.6 Ohm, leaving
b4 a body too short to draw, so b4's pad is 45 um wide.

.. list-table:: Pads at 27 C (DC through the pad, kit's sheet at tt and the heads' estimates)
   :header-rows: 1

   * - Bit
     - Width, um
     - Licon a row
     - Mcon a row
     - Head, Ohm
     - Body, um
     - Body, Ohm
     - Pad, Ohm
   * - b4
     - 45
     - 132
     - 125
     - 0.53
     - 0.64
     - 0.87
     - 1.93
   * - b5
     - 30
     - 88
     - 83
     - 0.80
     - 1.69
     - 2.99
     - 4.59

Each head is 1.27 um long: four licon rows at 0.34 um pitch starting at the body's edge and 0.08 um
of poly beyond the last. Each head's met1 is strapped to the coil's metal along its whole width.

The heads make the poly plate larger, 45 x 3.18 um for b4 and 30 x 4.23 um for b5, about 20.5 and
17.2 fF to VSS by Magic's area and edge figures for poly. Half of each is placed at either end of
the pad, on top of the 5 fF feed estimate at the coil side.

The loss balance holds (``bits``, tt, extracted core, this branch, with the supply model): b4's
reference arm loses 0.010 dB more than its delay arm at 3 GHz (0.014 dB before) and b5's 0.044 dB
less (the same before). The plate's capacitance lengthens the reference arms, so b4's step falls by
about 0.57 ps and b5's by about 0.44 ps across the band, and the line's RMS error at tt rises from
0.498 to 0.701 ps with the loss spread at 0.367 dB (``states``, tt, extracted core, on an ideal VDD,
a one-off run with the supply model taken out). b4 and b5 are re-centred with the other bits.
