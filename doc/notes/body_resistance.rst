Switch body
===========

Every switch of an SPDT sits in one isolated p-well, and the well is the SPDT's body node. A deep
n-well lies under the SPDT's devices, an n-well ring around it is tapped to VSS, and the p-well reaches
VSS only through a 20 kOhm res_high_po (0.35 by 19.13 um, as the arm bias resistors). The deep n-well is
held at VSS, so the well junction sits at zero bias, the core needs no supply pin and no supply noise
reaches the body. The drawn p-well of each SPDT is 63.94 by 5.8 um (370.9 um2, 139.5 um of perimeter),
and ttd_spdt_well carries that junction as the kit's pw2dn diode for the schematic users.

The kit's nfet_01v8 holds a body network of fixed 50 Ohm resistors per instance (rbodymod = 1), not
scaled by width or fingers. Whatever lies between that network and ground comes on top of it, and the
drawn core's C-only extraction does not show a well's resistance. The ``body`` bench measures what
either way of drawing the body costs.

Sweep
-----

``benches/body.sp`` gives every SPDT of the deck its body network and sweeps it, in one SPDT alone
between 50 Ohm ports (``rpad`` 660 Ohm) and in every SPDT of the whole line, which the bench builds from
the schematic of the fine core. It has two options:

- tied: a kit poly resistor (res_generic_po) from the bulk of every switch instance to VSS. The 10 mOhm
  point stands for the model's own body.
- floated: all ten devices of an SPDT on one body node, that node to VSS through the swept resistor,
  with the p-well's junction to the deep n-well (pw2dn, 370.9 um2, 139.5 um) at zero bias.

Figures at 4 GHz, b3's step error as its largest magnitude over 2 to 4 GHz (``body`` at tt, schematic
core, fine bits as retrimmed on the isolated-p-well core, coarse bits as on this branch).

.. list-table:: Tied body, resistance added per instance
   :header-rows: 1

   * - Ohm
     - SPDT loss, dB
     - Code 0 loss, dB
     - Code 63 loss, dB
     - b3 step error, ps
   * - 0
     - 1.02
     - 13.18
     - 13.64
     - 2.27
   * - 30
     - 1.10
     - 14.39
     - 14.86
     - 2.48
   * - 100
     - 1.27
     - 17.09
     - 17.54
     - 2.83
   * - 300
     - 1.58
     - 22.99
     - 23.17
     - 2.98
   * - 1k
     - 1.52
     - 26.59
     - 25.73
     - 3.86
   * - 3k
     - 1.08
     - 21.51
     - 20.48
     - 9.00
   * - 10k
     - 0.84
     - 17.40
     - 16.84
     - 8.12

.. list-table:: Floated body, resistance from the p-well to VSS
   :header-rows: 1

   * - Ohm
     - SPDT loss, dB
     - Code 0 loss, dB
     - Code 63 loss, dB
     - b3 step error, ps
   * - 300
     - 0.99
     - 16.70
     - 16.74
     - 2.31
   * - 1k
     - 0.87
     - 14.71
     - 14.91
     - 2.29
   * - 3k
     - 0.84
     - 14.13
     - 14.38
     - 2.26
   * - 10k
     - 0.83
     - 13.95
     - 14.22
     - 2.25
   * - 20k
     - 0.82
     - 13.89
     - 14.17
     - 2.25
   * - 30k
     - 0.82
     - 13.89
     - 14.17
     - 2.25
   * - 100k
     - 0.82
     - 13.83
     - 14.11
     - 2.24

A tied body loses most where its resistance meets 1 / (omega C) of the junctions, 300 Ohm to 1 kOhm. One
SPDT then loses 0.56 dB more, and the line about 10 to 13 dB more, because the arm nodes see their
junction capacitance through a resistor and the arms detune and reflect. A floated body has no such
point: its loss falls as the resistor grows and levels out above 10 kOhm, 0.7 dB over the model's tied
body on code 0 of the line. The b3 figure of the line is the same 2.25 ps for every floated value; it
comes from b3 against the coarse bits, whose trim is not part of this sweep, and the fine chain alone
gives 0.88 ps on b3 (``core`` at tt, extracted core).

Choice
------

We float the body. The 20 kOhm resistor is 13 times 1 / (omega C) at 2 GHz of the p-well's 50.6 fF to
VSS (1.57 kOhm; Magic's p-well to deep n-well capacitance and wiring, ``signoff extract`` of the drawn
core), and the switches' own junctions load the body further, which lowers 1 / (omega C) more. The
sweep is flat from 10 kOhm up, so 20 kOhm sits on the plateau with room for the resistor's corners. The
resistor holds the body at VSS for DC, so the switches' thresholds are those of the model.

Design failure: the tapped core
-------------------------------

The core was first drawn with tied bodies. Each series switch was four groups of ten 5 um fingers with
a substrate tap in the 2 um gap between groups, one between the series and shunt devices and one on the
SPDT's axis, all strapped to the met5 ground. The schematic held the same four instances of nf = 10, so
the kit's per-instance body network was counted as drawn, and the C-only extraction showed the bodies
as ideal ground.

Cause. The taps are too far apart for the p-well. From Magic's p-well sheet resistance in the kit's
technology file (4.4 kOhm per square), a group 4.69 um wide and 5 um long, fed from taps on both sides
at 0.8 um from its diffusion, has R = Rsh / (2 W) x (a / 3 + g) with a = 2.35 um and g = 0.8 um, about
700 Ohm. The p-substrate below lowers this by an amount we have not measured. That estimate lies
between the 300 Ohm and 1 kOhm points of the tied sweep, where the line loses 10 to 13 dB more than with
the model's body, so the tapped core did not give silicon the loss that its figures showed.

Fix. The body is floated as above, and the fine bits were retrimmed on the new extraction (see the note
on the extracted wiring of the drawn core). Taps around every finger pair would have been the other
way, at several times the area.
