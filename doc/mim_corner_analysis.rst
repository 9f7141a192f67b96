MIM corner analysis
===================

This note holds the closed form behind the two rows that the cap corners break, rms_delay_error and
fine_step_b3. Each attempt on them has a record of its own (the fine_step_b3 attempt records 1 to 3 and the
rms_delay_error attempt records 1 to 4). Figures are from the schematic unless a table names the extracted core.

Closed form
-----------

At low frequency the group delay of a lossless ladder between two ports of resistance R is

.. math::

   \tau = \frac{1}{2}\left(R \sum C + \frac{\sum L}{R}\right)

and a matched arm has :math:`R \sum C = \sum L / R = \tau`. If every capacitance of the arm moves by the same
fraction :math:`\varepsilon`, the delay moves by :math:`\varepsilon \tau / 2`. A bit whose two arms are both
matched therefore moves by :math:`\varepsilon / 2` of its step, whatever the reference arm holds.

The capacitance of an arm is MIM, switch junction and wire. A cap_mim_m3_1 square of side a follows
:math:`C_a (a + d_w)^2`, with :math:`C_a` up 11.5 % and :math:`d_w` up 0.095 um at cap high, so a 10.5 um square
moves by +13.5 % and a 2 um square by +21 %. An SPDT's own capacitance (junctions, overlap and channel) moves
less, by +6.0 to +7.1 % at slow_cold and -4.2 to -7.8 % at fast_hot at COM and at either arm (``spdt_cap``,
ttd_spdt_well's schematic with the body floated and the deep n-well at VDD, in the studies configuration), and the estimated wire capacitance does not move in the
schematic. The arms of b4 and b5 are mostly MIM, so :math:`\varepsilon` is about 13 % and each coarse bit runs
about 6.5 % long at slow_cold and short at fast_hot: 3.3 ps on b4 and 6.5 ps on b5.

If every bit moves by the same share :math:`\delta = \varepsilon / 2`, the error of code k is
:math:`\delta \, k \times 3.125` ps, and the RMS over the 64 codes is

.. math::

   e_{rms} = \delta \times 3.125\,\mathrm{ps} \times \sqrt{\frac{63 \times 127}{6}} = 114\,\mathrm{ps} \times \delta

so the 3 ps row needs :math:`\delta` under 2.6 %, or :math:`\varepsilon` under 5.3 %, against 13 % from the kit.
The fine bits cannot lean against it, because the coarse error of two codes that share the same fine bits
differs by a whole coarse step. The part of a step that comes from a coil difference at equal capacitance,
:math:`(L_1 - L_2) / 2R`, does not move with the corner, but an arm that is off balance by t reflects about
:math:`\omega t / 2`, which is -28 dB at 4 GHz for 3.1 ps. b3 (25 ps) would need about 14 ps of it to hold 1 ps,
a reflection near -15 dB, which breaks the match that the line's ripple and return loss depend on (R1, R12).

In band
-------

Call :math:`t_L = (L_1 - L_2) / 2R` and :math:`t_C = R (C_1 - C_2) / 2` the coil and capacitor shares of a
step, so the step is :math:`t_L + t_C`. A corner that moves every capacitance by :math:`\varepsilon` moves the
step by

.. math::

   \varepsilon \, t_C = \frac{\varepsilon}{2} (t_L + t_C) - \frac{\varepsilon}{2} (t_L - t_C)

which is the :math:`\varepsilon / 2` law less :math:`(\varepsilon / 2)(t_L - t_C)`. To first order both terms are
constant over the band, so the lean does not alternate with frequency. The two states of the bit then differ in
S11 by about :math:`j \omega (t_L - t_C)`, and split evenly each state reflects about
:math:`\omega |t_L - t_C| / 2`.

The runs show where the first order stops. A leaned bit is flat at tt only because the dispersion of its
high-impedance arm cancels that of its low-impedance arm, and the cap corner moves both impedance levels the
same way. The step then tilts across the band by an amount that grows with the lean: b3 leaned to -19.6 dB a
state follows the corner by 1.32 ps at 2 GHz and 2.26 ps at 4 GHz at slow_cold, against 1.69 and 2.07 ps when
matched (``bits``). b2 needs a much smaller lean and keeps its tilt under 0.1 ps.

A uniform line shows why. An arm of impedance :math:`z R` with :math:`z = 1 + g` and electrical length
:math:`\theta = \omega \tau` has a group delay of
:math:`\tau \zeta / (\cos^2\theta + \zeta^2 \sin^2\theta)` with :math:`\zeta = (z + 1/z) / 2`, and to first order
in :math:`\varepsilon` and g the cap corner moves it by :math:`(\varepsilon / 2) \tau (1 - g \cos 2\theta)`. The
lean's share therefore falls as :math:`\cos 2\theta` across the band, vanishes at :math:`\theta = \pi / 4` and
reverses beyond. b3's two states are 49 and 75 ps long between its ports (``bits``, tt), so at 4 GHz its arms
with their switches sit well past :math:`\pi / 4`. This is an estimate from a uniform line, not from the lumped
arms, but it agrees in sign with every lean that was run: a lean of b3's reference arm alone by 3.3 ps moved
the slow_cold step by 0.23 ps less at 2 GHz and by 0.35 ps more at 4 GHz (b3 alone between the ports of the
bits bench, a design run that was not kept, before the flatness was refitted).

Common scale
------------

A least-squares fit of the 64 delays (against code 0) to :math:`a \times k \times 3.125` ps gives a at each
frequency, and one band-wide a over 2 to 4 GHz. The fit was computed with a throwaway script from the states
runs' S-parameter files, with the project's group-delay code, and is not part of the project.

.. list-table::
   :header-rows: 1

   * - Design (``states``)
     - a over the band, slow_cold
     - band-wide a, slow_cold / fast_hot
     - error left, ps, tt / slow_cold / fast_hot
   * - first line, every arm matched
     - 1.060 to 1.067
     - 1.063 / 0.936
     - 0.36 / 0.53 / 0.38
   * - b2 leaned, b3 matched (kept)
     - 1.060 to 1.066
     - 1.063 / 0.936
     - 0.33 / 0.46 / 0.42

With 0.46 to 0.53 ps left over, 3 ps RMS allows a common scale of 2.6 %, or 5.1 ps at code 63, against 11.6 to
12.9 ps at slow_cold. Each picosecond of :math:`t_L - t_C` summed over the bits of code 63 removes
:math:`\varepsilon / 2` (0.063) of a picosecond, so the remaining 7.3 ps would need 110 to 120 ps of
:math:`t_L - t_C`. That is a difference in S11 of about :math:`\omega \times 115` ps between code 0 and code 63,
2.9 at 4 GHz, far beyond 1. rms_delay_error is therefore out of reach untrimmed with cap_mim_m3_1 as the only
capacitor.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Record
     - Design
     - Worst cap corner, ps
   * - fine_step_b3, attempt 1
     - matched arms (first line)
     - 2.05 (slow_cold)
   * - fine_step_b3, attempt 2
     - b3 leaned to -19.6 dB a state
     - 2.12 (slow_cold)
   * - fine_step_b3, attempt 3
     - b3 leaned to -15 dB a state
     - 2.32 (fast_hot)
   * - rms_delay_error, attempt 1
     - matched arms (first line)
     - 7.59 (slow_cold)
   * - rms_delay_error, attempt 2
     - fine bits leaned
     - 7.59 (fast_hot), kept design
   * - rms_delay_error, attempt 3
     - coarse delay arms leaned by 12 %
     - 8.15 (fast_hot)
   * - rms_delay_error, attempt 4
     - b4 and b5 reference arms of 1 um squares (extracted core)
     - 2.16 (fast_hot), 4.57 with dw alone at 3 sigma

The kept circuit has b2 leaned and b3 matched: fine_step_b2 0.140 / 0.897 / 0.861 ps and fine_step_b3
0.229 / 1.94 / 1.63 ps at tt / slow_cold / fast_hot (``mismatch``, mean + 3 sigma of 30 seeds). The levers that
remain are outside the specification (MOS capacitance, which moves the other way at these corners) or a
one-time scale trim, which never changes the untrimmed figure.

The size lever
--------------

Small squares move more at the cap corners than large ones, because the kit writes a MIM as
:math:`C_a (w + d_w)(l + d_w)` and moves :math:`C_a` (sw_cap_mim_ca, +-11.5 %) and :math:`d_w` (sw_cap_mim_dw,
0.15 um, +-0.095 um) together. A reference arm of 1 um squares can therefore move as many picoseconds as a delay
arm of 10 um squares, and the step stays put. We checked this on two matched ladders of ttd_coil with a 50 ps
step, outside the line:

- delay ladder: 9 sections of 0.515 nH and one 10 um square (206 fF), about 93 ps
- small-square reference: 4 sections of 0.536 nH and 81 squares of 1 um (214 fF), about 43 ps
- matched-square reference: the same sections with one 10.2 um square each, as today's arms are built

.. list-table:: Step error against tt at 2 / 3 / 4 GHz, ps (``ladders``, schematic)
   :header-rows: 1

   * - Reference arm
     - Step at tt, ps
     - slow_cold
     - fast_hot
   * - 1 um squares
     - 50.00 / 50.07 / 50.23
     - -0.40 / -0.27 / +0.17
     - -0.63 / -0.41 / -0.10
   * - 10.2 um squares
     - 49.91 / 49.98 / 50.13
     - +3.04 / +2.98 / +3.28
     - -3.42 / -3.32 / -3.16

At the locked corners the lever works. On the line (the fourth rms_delay_error attempt, b4 and b5 with
reference arms of 1 um squares, extracted core) the RMS error falls to 1.94 ps at slow_cold and 2.16 ps at
fast_hot, and what is left is mostly the fine bits, which still follow the corner. The price is the match of
b4 and b5 (-17.7 and -18.0 dB at fast_hot, against -20.9 dB for the kept b4), b5's flatness (1.25 ps at tt),
0.7 to 0.8 dB more reference loss at 4 GHz, and a b5 of 27 delay sections and 682 squares.

It holds only because the corners move :math:`C_a` and :math:`d_w` together. The second bench sets each apart at
tt through the MIM sides: :math:`C_a` alone at its corner values, :math:`d_w` alone at 3 sigma of the kit's
process statistics (sigma 24 nm), and :math:`C_a` high with :math:`d_w` low.

.. list-table:: Step change at 3 GHz against the typical centre (``ladders_split``, tt, schematic)
   :header-rows: 1

   * - Setting
     - 1 um squares
     - 10.2 um squares
   * - Ca +11.5 %
     - +5.0 %
     - +5.0 %
   * - Ca -11.5 %
     - -5.9 %
     - -5.9 %
   * - dw +72 nm
     - -4.1 %
     - +0.7 %
   * - dw -72 nm
     - +4.1 %
     - -0.7 %
   * - Ca +11.5 %, dw -72 nm
     - +9.4 %
     - +4.4 %

No choice of sizes makes a step independent of :math:`C_a`, which belongs to the dielectric and is common to
every capacitor. Against :math:`d_w` alone the compensated step moves six times as far as today's: a die at
3 sigma of :math:`d_w` at tt would err by about 4 ps on b5 alone, and a die with :math:`C_a` high and
:math:`d_w` low by about 9 %, twice today's. The line of the fourth attempt confirms both at tt: 6.85 ps with
:math:`C_a` alone at +11.5 % (6.95 ps for the kept design) and 4.57 ps with :math:`d_w` alone at +72 nm (1.30 ps
for the kept design), from the split corners of signoff/studies/khudel_mim_split.toml. The matched design is
therefore kept as the most robust untrimmed design, and its cap corners stay its worst case.

The benches are rerun with ``make studies`` (every run, figures in build/studies/summary.md) or one at a time::

   signoff sim signoff/studies/khudel_studies.toml ladders --corner CORNER     (tt, slow_cold, fast_hot)
   signoff sim signoff/studies/khudel_studies.toml ladders_split --corner tt
   signoff sim signoff/studies/khudel_studies.toml spdt_cap --corner CORNER

The kept design on the extracted core
-------------------------------------

The records above are from the schematic. The kept design was then trimmed on the extracted core (see the note
on the core's extracted wiring), its switches floated in isolated p-wells, its coarse reference arms made
50-75-50 Ohm lines and b3 given a third delay section, and it was run on the whole line with the core's extraction, fingers joined. The common
scale is fitted as in the first record, with a throwaway script around the project's group-delay code.

.. list-table:: Kept design, revision ceec456d5172 (``make signoff``, extracted core)
   :header-rows: 1

   * - Figure (run)
     - tt
     - slow_cold
     - fast_hot
   * - rms_error_ps (``states``)
     - 0.498
     - 8.23
     - 7.37
   * - band-wide a
     - 1.002
     - 1.064
     - 0.940
   * - error left after the band-wide a, ps
     - 0.36
     - 0.90
     - 0.60
   * - code 63 error over the band, ps
     - -0.47 to +0.93
     - +11.7 to +14.1
     - -12.8 to -11.4
   * - fine_step_b2, mean + 3 sigma (``mismatch``, 30 seeds), ps
     - 0.231
     - 0.945
     - 0.948
   * - fine_step_b3, the same, ps
     - 0.116
     - 1.70
     - 1.70

The extraction moves the cap-corner share of each step a little, because part of every node's capacitance is now
wiring, which Magic's C-only extraction holds fixed at the cap corners. More is left after the common scale at
slow_cold than on the schematic, because b4 and b5 lose flatness at the corners (1.09 and 1.13 ps at slow_cold,
``states``). None of this changes the conclusion: rms_delay_error and fine_step_b3 stay pending with these
figures. On the line before the bodies were floated the same figures were 0.622, 7.19 and 7.87 ps, with a of
0.998, 1.062 and 0.935 and 0.40, 0.62 and 0.58 ps left (``states``, extracted core, earlier revision).
