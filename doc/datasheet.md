# KHUDEL datasheet

KHUDEL is a 6-bit passive true-time delay for the receive channels of a 2 to 4 GHz phased array on SKY130.
Code k (0 to 63) adds k x 3.125 ps to the delay of code 0, up to 196.875 ps, so a beam steered by delay does
not squint across the band. The signal path draws no DC power. A six-bit serial register loads the code, and a
1.8 V inverter driver on each bit sets the switches.

The four fine bits (3.125 to 25 ps) are differential pi-section bits. Both arms of a fine bit carry a
pi-section, and the bit's step is the difference between them, so delay and loss track across the band. The
two coarse bits (50 and 100 ps) are cascaded pi-sections against a 50-75-50 Ohm reference line with a matched
loss pad. Series-shunt nfet_01v8 SPDTs select the arms at both ports of every bit. Each SPDT sits in its own
isolated p-well over a deep n-well held at VDD, with its body floated to VSS through 20 kOhm. Every capacitor
is a cap_mim_m3_1, and every coil is a lumped model of Q = 12 at 3 GHz outside the drawn core.

```
 RF_IN -> [b4 50] -> [b0 3.125] -> [b1 6.25] -> [b2 12.5] -> [b3 25] -> [b5 100] -> RF_OUT
                     |<-------------- ttd_fine_core (b0 to b3) --------------->|
 SCLK SDI LE RST_N -> [ttd_ctrl] -> D[5:0] -> [6 x ttd_driver] -> SEL, SEL_B of each bit
```

The coarse bits face the 50 Ohm ports, so their long arms never sit between two junctions.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RF_IN | analog | 50 Ohm RF input, DC at VSS through the pads |
| RF_OUT | analog | 50 Ohm RF output, DC at VSS through the pads |
| SCLK | input | serial clock, 50 MHz |
| SDI | input | serial data, sampled on the rising SCLK edge |
| LE | input | latch enable |
| RST_N | input | asynchronous reset, low clears both registers to code 0 |
| SDO | output | last bit of the shift register, for daisy chains |
| VDD | supply | control supply, 1.8 V; also holds the deep n-well under every SPDT |
| VSS | supply | ground of the control logic and of the RF line |

## Operating conditions

| Parameter | Value |
|---|---|
| Control supply VDD | 1.8 V +- 10 % (1.62 to 1.98 V) |
| Temperature | -40 to 85 C |
| RF band | 2 to 4 GHz |
| Port impedance | 50 Ohm at RF_IN and RF_OUT |

Every row is judged at three locked corners:

| Corner | Devices | VDD, V | Temperature, C | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| slow_cold | ss | 1.62 | -40 | high |
| fast_hot | ff | 1.98 | 85 | low |

The other pairings that these ranges allow (slow devices with low passives, fast devices with high passives,
and both hot at 1.62 V) run once outside CI with the states, bits, idd, driver and p1db benches (`make
crossings` at revision ceec456d5172, extracted core). Every row of those benches holds there apart from the
RMS delay error, which misses for the same cause as at slow_cold and fast_hot, and P1dB, whose transient stops
above 13 dBm at two crossings (see the Crossings note). The closest other rows are the loss spread, 1.19 dB
against 2 dB with fast devices and high passives, and the reference-state loss, 14.1 dB against 18 dB with fast
devices at 85 C and 1.62 V.

### VDD

VDD feeds the six drivers and the control register, and it also holds the deep n-well under every SPDT. The
drivers and the register draw nanoamperes while a code is held (static current below) and charge the gate
lines at each load. Every figure of this sheet was taken with VDD from an ideal source at the pin.

The deep n-well is part of the RF circuit. Each switch's p-well reaches it through its junction (125 fF at
1.8 V reverse for the drawn well, 45 fF in Magic's linear count), so a deep n-well tied straight to VDD makes
VDD carry RF current, and a supply that is not held at RF ground moves the delays. The design review found
0.50 ps of RMS error at tt rising to 21.5 ps with 1 nH of bond wire and 0.2 pF of pad on VDD (line at revision
ceec456d5172).

Each n+ diffusion in a switch's p-well is also the emitter of a parasitic npn whose base is the p-well and
whose collector is the deep n-well. Near the onset of junction conduction (the maximum input power below) the
p-well of b4's input SPDT swings far enough to turn it on, and with the deep n-well tied straight to VDD a die
would then draw about 0.4 mA peak from VDD (estimate of the design review, line at revision ceec456d5172). With
each deep n-well fed from VDD through 50 kOhm the collector current of an SPDT is bounded by that feed,
about 40 uA at 1.98 V. VDD must stay within 1.62 to 1.98 V at the pin while it sources those peaks and the drivers'
charging current at each load.

## Serial load

A code is sent MSB first (D5 first) on six rising SCLK edges with LE low. LE is then raised while SCLK is low,
and the seventh rising edge copies the shift register into D[5:0] without shifting. The shift register holds
while LE is high, so LE may stay high for more than one edge and D keeps the same word. After RST_N both
registers read code 0, which is the reference state.

| Parameter | Value |
|---|---|
| SCLK period | 20 ns (50 MHz) |
| SDI and LE change | on the falling SCLK edge, half a period before the rising edge |
| Shift edges for one code | 6, LE low |
| Latch edge | the 7th rising edge, LE high |

The RF path settles after D changes within these times (function bench in `make signoff` at revision
ceec456d5172 for the locked corners, and at the crossings from `signoff sim` of the crossings configuration at
the same revision, extracted core). The last column is the worst over the three corners and the four
crossings:

| Figure | tt | slow_cold | fast_hot | Worst, corners and crossings |
|---|---|---|---|---|
| RF delay within 1 ps of its final value after D changes, ns (settle_ns) | 6.92 | 6.42 | 7.50 | 9.33 (ff_hot_cap_high) |
| Longest time the 3 GHz output stays 3 dB or more below its settled level after a change, ns (dropout_ns) | 3.42 | 3.46 | 3.67 | 4.92 (ff_hot_cap_high) |
| Deepest fall of the 3 GHz output below its settled level after a change, dB (dip_db) | deeper than 60 | deeper than 60 | deeper than 60 | deeper than 60 |

"Deeper than 60" means that the fall reached the simulation floor: below about 60 dB the transient no longer
resolves the output. Every code change, even one LSB, blanks the output for about 3.5 ns. The series gates
of an SPDT make before they break, but its shunt gates, which carry a fifth of the series gate capacitance
behind the same 10 kOhm, turn 1.7 to 2.0 ns earlier, so the old arm is grounded while it still conducts. The
change of one bit dips by about 12 dB, of two bits by 20 to 35 dB, and of five or six bits by 48 dB to more
than 60 dB. A system that steers during reception must blank its samples for 5 ns after each load, and the
delay is within 1 ps of its final value 9.4 ns after D changes at the worst point (note on the output dip at
a code change, crossings note).

## Results

Every locked row is listed below at every corner, with the worst value that the row judges there. The table
is written by `make datasheet-table` from the values of the sign-off run named in its first line. "Extracted core" means the whole line at
transistor level with the four fine bits simulated from the drawn core's C-only extraction (each finger group
joined into one device), and the coarse bits, drivers and coils from the schematic with estimated wire loads.
The fine-step rows are mean + 3 sigma of 30 fixed-seed mismatch samples at each corner. A row with one corner
is judged there alone, as the specification sets it, and a stretch row gates nothing.

<!-- BEGIN make datasheet-table -->
Generated by make datasheet-table from the spec check of signoff run signoff/khudel.toml at revision ceec456d5172.

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| rms_delay_error | RMS group-delay error over all 64 states against k x 3.125 ps, worst over 2 to 4 GHz, untrimmed | 3 max | ps | 0.498 | 8.23 (missed) | 7.37 (missed) | extracted core | states |
| rms_delay_error_stretch (stretch) | stretch: RMS group-delay error over all 64 states, 2 to 4 GHz | 1.5 max | ps | 0.498 | 8.23 (missed) | 7.37 (missed) | extracted core | states |
| fine_step_b0 | 3.125 ps step: largest magnitude of its error over 2 to 4 GHz, mean + 3 sigma under mismatch | 1 max | ps | 0.122 | 0.363 | 0.329 | extracted core | mismatch |
| fine_step_b1 | 6.25 ps step: largest magnitude of its error over 2 to 4 GHz, mean + 3 sigma under mismatch | 1 max | ps | 0.111 | 0.564 | 0.474 | extracted core | mismatch |
| fine_step_b2 | 12.5 ps step: largest magnitude of its error over 2 to 4 GHz, mean + 3 sigma under mismatch | 1 max | ps | 0.231 | 0.945 | 0.948 | extracted core | mismatch |
| fine_step_b3 | 25 ps step: largest magnitude of its error over 2 to 4 GHz, mean + 3 sigma under mismatch | 1 max | ps | 0.116 | 1.70 (missed) | 1.70 (missed) | extracted core | mismatch |
| loss_variation | insertion-loss spread across all 64 states, worst over 2 to 4 GHz | 2 max | dB | 0.370 | 0.377 | 0.445 | extracted core | states |
| input_return_loss | input return loss, worst over all 64 states and 2 to 4 GHz | 10 min | dB | 24.8 | 22.3 | 21.2 | extracted core | states |
| output_return_loss | output return loss, worst over all 64 states and 2 to 4 GHz | 10 min | dB | 25.4 | 23.7 | 23.9 | extracted core | states |
| reference_loss | insertion loss of the reference state (code 0) at 4 GHz | 18 max | dB | 12.1 | 11.6 | 13.5 | extracted core | states |
| input_p1db | input 1-dB compression at 3 GHz in the maximum-delay state (code 63), 50 ohm source | 0 min | dBm | above 15.0 | above 15.0 | 14.3 | extracted core | p1db |
| static_current | static control-supply current, worst over held codes, taken from a transient | 1 max at tt | uA | 0.00219 |  |  | extracted core | idd |
| function_typical | transient at 3 GHz through the whole line as the drivers step the code: worst delay error of the stepped codes | 3 max at tt | ps | 0.401 |  |  | extracted core | function |
| function_corners | the same transient at every corner: worst delay error of the stepped codes, in percent of the 196.875 ps full range | 10 max | % | 0.204 | 6.36 | 6.69 | extracted core | function |
| model_agreement | real-number model against the transistor-level line, every code at 3 GHz, model parameters from block runs at the same corner | 1 max | ps | 0.00588 | 0.00263 | 0.0114 | model against the extracted core | model |
| logic_bench | self-checking bench of the control register around the model: failed checks | 0 max at tt |  | 0 |  |  | RTL | ctrl_bench |
| logic_reset | outputs left unknown after reset in Icarus | 0 max at tt |  | 0 |  |  | RTL | ctrl_bench |
| logic_route | routing and DRC violations after the stock OpenROAD flow | 0 max at tt |  | 0 |  |  | flow | ctrl_flow |
| logic_setup | worst setup slack at the slow and fast corners, 5% derate | 0 min at tt | ns | 6.69 |  |  | flow | ctrl_flow |
| logic_hold | worst hold slack at the slow and fast corners, 5% derate | 0 min at tt | ns | 0.406 |  |  | flow | ctrl_flow |
<!-- END make datasheet-table -->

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

The p1db sweep ends at 15 dBm, so "above 15.0" in the input_p1db row means that the gain had fallen by less
than 1 dB there (0.84 dB at tt and 0.55 dB at slow_cold). At two crossings the transient stops above 13 dBm,
and P1dB there is at least 13 dBm (crossings note).

Beside the locked rows, a row of the project's own holds the worst match of any bit as a two-port (bits
bench) at -20 dB: -25.6, -22.0 and -20.9 dB at tt, slow_cold and fast_hot (b4 at the corners; bits, extracted
core, revision c9252e1). The plan's budget of -24 dB at every corner is a goal that b3, b4 and b5 miss at
slow_cold and b4 at fast_hot (bit-runs note). The coils carry no mismatch in the kit's models or ours, and
the MIMs and switches carry the kit's, so the fine-step rows mostly check the nominal step at each corner: the
30 samples spread b0 to b2 by 1.3 to 8.2 fs of sigma and b3 by 5.2 to 8.6 fs at the three corners (mismatch,
extracted core).

The specification judges the static current at tt alone. The idd bench holds the six drivers and the control
register as yosys maps it on sky130_fd_sc_hd, its cells extracted by Magic from the kit's layout, and gives
0.0022 uA at tt, 0.0016 uA at slow_cold and 0.0078 uA at fast_hot (idd, extracted core and extracted cells,
revision ceec456d5172). `make signoff` runs idd at tt alone, since that is the row's only corner; the tt figure
comes from it, and the other two from one-off runs of the same bench (`signoff sim signoff/khudel.toml idd
--corner CORNER`) at that revision.
For the same 24 cells the kit's Liberty gives 0.1 nA at tt but 0.29 uA at ff, 100 C and 1.95 V, far above the
ngspice figure at fast_hot (85 C, 1.98 V). The two were not reconciled, so a chip budget should take the
Liberty figure at the hot corner. The routed register adds 33 buffers and clock-tree
cells that the idd run does not hold.

The logic rows have no corner of their own: ctrl_bench simulates the register's RTL around the model in
Icarus, and ctrl_flow routes the register with the stock OpenROAD flow and times it at the kit's slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5 % derate. The worst setup slack is on the path
from LE to the holding register at the slow corner, and the worst hold slack from the shift register to the
holding register at the fast corner.

A few more figures help a user of the line:

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| Insertion loss over 2 to 4 GHz, all codes, dB | 11.6 to 12.4 | 11.0 to 11.9 | 12.8 to 13.7 | states |
| Code 0 group delay at 3 GHz, ps | 223.8 | 233.8 | 213.0 | states |
| Code 63 group delay at 3 GHz, ps | 421.1 | 443.0 | 398.0 | states |
| Small-signal gain at 3 GHz, code 63, dB | -12.09 | -11.60 | -13.22 | p1db |
| Input P1dB at 3 GHz, code 63, dBm | above 15 | above 15 | 14.3 | p1db |
| Maximum input power at 3 GHz, code 63, dBm | 14.5 | above 15 | 12.4 | p1db |

These come from the runs of `make signoff` at revision ceec456d5172 (extracted core), with group delay and loss
from the project's measurement code. Over the four crossings the maximum input power falls to 12.1 dBm at
ff_hot_cap_high (p1db in `make crossings` at the same revision, crossings note).

The maximum input power is the highest available input at which no junction of b4's input SPDT, the first
switch after RF_IN, carries more than 10 uA peak (the bench probes the drain and source junctions of every
device and the p-well's junction to the deep n-well). The junction that conducts first is the source junction
of the on arm's shunt device, whose body rises with the swing. Above that power the junctions rectify a little
of the signal, and P1dB lies 1 to 2 dB higher (note on junction conduction at large input). We recommend
keeping the input below the maximum input power at the corner of use, 12.1 dBm in the worst case over the
corners and crossings (ff_hot_cap_high).

### Rows not met

- RMS group-delay error misses 3 ps at slow_cold (8.23 ps) and fast_hot (7.37 ps). The kit's capacitor corners
  move every matched arm by about half of the MIM and junction change, so every bit runs about 6 % long at
  slow_cold and short at fast_hot, a common scale of 1.064 and 0.940 with 0.90 and 0.60 ps left over. The MIM
  corner analysis gives the closed form, and four recorded attempts (matched arms, fine bits leaned, coarse
  bits leaned, coarse reference arms of small MIM squares) show the row out of reach untrimmed with
  cap_mim_m3_1 as the only capacitor. The small squares meet 3 ps at the locked corners (1.94 and 2.16 ps)
  only because the kit moves the MIM's area capacitance and side offset together there: they cost the coarse
  bits' match (-17.7 dB at fast_hot) and 0.7 dB of reference loss, and with the side offset alone at
  3 sigma of the kit's process statistics the line would err by 4.57 ps at tt. The same misses hold at every
  crossing.
- The b3 step error misses 1 ps at slow_cold (1.70 ps) and fast_hot (1.70 ps), and at the crossings, by more
  than at the locked corners. b3 follows the cap corner in the same way, and a lean toward it tilts the step
  at 4 GHz and moves b2 in the line. Three recorded attempts are kept.

## Real-number model

ttd_model (rtl/ttd_model.sv) gives the delay and gain of the line in each code for chip simulations. It holds
every bit's S11, S21, S12 and S22 in both states at 2.975, 3.0 and 3.025 GHz, cascades the six two-ports of a
code as scattering transfer matrices in the line's order (b4 b0 b1 b2 b3 b5), and keeps the reflections
between bits.

| Port | Direction | Description |
|---|---|---|
| code[5:0] | input | the code, as D[5:0] of ttd_ctrl |
| delay_ps | output, real | absolute group delay at 3 GHz, from the phase of S21 between 2.975 and 3.025 GHz |
| gain_db | output, real | 20 log10 of abs(S21) at 3 GHz |
| PARAM_FILE | parameter | file name of the parameter file of one corner, default ttd_model.par |

A chip simulation instantiates ttd_model with PARAM_FILE set to the file of the corner it runs:

```systemverilog
ttd_model #(.PARAM_FILE("build/model/ttd_model_slow_cold.par")) delay_line (
    .code    (ttd_code),
    .delay_ps(delay_ps),
    .gain_db (gain_db)
);
```

`make model CORNER=tt` (or slow_cold, fast_hot; `make model-corners` for all three) runs the model bench and
delivers the file as build/model/ttd_model_CORNER.par. Its first lines name the corner, the source revision and
the run that made it. The bench makes it from block runs of the six bits, each between 50 Ohm ports with its
half links, its driver and 1 mV of DC at its input as in the line, the fine bits from the extracted core. Both
outputs are not a number until the file is read and while the code holds an unknown bit, and a missing, short
or garbled file stops the simulation (the file format is in the model note).

The model's agreement with the transistor-level line is the model row above: the largest difference of
absolute delay over the 64 codes at 3 GHz is 0.0059 ps at tt, 0.0026 ps at slow_cold and 0.0114 ps at
fast_hot, and of gain 0.0006 dB (model bench in `make signoff` at revision ceec456d5172, extracted core). We
hold it to 0.05 ps of our own, against the specification's 1 ps, because a model that adds per-bit steps
would miss by 0.19 to 0.39 ps, one that cascades the bits in index order by 0.41 to 0.49 ps, and one with two
neighbouring bits swapped by 0.10 ps or more. A reversed bit order or S11 and S22 swapped move no delay by
more than 0.04 ps, so no figure of the line separates them; the model's unit test catches them (model note).
The model holds whole codes only. The settling and dropout of a code change are in the serial load section,
and the model does not show them.

### Absolute delay

Every row is relative to code 0, but the model and the line also report absolute delay, and the kit's switch
model leaves it uncertain at zero bias. The nfet_01v8 model is not reciprocal at Vds = 0, and the side it takes
as source follows the sign of any DC across the switch, so every bench puts 1 mV of DC on the input. Taken from
S21 and S12 with +1 mV and -1 mV on the input, code 0 of the line lies between 222.7 and 224.3 ps at 3 GHz at
tt, that is 223.5 +- 0.8 ps, 233.4 +- 0.6 ps at slow_cold and 213.0 +- 1.3 ps at fast_hot (zero_bias, extracted
core, revision ceec456d5172; see the note Switch delay at zero bias). We carry this spread on every absolute
delay, the model's included. The RMS delay error moves by under 0.08 ps with the mode.

## Plots

Group delay of all 64 codes at tt (make plots at revision ceec456d5172, states bench, extracted core, tt):

![Group delay of all 64 codes](group_delay.png)

Delay error of each code against k x 3.125 ps, the error of largest magnitude over 2 to 4 GHz with its sign,
at the three corners (make plots at revision ceec456d5172, states bench, extracted core):

![Delay error against code](delay_error.png)

Insertion loss and return loss, the envelope over all 64 codes at tt (make plots at revision ceec456d5172, states bench, extracted
core, tt):

![Insertion and return loss](loss.png)

Output power and gain against available input power at 3 GHz in code 63 (make plots at revision ceec456d5172, p1db bench, extracted
core, tt):

![Compression at 3 GHz](p1db.png)

The drawn fine core, 784.0 x 44.5 um (make layout-png):

![ttd_fine_core](ttd_fine_core.png)

## S-parameter files

`make touchstone CORNER=tt` runs the states bench at the corner and writes one Touchstone file per code,
khudel_code_00.s2p to khudel_code_63.s2p, into build/touchstone/CORNER/. Each holds S11, S21, S12 and S22 of
the whole line between 50 Ohm ports from 1.975 to 4.025 GHz in 25 MHz steps, with the fine core from its
extraction. The files are made on demand and are not kept in the repository.

Two caveats are written as comment lines into every file. The line is not reciprocal: the kit's nfet_01v8 at
zero bias takes one terminal as its source, so the phase of S12 leads that of S21 by 0.77 to 1.54 deg at tt
(0.78 to 1.56 at slow_cold, 0.94 to 1.88 at fast_hot) over the codes and the band, with 1 mV of DC on the input,
and lags by as much with -1 mV. Use S21 for the forward path and take the difference as model uncertainty. The
sweep has no DC point, so a simulator that needs one must not extrapolate the files below 1.975 GHz. The bits
bench's per-bit files carry the same caveats.
