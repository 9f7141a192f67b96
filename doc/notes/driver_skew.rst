Slow and skewed drivers
=======================

The first ttd_driver was two minimum inverters in series, SEL_B from the first and SEL from the second, each
output driving four 10 kOhm gate resistors (2.5 kOhm in parallel). In the function run at tt the delay took
15.75 ns to settle within 1 ps after D changed, and the 3 GHz output stayed 3 dB or more below its settled
level for up to 10.3 ns (``function``, tt, schematic, before this change).

Cause
-----

A minimum inverter sources several kOhm, as much as the gate resistors it drives, so SEL and SEL_B moved
with the driver's time constant and not the gate RC. SEL came one inverter later than SEL_B, so after a rising
D the old arm's series gate fell while the new arm's had not yet risen, and for a few nanoseconds both arms
were open.

Fix
---

Both outputs are now one gate deep: SEL through an inverter and SEL_B through an always-on pass gate, each
followed by an output inverter of 8 um (nfet) and 24 um (pfet) at l = 0.25 um. The longer channel keeps the
off device's leakage low, and the input inverter uses it as well because its pfet is off whenever D is high.
The pass gate has no path from VDD and keeps l = 0.15 um.

.. list-table:: Driver alone (``driver``, schematic)
   :header-rows: 1

   * - Corner
     - Output resistance, pfet / nfet, Ohm
     - SEL minus SEL_B at mid-rail, D rising / falling, ps
   * - tt
     - 229 / 155
     - +21 / +20
   * - slow_cold
     - 304 / 140
     - -22 / +42
   * - fast_hot
     - 194 / 164
     - +32 / +23

Every output is at most an eighth of R_gate / 4, and the skew is about 1% of the 3.7 ns series gate RC.

.. list-table:: Whole line (``function`` and ``idd``, schematic)
   :header-rows: 1

   * - Corner
     - settle_ns
     - dropout_ns
     - worst_error_ps
     - worst_error_fs_pct
     - static_ua
   * - tt
     - 6.50
     - 3.33
     - 0.149
     - 0.075
     - 0.000061
   * - slow_cold
     - 5.83
     - 3.25
     - 12.80
     - 6.50
     - 0.000049
   * - fast_hot
     - 7.08
     - 3.58
     - 13.08
     - 6.64
     - 0.00041

The static current is the six drivers alone, because the idd bench does not hold the register yet.

Order of the gates
------------------

The function bench prints the mid-rail crossings of b5's input SPDT after D5 rises (change to code 32), in
ns after D5:

.. list-table:: b5 input SPDT (``function``, schematic)
   :header-rows: 1

   * - Corner
     - SEL / SEL_B
     - shunt on (reference arm) / shunt off (delay arm)
     - series on (delay arm) / series off (reference arm)
   * - tt
     - 0.21 / 0.19
     - 0.56 / 0.64
     - 1.85 / 2.34
   * - slow_cold
     - 0.26 / 0.28
     - 0.60 / 0.75
     - 1.86 / 2.53
   * - fast_hot
     - 0.18 / 0.15
     - 0.52 / 0.57
     - 1.78 / 2.15

The series gate of the new arm crosses mid-rail before that of the old arm, so the series switches make before
they break. The shunts do not (see the note on the output dip at a code change). The shunt gates carry a fifth of the series gate capacitance behind the same 10 kOhm, so they move
first: the new arm's shunt turns the old arm to ground about 1.3 ns before the new arm's series switch is on.
In that window the signal passes only through partly-on switches, and then through both arms at once, 108
degrees apart at 3 GHz for b5, so this is where a b5 change loses its level. A larger shunt gate resistor would slow the shunts to the series gates' pace. No row limits the dropout, so the
SPDT keeps its resistors.
