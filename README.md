# KHUDEL

KHUDEL is a 6-bit passive true-time delay for the receive channels of a 2 to 4 GHz phased array on SKY130.
Code k (0 to 63) delays the signal by k x 3.125 ps against code 0, up to 196.875 ps, with no DC power in the
signal path. The four fine bits are differential pi-section bits: both arms of a bit carry a pi-section, and
the step is the difference between them, so delay and loss track across the band. The two coarse bits (50 and
100 ps) are cascaded pi-sections against a 50-75-50 Ohm reference line with a matched loss pad. Series-shunt
nfet_01v8 SPDTs select the arms, each in its own isolated p-well with its body floated through 20 kOhm, and a
six-bit serial register loads the code.

```
 RF_IN -> [b4 50] -> [b0 3.125] -> [b1 6.25] -> [b2 12.5] -> [b3 25] -> [b5 100] -> RF_OUT
                     |<-------------- ttd_fine_core (b0 to b3) --------------->|
 SCLK SDI LE RST_N -> [ttd_ctrl] -> D[5:0] -> [6 x ttd_driver] -> SEL, SEL_B of each bit
```

The coarse bits face the 50 Ohm ports, so their long arms never sit between two junctions. Each link between
two bits is a coil split in two halves, one owned by each bit, so that a bit's block run sees exactly its
links in the line.

## Results

Every whole-line figure below comes from transistors, kit resistors and MIM capacitors and lumped coils of
Q = 12, with the fine core simulated from its drawn layout (Magic's C-only extraction with each finger group
joined into one device and Magic's met4 over met3 count under the MIM plates taken off) and the coarse bits,
drivers and coils from the schematic with estimated wire loads. Every figure comes from `make signoff`
(`signoff run signoff/khudel.toml`) at revision ceec456d5172, run by ngspice 45, and the bench is named in the
last column, except the bits row, which was added after that run and comes from the bits bench at revision
c9252e1. The fine-step figures are mean + 3 sigma of 30 fixed-seed mismatch samples. The specification
judges the static current and the transient error in ps at tt alone. The model row compares the real-number
model with the whole line (extracted core) at each corner, and the logic rows come from the control register's
RTL bench and its OpenROAD flow, on which no corner bears. The datasheet (doc/datasheet.md) holds the same
table with its plots.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| RMS group-delay error, 64 codes, 2 to 4 GHz | 3 ps max | 0.498 | 8.23 (missed) | 7.37 (missed) | states |
| Stretch RMS group-delay error | 1.5 ps max | 0.498 | 8.23 (missed) | 7.37 (missed) | states |
| b0 step error, 3.125 ps | 1 ps max | 0.122 | 0.363 | 0.329 | mismatch |
| b1 step error, 6.25 ps | 1 ps max | 0.111 | 0.564 | 0.474 | mismatch |
| b2 step error, 12.5 ps | 1 ps max | 0.231 | 0.945 | 0.948 | mismatch |
| b3 step error, 25 ps | 1 ps max | 0.116 | 1.70 (missed) | 1.70 (missed) | mismatch |
| Insertion-loss spread, 64 codes | 2 dB max | 0.37 | 0.38 | 0.45 | states |
| Input return loss | 10 dB min | 24.8 | 22.3 | 21.2 | states |
| Output return loss | 10 dB min | 25.4 | 23.7 | 23.9 | states |
| Worst match of any bit as a two-port, dB (project row) | -20 dB max (goal -24) | -25.6 | -22.0 | -20.9 | bits |
| Reference-state loss at 4 GHz | 18 dB max | 12.1 | 11.6 | 13.5 | states |
| Input P1dB at 3 GHz, code 63, dBm | 0 dBm min | above 15 | above 15 | 14.3 | p1db |
| Static control current, uA (drivers and register) | 1 uA max at tt | 0.0022 | | | idd |
| Transient delay error at 3 GHz, stepped codes, ps | 3 ps max at tt | 0.401 | 12.5 | 13.2 | function |
| The same, in % of full range | 10 % max | 0.204 | 6.36 | 6.69 | function |
| Fine step error through the core alone | 1 ps max at tt | 0.261 | | | core |
| Model against transistors, every code at 3 GHz, ps | 1 ps max (goal 0.05) | 0.0059 | 0.0026 | 0.0114 | model |
| Failed checks of the register around the model | 0 | 0 | | | ctrl_bench |
| Outputs unknown after reset | 0 | 0 | | | ctrl_bench |
| Routing and DRC violations of the register | 0 | 0 | | | ctrl_flow |
| Worst setup slack, slow and fast Liberty, 5 % derate, ns | 0 min | 6.694 | | | ctrl_flow |
| Worst hold slack, slow and fast Liberty, 5 % derate, ns | 0 min | 0.406 | | | ctrl_flow |

What the extraction leaves out, and how far each part is bounded:

- Wire and ground resistance. The sign-off extraction is C-only. The ground is a met5 strap 11 um wide with
  its own via stack to every MIM plate, shunt source and tap. Magic's "rc" extraction was run once, on the
  earlier core with tied bodies, and there code 0 lost 15.57 dB at 4 GHz against 8.39 dB C-only, most of the
  resistance lying in the tap and substrate pieces that the present floated-body core no longer has. It has
  not been rerun on the present core, so the resistance is not bounded for it (note on the extracted wiring
  of the drawn core).
- The switch body. The extraction holds each SPDT's p-well as one net with the drawn 20 kOhm resistor and
  Magic's 45.4 fF of p-well to deep n-well, but not the well's own sheet resistance between the fingers. The
  body sweep bounds it: with the body floated the line's loss changes by about 0.1 dB from 10 kOhm to
  100 kOhm (``body`` in the studies configuration, tt, schematic core, revision c9252e1; switch body note).
- Inductance. The core's own routes carry no inductance in the extraction, and the coils outside it are
  lumped models of Q = 12 without coupling between them. No run bounds either.
- Counts that silicon lacks. Magic's met4 over met3 count under each MIM plate is taken off in the join, so
  no MIM is sized to it.
- Finger groups. Each group of ten fingers is joined into one device for the transients. On one earlier
  extraction the join moved the RMS error by 0.001 ps and the reference loss from 13.36 to 14.13 dB
  (``states``, one-off comparison).

The p1db sweep ends at 15 dBm, so "above 15" means that the gain had fallen by less than 1 dB there (0.84 dB
at tt and 0.55 dB at slow_cold). The core row comes from the core's own configuration
(`signoff run signoff/khudel_core.toml` at the same revision).

The last line of `signoff run signoff/khudel.toml` reads `SIGNOFF OPEN`: every check that fails stands in
signoff/pending, so the run exits 0 but signs nothing off. The open items are rms_delay_error at slow_cold and
fast_hot; fine_step_b3 at both, and at the crossings, by more than at the locked corners; each out of reach
untrimmed with its recorded attempts; and the goal that every bit match to -24 dB at every corner. The core's
configuration reads `SIGNOFF PASS`.

The cap corners move every matched arm by about half of the MIM and junction change, so the coarse bits and
b3 follow the corner. The closed form is in the MIM corner analysis note, and the attempts on each missed
row (four on rms_delay_error, three on fine_step_b3) are in doc/attempts/. The fourth, coarse reference arms of
1 um MIM squares, meets 3 ps at the locked corners (1.94 and 2.16 ps) but costs the coarse bits' match and
0.7 dB of reference loss, and misses at tt when the kit's MIM side offset moves alone by 3 sigma (4.57 ps), so
the matched design is kept. The rows that are missed stand in signoff/pending. b3's delay arm has three
sections against one on its reference arm, both arms a few picoseconds longer than the step needs, so that
their dispersion across the band cancels (note on the extracted wiring of the drawn core).

Every code change, even one LSB, blanks the 3 GHz output for about 3.5 ns, because the old arm's shunt turns
on before its series switch turns off. The last column is the worst over the corners and the four crossings
(crossings note, same revision):

| Code change (function bench) | tt | slow_cold | fast_hot | Worst, corners and crossings |
|---|---|---|---|---|
| Delay within 1 ps of its final value after D changes, ns (settle_ns) | 6.92 | 6.42 | 7.50 | 9.33 (ff_hot_cap_high) |
| Longest time 3 dB or more below the settled level, ns (dropout_ns) | 3.42 | 3.46 | 3.67 | 4.92 (ff_hot_cap_high) |
| Deepest fall below the settled level, dB (dip_db) | deeper than 60 | deeper than 60 | deeper than 60 | deeper than 60 |

Below about 60 dB the transient no longer resolves the output, so a deeper fall is printed as 60 dB with
dip_floor_reached = 1 and reads "deeper than 60 dB (the simulation floor)".

The idd bench holds the control register as yosys maps it on sky130_fd_sc_hd, with its cells extracted by
Magic from the kit's layout (junctions and wiring capacitance), and the six drivers. The kit's Liberty gives a
far higher leakage for the same cells hot (0.29 uA at ff, 100 C and 1.95 V), and the two were not reconciled.
The row is judged at tt, where both stay below 0.003 uA.

A cascade of the six bit runs (scikit-rf) predicts the whole line before the bits are joined. At tt it
predicts 0.498 ps RMS error and 24.8 dB input return loss, against 0.498 ps and 24.8 dB from the line
(bench bits against bench states, extracted core). Absolute delay is not a row, and the kit's switch model
leaves it uncertain by about 0.8 ps at zero bias (code 0 is 223.5 +- 0.8 ps at 3 GHz at tt, see the
zero-bias note).

## Drawn core

ttd_fine_core (the four fine bits, their eight SPDTs and MIM capacitors) is drawn by one klayout.db script,
layout/ttd_fine_core.py, into build/layout/ttd_fine_core.gds. It measures 784.0 x 44.5 um (34,862 um2). A met5 ground strap 11 um wide runs along the switch row below the MIM slots, and every MIM
bottom plate, shunt source and tap reaches it by its own via stack, with a VSS pin at each SPDT. Each SPDT sits
in its own isolated p-well over a deep n-well, whose n-well ring is tied to a met2 VDD rail with a VDD pin at
each SPDT, and its body reaches VSS through a drawn 20 kOhm res_high_po (switch body note). The core's own
configuration, signoff/khudel_core.toml, checks KLayout and Magic DRC, LVS against the schematic, the C-only
extraction, core_step_error through the core with its coils between 50 Ohm ports (0.261 ps at tt), and a
planted layout slip (a wide coil landing pad over a met3 plate that loads b0's delay arm by about 60 fF and
passes LVS), which the core's row catches at 1.72 ps (both figures from `signoff run signoff/khudel_core.toml`
at revision ceec456d5172, extracted core). The script asserts its fixed levels against the finger
length, the pad sizes and the wells.

![ttd_fine_core](doc/ttd_fine_core.png)

## Planted faults

Each is a patch that `signoff run` applies to a copy of the project, and each must turn a passing row into a
failing one. The figures are those of the patched copy in `make signoff` and in the core's configuration at
revision ceec456d5172 (extracted core), and `signoff run` prints each as caught.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/arm_load.patch | a wide coil landing pad at the start of b0's delay arm, over a met3 plate, that adds about 60 fF and passes LVS | core_step_error, 1.72 ps (core, tt) |
| tests/faults/b4_select_crossed.patch | SEL and SEL_B crossed at b4's input SPDT | reference_loss, 34.7 / 34.1 / 35.3 dB (states) |
| tests/faults/route_coil.patch | a 0.2 nH route coil between the fine chain and b5 that no block run holds | model_agreement, 2.17 / 2.31 / 2.23 ps (model) |
| tests/faults/reset_holding_only.patch | reset clears the holding register alone | logic_reset, 3 unknown outputs (ctrl_bench) |

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11 with NumPy, scikit-rf,
matplotlib and Pillow, the SKY130 kit under `$PDK_ROOT`, KLayout's Python module in the interpreter named by
`$PYTHON_EXE`, Magic and netgen (through `signoff extract`), yosys with read_slang, the stock OpenROAD flow
under `$FLOW_HOME`, and `signoff`, which judges every row. Only `SIGNOFF PASS` on the
last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

Two commands do all the set-up on a fresh machine (they install the Python packages and build the control
register and draw and extract the fine core from source):

```
make states     # the 64-code sweep at tt, then the table of its rows
make test       # the measurement, cascade and model tests, and the ttd_ctrl bench around the model
```

Other targets:

| Target | What it does |
|---|---|
| `make bits CORNER=tt` | each bit as a two-port (S11, S22, step at 2 and 4 GHz, flatness, reference loss), SPDT loss and isolation at 4 GHz, and the line predicted from them; each bit's step against frequency (steps.csv) and Touchstone files go to build/bits/CORNER |
| `make bits-corners` | the same at tt, slow_cold and fast_hot |
| `make signoff` | `signoff run signoff/khudel.toml`, with the source revision kept in revision.txt beside the run's values; it runs each bench that a row reads, at that row's corners (idd and the logic benches at one corner), and a bench that no row reads is not run |
| `make crossings` | states, bits, idd, driver and p1db once at each of the four crossings (outside CI); the table goes to build/crossings/summary.md, and the target fails while any row is missed there |
| `make layout-png` | the picture of the drawn core in doc/ |
| `make model CORNER=tt` | the model bench at one corner: block runs of the six bits, the model over 64 codes in Icarus, the whole line at 3 GHz; the parameter file goes to build/model/ttd_model_CORNER.par with its corner, source revision and run in its first lines |
| `make model-corners` | the same at tt, slow_cold and fast_hot |
| `make studies` | the benches behind the MIM corner analysis, zero-bias and switch body notes (ladders, ladders_split, spdt_cap, zero_bias, body), outside CI; figures in build/studies/summary.md |
| `make plots` | the datasheet's PNGs in doc/, from states at tt, slow_cold and fast_hot and p1db at tt |
| `make touchstone CORNER=tt` | khudel_code_NN.s2p of every code from a states run, into build/touchstone/CORNER |
| `make datasheet-table` | the datasheet's table of locked rows from the values of the last `make signoff` or CI run, naming the revision kept beside them |

`.ci/run` installs the Python packages, builds (the control register and its gate netlist, the drawn core and
its extraction),
runs `make test` and then `signoff run` on every configuration in signoff/ (the whole line and the drawn core).

## Ports

| Port | Direction | Description |
|---|---|---|
| RF_IN, RF_OUT | analog | 50 Ohm RF ports, DC at VSS through the pads |
| SCLK | input | serial clock, 50 MHz |
| SDI | input | serial data, sampled on the rising SCLK edge |
| LE | input | latch enable |
| RST_N | input | asynchronous reset, low clears both registers to code 0 |
| SDO | output | last bit of the shift register, for daisy chains |
| VDD | supply | control supply, 1.62 to 1.98 V; also holds the deep n-well under every SPDT |
| VSS | supply | ground of the control logic and of the RF line |

## Serial load

A code is sent MSB first (D5 first) on six rising SCLK edges with LE low. LE is then raised while SCLK is low,
and the seventh rising edge copies the shift register into D[5:0] without shifting. The shift register holds
while LE is high, so LE may stay high for more than one edge and D keeps the same word. After RST_N both
registers read code 0, which is the reference state. The function bench loads each code this way.

SDO is the last bit of the shift register and changes just after each rising edge, so the next register in a
chain takes it on the following rising edge. A chain of N registers takes 6N shift edges, the far register's
code first, and then one shared latch edge.

| Parameter | Value |
|---|---|
| SCLK period | 20 ns (50 MHz) |
| SDI and LE change | on the falling SCLK edge, half a period before the rising edge |
| Shift edges for one code | 6, LE low |
| Latch edge | the 7th rising edge, LE high |
| RF delay within 1 ps of its final value after D changes | 6.92 ns at tt, 6.42 ns at slow_cold, 7.50 ns at fast_hot (function bench, settle_ns, extracted core, make signoff at ceec456d5172), 9.33 ns at worst over the crossings (ff_hot_cap_high) |
| Longest time the 3 GHz output stays 3 dB or more below its settled level after a change | 3.42 ns at tt, 3.46 ns at slow_cold, 3.67 ns at fast_hot (function bench, dropout_ns, extracted core, make signoff at ceec456d5172), 4.92 ns at worst over the crossings (ff_hot_cap_high) |
| Deepest fall of the 3 GHz output below its settled level after a change | deeper than 60 dB (the simulation floor) at every corner (function bench, dip_db, extracted core, make signoff at ceec456d5172) |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: ttd_spdt, ttd_driver, ttd_coil, ttd_fine_core, ttd_fine_bit, ttd_bit_coarse, ttd_line |
| rtl/ | ttd_ctrl and the real-number model ttd_model in SystemVerilog |
| flow/ | the OpenROAD flow script, configuration and constraints of ttd_ctrl |
| layout/ | the klayout.db script of the drawn core, the finger join of its extraction and its extraction-only configuration, the PNG generator |
| benches/ | ngspice decks of the sign-off benches (core.sp for the drawn core; driver.sp and switch_mode.sp run in the crossings configuration; ladders.sp, ladders_split.sp, spdt_cap.sp, zero_bias.sp and body.sp, which sweeps the switch body, in the studies configuration); line_sp.inc is the line between its 50 Ohm ports, shared by states and mismatch; bits_fixture.inc is the six bits between their ports with their drivers, shared by bits and the model bench; model_bits.sp, model_line.sp and model_codes.sv are the model bench's decks and its Icarus driver; function_stimulus.inc and idd_stimulus.inc are generated by `python3 -m khudel.stimulus` |
| khudel/ | group delay, RMS error, loss spread, step error, P1dB and transient delay (measure.py), the bench scripts (post.py), the bit cascade (cascade.py), the model bench (model.py), the register's bench and flow figures (ctrl_bench.py, flow_figures.py), its gate netlist as SPICE (cells_spice.py), the plots, Touchstone files and datasheet table (plots.py, touchstone.py, datasheet.py), the zero-bias study's figures (zero_bias.py) |
| tests/ | tests of the measurement code and the model, and the ttd_ctrl testbench; their own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the line and of the drawn core, the locked limits, the pending list, and the crossings and studies configurations (signoff/crossings/ and signoff/studies/, outside CI; khudel_mim_split.toml there holds the corners with the MIM's Ca and dw moved apart) |
| doc/ | the datasheet and its plots, the notes on the model and the control register, the plan review table, the MIM corner analysis and its attempt records, the crossings, the bit runs and the design notes (doc/notes/), one a design failure or study |
