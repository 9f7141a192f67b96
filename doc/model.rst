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
between bits, which a sum of per-bit steps would lose.

Parameters
----------

The parameter file is text, written by the model bench at each corner:

.. code-block:: text

   khudel_model 1
   frequencies_hz 2975000000 3000000000 3025000000
   BIT STATE INDEX RE11 IM11 RE21 IM21 RE12 IM12 RE22 IM22     (36 lines, any order)

The model bench (``make model CORNER=...``, bench ``model``) makes it from block runs of the six bits
(benches/model_bits.sp, on the fixture benches/bits_fixture.inc that the bits bench uses too). Each bit runs alone between 50 Ohm ports with the half links that it owns, its own
driver fed from vdd through 1 kOhm, and 1 mV of DC at its input as the line has. The fine bits are one
instance of the extracted core, each in its own coils. The bench then runs the model over all 64 codes in
Icarus (benches/model_codes.sv) and the whole line between 50 Ohm ports in all 64 codes at the same three
frequencies (benches/model_line.sp), and compares the two in every code.

Agreement
---------

Model against transistors, extracted core, bench ``model``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Worst absolute delay error, ps (limit 1)
     - 0.046 (code 29)
     - 0.018 (code 52)
     - 0.095 (code 2)
   * - Worst gain error, dB
     - 0.0002
     - 0.0006
     - 0.0005
   * - Code 0 delay, model / line, ps
     - 315.81 / 315.86
     - 327.41 / 327.43
     - 303.29 / 303.39
   * - Code 63 delay, model / line, ps
     - 512.62 / 512.66
     - 536.54 / 536.56
     - 487.84 / 487.93

With the core's schematic in place of its extraction the worst delay error at tt is 0.047 ps (``model``, tt,
``--schematic``), with 301.81 ps in code 0. Each corner takes 6 to 8 s.

The absolute delay carries the switch model's zero-bias spread (see the zero-bias note, about +-2.5 ps in code
0). The block runs and the line both set each switch's mode with 1 mV at the input, so the model and the line
share that mode and the spread does not enter their difference.

Planted fault
-------------

tests/faults/route_coil.patch adds a 0.2 nH coil between the fine core and b5 to ttd_line alone, as if the
route there were drawn into the line and not taken out of the half links. No block run holds it, and the
model's worst delay error becomes 2.22 ps at tt, 2.24 ps at slow_cold and 2.47 ps at fast_hot (``model``,
extracted core, run on a patched copy).

Tests
-----

tests/test_model.py compiles the model with its code driver and runs it on generated parameter files: matched
delays that add to 1 fs, two shunt reflections at the ends of the line against the closed form, unequal and
non-reciprocal bits against a scikit-rf cascade in the line's order, and a missing file, a short file, a
garbled number, a repeated entry and a wrong header line, each of which must stop vvp. It also tests the
agreement figures and the reading of the model's output.
