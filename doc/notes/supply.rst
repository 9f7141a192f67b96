Supply model and the deep n-well on VDD
=======================================

The chip's VDD reaches the die through a bond wire and a pad, and every whole-line bench now holds
it that way. The supply model (``ttd_supply`` in ``benches/supply.inc``) is:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Source
   * - Bond wire
     - 1 nH
     - 1 mm of wire at 1 nH per mm
   * - Its series resistance
     - 0.23 Ohm
     - 1 mm of 25 um gold at 3 GHz and 27 C (2.5e-8 Ohm m, skin depth 1.45 um)
   * - Pad to VSS
     - 0.2 pF
     - estimate for the bond pad

The board supply behind the wire is ideal. In the bond-wire sweep below both the inductance and the
resistance scale with the wire's length.

The states, mismatch, p1db, function, idd and zero_bias benches and the model bench's line hold the
whole line on one supply model, as the die will have it. The bit runs (``bits`` and the model
bench's block runs) give each of the six drivers, each coarse bit and the fine core's VDD pin a
supply model of its own. A shared model would couple the six runs through one VDD node, and the
cascade of runs would then hold a coupling that the line does not have. The four fine bits share the
core's one VDD rail inside the drawn core, as on the die.

The ``supply`` bench runs two copies of the line in one deck, one on the supply model and one on an
ideal VDD, over all 64 codes at 2.975, 3.0 and 3.025 GHz. It prints the largest change of any
code's group delay and of its loss at 3 GHz between the two, and the codes where they occur. Two
rows of the project's own judge them at tt: every code's delay within 0.02 ps and its loss within
0.05 dB of the ideal supply, the plan's supply budget (section "Budgets").

Failure
-------

With the deep n-well of every SPDT tied to VDD both rows fail by far (``supply``, tt, extracted
core, this branch):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - supply_delay_change_ps
     - 10.33 (code 40)
     - 0.02
   * - supply_loss_change_db
     - 0.303 (code 0)
     - 0.05
   * - RMS delay error at 3 GHz on the supply model, ps
     - 6.12
     -
   * - The same on the ideal supply, ps
     - 0.47
     -

The supply model moves every bench that holds the whole line (tt, extracted core). The first column
comes from the same benches on an ideal VDD at revision c9252e1 (the function figure from ``make
signoff`` at revision ceec456d5172). The second is this branch with the supply model and the coarse
pads as they were before their contact heads were modelled.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Ideal VDD
     - Supply model
   * - rms_error_ps (states)
     - 0.498
     - 22.97
   * - il_variation_db (states)
     - 0.370
     - 1.365
   * - rl_in_db (states)
     - 24.8
     - 20.6
   * - il_ref_4ghz_db (states)
     - 12.08
     - 11.77
   * - step_b5_flat_ps (states)
     - 0.66
     - 56.8
   * - step_error_b0_ps to b3_ps, mean + 3 sigma (mismatch)
     - 0.122, 0.111, 0.231, 0.116
     - 1.53, 4.99, 12.14, 21.96
   * - worst_error_ps (function)
     - 0.401
     - 1.14
   * - ip1db_dbm (p1db)
     - above 15
     - above 15
   * - max_input_dbm (p1db)
     - 14.48
     - 14.06
   * - static_ua (idd)
     - 0.0022
     - 0.0020
   * - worst_delay_error_ps (model)
     - 0.0059
     - 15.36

Cause
-----

Each SPDT sits in an isolated p-well over a deep n-well, and the deep n-well is tied to VDD. The
p-well reaches it through the kit's pw2dn junction (125 fF at 1.8 V reverse at the drawn size), so
the RF on every switch body flows into VDD. With twelve SPDTs, the six drivers and the pad, the
die's VDD node holds about 1.9 pF, which resonates with the bond wire inside the band. The largest
change of any code falls at 3.6 GHz with 1 nH, 2.9 GHz with 1.5 nH and 2.6 GHz with 2 nH, which all
give about 1.9 pF. Each bit run holds a supply model of its own with a far smaller VDD node, so the
cascade of bit runs no longer predicts the line and the model row fails too.

Bond-wire sweep
---------------

The ``supply_sweep`` bench (studies configuration, ``make studies``) holds three copies of the
line: one on the ideal supply, one whose pad sits on the board supply with no bond wire, and one
whose bond wire is set to 0.25, 0.5, 1, 1.5 and 2 nH in turn. It covers 1.975 to 4.025 GHz in 25 MHz
steps. The line without a bond wire shows the bench's own floor, which prints as zero. Figures at
tt with the coarse pads' contact heads modelled (``supply_sweep``, tt, extracted core, this branch);
the changes are the largest over the 64 codes, and the band figures the largest over 2 to 4 GHz.

.. list-table::
   :header-rows: 1

   * - Bond wire, nH
     - Delay change at 3 GHz, ps
     - Loss change at 3 GHz, dB
     - RMS error at 3 GHz, ps
     - Delay change in band, ps (at GHz)
     - Loss change in band, dB (at GHz)
     - RMS error in band, ps
   * - none
     - 0.000
     - 0.000
     - 0.47
     - 0.00
     - 0.000
     - 0.70
   * - 0.25
     - 0.80
     - 0.031
     - 0.48
     - 3.19 (4.0)
     - 0.064 (4.0)
     - 1.37
   * - 0.5
     - 2.02
     - 0.079
     - 1.66
     - 11.8 (4.0)
     - 0.269 (4.0)
     - 5.26
   * - 1
     - 10.33
     - 0.303
     - 6.12
     - 32.7 (3.6)
     - 0.644 (3.625)
     - 23.4
   * - 1.5
     - 33.4
     - 0.492
     - 20.2
     - 38.5 (2.925)
     - 0.497 (2.975)
     - 24.7
   * - 2
     - 7.54
     - 0.361
     - 2.48
     - 55.0 (2.575)
     - 0.746 (2.6)
     - 30.9

The same sweep at the other corners (``supply_sweep``, extracted core, this branch):

.. list-table::
   :header-rows: 1

   * - Bond wire, nH
     - slow_cold, delay change at 3 GHz / in band, ps
     - slow_cold, RMS error in band, ps
     - fast_hot, delay change at 3 GHz / in band, ps
     - fast_hot, RMS error in band, ps
   * - none
     - 0.000 / 0.00
     - 7.63
     - 0.000 / 0.00
     - 7.98
   * - 0.25
     - 0.85 / 4.30
     - 7.56
     - 0.77 / 1.94
     - 8.22
   * - 0.5
     - 2.23 / 18.9
     - 10.3
     - 1.93 / 5.35
     - 8.56
   * - 1
     - 13.9 / 47.2
     - 21.9
     - 7.44 / 30.1
     - 27.1
   * - 1.5
     - 29.0 / 42.0
     - 26.6
     - 37.4 / 38.6
     - 28.8
   * - 2
     - 8.84 / 52.8
     - 38.8
     - 7.29 / 57.2
     - 26.4

A single code's change at 3 GHz is not monotonic in the wire, because the resonance passes through
the band. Below the resonance the change grows faster than the inductance.

What VDD needs
--------------

With the deep n-well on VDD no bond wire of 0.25 nH or more holds the supply rows: at 0.25 nH one
code moves 0.80 ps at 3 GHz and 3.2 ps at 4 GHz. Scaled down in proportion, 0.02 ps would need under
10 pH, which no package gives, and a decoupling capacitor on the die would need about 50 pF (the plan
review, section "Review of the plan change", P3). The datasheet's figure for VDD therefore waits for
the well feed below, and comes from this sweep rerun on it.

Fix
---

The fix feeds each deep n-well from VDD through about 50 kOhm of res_high_po, so that the well
floats at RF and VDD no longer carries the switches' RF current (the plan, section "Switches and
junctions"). The supply rows, the sweep and the figures above are rerun once the feed is in the
drawn core and in ttd_spdt_well.
