Output dip at a code change
===========================

Every SPDT gate is driven through its own 10 kOhm res_high_po from SEL or SEL_B. The shunt gates carry about a
fifth of the series gate capacitance, so they cross mid-rail 0.5 to 0.8 ns after D, while the series gates cross
1.8 to 2.5 ns after D. The new arm's series gate rises before the old arm's falls, so the series switches make
before they break. The shunt gate of the old arm, however, crosses mid-rail 1.7 to 2.0 ns before the old arm's
series gate (b5 at the three corners, below), and for that time the signal reaches the output only through partly-on series switches into a grounded
arm. "Make before break" therefore holds for the series gates only, and every code change blanks the output.

Measurement
-----------

The function bench prints ``dip_db`` beside ``dropout_ns``. Both come from the same one-period fits of the
3 GHz output, eight a period, from the end of the old code's window to the end of the new one's. ``dropout_ns``
is the longest run of fits 3 dB or more below the settled level of the new code, and ``dip_db`` is the settled
level over the lowest fit, in dB, the worst over the changes of the bench. A delay that moves by a large part
of a period within one fit also reads as a fall of level, by up to 2.3 dB over the changes of the bench for
a line that settles in 0.5 ns (synthetic transients of the unit tests), which is small against the dips below.

Below about 60 dB the lowest fit no longer measures the line. The same fall reads 80 dB with ngspice's
default tolerances and 84.5 dB with tightened ones, and 91 dB is 0.7 uV, below vntol. ``dip_db`` is
therefore capped at 60 dB, and ``dip_floor_reached`` = 1 says that the dip was at least that deep. Deeper
than 60 dB (the simulation floor) is all that a figure there means.

Figures
-------

The figures are from the whole line at revision ceec456d5172, with every SPDT's body floated in its isolated
p-well (``function`` in ``make signoff``, extracted core). b5's gates, which the bench follows, cross mid-rail
at these times after D:

.. list-table:: b5's gates after D, ns (``function``, extracted core)
   :header-rows: 1

   * - Corner
     - SEL / SEL_B
     - Series gate on / off
     - Shunt gate on / off
   * - tt
     - 0.21 / 0.19
     - 1.83 / 2.34
     - 0.55 / 0.64
   * - slow_cold
     - 0.26 / 0.28
     - 1.85 / 2.56
     - 0.59 / 0.75
   * - fast_hot
     - 0.18 / 0.15
     - 1.77 / 2.17
     - 0.51 / 0.57

.. list-table:: Code changes of the whole line (``function``, extracted core)
   :header-rows: 1

   * - Corner
     - settle_ns
     - dropout_ns
     - dip_db
   * - tt
     - 6.92
     - 3.42
     - deeper than 60
   * - slow_cold
     - 6.42
     - 3.46
     - deeper than 60
   * - fast_hot
     - 7.50
     - 3.67
     - deeper than 60

.. list-table:: Each change at tt (``function``, tt, extracted core, the same fits taken change by change)
   :header-rows: 1

   * - Change
     - Dip, dB
     - Time of the lowest fit after the change, ns
     - Dropout, ns
   * - 0 to 1
     - 11.9
     - 1.83
     - 2.71
   * - 1 to 2
     - 22.6
     - 1.67
     - 3.12
   * - 2 to 4
     - 23.9
     - 1.67
     - 3.08
   * - 4 to 8
     - 25.5
     - 1.54
     - 3.04
   * - 8 to 16
     - 28.1
     - 1.67
     - 3.00
   * - 16 to 32
     - 31.7
     - 1.71
     - 3.00
   * - 32 to 63
     - 55.0
     - 1.92
     - 3.42
   * - 63 to 0
     - deeper than 60
     - 2.54
     - 3.38

Every change blanks the output for about 3.5 ns, the change of one LSB as well as that of six bits: the
dropout lies between 2.7 and 3.4 ns at tt whatever the change. The change of one bit (0 to 1) dips by
11.9 dB, the changes of two bits by 23 to 32 dB, and those of five and six bits (32 to 63, 63 to 0), which
ground several arms at once, by 55 dB and by more than 60 dB (the simulation floor). The lowest level
falls 1.5 to 2.5 ns after the change, when the old series gates are near threshold. At slow_cold and
fast_hot the deepest dip is also on the change from 63 to 0, where the output all but vanishes, and it
lies below the floor too. The per-change figures come from the bench's own fits, printed change by change
with a throwaway script around the project's measurement code.

On the switch with its body at VSS the same bench gave dips deeper than 60 dB at every corner and 3.46,
3.46 and 3.79 ns of dropout at tt, slow_cold and fast_hot (``function``, extracted core, earlier revision),
so the floated body left the dropout as it was.

Why the gates stay
------------------

Equal gate time constants would not cure the dip. A rising gate crosses the nfet's threshold at about
0.29 time constants and a falling one at about 1.39, so with equal constants both arms of an SPDT would be
grounded for about 1.1 time constants. Only a non-overlapping drive, which turns each shunt gate on only after
its series gate is below threshold and off before the series gate rises, removes the dip. That is a driver of
its own, and it is not planned now. No row of the specification limits the dip or the dropout, and the
datasheet gives both.
