Switch body resistance
======================

The kit's nfet_01v8 holds a body network of fixed 50 Ohm resistors per instance (rbodymod = 1), not
scaled by width or fingers. Any resistance between the body and the nearest substrate tap comes on top of
it, and no extraction of ours sees it: Magic ties every device's bulk straight to VSS. The ``body`` bench
measures what it would cost.

Sweep
-----

``benches/body.sp`` adds a kit poly resistor (res_generic_po) from the bulk of every switch instance to
VSS, in one SPDT alone between 50 Ohm ports and in every SPDT of the whole line, and sweeps it. The
smallest point, 10 mOhm, stands for nothing added. The line is built in the bench from the schematic of
the fine core, since the extraction's bodies are tied. Figures at 4 GHz, b3's step error as its largest
magnitude over 2 to 4 GHz (``body`` at tt, schematic core, series switches as four instances of ten
fingers).

.. list-table::
   :header-rows: 1

   * - Added body resistance, Ohm
     - SPDT loss, dB
     - Line code 0 loss, dB
     - Line code 63 loss, dB
     - b3 step error, ps
   * - 0
     - 1.01
     - 13.14
     - 13.45
     - 0.80
   * - 30
     - 1.10
     - 14.34
     - 14.62
     - 0.91
   * - 100
     - 1.27
     - 17.03
     - 17.18
     - 1.02
   * - 300
     - 1.58
     - 22.90
     - 22.56
     - 1.25
   * - 1k
     - 1.52
     - 26.51
     - 24.87
     - 7.53
   * - 3k
     - 1.08
     - 21.48
     - 19.72
     - 12.71
   * - 10k
     - 0.84
     - 17.39
     - 16.22
     - 11.14

One SPDT loses at most 0.57 dB more, at 300 Ohm, where the body resistance meets 1 / (omega C) of the
junctions. The line loses far more than twelve times that, because every bit's arms were sized with the
junction capacitance tied to ground: as the body floats, the arm nodes lose that capacitance, the arms
detune, and the reflections add to the loss. At 10 kOhm one SPDT loses less than with a tied body, but
the line's steps are off by up to 11 ps until every bit is sized again.

Drawn body
----------

The body is tied. Each series switch is drawn as four groups of ten 5 um fingers with a substrate tap
in the 2 um gap between groups and one between the series and shunt devices, beside the tap that was
already on the SPDT's axis. The schematic holds the same four instances of nf = 10 per series switch, so
the kit's per-instance body network is counted as drawn. The floated body (an isolated p-well behind a
drawn resistor) would need a deep n-well under each SPDT and a new sizing of all six bits, so it was not
taken now.

An estimate of the drawn value, from Magic's p-well sheet resistance in the kit's technology file
(4.4 kOhm per square): a group is 4.69 um wide and 5 um long, fed from taps on both sides at 0.8 um
from its diffusion, so R = Rsh / (2 W) x (a / 3 + g) with a = 2.35 um and g = 0.8 um gives about
700 Ohm per group. The p-substrate below the well lowers this, by an amount we have not measured.

That value lies between the 300 Ohm and 1 kOhm points of the sweep, where the line loses 10 to 13 dB
more than with the model's own body. The taps every ten fingers therefore do not bring the drawn body
near the model's value. Taps around every finger pair, or the floated body with every bit resized, are
the two ways left. Until one of them is drawn, every figure of the line assumes the model's own body
network, and the loss figures are optimistic by an amount that this note bounds but does not fix.
