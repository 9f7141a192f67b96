Bit runs and the cascade
========================

Each bit is simulated as a two-port, with its two SPDTs, both arms and the half of each link coil that it
owns, between 50 Ohm ports (``make bits CORNER=...``, bench ``bits``). The four fine bits run on one instance
of the drawn core's extraction, each in its own coils, and the coarse bits from their schematic. The six
measured two-ports are then cascaded in the line's order with scikit-rf for all 64 codes, and the figures of
that cascade are set beside the whole-line states run at the same corner. Step errors are against the nominal
step of the bit, and match is the worst of S11 and S22 in both states over 2 to 4 GHz.

``make signoff`` runs the bits bench at every corner, because a row of the project's own reads it: bits_match,
the worst match of any bit (``match_worst_db``), at most -20 dB, with a goal at the plan's budget of -24 dB.
Until that row existed no row read the bench, and ``signoff run`` does not run such a bench, so the figures
below from revision ceec456d5172 come from ``make bits-corners``.

``make bits`` also copies each bit's Touchstone files to build/bits/CORNER. They are written by the cascade
script, and each file's comment lines state two limits. Each bit is non-reciprocal, since the kit's nfet_01v8
is not reciprocal at zero bias and its mode is set by the 1 mV of DC at the bit's input, and the file gives
the phase of S12 against S21 over 2 to 4 GHz in that run. The sweep runs from 1.975 to 4.025 GHz with no DC
point.

Bits
----

.. list-table:: Each bit as a two-port (``make bits-corners`` at revision ceec456d5172, extracted core; the bits row gives the same match at c9252e1)
   :header-rows: 1

   * - Bit
     - Match, dB (tt / slow_cold / fast_hot)
     - Step error at 2 / 4 GHz, ps, tt
     - Flatness, ps, tt
     - Reference loss at 4 GHz, dB, tt
   * - b0, 3.125 ps
     - -44.1 / -35.0 / -33.6
     - -0.11 / +0.14
     - 0.25
     - 1.79
   * - b1, 6.25 ps
     - -43.8 / -30.3 / -31.4
     - -0.10 / +0.11
     - 0.21
     - 1.89
   * - b2, 12.5 ps
     - -40.6 / -27.3 / -30.1
     - -0.20 / -0.06
     - 0.15
     - 1.95
   * - b3, 25 ps
     - -33.2 / -23.4 / -28.7
     - -0.08 / +0.23
     - 0.31
     - 1.98
   * - b4, 50 ps
     - -25.6 / -22.0 / -20.9
     - -0.06 / +0.38
     - 0.44
     - 2.16
   * - b5, 100 ps
     - -26.6 / -23.2 / -24.3
     - +0.26 / +0.02
     - 0.34
     - 2.32

The SPDT alone (``ttd_spdt_well``, schematic) loses 0.80 dB at 4 GHz with its pad and isolates its off arm by
30.6 dB at tt.

Against the -28 dB target at tt, b4 and b5 sit 2.4 and 1.4 dB short, and against -24 dB at the corners b4 sits
up to 3.1 dB short and b5 0.8 dB short at slow_cold (see the note on coarse reference arms). b3 sits 0.6 dB
short at slow_cold since its arms were lengthened against their dispersion (note on the core's extracted
wiring). The bits row holds at every corner (worst -20.9 dB, b4 at fast_hot), and the goal at -24 dB stands
in the pending list. The line's return loss keeps 11 dB of margin on its rows.

Cascade against the line
------------------------

.. list-table:: Cascade of the bit runs against the line (``bits`` beside ``states``, revision ceec456d5172)
   :header-rows: 1

   * - Figure
     - tt, cascade / line
     - slow_cold, cascade / line
     - fast_hot, cascade / line
   * - RMS delay error, ps
     - 0.498 / 0.498
     - 8.229 / 8.229
     - 7.372 / 7.372
   * - Loss spread, dB
     - 0.37 / 0.37
     - 0.38 / 0.38
     - 0.45 / 0.45
   * - Input return loss, dB
     - 24.8 / 24.8
     - 22.3 / 22.3
     - 21.2 / 21.2
   * - Output return loss, dB
     - 25.4 / 25.4
     - 23.7 / 23.7
     - 23.9 / 23.9
   * - Reference loss at 4 GHz, dB
     - 12.08 / 12.08
     - 11.57 / 11.56
     - 13.46 / 13.46

The cascade holds every figure of the line to within 0.001 ps and 0.002 dB. What the cascade leaves out is the
DC bias of each bit's switches in the line, where the 1 mV of the input reaches every bit through the ones
before it, and that stays well inside the 0.3 ps budget for the difference between the line and the cascade of
its bits. All figures are from the extracted core, bench ``bits`` (``make bits-corners``) beside bench
``states`` in ``make signoff`` at each corner, revision ceec456d5172.

Driver of each bit
------------------

The bench first drove every bit and the SPDT from one driver, so the bits shared their gate lines and
coupled through them, and the cascade was 0.016 ps and 0.07 dB off the line at tt (0.638 ps RMS error and 23.0 dB
input return loss, against 0.622 ps and 23.1 dB). Each bit now has its own driver from a 1 kOhm source, as in the
line, in one fixture (benches/bits_fixture.inc) that the bits bench and the model bench both use, and the SPDT
alone has a driver of its own. The figures above are from that fixture.
