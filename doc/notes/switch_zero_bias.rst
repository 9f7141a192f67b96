Switch delay at zero bias
=========================

Every RF node of the line sits at VSS through its pad and bias resistors, so each series switch has no DC
across it. The kit's nfet_01v8 model is not reciprocal there: it takes one terminal as the source, and its
small-signal response differs between the two directions. This note records how large that is and how the
benches handle it.

The switch alone
----------------

One series switch of ttd_spdt (200 um, gate at VDD through 10 kOhm, off with the gate at 0 V) between 50 Ohm
ports gives at 3 GHz:

.. list-table:: One 200 um switch at tt (``switch_mode``, schematic)
   :header-rows: 1

   * - DC on port 1
     - On, S21 / S12 phase, deg
     - Off, S21 / S12 isolation, dB
   * - +1 mV
     - -6.938 / -6.695
     - 32.38 / 29.57
   * - -1 mV
     - -6.699 / -6.942
     - 29.56 / 32.38
   * - +1 uV
     - -6.940 / -6.697
     - 32.51 / 29.36

Within one mode the switch is non-reciprocal by 0.24 deg on and by 2.8 dB off. The mode follows the sign of
any DC across the switch, and 1 uV sets it as firmly as 1 mV. At exactly 0 V the simulator leaves a few times
1e-17 V of either sign, which changes with the supply, the code and the rest of the deck, so the first line
took step errors of up to 2 ps from rounding noise.

Benches
-------

Every bench puts 1 mV of DC on the input source, so every switch has a defined mode. The whole line is then
non-reciprocal too. Over all 64 codes and 2 to 4 GHz the phase of S12 leads that of S21 by 1.96 to 3.90 deg at
tt, 1.98 to 3.93 deg at slow_cold and 2.39 to 4.76 deg at fast_hot, and with -1 mV on the input it lags by the
same amounts (``zero_bias``, extracted core). At 3 GHz the reverse delay of code 0 is 2.7 ps shorter at tt.

The rows are all relative to code 0 and do not move with the mode. The RMS error taken from S12 equals the one
from S21 within 0.0004 ps (0.622 ps at tt, 7.19 ps at slow_cold, 7.87 ps at fast_hot), and with -1 mV on the
input it is 0.548, 7.19 and 7.65 ps (``zero_bias``, extracted core).

Absolute delay
--------------

Absolute delay is model-uncertain by the spread of the two modes. Code 0 at 3 GHz gives:

.. list-table:: Code 0 group delay at 3 GHz, ps (``zero_bias``, extracted core)
   :header-rows: 1

   * - Taken from
     - tt
     - slow_cold
     - fast_hot
   * - S21, +1 mV on the input (the benches)
     - 315.86
     - 327.43
     - 303.39
   * - S21, -1 mV on the input
     - 310.94
     - 324.41
     - 293.88
   * - S12, +1 mV on the input
     - 313.16
     - 324.71
     - 300.09
   * - S12, -1 mV on the input
     - 313.63
     - 327.13
     - 297.17

Wherever an absolute delay of the line is reported, it carries this spread: 313.4 +- 2.5 ps in code 0 at tt,
325.9 +- 1.5 ps at slow_cold and 298.6 +- 4.8 ps at fast_hot. On the core's schematic code 0 spans 296.88 to
301.85 ps at tt and the RMS error is 1.128 ps from either direction (``zero_bias``, tt, schematic), because the
core's sizes are trimmed to its extraction.

The figures come from one bench outside CI, which runs all 64 codes with the input's DC set each way. ``make
studies`` runs it at every corner and on the schematic, or one run at a time:

.. code-block:: text

   signoff sim signoff/studies/khudel_studies.toml zero_bias --corner tt    (slow_cold, fast_hot; --schematic)

The switch alone is rerun with ``signoff sim signoff/crossings/khudel_crossings.toml switch_mode --corner tt``.
