Crossings
=========

The locked corners pair slow devices with high passives and cold, and fast devices with low passives and hot.
The crossings pair them the other ways that the specification's ranges allow. They run once, outside CI, from
a configuration of their own that includes the sign-off configuration and adds four corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - ss_cold_cap_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_cap_high
     - ff
     - 1.98
     - 85
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 85
     - low
   * - ss_hot_low_vdd
     - ss
     - 1.62
     - 85
     - high

The kit moves resistors and capacitors together, so ff at 85 C and 1.62 V keeps fast_hot's low passives. The
command is::

    make crossings

It runs the shortest bench of each block once at each crossing: states for the line, bits for the SPDT and
the bits, idd and driver for the drivers, and p1db. Every run's table and figures go to
build/crossings/summary.md, and the target fails after the last run if any row was missed or any run failed.
The function bench takes a few minutes a crossing and runs with ``make crossings
CROSSING_BENCHES=function``. The configuration also holds the switch_mode bench of the zero-bias note.

Results
-------

The figures below come from the whole line with the fine core simulated from its extraction (fingers joined)
and the rest from the schematic. The drivers' own figures come from the driver bench alone, which holds no part
of the core.

.. list-table:: Line and drivers (``states``, ``p1db``, ``function``, ``idd``, ``driver``)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_cap_low
     - ff_hot_cap_high
     - ff_hot_low_vdd
     - ss_hot_low_vdd
   * - RMS group-delay error, ps
     - 3 max
     - 9.47 (missed)
     - 8.00 (missed)
     - 7.77 (missed)
     - 7.33 (missed)
   * - Insertion-loss spread, dB
     - 2 max
     - 0.60
     - 1.07
     - 0.41
     - 1.09
   * - Input return loss, dB
     - 10 min
     - 18.7
     - 23.3
     - 23.1
     - 21.1
   * - Output return loss, dB
     - 10 min
     - 19.7
     - 22.2
     - 23.3
     - 24.5
   * - Reference-state loss at 4 GHz, dB
     - 18 max
     - 14.52
     - 14.82
     - 15.79
     - 16.64
   * - Input P1dB at 3 GHz, code 63, dBm
     - 0 min
     - 10.6
     - 10.3
     - 9.4
     - 10.0
   * - Transient delay error, % of full range
     - 10 max
     - 6.99
     - 7.11
     - 6.59
     - 6.40
   * - settle_ns / dropout_ns
     -
     - 4.83 / 2.63
     - 9.42 / 4.92
     - 7.08 / 3.38
     - 8.42 / 4.17
   * - Static control current, uA (drivers)
     - 1 max at tt
     - 0.000049
     - 0.00041
     - 0.00034
     - 0.00018
   * - Driver output, pfet / nfet, Ohm
     -
     - 304 / 140
     - 194 / 164
     - 254 / 199
     - 294 / 225
   * - SEL minus SEL_B, D rising / falling, ps
     -
     - -23 / +35
     - +33 / +24
     - +28 / +27
     - +12 / -4

.. list-table:: Bits (``bits``), worst of S11 and S22 in both states over 2 to 4 GHz, dB
   :header-rows: 1

   * - Bit
     - ss_cold_cap_low
     - ff_hot_cap_high
     - ff_hot_low_vdd
     - ss_hot_low_vdd
   * - b0
     - -21.8
     - -23.1
     - -26.3
     - -18.2
   * - b1
     - -27.9
     - -27.6
     - -29.6
     - -23.6
   * - b2
     - -26.1
     - -23.6
     - -25.1
     - -22.1
   * - b3
     - -24.3
     - -24.8
     - -25.9
     - -22.0
   * - b4
     - -24.3
     - -23.6
     - -23.8
     - -22.0
   * - b5
     - -21.5
     - -21.7
     - -24.1
     - -22.3
   * - SPDT loss / isolation at 4 GHz (schematic)
     - 1.25 / 47.3
     - 1.07 / 47.1
     - 1.22 / 46.5
     - 1.33 / 47.0

Misses
------

- The RMS group-delay error misses 3 ps at every crossing, as at slow_cold and fast_hot, because every matched
  arm follows half of the MIM and junction capacitance change (see the MIM corner analysis note). The worst is
  ss_cold_cap_low at 9.47 ps, above both locked corners (7.19 and 7.87 ps). It stands in the pending list with
  rms_delay_error. The delay error of the function run is beyond 3 ps for the same reason. That row is judged
  at tt alone, and its percentage row is met.
- The reference loss is met everywhere. Its worst point is ss_hot_low_vdd at 16.64 dB, 1.36 dB under the limit.
- Every other row of the specification is met at every crossing.
- The plan budgets each bit's match at -24 dB at every crossing. Every bit misses it at one or more crossings,
  down to -18.2 dB (b0 at ss_hot_low_vdd), while the line keeps 18.7 dB of return loss or more. The loss
  spread rises to about 1.1 dB where high resistors meet fast or hot devices, against 0.3 to 0.4 dB at the
  locked corners.
