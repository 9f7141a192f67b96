Switch body
===========

Every switch of an SPDT sits in one isolated p-well, and the well is the SPDT's body node. A deep
n-well lies under the SPDT's devices with an n-well ring around it, and the p-well reaches
VSS only through a 20 kOhm res_high_po (0.35 by 19.13 um, as the arm bias resistors). The deep n-well is
held at VDD by a met2 rail that taps every n-well ring, so the well junction is reverse biased by the
supply. The drawn p-well of each SPDT is 63.94 by 5.8 um (370.9 um2, 139.5 um of perimeter),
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
  with the p-well's junction to the deep n-well (pw2dn, 370.9 um2, 139.5 um) to VDD.

Figures at 4 GHz, b3's step error as its largest magnitude over 2 to 4 GHz (``body`` at tt in the studies
configuration, schematic core with the deep n-well at VDD, this branch at revision c9252e1). The bench
builds the fine core from its schematic, because the sweep needs its body network in every SPDT.

.. list-table:: Tied body, resistance added per instance
   :header-rows: 1

   * - Ohm
     - SPDT loss, dB
     - Code 0 loss, dB
     - Code 63 loss, dB
     - b3 step error, ps
   * - 0
     - 1.01
     - 12.34
     - 12.96
     - 1.74
   * - 30
     - 1.10
     - 13.27
     - 13.95
     - 1.99
   * - 100
     - 1.27
     - 15.35
     - 16.10
     - 2.46
   * - 300
     - 1.58
     - 19.77
     - 20.46
     - 2.97
   * - 1k
     - 1.52
     - 21.68
     - 21.64
     - 2.18
   * - 3k
     - 1.08
     - 16.93
     - 16.81
     - 2.41
   * - 10k
     - 0.84
     - 13.60
     - 13.77
     - 1.79

.. list-table:: Floated body, resistance from the p-well to VSS
   :header-rows: 1

   * - Ohm
     - SPDT loss, dB
     - Code 0 loss, dB
     - Code 63 loss, dB
     - b3 step error, ps
   * - 300
     - 1.02
     - 14.80
     - 15.05
     - 0.56
   * - 1k
     - 0.87
     - 12.93
     - 13.25
     - 0.20
   * - 3k
     - 0.83
     - 12.39
     - 12.72
     - 0.17
   * - 10k
     - 0.82
     - 12.22
     - 12.56
     - 0.17
   * - 20k
     - 0.82
     - 12.16
     - 12.51
     - 0.17
   * - 30k
     - 0.82
     - 12.16
     - 12.51
     - 0.17
   * - 100k
     - 0.81
     - 12.11
     - 12.46
     - 0.18

A tied body loses most where its resistance meets 1 / (omega C) of the junctions, 300 Ohm to 1 kOhm. One
SPDT then loses 0.5 to 0.6 dB more, and the line about 7 to 9 dB more, because the arm nodes see their
junction capacitance through a resistor and the arms detune and reflect. A floated body has no such
point: its loss falls as the resistor grows and levels out above 10 kOhm, 0.18 dB under the model's tied
body on code 0 of the line. b3 errs by 0.17 ps in the line at 20 kOhm, and by 0.26 ps in the drawn core
alone (``core`` at tt, extracted core, revision c9252e1). The 20 and 30 kOhm points agree to the last
printed digit although the resistor itself changes as set (21.2 and 31.8 kOhm as the kit models it,
read back in a trial of the same deck that was not kept), and we did not find why.

Earlier runs of this bench gave 12.43 dB and 1.55 ps at 20 kOhm, on the line before b3 had its third delay
section and the coarse reference arms their 75 Ohm middle sections.

Choice
------

We float the body. The 20 kOhm resistor is 13 times 1 / (omega C) at 2 GHz of the p-well's 45.4 fF to
VDD and 5.2 fF to VSS (1.57 kOhm; Magic's p-well to deep n-well capacitance and wiring, ``signoff
extract`` of the drawn core), and the switches' own junctions load the body further, which lowers 1 / (omega C) more. The
sweep is flat from 10 kOhm up, so 20 kOhm sits on the plateau with room for the resistor's corners. The
resistor holds the body at VSS for DC, so the switches' thresholds are those of the model.

Design failure: deep n-well at VSS
----------------------------------

The isolated p-wells were first drawn with the n-well rings tapped under the VSS strap, so the deep
n-well sat at VSS and the p-well to deep n-well junction at zero bias.

Cause. A floated body swings with the RF, and at zero bias a swing of one junction drop forward biases
the well junction. The ``p1db`` bench at tt stopped with "Timestep too small" at the body node of b4
from +6 dBm up.

Fix. Every ring is tapped to a met2 VDD rail, off the VSS strap, so the junction is reverse biased by
the supply. With the deep n-well at VDD the same bench ran to +14 dBm, with the line's gain -13.47,
-13.51 and -14.21 dB at +6, +10 and +14 dBm (``p1db`` at tt, one run with the coarse bits not yet
re-centred). The fine bits were rematched on the new extraction (see the note on the extracted wiring
of the drawn core).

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
