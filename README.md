# KHUDEL

KHUDEL is a 6-bit passive true-time delay for the receive channels of a 2 to 4 GHz phased array on SKY130.
Code k (0 to 63) delays the signal by k x 3.125 ps against code 0, up to 196.875 ps, with no DC power in the
signal path. The four fine bits are differential pi-section bits: both arms of a bit carry a pi-section, and
the step is the difference between them, so delay and loss track across the band. The two coarse bits (50 and
100 ps) are cascaded pi-sections against a 50-75-50 Ohm reference line with a matched loss pad. Series-shunt
nfet_01v8 SPDTs select the arms, and a six-bit serial register loads the code.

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
joined into one device) and the coarse bits, drivers and coils from the schematic with estimated wire loads.
Each was run by ngspice 45 through `signoff sim signoff/khudel.toml BENCH --corner CORNER`, and the bench is
named in the last column. The fine-step figures are mean + 3 sigma of 30 fixed-seed mismatch samples. The same
benches run in `signoff run`, which judges the static current and the transient error in ps at tt alone. The
model row compares the real-number model with the whole line (extracted core) at each corner, and the logic rows come from the
control register's RTL bench and its OpenROAD flow, on which no corner bears. The datasheet (doc/datasheet.md)
holds the same table with its plots.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| RMS group-delay error, 64 codes, 2 to 4 GHz | 3 ps max | 0.622 | 7.19 (missed) | 7.87 (missed) | states |
| Stretch RMS group-delay error | 1.5 ps max | 0.622 | 7.19 | 7.87 | states |
| b0 step error, 3.125 ps | 1 ps max | 0.229 | 0.628 | 0.327 | mismatch |
| b1 step error, 6.25 ps | 1 ps max | 0.094 | 0.364 | 0.480 | mismatch |
| b2 step error, 12.5 ps | 1 ps max | 0.126 | 0.884 | 0.844 | mismatch |
| b3 step error, 25 ps | 1 ps max | 0.218 | 1.73 (missed) | 1.65 (missed) | mismatch |
| Insertion-loss spread, 64 codes | 2 dB max | 0.34 | 0.33 | 0.41 | states |
| Input return loss | 10 dB min | 23.1 | 21.5 | 23.0 | states |
| Output return loss | 10 dB min | 24.7 | 23.0 | 23.0 | states |
| Reference-state loss at 4 GHz | 18 dB max | 14.1 | 13.8 | 15.2 | states |
| Input P1dB at 3 GHz, code 63 | 0 dBm min | 10.5 | 11.1 | 9.6 | p1db |
| Static control current, uA (drivers and register) | 1 uA max at tt | 0.0020 | 0.0017 | 0.0074 | idd |
| Transient delay error at 3 GHz, stepped codes, ps | 3 ps max at tt | 0.326 | 12.4 | 13.1 | function |
| The same, in % of full range | 10 % max | 0.166 | 6.31 | 6.65 | function |
| Fine step error through the core alone | 1 ps max at tt | 0.279 | | | core |
| Model against transistors, every code at 3 GHz, ps | 1 ps max | 0.046 | 0.018 | 0.095 | model |
| Failed checks of the register around the model | 0 | 0 | | | ctrl_bench |
| Outputs unknown after reset | 0 | 0 | | | ctrl_bench |
| Routing and DRC violations of the register | 0 | 0 | | | ctrl_flow |
| Worst setup slack, slow and fast Liberty, 5 % derate, ns | 0 min | 6.694 | | | ctrl_flow |
| Worst hold slack, slow and fast Liberty, 5 % derate, ns | 0 min | 0.406 | | | ctrl_flow |

The cap corners move every matched arm by about half of the MIM and junction change, so the coarse bits and
b3 follow the corner. The closed form is in the MIM corner analysis note, and the three attempts on each missed
row are in doc/attempts/. The rows that are missed stand in signoff/pending.

The idd bench holds the control register as yosys maps it on sky130_fd_sc_hd, with its cells extracted by
Magic from the kit's layout (junctions and wiring capacitance), and the six drivers. The kit's Liberty gives a
far higher leakage for the same cells hot (0.29 uA at ff, 100 C and 1.95 V, against 0.0074 uA from ngspice at
fast_hot, 85 C and 1.98 V), and the two were not reconciled. The row is judged at tt, where both stay below
0.002 uA.

A cascade of the six bit runs (scikit-rf) predicts the whole line before the bits are joined. At tt it
predicts 0.620 ps RMS error and 23.1 dB input return loss, against 0.622 ps and 23.1 dB from the line (bench
bits against bench states, extracted core). Absolute delay is not a row, and the kit's switch model leaves it
uncertain by about 2.5 ps at zero bias (see the zero-bias note).

## Drawn core

ttd_fine_core (the four fine bits, their eight SPDTs and MIM capacitors) is drawn by one klayout.db script,
layout/ttd_fine_core.py, into build/layout/ttd_fine_core.gds. It measures 599.5 x 44.7 um (26,787 um2). Its
own configuration, signoff/khudel_core.toml, checks KLayout and Magic DRC, LVS against the schematic, the C-only
extraction, core_step_error through the core with its coils between 50 Ohm ports, and a planted layout slip (a
route that loads b0's delay arm by about 57 fF, which passes LVS) that the core's row catches at 1.77 ps.

![ttd_fine_core](doc/ttd_fine_core.png)

## Planted faults

Each is a patch that `signoff run` applies to a copy of the project, and each must turn a passing row into a
failing one. The figures are those of the patched copy (signoff sim on the patched copy, extracted core; the
layout slip through the core's own configuration), and `signoff run` prints each as caught.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/arm_load.patch | a route that loads b0's delay arm by about 57 fF and passes LVS | core_step_error, 1.77 ps (core, tt) |
| tests/faults/b4_select_crossed.patch | SEL and SEL_B crossed at b4's input SPDT | reference_loss, 53.3 / 52.8 / 54.2 dB (states) |
| tests/faults/route_coil.patch | a 0.2 nH route coil between the fine chain and b5 that no block run holds | model_agreement, 2.22 / 2.24 / 2.47 ps (model) |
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
| `make signoff` | `signoff run signoff/khudel.toml`, every bench at every corner |
| `make crossings` | states, bits, idd, driver and p1db once at each of the four crossings (outside CI); the table goes to build/crossings/summary.md, and the target fails while any row is missed there |
| `make layout-png` | the picture of the drawn core in doc/ |
| `make model CORNER=tt` | the model bench at one corner: block runs of the six bits, the model over 64 codes in Icarus, the whole line at 3 GHz |
| `make plots` | the datasheet's PNGs in doc/, from states at tt, slow_cold and fast_hot and p1db at tt |
| `make touchstone CORNER=tt` | khudel_code_NN.s2p of every code from a states run, into build/touchstone/CORNER |
| `make datasheet-table` | the datasheet's table of locked rows from the values of the last `signoff run` |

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
| VDD, VSS | supply | control supply, 1.62 to 1.98 V |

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
| RF delay within 1 ps of its final value after D changes | 6.8 ns at tt, 6.0 ns at slow_cold, 7.4 ns at fast_hot (function bench, settle_ns, extracted core) |
| Longest time the 3 GHz output stays 3 dB or more below its settled level after a change | 3.5 ns at tt, 3.4 ns at slow_cold, 3.8 ns at fast_hot (function bench, dropout_ns, extracted core) |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: ttd_spdt, ttd_driver, ttd_coil, ttd_fine_core, ttd_fine_bit, ttd_bit_coarse, ttd_line |
| rtl/ | ttd_ctrl and the real-number model ttd_model in SystemVerilog |
| flow/ | the OpenROAD flow script, configuration and constraints of ttd_ctrl |
| layout/ | the klayout.db script of the drawn core, the finger join of its extraction and its extraction-only configuration, the PNG generator |
| benches/ | ngspice decks of the sign-off benches (core.sp for the drawn core; driver.sp and switch_mode.sp run in the crossings configuration); line_sp.inc is the line between its 50 Ohm ports, shared by states and mismatch; bits_fixture.inc is the six bits between their ports with their drivers, shared by bits and the model bench; model_bits.sp, model_line.sp and model_codes.sv are the model bench's decks and its Icarus driver; function_stimulus.inc and idd_stimulus.inc are generated by `python3 -m khudel.stimulus` |
| khudel/ | group delay, RMS error, loss spread, step error, P1dB and transient delay (measure.py), the bench scripts (post.py), the bit cascade (cascade.py), the model bench (model.py), the register's bench and flow figures (ctrl_bench.py, flow_figures.py), its gate netlist as SPICE (cells_spice.py), the plots, Touchstone files and datasheet table (plots.py, touchstone.py, datasheet.py) |
| tests/ | tests of the measurement code and the model, and the ttd_ctrl testbench; their own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the line and of the drawn core, the locked limits, the pending list, and the crossings configuration (signoff/crossings/, outside CI) |
| doc/ | the datasheet and its plots, the notes on the model and the control register, the plan review table, the MIM corner analysis and its attempt records, the crossings, the bit runs and the design notes |
