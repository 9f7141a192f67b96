Real-number model
=================

ttd_model (rtl/ttd_model.sv) gives the delay and gain of the line in each code for chip simulations. It holds
every bit's S11, S21, S12 and S22 in both states at 2.975, 3.0 and 3.025 GHz, cascades the six two-ports of a
code as scattering transfer matrices in the line's order (b4 b0 b1 b2 b3 b5), and returns:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - code[5:0]
     - input
     - the code, as D[5:0] of ttd_ctrl
   * - delay_ps
     - output, real
     - absolute group delay at 3 GHz, from the phase of S21 between 2.975 and 3.025 GHz
   * - gain_db
     - output, real
     - 20 log10 of abs(S21) at 3 GHz

Both outputs are not a number until the parameter file is read and while the code holds an unknown bit. A
missing, short, garbled or repeated entry stops the simulation with $fatal. The cascade keeps the reflections
between bits, which a sum of per-bit steps would lose. The delay comes from the phase of S21 at 3.025 GHz
against 2.975 GHz, taken as one argument of their product, so it does not wrap for any delay below 10 ns
(half a period of the 50 MHz spacing), far above the line's 450 ps.

Parameters
----------

The parameter file is text, written by the model bench at each corner:

.. code-block:: text

   # COMMENT                                                   (any number, only before the header)
   khudel_model 1
   frequencies_hz 2975000000 3000000000 3025000000
   BIT STATE INDEX RE11 IM11 RE21 IM21 RE12 IM12 RE22 IM22     (36 lines, any order)

A comment line may hold up to 4096 characters, and a longer one stops the simulation at the header.

``make model CORNER=tt`` (or slow_cold, fast_hot; ``make model-corners`` runs all three) runs the model bench
and delivers its file as build/model/ttd_model_CORNER.par, which is the file a chip simulation loads. The bench's
own copy lives in the sign-off run folder, which the next run empties. The delivered file names the corner, the
source revision (with -dirty when the tree held changes or files that were not committed) and the run, as
in the file that ``make model CORNER=slow_cold`` wrote at revision ceec456d5172:

.. code-block:: text

   # KHUDEL real-number model parameters, corner slow_cold
   # source revision ceec456d5172
   # run: signoff sim signoff/khudel.toml model --corner slow_cold (make model CORNER=slow_cold)
   # corner slow_cold (process ss, vdd 1.62, temp -40, res high, cap high)
   # made by the model bench (python3 -m khudel.model) from block runs of the six bits, with the fine core ...
   khudel_model 1

The file is not copied when the bench fails or misses its row. A chip simulation sets the model's PARAM_FILE
parameter to the file of its corner:

.. code-block:: systemverilog

   ttd_model #(.PARAM_FILE("build/model/ttd_model_slow_cold.par")) delay_line (
       .code    (ttd_code),
       .delay_ps(delay_ps),
       .gain_db (gain_db)
   );

The model bench (``make model CORNER=...``, bench ``model``) makes it from block runs of the six bits
(benches/model_bits.sp, on the fixture benches/bits_fixture.inc that the bits bench uses too). Each bit runs alone between 50 Ohm ports with the half links that it owns, its own
driver fed from vdd through 1 kOhm, and 1 mV of DC at its input as the line has. The fine bits are one
instance of the extracted core, each in its own coils. The bench then runs the model over all 64 codes in
Icarus (benches/model_codes.sv) and the whole line between 50 Ohm ports in all 64 codes at the same three
frequencies (benches/model_line.sp), and compares the two in every code.

Agreement
---------

The specification holds the model within 1 ps of the transistors in every code at 3 GHz. That limit would also
pass a model that adds up per-bit steps or cascades the bits in the wrong order, so we hold the cascade to a goal
of our own, 0.05 ps on the worst corner (a [[goal]] on spec.model_agreement in the sign-off configuration). The
cascade reaches 0.011 ps. The model bench prints two crude models beside the cascade, from the same block runs:

- sum_of_steps_error_ps: code 0 of the cascade plus the steps of the bits that are set, each from its own run
- index_order_error_ps: the six bits cascaded as b0 to b5 in place of the line's order

Model against transistors, extracted core, bench ``model`` in ``make signoff`` at revision ceec456d5172:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Worst absolute delay error, ps (limit 1, goal 0.05)
     - 0.0059 (code 35)
     - 0.0026 (code 55)
     - 0.0114 (code 3)
   * - Sum of per-bit steps, worst delay error, ps
     - 0.19
     - 0.39
     - 0.33
   * - Bits in index order, worst delay error, ps
     - 0.41
     - 0.49
     - 0.44
   * - Worst gain error, dB
     - 0.0003
     - 0.0006
     - 0.0001
   * - Code 0 delay, model / line, ps
     - 223.77 / 223.77
     - 233.83 / 233.84
     - 212.97 / 212.99
   * - Code 63 delay, model / line, ps
     - 421.11 / 421.11
     - 442.95 / 442.95
     - 397.97 / 397.98

Both crude models miss by less than on the line before the bodies were floated (0.64 to 1.12 ps), because the
bits now match better and interact less, and the goal fails each of them at every corner. The goal was
0.25 ps until the design review found wrong models that passed it: b0 and b1 swapped miss by 0.10 ps and b1
and b2 swapped by 0.22 ps, and the sum of steps would pass at tt (0.19 ps). At 0.05 ps the goal fails all of
these. A reversed bit order or S11 and S22 swapped in every bit leave only 0.04 ps, because the bits are nearly
matched and nearly symmetric, so these errors move a delay only through products of small reflections, and
no figure of the line separates them from the cascade. The model's unit test test_unequal_bits_cascade_in_line_order catches both, with bits
that are unmatched, unequal at each end and non-reciprocal.

The absolute delay carries the switch model's zero-bias spread (see the zero-bias note: in code 0, +-0.8 ps at
tt, +-0.6 ps at slow_cold and +-1.3 ps at fast_hot). The block runs and the line both set each switch's mode
with 1 mV at the input, so the model and the line share that mode and the spread does not enter their
difference.

Planted fault
-------------

tests/faults/route_coil.patch adds a 0.2 nH coil between the fine core and b5 to ttd_line alone, as if the
route there were drawn into the line and not taken out of the half links. No block run holds it, and the
model's worst delay error becomes 2.17 ps at tt, 2.31 ps at slow_cold and 2.23 ps at fast_hot (``model`` on
the patched copy in ``make signoff`` at revision ceec456d5172, extracted core).

Tests
-----

tests/test_model.py compiles the model with its code driver and runs it on generated parameter files: matched
delays that add to 1 fs, two shunt reflections at the ends of the line against the closed form, unequal and
non-reciprocal bits against a scikit-rf cascade in the line's order, comment lines before the header, and a
missing file, a short file, a garbled number, a repeated entry, a wrong header line, a comment after the header
and a comment longer than the reader's buffer, each of which must stop vvp. The crude models are tested against
matched bits, where they equal the cascade, and against unequal bits, where they do not. It also tests the
agreement figures and the reading of the model's output.
