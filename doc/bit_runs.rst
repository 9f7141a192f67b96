Bit runs and the cascade
========================

Each bit is simulated as a two-port, with its two SPDTs, both arms and the half of each link coil that it
owns, between 50 Ohm ports (``make bits CORNER=...``, bench ``bits``). The four fine bits run on one instance
of the drawn core's extraction, each in its own coils, and the coarse bits from their schematic. The six
measured two-ports are then cascaded in the line's order with scikit-rf for all 64 codes, and the figures of
that cascade are set beside the whole-line states run at the same corner. Step errors are against the nominal
step of the bit, and match is the worst of S11 and S22 in both states over 2 to 4 GHz.

``make bits`` also copies each bit's Touchstone files to build/bits/CORNER. They are written by the cascade
script, and each file's comment lines state two limits. Each bit is non-reciprocal, since the kit's nfet_01v8
is not reciprocal at zero bias and its mode is set by the 1 mV of DC at the bit's input, and the file gives
the phase of S12 against S21 over 2 to 4 GHz in that run. The sweep runs from 1.975 to 4.025 GHz with no DC
point.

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
     - -23.4 / -20.3 / -27.7
     - -0.11 / +0.04
     - 0.15
     - 1.79
   * - b1, 6.25 ps
     - -37.5 / -27.7 / -29.0
     - -0.03 / +0.01
     - 0.04
     - 2.28
   * - b2, 12.5 ps
     - -30.0 / -25.0 / -25.8
     - -0.01 / +0.05
     - 0.05
     - 2.03
   * - b3, 25 ps
     - -27.3 / -25.1 / -26.4
     - +0.00 / +0.21
     - 0.22
     - 2.63
   * - b4, 50 ps
     - -28.0 / -24.7 / -24.3
     - -0.19 / -0.15
     - 0.04
     - 2.54
   * - b5, 100 ps
     - -27.0 / -24.1 / -24.2
     - -0.08 / -0.06
     - 0.09
     - 2.87

The SPDT alone (schematic) loses 1.12 dB at 4 GHz with its pad and isolates its off arm by 47.3 dB at tt.

Against the -28 dB target at tt, b0, b3, b4 and b5 sit up to 4.6 dB short, and against -24 dB at the corners
b0 sits 3.7 dB short at slow_cold. b0's shortfall comes from the coupling across its series switches in the
drawn core (see the note on the core's extracted wiring). The line's return loss keeps 11 dB of margin on its
rows, so these are recorded here.

Cascade against the line
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, cascade / line
     - slow_cold, cascade / line
     - fast_hot, cascade / line
   * - RMS delay error, ps
     - 0.620 / 0.622
     - 7.19 / 7.19
     - 7.87 / 7.87
   * - Loss spread, dB
     - 0.34 / 0.34
     - 0.33 / 0.33
     - 0.41 / 0.41
   * - Input return loss, dB
     - 23.1 / 23.1
     - 21.5 / 21.5
     - 23.0 / 23.0
   * - Output return loss, dB
     - 24.7 / 24.7
     - 23.0 / 23.0
     - 23.0 / 23.0
   * - Reference loss at 4 GHz, dB
     - 14.1 / 14.1
     - 13.8 / 13.8
     - 15.2 / 15.2

The cascade holds every figure of the line to within 0.002 ps and 0.05 dB. What the cascade leaves out is the
DC bias of each bit's switches in the line, where the 1 mV of the input reaches every bit through the ones
before it, and that stays well inside the 0.3 ps budget for the difference between the line and the cascade of
its bits. All figures are from the extracted core, bench
``bits`` beside bench ``states`` at each corner.

Driver of each bit
------------------

The bench first drove every bit and the SPDT from one driver, so the bits shared their gate lines and
coupled through them, and the cascade was 0.016 ps and 0.07 dB off the line at tt (0.638 ps RMS error and 23.0 dB
input return loss, against 0.622 ps and 23.1 dB). Each bit now has its own driver from a 1 kOhm source, as in the
line, in one fixture (benches/bits_fixture.inc) that the bits bench and the model bench both use, and the SPDT
alone has a driver of its own. The figures above are from that fixture.
