Bit runs and the cascade
========================

Each bit is simulated alone as a two-port, with its two SPDTs, both arms and the half of each link coil that
it owns, between 50 Ohm ports (``make bits CORNER=...``, bench ``bits``, schematic). The six measured
two-ports are then cascaded in the line's order with scikit-rf for all 64 codes, and the figures of that
cascade are set beside the whole-line states run at the same corner. Step errors are against the nominal
step of the bit, match is the worst of S11 and S22 in both states over 2 to 4 GHz.

Bits
----

.. list-table::
   :header-rows: 1

   * - Bit
     - Match, dB (tt / slow_cold / fast_hot)
     - Step error at 2 / 4 GHz, ps, tt
     - Flatness, ps, tt
     - Reference loss at 4 GHz, dB, tt
   * - b0, 3.125 ps
     - -29.3 / -23.9 / -25.8
     - -0.10 / +0.08
     - 0.18
     - 1.96
   * - b1, 6.25 ps
     - -31.7 / -29.2 / -26.5
     - +0.01 / -0.03
     - 0.03
     - 2.43
   * - b2, 12.5 ps
     - -30.3 / -28.4 / -25.4
     - +0.04 / -0.01
     - 0.05
     - 2.16
   * - b3, 25 ps
     - -27.9 / -24.6 / -26.4
     - +0.01 / +0.02
     - 0.08
     - 2.78
   * - b4, 50 ps
     - -27.8 / -24.7 / -24.4
     - -0.25 / -0.19
     - 0.06
     - 2.52
   * - b5, 100 ps
     - -26.8 / -24.1 / -24.0
     - -0.07 / +0.11
     - 0.18
     - 2.85

The SPDT alone loses 1.11 dB at 4 GHz (pad included) and isolates its off arm by 47.6 dB at tt.

Against the -28 dB target at tt, b3, b4 and b5 sit 0.1 to 1.3 dB short. Against -24 dB at the corners, b0 at
slow_cold and b5 at fast_hot sit 0.1 dB short. The line's return loss keeps 12 dB of margin on its rows, so
these are recorded here and not changed in this pass.

Cascade against the line
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, cascade / line
     - slow_cold, cascade / line
     - fast_hot, cascade / line
   * - RMS delay error, ps
     - 0.430 / 0.427
     - 7.56 / 7.51
     - 7.52 / 7.59
   * - Loss spread, dB
     - 0.34 / 0.32
     - 0.41 / 0.40
     - 0.40 / 0.39
   * - Input return loss, dB
     - 24.8 / 24.9
     - 22.2 / 22.2
     - 25.6 / 25.7
   * - Output return loss, dB
     - 24.0 / 23.9
     - 22.6 / 22.5
     - 22.7 / 22.8
   * - Reference loss at 4 GHz, dB
     - 14.7 / 14.7
     - 14.3 / 14.4
     - 15.6 / 15.7

The cascade holds every figure of the line to within 0.07 ps and 0.12 dB. What the cascade leaves out is
each bit's own driver and the DC bias of its switches in the line, and that stays well inside the 0.3 ps
budget for the difference between the line and the cascade of its bits. The line figures
are from the states bench at each corner.
