# KHUDEL datasheet (draft)

KHUDEL is a 6-bit passive true-time delay for the receive channels of a 2 to 4 GHz phased array on SKY130.
Code k (0 to 63) adds k x 3.125 ps to the delay of code 0, up to 196.875 ps, so a beam steered by delay does
not squint across the band. The signal path draws no DC power. A six-bit serial register loads the code, and a
1.8 V inverter driver on each bit sets the switches.

The four fine bits (3.125 to 25 ps) are differential pi-section bits. Both arms of a fine bit carry a
pi-section, and the bit's step is the difference between them, so delay and loss track across the band. The
two coarse bits (50 and 100 ps) are cascaded pi-sections against a 50-75-50 Ohm reference line with a matched
loss pad. Series-shunt nfet_01v8 SPDTs select the arms at both ports of every bit. Every capacitor is a
cap_mim_m3_1, and every coil is a lumped model of Q = 12 at 3 GHz outside the drawn core.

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
| VDD | supply | control supply, 1.8 V |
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
and both hot at 1.62 V) run once outside CI with the states, p1db, function and idd benches. Every row of those
benches holds there apart from the RMS delay error, which misses for the same cause as at slow_cold and
fast_hot (see the Crossings note). The closest other row is the reference-state loss, 16.6 dB against 18 dB
with slow devices at 85 C and 1.62 V.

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

After the latch edge the RF path follows D within a few nanoseconds (function bench, extracted core):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| RF delay within 1 ps of its final value after D changes, ns | 6.8 | 6.0 | 7.4 |
| Longest time the 3 GHz output stays 3 dB or more below its settled level after a change, ns | 3.5 | 3.4 | 3.8 |

## Results

The figures below are those of the last full sign-off run (`signoff run signoff/khudel.toml`, every bench at
every corner), and a rerun of its spec check on this revision gives the same figures to the printed digits.
"Extracted core" means the whole line at transistor level with the
four fine bits simulated from the drawn core's C-only extraction (each finger group joined into one device),
and the coarse bits, drivers and coils from the schematic with estimated wire loads. The fine-step rows are
mean + 3 sigma of 30 fixed-seed mismatch samples at each corner. A row with one corner is judged there alone,
as the specification sets it.

| Row | Limit | tt | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| RMS group-delay error, 64 codes, 2 to 4 GHz, ps | 3 max | 0.622 | 7.19 (missed) | 7.87 (missed) | extracted core | states |
| Stretch: the same, ps (gates nothing) | 1.5 max | 0.622 | 7.19 | 7.87 | extracted core | states |
| b0 step error, 3.125 ps, ps | 1 max | 0.229 | 0.628 | 0.327 | extracted core | mismatch |
| b1 step error, 6.25 ps, ps | 1 max | 0.094 | 0.364 | 0.480 | extracted core | mismatch |
| b2 step error, 12.5 ps, ps | 1 max | 0.126 | 0.884 | 0.844 | extracted core | mismatch |
| b3 step error, 25 ps, ps | 1 max | 0.218 | 1.73 (missed) | 1.65 (missed) | extracted core | mismatch |
| Insertion-loss spread, 64 codes, 2 to 4 GHz, dB | 2 max | 0.34 | 0.33 | 0.41 | extracted core | states |
| Input return loss, 64 codes, 2 to 4 GHz, dB | 10 min | 23.1 | 21.5 | 23.0 | extracted core | states |
| Output return loss, 64 codes, 2 to 4 GHz, dB | 10 min | 24.7 | 23.0 | 23.0 | extracted core | states |
| Reference-state (code 0) loss at 4 GHz, dB | 18 max | 14.1 | 13.8 | 15.2 | extracted core | states |
| Input P1dB at 3 GHz, code 63, dBm | 0 min | 10.5 | 11.1 | 9.6 | extracted core | p1db |
| Static control current with the register, uA | 1 max at tt | to come | | | extracted core | idd |
| Transient delay error at 3 GHz, stepped codes, ps | 3 max at tt | 0.326 | | | extracted core | function |
| The same at every corner, % of full range | 10 max | 0.166 | 6.31 | 6.65 | extracted core | function |
| Model against transistors, every code at 3 GHz, ps | 1 max | to come | to come | to come | model | model |
| Control register bench around the model, failed checks | 0 max at tt | to come | | | RTL | ctrl_bench |
| Outputs unknown after reset in Icarus | 0 max at tt | to come | | | RTL | ctrl_bench |
| Routing and DRC violations, stock OpenROAD flow | 0 max at tt | to come | | | flow | ctrl_flow |
| Worst setup slack, slow and fast, 5 % derate, ns | 0 min at tt | to come | | | flow | ctrl_flow |
| Worst hold slack, slow and fast, 5 % derate, ns | 0 min at tt | to come | | | flow | ctrl_flow |

The idd bench holds the six drivers without the control register's cells. With the drivers alone the static
current is 0.00006 uA at tt, 0.00005 uA at slow_cold and 0.00041 uA at fast_hot (idd, extracted core).

A few more figures of the same runs help a user of the line:

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| Insertion loss over 2 to 4 GHz, all codes, dB | 12.6 to 14.4 | 12.0 to 14.0 | 13.7 to 15.5 | states |
| Code 0 group delay at 3 GHz, ps | 315.9 | 327.4 | 303.4 | states |
| Code 63 group delay at 3 GHz, ps | 512.7 | 536.6 | 487.9 | states |
| Small-signal gain at 3 GHz, code 63, dB | -13.5 | | | p1db |

These come from `make plots` runs (states at each corner and p1db at tt, extracted core), with group delay and
loss from the project's measurement code.

### Rows not met

- RMS group-delay error misses 3 ps at slow_cold (7.19 ps) and fast_hot (7.87 ps). The kit's capacitor corners
  move every matched arm by about half of the MIM and junction change, so every bit runs about 6 % long at
  slow_cold and short at fast_hot, a common scale of 1.062 and 0.935 with 0.62 ps left over. The MIM corner
  analysis gives the closed form, and three recorded attempts (matched arms, fine bits leaned, coarse bits
  leaned) show the row out of reach untrimmed with cap_mim_m3_1 as the only capacitor. The same holds at every
  crossing.
- The b3 step error misses 1 ps at slow_cold (1.73 ps) and fast_hot (1.65 ps). b3 follows the cap corner in the
  same way, and a lean toward it tilts the step at 4 GHz and moves b2 in the line. Three recorded attempts are
  kept.
- The static current row holds the drivers alone. The control register's synthesised sky130_fd_sc_hd netlist at
  transistor level is not in the idd bench yet, so its leakage is in no figure.
- The model, the control register's bench and its flow rows are to come in this draft.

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
| PARAM_FILE | parameter, string | the parameter file of one corner, default ttd_model.par |

A chip simulation instantiates ttd_model with PARAM_FILE set to the file of the corner it runs. The model
bench writes that file at each corner from block runs of the six bits, each between 50 Ohm ports with its
half links, its driver and 1 mV of DC at its input as in the line, the fine bits from the extracted core. Both
outputs are not a number until the file is read and while the code holds an unknown bit, and a missing, short
or garbled file stops the simulation.

The model's agreement with the transistor-level line is the model row above (to come).

### Absolute delay

Every row is relative to code 0, but the model and the line also report absolute delay, and the kit's switch
model leaves it uncertain at zero bias. The nfet_01v8 model is not reciprocal at Vds = 0, and the side it takes
as source follows the sign of any DC across the switch, so every bench puts 1 mV of DC on the input. Taken from
S21 and S12 with +1 mV and -1 mV on the input, code 0 of the schematic line lies between 297.5 and 302.4 ps at
3 GHz, that is 299.9 +- 2.5 ps at tt (states, tt, schematic, see the note Switch delay at zero bias). We carry
this +- 2.5 ps on every absolute delay, including the extracted line's 315.9 ps in code 0 above, for which
the other mode has not been run. Steps and every row are unaffected.

## Plots

Group delay of all 64 codes at tt (make plots, states bench, extracted core, tt):

![Group delay of all 64 codes](group_delay.png)

Delay error of each code against k x 3.125 ps, the error of largest magnitude over 2 to 4 GHz with its sign,
at the three corners (make plots, states bench, extracted core):

![Delay error against code](delay_error.png)

Insertion loss and return loss, the envelope over all 64 codes at tt (make plots, states bench, extracted
core, tt):

![Insertion and return loss](loss.png)

Output power and gain against available input power at 3 GHz in code 63 (make plots, p1db bench, extracted
core, tt):

![Compression at 3 GHz](p1db.png)

The drawn fine core, 599.5 x 44.7 um (make layout-png):

![ttd_fine_core](ttd_fine_core.png)

## S-parameter files

`make touchstone CORNER=tt` runs the states bench at the corner and writes one Touchstone file per code,
khudel_code_00.s2p to khudel_code_63.s2p, into build/touchstone/CORNER/. Each holds S11, S21, S12 and S22 of
the whole line between 50 Ohm ports from 1.975 to 4.025 GHz in 25 MHz steps, with the fine core from its
extraction. The files are made on demand and are not kept in the repository.
