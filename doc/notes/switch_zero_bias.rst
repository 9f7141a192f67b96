Switch delay at zero bias
=========================

Every RF node of the line sits at VSS through its pad and bias resistors, so each series switch has no DC
across it. The kit's nfet_01v8 model is not reciprocal there: it takes one terminal as the source, and its
small-signal response differs between the two directions. This note records how large that is and how the
benches handle it.

The switch alone
----------------

One 200 um series switch (one nf = 40 device with its body at VSS, as the first line held it; gate at VDD
through 10 kOhm, off with the gate at 0 V) between 50 Ohm ports gives at 3 GHz:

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
non-reciprocal too. Over all 64 codes and 2 to 4 GHz the phase of S12 leads that of S21 by 0.77 to 1.54 deg at
tt, 0.78 to 1.56 deg at slow_cold and 0.94 to 1.88 deg at fast_hot, and with -1 mV on the input it lags by the
same amounts (``zero_bias``, extracted core). At 3 GHz the reverse delay of code 0 is 1.05 ps shorter at tt.
With the switch bodies at VSS, before they were floated, S12 led by 1.96 to 3.90 deg at tt.

The rows are all relative to code 0 and move little with the mode. The RMS error taken from S12 is 0.491 ps at
tt against 0.498 ps from S21, 8.222 against 8.229 ps at slow_cold and 7.378 against 7.373 ps at fast_hot. With
-1 mV on the input the RMS error from S21 is 0.437, 8.154 and 7.399 ps (``zero_bias``, extracted core).

Absolute delay
--------------

Absolute delay is model-uncertain by the spread of the two modes. Code 0 at 3 GHz gives:

.. list-table:: Code 0 group delay at 3 GHz, ps (``zero_bias``, extracted core, revision ceec456d5172)
   :header-rows: 1

   * - Taken from
     - tt
     - slow_cold
     - fast_hot
   * - S21, +1 mV on the input (the benches)
     - 223.77
     - 233.84
     - 212.99
   * - S21, -1 mV on the input
     - 223.24
     - 232.93
     - 212.98
   * - S12, +1 mV on the input
     - 222.72
     - 232.77
     - 211.70
   * - S12, -1 mV on the input
     - 224.29
     - 234.00
     - 214.27

Wherever an absolute delay of the line is reported, it carries this spread: 223.5 +- 0.8 ps in code 0 at tt,
233.4 +- 0.6 ps at slow_cold and 213.0 +- 1.3 ps at fast_hot. On the core's schematic code 0 spans 203.56 to
205.29 ps at tt and the RMS error is 0.674 ps from S21 and 0.668 ps from S12 (``zero_bias``, tt, schematic).
The schematic core holds neither the extracted wiring nor the p-well's junction to the deep n-well, which the
extraction carries as wiring capacitance, so its code 0 is about 19 ps shorter.

Code 0 was 315.86 ps at tt on the line before the switch bodies were floated, the fine bits rematched and the
coarse reference arms redrawn (``zero_bias``, extracted core, earlier revision). Every fine bit's reference arm
now has shorter coils, and only the steps are rows.

The figures come from one bench outside CI, which runs all 64 codes with the input's DC set each way. ``make
studies`` runs it at every corner and on the schematic, or one run at a time:

.. code-block:: text

   signoff sim signoff/studies/khudel_studies.toml zero_bias --corner tt    (slow_cold, fast_hot; --schematic)

The switch alone is rerun with ``signoff sim signoff/crossings/khudel_crossings.toml switch_mode --corner tt``.
