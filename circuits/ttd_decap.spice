* ttd_decap: damped decoupling of the control supply at the drivers

.subckt ttd_decap VDD VSS
* Without it the RF that the on series gates couple through their 10 kOhm resistors reaches VDD through
* the drivers and comes back into the other bits, and the die's VDD node resonates with a 1 nH bond wire
* near 3.6 GHz: the line's delay moved by up to 0.050 ps at 3 GHz against an ideal VDD (supply, tt).
* 20 pF puts that resonance near 1.1 GHz. The damping strip keeps a short bond wire from ringing in band
* (0.25 nH would resonate with 20 pF alone at 2.3 GHz).
xc1 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc3 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc4 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc6 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc7 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc8 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc9 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc10 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc11 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc12 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc13 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc14 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc15 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc16 VDD bank sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* damping, a met1 strip of 8 squares (1.0 Ohm at 27 C); 16 um of strip is about 15 pH, which the
* bond wire's nanohenry swamps
rdamp bank VSS sky130_fd_pr__res_generic_m1 w=2 l=16
.ends ttd_decap
