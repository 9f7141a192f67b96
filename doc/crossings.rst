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

The figures below come from ``make crossings`` at revision ceec456d5172 and, for the function bench, from
``signoff sim signoff/crossings/khudel_crossings.toml function --corner CROSSING`` at the same revision, with
the fine core simulated from its extraction (fingers joined) and the rest from the schematic. The drivers' own figures come
from the driver bench alone, which holds no part of the core.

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
     - 7.58 (missed)
     - 8.24 (missed)
     - 7.40 (missed)
     - 8.70 (missed)
   * - Insertion-loss spread, dB
     - 2 max
     - 0.65
     - 1.19
     - 0.43
     - 1.15
   * - Input return loss, dB
     - 10 min
     - 21.9
     - 21.5
     - 21.9
     - 22.9
   * - Output return loss, dB
     - 10 min
     - 22.5
     - 22.5
     - 24.5
     - 21.8
   * - Reference-state loss at 4 GHz, dB
     - 18 max
     - 12.55
     - 12.86
     - 14.10
     - 14.06
   * - Input P1dB at 3 GHz, code 63, dBm
     - 0 min
     - at least 13 (0.23 dB at 13)
     - 14.8
     - at least 13 (0.54 dB at 13)
     - above 15
   * - Maximum input below junction conduction, dBm
     -
     - above 13
     - 12.1
     - above 13
     - 13.3
   * - Transient delay error, % of full range
     - 10 max
     - 6.92
     - 6.74
     - 6.19
     - 6.45
   * - settle_ns / dropout_ns / dip_db
     -
     - 5.08 / 2.63 / 58.8
     - 9.33 / 4.92 / deeper than 60
     - 7.00 / 3.46 / deeper than 60
     - 8.58 / 4.17 / deeper than 60
   * - Static control current, uA (register and drivers)
     - 1 max at tt
     - 0.0018
     - 0.0077
     - 0.0087
     - 0.0019
   * - Driver output, pfet / nfet, Ohm
     -
     - 304 / 140
     - 194 / 164
     - 254 / 199
     - 294 / 225
   * - SEL minus SEL_B, D rising / falling, ps
     -
     - -23 / +34
     - +33 / +24
     - +29 / +27
     - +13 / -4

.. list-table:: Bits (``bits``), worst of S11 and S22 in both states over 2 to 4 GHz, dB
   :header-rows: 1

   * - Bit
     - ss_cold_cap_low
     - ff_hot_cap_high
     - ff_hot_low_vdd
     - ss_hot_low_vdd
   * - b0
     - -30.8
     - -29.3
     - -33.3
     - -26.8
   * - b1
     - -30.7
     - -28.7
     - -31.2
     - -26.2
   * - b2
     - -29.4
     - -27.4
     - -30.1
     - -25.3
   * - b3
     - -28.5
     - -24.4
     - -28.4
     - -23.6
   * - b4
     - -23.9
     - -21.5
     - -21.1
     - -22.2
   * - b5
     - -26.0
     - -22.8
     - -24.2
     - -21.6
   * - SPDT loss / isolation at 4 GHz (schematic)
     - 0.88 / 30.2
     - 0.80 / 29.9
     - 0.95 / 29.3
     - 0.91 / 27.8

Misses
------

- The RMS group-delay error misses 3 ps at every crossing, as at slow_cold and fast_hot, because every matched
  arm follows half of the MIM and junction capacitance change (see the MIM corner analysis note). The worst is
  ss_hot_low_vdd at 8.70 ps, above both locked corners (8.23 and 7.37 ps). It stands in the pending list with
  rms_delay_error. The delay error of the function run is beyond 3 ps for the same reason. That row is judged
  at tt alone, and its percentage row is met.
- The idd transient first stopped at ff_hot_low_vdd with a timestep too small on vsup#branch at 0.73 us,
  during the third load, and at the locked fast_hot at 1.18 us, so ``make crossings`` failed on it. It ran
  through at both before the switch bodies were floated over deep n-wells at VDD. We did not isolate the
  node that forces the step down. A gmin of 1e-15 with rshunt stopped at the same point, and the gear method
  ran through but read a positive average supply current in every hold, which the bench rejects (one-off
  runs of the crossing's deck, not kept). Fix: the bench holds the transient's step to 50 ps, which gives
  0.0087 uA at ff_hot_low_vdd and 0.0078 uA at fast_hot, and 0.0022 against 0.0018 uA at tt on the same
  design (``idd``, extracted core, revision ceec456d5172).
- The reference loss is met everywhere. Its worst point is ff_hot_low_vdd at 14.10 dB, 3.9 dB under the limit.
- The p1db transient stops at 14 and 15 dBm at ss_cold_cap_low and ff_hot_low_vdd, on a positive peak at
  b4's input while that SPDT's p-well conducts to VSS, with the timestep collapsing in a driver node. P1dB
  there is at least 13 dBm, the last level that ran, where the line had compressed by 0.23 and 0.54 dB. No
  integration setting that was tried runs both crossings without moving the locked corners' figures: xmu=0.49
  reaches 14.4 dBm at ff_hot_low_vdd but stops at 15 dBm at ss_cold_cap_low (note on junction conduction at
  large input). It stands in the pending list.
- The b3 step misses 1 ps at the crossings as well, by more than at the locked corners, most with slow devices
  at 85 C and 1.62 V. The other fine steps were not run at the crossings. Every other row of the benches above
  is met at every crossing.
- The plan budgets each bit's match at -24 dB at every crossing. b4 misses it at every crossing, down to
  -21.1 dB at ff_hot_low_vdd, b5 at ff_hot_cap_high and ss_hot_low_vdd, and b3 at ss_hot_low_vdd (-23.6 dB),
  while the line keeps 21.5 dB of return loss or more. The project's bits row (-20 dB), which the crossings
  configuration now judges with the bits bench, holds at every crossing by the figures above (worst -21.1 dB). The loss spread rises to about 1.2 dB where high resistors meet fast or hot devices, against
  0.37 to 0.45 dB at the locked corners.
