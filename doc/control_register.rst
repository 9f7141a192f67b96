Control register
================

ttd_ctrl holds two six-bit registers: a shift register that takes SDI on every rising SCLK edge while LE is
low, and the holding register D[5:0] that drives the six bit drivers. A rising edge with LE high copies the
shift register into D and does not shift, so LE may stay high over several edges. RST_N low clears both
registers, which puts the line in its reference state (code 0) and makes SDO known for a daisy chain.

Serial bench
------------

ctrl_bench runs tests/tb_ttd_ctrl.sv in Icarus with two ttd_ctrl in a daisy chain, each driving its own
ttd_model. The bench writes the model's parameter file itself: six ideal matched bits, bit k in state 1 longer
than in state 0 by 3.125 ps x 2^k, and unequal state-0 delays (40 + 5k ps, 315 ps in all). The model's delay of
code k is then exactly 315 + 3.125 k ps, so a wrong bit order, a lost bit or a stale D moves it. Every load
follows the serial timing of the README (SDI and LE change on the falling edge, 20 ns SCLK).

The bench loads:

- every code in order, then every code in two shuffled orders (fixed seed),
- one code with LE held over three further edges while SDI toggles,
- 64 pairs of codes through the chain, the far register getting a shuffled code,
- and resets under RST_N, after its release, and between edges with ones in both shift registers,
  each followed by a latch without shifting.

After each latch edge it checks D, SDO and both models' delay_ps (within 0.001 ps), and it counts any change of
D outside a latch edge. An unknown output after reset counts in reset_unknowns as well as in failures.
``make test`` runs the same bench and fails on any failed check.

.. list-table:: ctrl_bench (RTL and the model in Icarus 13)
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - reset_unknowns
     - 0
   * - delay checks made
     - 731

Flow
----

flow/ctrl_flow.sh runs the kit's stock OpenROAD flow on ttd_ctrl for sky130hd with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty files, a hold margin of 0.1 ns, and a 5% derate
(set_timing_derate in flow/constraint.sdc) on a 70 x 70 um die. The input and output delays follow the serial
timing: SDI, LE and RST_N are launched by the falling SCLK edge, and SDO and D must be stable half a period
before the next rising edge. Figures come from the flow's own metrics after routing (detailed-route DRC and
antenna counts, and OpenSTA's worst slack over both corners at the finish stage).

.. list-table:: ctrl_flow (routed block, run through ``signoff sim``)
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - route_violations
     - 0
     -
   * - setup_slack_ns
     - 6.694
     - slow corner, LE to the D[3] register through its mux and a hold buffer
   * - hold_slack_ns
     - 0.406
     - fast corner, shift register to D register
   * - cells
     - 57 and 48 taps
     - 12 dfrtp_1, 12 mux2, 29 buffers from timing repair, 4 clock-tree cells

The flow takes about one minute on two threads.

Register at transistor level
----------------------------

``make all`` maps ttd_ctrl with yosys on sky130_fd_sc_hd at the tt Liberty (12 dfrtp_1 and 12 mux2_1) and
writes it as SPICE instances of the kit's cells (khudel/cells_spice.py). The kit's .subckt pin order differs
from the Liberty order, so each instance is written in its .subckt order. The idd bench holds this register
with the six drivers on one supply. It loads codes 0, 63, 21 and 42 through 1 kOhm sources with 0.5 ns edges
(benches/idd_stimulus.inc, written by khudel.stimulus), stops SCLK for 200 ns after each latch, and averages
the supply current from 100 to 200 ns after the latch edge. Every D pin must sit within 10% of the supply of
its bit at the end of each hold, or the bench prints no figure. signoff drops a deck's own include of the kit
cell library and supplies the cells that the deck uses. The two cells are listed in the sign-off configuration
with C-only parasitics, so they come from Magic's extraction of the kit's layout, with the junction areas and
perimeters that the kit's cell subcircuits lack.

.. list-table:: idd (static_ua, extracted core, drivers and the register's cells extracted from the kit's layout, revision ceec456d5172; drivers alone from an earlier revision)
   :header-rows: 1

   * - Corner
     - static_ua, register and drivers
     - drivers alone, before the register was added
   * - tt
     - 0.0022
     - 0.00006
   * - slow_cold
     - 0.0016
     - 0.00005
   * - fast_hot
     - 0.0078
     - 0.00041

With the kit's cell subcircuits, which carry no junction areas, the same runs gave 0.0016, 0.0012 and
0.0065 uA on an earlier revision, so the junctions add little. Since the switch bodies were floated the bench
holds its transient step to 50 ps (see the Crossings note), which reads 0.0022 uA at tt where the default step
read 0.0018 uA on the same design. The kit's Liberty gives 0.1 nA for the 24 cells at tt but 0.29 uA at
ff, 100 C, 1.95 V, far above the ngspice figure at fast_hot (85 C, 1.98 V). We have not reconciled the two, and
a chip budget should take the Liberty figure hot. ngspice's gmin adds about 0.44 nA at tt (a run of the kit's
cell subcircuits with gmin at 1e-15 gave 0.0012 uA against 0.0016 uA). The specification judges the static
current at tt, where both the run and the Liberty figure stay below 0.003 uA against 1 uA. The routed block adds 33 buffers and
clock-tree cells, which are not in the idd run.

Planted fault
-------------

tests/faults/reset_holding_only.patch makes reset clear D alone. The shift register then powers up unknown,
SDO is unknown after reset and a latch straight after reset copies unknown bits. On a copy with the patch,
ctrl_bench gives reset_unknowns = 3 and failures = 60, so logic_reset and logic_bench both fail.
