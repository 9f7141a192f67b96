rms_delay_error, attempt 4: the size lever on the present line
==============================================================

Design change
-------------

The kit moves a MIM's area capacitance Ca (+11.5 / -11 %) and its side offset dw (0.15 um, +-0.095 um)
together at its cap corners, so a 1 um square moves +30.7 / -25.1 % while the 8 to 9 um squares of the delay
arms move +13.9 / -12.9 %. A reference arm of 1 um squares with about 0.47 of the delay arm's MIM therefore
moves as many picoseconds as the delay arm, and the step stays put (MIM corner analysis note, the size lever).
This attempt makes that change on the present line, revision c9252e1, with the fine core from its extraction:

- b4 and b5 keep their SPDTs, link coils and pads. Their reference arms are rebuilt as 50-75-50 Ohm lines of
  1 um squares: three outer sections a side in b4 and six in b5, each of about 50 Ohm, around the 0.5 nH
  middle section of 75 Ohm that carries the pad. b4 holds 296 squares (0.78 pF) and b5 682 (1.80 pF), 0.42 and
  0.47 of their delay arms' MIM, each square a separate instance.
- The delay arms take more of today's inner sections, 12 in b4 (from 9) and 27 in b5 (from 16), since the
  longer reference arm takes that much from the step. Their coils were scaled by 0.976 and 0.97 to centre the
  step between the corners.
- The square counts and coils were set on b4 and b5 alone between the ports of the bits bench at tt,
  slow_cold and fast_hot, over eight trial designs (a throwaway search around the project's measurement
  code, not kept). The fine bits are unchanged.

The trial runs come from the configuration signoff/studies/khudel_mim_split.toml, which adds two corners at
tt: tt_dw_high with dw alone at +72 nm (3 sigma of the kit's process statistics, 24 nm) and tt_ca_high with Ca
alone at +11.5 %. The kit's own statistics vary dw alone, because its Ca term is written gauss(0, ...) and
gives no spread.

Figures
-------

All figures are from the whole line or the bits between 50 Ohm ports, fine core extracted, coarse bits from
the schematic.

.. list-table:: The line (``states``), attempt 4 against the kept matched design
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - tt, dw +72 nm
     - tt, Ca +11.5 %
   * - rms_error_ps, attempt 4
     - 0.835
     - 1.94
     - 2.16
     - 4.57 (missed)
     - 6.85 (missed)
   * - rms_error_ps, kept
     - 0.498
     - 8.23 (missed)
     - 7.37 (missed)
     - 1.30
     - 6.95 (missed)
   * - rl_in_db / rl_out_db, attempt 4
     - 24.2 / 21.7
     - 22.2 / 20.6
     - 17.7 / 18.1
     - 27.1 / 23.1
     - 23.4 / 20.7
   * - il_ref_4ghz_db, attempt 4 (kept)
     - 12.79 (12.08)
     - 12.40 (11.56)
     - 14.13 (13.46)
     - 12.84 (12.08)
     - 12.82 (12.07)
   * - il_variation_db, attempt 4
     - 0.41
     - 0.38
     - 0.51
     - 0.37
     - 0.45

.. list-table:: b4 and b5 as two-ports (``bits``), attempt 4
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - tt, dw +72 nm
     - tt, Ca +11.5 %
   * - b4 step error at 2 / 4 GHz, ps
     - -0.10 / +0.13
     - -0.84 / +0.89
     - -0.59 / +0.58
     - -2.16 / -1.92
     - +2.41 / +3.03
   * - b5 step error at 2 / 4 GHz, ps
     - -0.45 / +0.57
     - -0.20 / -1.03
     - +0.64 / +1.18
     - -4.63 / -3.82
     - +4.63 / +4.91
   * - b4 / b5 flatness, ps
     - 0.23 / 1.25
     - 1.87 / 2.83
     - 1.17 / 0.92
     - 0.32 / 1.29
     - 0.86 / 2.05
   * - b4 / b5 match, dB
     - -25.0 / -23.0
     - -22.7 / -20.4
     - -17.7 / -18.0
     - -28.3 / -23.9
     - -23.8 / -21.8
   * - b4 / b5 reference loss at 4 GHz, dB
     - 2.30 / 2.88
     - 2.26 / 2.93
     - 2.58 / 3.02
     - 2.31 / 2.93
     - 2.31 / 2.92

The kept design's b4 and b5 err by +3.13 / +3.29 and +5.91 / +7.32 ps at slow_cold and -3.56 / -2.45 and
-6.10 / -6.24 ps at fast_hot (2 / 4 GHz), match to -25.6 and -26.6 dB at tt and -20.9 dB (b4) at fast_hot,
and lose 2.16 and 2.32 dB in their reference state at 4 GHz at tt (``bits``, same revision).

The runs are ``signoff sim signoff/studies/khudel_mim_split.toml states --corner CORNER`` and the same with
``bits``, on a clean checkout of c9252e1 with the patch applied and this configuration copied in. The kept
design ran on this branch at tt and at the two split corners, and its slow_cold and fast_hot figures are those
of ``make signoff`` at revision ceec456d5172, the same circuit.

What it meets and what it breaks
--------------------------------

The lever meets the row at the locked corners: 1.94 ps at slow_cold and 2.16 ps at fast_hot against 3 ps,
from 8.23 and 7.37 ps. What is left is mostly the fine bits, which still follow the corner (b3 by +1.2 to
+1.3 ps at slow_cold and -1.5 to -2.5 ps at fast_hot), and the tilt of b4 and b5 across the band. b3 was left
matched: its arms are in the drawn core, so the lever there is a change of layout and extraction, which this
attempt did not make. It breaks the following:

- Match. The reference arm's impedance follows its squares' +30.7 / -25.1 % change, so b4 and b5 match to
  -17.7 and -18.0 dB at fast_hot. The bits row of the project (-20 dB) would fail there, every corner misses
  the -24 dB budget, and the line's input return loss falls to 17.7 dB.
- Flatness. b5 is flat to 1.25 ps at tt and 2.83 ps at slow_cold against its 0.6 ps budget, because the
  reference arm's dispersion moves with its squares while the delay arm's moves half as much. The RMS error
  at tt rises from 0.498 to 0.835 ps.
- Reference loss. The longer arms add 0.7 to 0.8 dB at 4 GHz (12.79 dB at tt, 14.13 dB at fast_hot).
- Size. b5's delay arm grows from 16 to 27 sections and its reference arm holds 682 separate squares, b4's
  296.
- Ca alone. Every MIM shares Ca, so Ca alone at +11.5 % moves both arms by the same fraction, and the line
  errs by 6.85 ps at tt, as the kept design does (6.95 ps).
- dw alone. At 3 sigma of the kit's process statistics the 1 um squares move +12.9 % and the delay arms'
  squares +1.6 %,
  so b5 falls short by 3.8 to 4.6 ps and the line errs by 4.57 ps at tt, against 1.30 ps for the kept design.
  A die at 3 sigma of dw would miss the row at the typical corner.

The lever therefore holds only where the kit's corners move Ca and dw together, and it turns the kit's own
process spread of dw, which the kept design tolerates, into a miss. The matched design stays the product, and
rms_delay_error stays out of reach untrimmed with cap_mim_m3_1 as the only capacitor.

Revision
--------

rms_delay_error_4.patch beside this record applies with ``git apply`` to revision c9252e1 (checked with
``git apply --check`` on a clean checkout of that revision). It changes circuits/ttd_bit_coarse.spice alone.
The configuration with the two split corners is part of the project, signoff/studies/khudel_mim_split.toml.
