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
non-reciprocal too: over all 64 codes and 2 to 4 GHz the phase of S12 differs from that of S21 by 1.95 to
3.87 deg at tt, 1.97 to 3.90 deg at slow_cold and 2.38 to 4.73 deg at fast_hot (``states``, schematic).

The rows are all relative to code 0 and do not move with the mode. The RMS error taken from S12 equals the one
from S21 to the printed digits (0.395 ps at tt, 7.624 ps at slow_cold, 7.494 ps at fast_hot), and with -1 mV
on the input it is 0.335 ps at tt (``states``, tt, with the input source's DC set to -1 mV).

Absolute delay
--------------

Absolute delay is model-uncertain by the spread of the two modes. Code 0 at 3 GHz gives:

.. list-table:: Code 0 group delay at 3 GHz (``states``, tt, schematic)
   :header-rows: 1

   * - Taken from
     - Group delay, ps
   * - S21, +1 mV on the input (the bench)
     - 302.39
   * - S21, -1 mV on the input
     - 297.49
   * - S12, +1 mV on the input
     - 299.73

Wherever an absolute delay of the line is reported, it carries this spread, 297.5 to 302.4 ps in code 0 at tt,
that is 299.9 +- 2.5 ps.
