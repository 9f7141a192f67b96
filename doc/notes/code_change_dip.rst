Output dip at a code change
===========================

Every SPDT gate is driven through its own 10 kOhm res_high_po from SEL or SEL_B. The shunt gates carry about a
fifth of the series gate capacitance, so they cross mid-rail 0.5 to 0.8 ns after D, while the series gates cross
1.8 to 2.5 ns after D. The new arm's series gate rises before the old arm's falls, so the series switches make
before they break. The shunt of the old arm, however, is on about 1.3 ns before the old arm's series switch is
off, and for that time the signal reaches the output only through partly-on series switches into a grounded
arm. "Make before break" therefore holds for the series gates only, and every code change blanks the output.

Measurement
-----------

The function bench prints ``dip_db`` beside ``dropout_ns``. Both come from the same one-period fits of the
3 GHz output, eight a period, from the end of the old code's window to the end of the new one's. ``dropout_ns``
is the longest run of fits 3 dB or more below the settled level of the new code, and ``dip_db`` is the settled
level over the lowest fit, in dB, the worst over the changes of the bench. A delay that moves by a large part
of a period within one fit also reads as a fall of level, by up to 2.3 dB over the changes of the bench for
a line that settles in 0.5 ns (synthetic transients of the unit tests), which is small against the dips below.

Figures
-------

The figures below belong to the SPDT with its body at VSS. The function bench follows the gate nodes inside
``ttd_spdt_well`` now, and its runs on the floated-body switch are not finished.

.. list-table:: Code changes of the whole line (``function``, extracted core)
   :header-rows: 1

   * - Corner
     - settle_ns
     - dropout_ns
     - dip_db
   * - tt
     - 6.75
     - 3.46
     - 65.8
   * - slow_cold
     - 6.00
     - 3.46
     - 68.7
   * - fast_hot
     - 7.42
     - 3.79
     - 80.6

.. list-table:: Each change at tt (``function``, tt, extracted core, the same fits taken change by change)
   :header-rows: 1

   * - Change
     - Dip, dB
     - Time of the lowest fit after the change, ns
     - Dropout, ns
   * - 0 to 1
     - 12.8
     - 1.75
     - 2.67
   * - 1 to 2
     - 25.7
     - 1.79
     - 3.00
   * - 2 to 4
     - 27.0
     - 1.79
     - 2.96
   * - 4 to 8
     - 27.2
     - 1.79
     - 2.92
   * - 8 to 16
     - 27.8
     - 1.79
     - 2.92
   * - 16 to 32
     - 33.6
     - 1.83
     - 3.04
   * - 32 to 63
     - 63.0
     - 2.04
     - 3.33
   * - 63 to 0
     - 65.8
     - 1.92
     - 3.46

The change of one bit (0 to 1) dips by 12.8 dB, the changes of two bits by 26 to 34 dB, and those of five
and six bits (32 to 63, 63 to 0), which ground several arms at once, by 63 to 66 dB. The lowest level falls about 1.8 to 2.0 ns after the change, when the old series gates are
near threshold. The deepest dips are 68.7 dB (32 to 63) at slow_cold and 80.6 dB (63 to 0) at fast_hot, where
the output all but vanishes.

Why the gates stay
------------------

Equal gate time constants would not cure the dip. A rising gate crosses the nfet's threshold at about
0.29 time constants and a falling one at about 1.39, so with equal constants both arms of an SPDT would be
grounded for about 1.1 time constants. Only a non-overlapping drive, which turns each shunt gate on only after
its series gate is below threshold and off before the series gate rises, removes the dip. That is a driver of
its own, and it is not planned now. No row of the specification limits the dip or the dropout, and the
datasheet gives both.
