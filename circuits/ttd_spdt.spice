* ttd_spdt: series-shunt SPDT, COM to A or B

.subckt ttd_spdt COM A B SEL_A SEL_B BODY VSS rpad=660
* series pair: 40 fingers of 5 um each, drawn as four groups of ten with a body tap between
* groups, so each group is its own instance with its own body network. The arm side takes the
* 5 inner strips of a group, COM the 6 others (0.29 um strips). With the body floated the SPDT alone
* loses 0.80 dB at 4 GHz (bits, tt)
xms_a1 A ga COM BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xms_a2 A ga COM BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xms_a3 A ga COM BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xms_a4 A ga COM BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xms_b1 B gb COM BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xms_b2 B gb COM BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xms_b3 B gb COM BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xms_b4 B gb COM BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* shunt pair: the off arm's shunt gives 30.6 dB isolation at 4 GHz with the body floated (bits, tt)
xmh_a A ha VSS BODY sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmh_b B hb VSS BODY sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* gate resistors, 10 kOhm: 46 x 1/(wCg) of the 0.37 pF series gate at 2 GHz. The series gates
* cross mid-rail 1.8 to 2.6 ns after D and the shunt gates 0.5 to 0.8 ns (function, b5, three corners);
* input P1dB is 14.3 dBm at fast_hot and above 15 dBm at tt (p1db, extracted core)
xrga SEL_A ga VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
xrgb SEL_B gb VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
xrha SEL_B ha VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
xrhb SEL_A hb VSS sky130_fd_pr__res_high_po w=0.35 l=9.08

* COM pad: G = Ron / Z0^2 cancels the series reflection at tt. The pad is poly and Ron is the
* channel, so they part at the corners, where the fine bits match to -23.4 dB or better (b3, bits,
* slow_cold)
xrpad COM VSS VSS sky130_fd_pr__res_high_po w=2.85 l={(rpad-137)/115}

* arm bias, 20 kOhm to ground
xrba A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xrbb B VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13

* BODY
* Every device sits in one isolated p-well over a deep n-well held at VDD, and the well reaches VSS
* only through this 20 kOhm resistor, 13 times 1/(wC) at 2 GHz of the p-well's 45.4 fF to VDD and
* 5.2 fF to VSS (extracted core, deep n-well at VDD). The line's
* loss levels out from 10 kOhm up, 12.43 dB on code 0 at 4 GHz (body, tt, schematic)
xrbody BODY VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
.ends ttd_spdt

* SPDT WITH ITS P-WELL JUNCTION
* For the schematic bits: the isolated p-well's junction to the deep n-well, at the drawn well's size
* (63.94 by 5.8 um inside the n-well ring of the drawn core).
* The drawn core's extraction carries the same junction as Magic's p-well to deep n-well capacitance.
.subckt ttd_spdt_well COM A B SEL_A SEL_B VDD VSS rpad=660
xsw COM A B SEL_A SEL_B body VSS ttd_spdt rpad={rpad}
xwell body VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=370.9 perim=139.5
.ends ttd_spdt_well
