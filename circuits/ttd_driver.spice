* ttd_driver: control pin to SEL and SEL_B for one bit

.subckt ttd_driver D SEL SEL_B VDD VSS
* INPUT STAGES
* SEL goes through an inverter and SEL_B through an always-on pass gate, so both outputs are
* one gate deep. SEL and SEL_B cross mid-rail within 42 ps of each other (driver, tt, slow_cold
* and fast_hot). With l = 0.25 in the inverters the six drivers and the register draw 2.2 nA (idd, tt).
xmp1 n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=6.75 l=0.25 nf=2 ad=0.979 as=1.958 pd=7.33 ps=14.66
xmn1 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnt D VDD n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt D VSS n2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGES
* Each output drives four 10 kOhm gate resistors, 2.5 kOhm in parallel, and sources 140 to
* 304 Ohm (driver, tt, slow_cold and fast_hot), so the delay settles in 6.4 to 7.5 ns after D
* (function, three corners, extracted core). l = 0.25 holds the idd bench at 7.8 nA at fast_hot (idd,
* extracted core).
xmp2 SEL n1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmn2 SEL n1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp3 SEL_B n2 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmn3 SEL_B n2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends ttd_driver
