* ttd_bit_coarse: the 50 ps (b4) and 100 ps (b5) bits, each with half of its links
* Delay arms are cascaded pi-sections of about 10 ps, cut off far above 4 GHz. In the line b4 is flat
* to 0.24 ps and b5 to 0.56 ps over 2 to 4 GHz (states, tt).
* The reference arm is a short 50-75-50 Ohm lumped line whose middle section carries a matched pad.
* The pad's series part is a compact poly resistor, since a met5 strip of that resistance would be a
* 0.3 or 0.8 nH coil. Poly moves a quarter as much with temperature as the coil metal, and the loss
* spread stays 0.33 dB at slow_cold and 0.41 dB at fast_hot (states, extracted core).

* B4, 50 PS
.subckt ttd_bit_b4 IN OUT SEL SEL_B VSS
* HALF LINKS AND SWITCHES
xlin IN com_in ttd_coil lc=0.6278n
xlout com_out OUT ttd_coil lc=0.6278n
xsw_in com_in ds rs SEL SEL_B VSS ttd_spdt_well rpad=634
xsw_out com_out de re SEL SEL_B VSS ttd_spdt_well rpad=634

* DELAY ARM, 5 SECTIONS
* step -0.19 ps at 2 GHz and -0.15 ps at 4 GHz, match -28.0 dB (bits, tt), set midway between the
* corners' errors of +3.1 and -3.5 ps (bits, slow_cold and fast_hot)
xlde1 ds m1 ttd_coil lc=0.8188n
xld1 m1 m2 ttd_coil lc=0.7642n
xld2 m2 m3 ttd_coil lc=0.7642n
xld3 m3 m4 ttd_coil lc=0.7642n
xlde2 m4 de ttd_coil lc=0.8188n
xcds ds VSS sky130_fd_pr__cap_mim_m3_1 w=1.90 l=1.90
xcde de VSS sky130_fd_pr__cap_mim_m3_1 w=1.90 l=1.90
xcm1 m1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.48 l=11.48
xcm2 m2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.48 l=11.48
xcm3 m3 VSS sky130_fd_pr__cap_mim_m3_1 w=11.48 l=11.48
xcm4 m4 VSS sky130_fd_pr__cap_mim_m3_1 w=11.48 l=11.48

* REFERENCE ARM AND LOSS PAD
xlr1 rs r1 ttd_coil lc=0.4875n
xlr2 r1 r1p ttd_coil lc=0.4689n
xrpad_ser r1p r2 sky130_fd_pr__res_generic_po w=30 l=1.20  ; 1.93 Ohm at 27 C, the met5 strip's value
xlr3 r2 re ttd_coil lc=0.4875n
xcrs rs VSS sky130_fd_pr__cap_mim_m3_1 w=4.60 l=4.60
xcre re VSS sky130_fd_pr__cap_mim_m3_1 w=4.60 l=4.60
xcr1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59
xcr2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59
xrp1 r1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=23.95
xrp2 r2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=23.95

* ESTIMATED WIRE LOADS
cw_com_in com_in VSS 10f
cw_com_out com_out VSS 10f
cw_ds ds VSS 10f
cw_de de VSS 10f
cw_rs rs VSS 10f
cw_re re VSS 10f
cw_m1 m1 VSS 5f
cw_m2 m2 VSS 5f
cw_m3 m3 VSS 5f
cw_m4 m4 VSS 5f
cw_r1 r1 VSS 5f
cw_r1p r1p VSS 5f  ; poly plate and its feed
cw_r2 r2 VSS 5f
.ends ttd_bit_b4

* B5, 100 PS
.subckt ttd_bit_b5 IN OUT SEL SEL_B VSS
* HALF LINKS AND SWITCHES
xlin IN com_in ttd_coil lc=0.6201n
xlout com_out OUT ttd_coil lc=0.6201n
xsw_in com_in ds rs SEL SEL_B VSS ttd_spdt_well rpad=648
xsw_out com_out de re SEL SEL_B VSS ttd_spdt_well rpad=648

* DELAY ARM, 10 SECTIONS
* step -0.08 ps at 2 GHz and -0.06 ps at 4 GHz, match -27.0 dB (bits, tt), set midway between the
* corners' errors of +6.6 and -6.5 ps (bits, slow_cold and fast_hot)
xlde1 ds m1 ttd_coil lc=0.9098n
xld1 m1 m2 ttd_coil lc=0.5840n
xld2 m2 m3 ttd_coil lc=0.5840n
xld3 m3 m4 ttd_coil lc=0.5840n
xld4 m4 m5 ttd_coil lc=0.5840n
xld5 m5 m6 ttd_coil lc=0.5840n
xld6 m6 m7 ttd_coil lc=0.5840n
xld7 m7 m8 ttd_coil lc=0.5840n
xld8 m8 m9 ttd_coil lc=0.5840n
xlde2 m9 de ttd_coil lc=0.9098n
xcds ds VSS sky130_fd_pr__cap_mim_m3_1 w=3.12 l=3.12
xcde de VSS sky130_fd_pr__cap_mim_m3_1 w=3.12 l=3.12
xcm1 m1 VSS sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48
xcm2 m2 VSS sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48
xcm3 m3 VSS sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48
xcm4 m4 VSS sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48
xcm5 m5 VSS sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48
xcm6 m6 VSS sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48
xcm7 m7 VSS sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48
xcm8 m8 VSS sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48
xcm9 m9 VSS sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48

* REFERENCE ARM AND LOSS PAD
xlr1 rs r1 ttd_coil lc=0.4945n
xlr2 r1 r1p ttd_coil lc=0.5463n
xrpad_ser r1p r2 sky130_fd_pr__res_generic_po w=30 l=2.85  ; 4.59 Ohm at 27 C, the met5 strip's value
xlr3 r2 re ttd_coil lc=0.4945n
xcrs rs VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcre re VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrp1 r1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=14.10
xrp2 r2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=14.10

* ESTIMATED WIRE LOADS
cw_com_in com_in VSS 10f
cw_com_out com_out VSS 10f
cw_ds ds VSS 10f
cw_de de VSS 10f
cw_rs rs VSS 10f
cw_re re VSS 10f
cw_m1 m1 VSS 5f
cw_m2 m2 VSS 5f
cw_m3 m3 VSS 5f
cw_m4 m4 VSS 5f
cw_m5 m5 VSS 5f
cw_m6 m6 VSS 5f
cw_m7 m7 VSS 5f
cw_m8 m8 VSS 5f
cw_m9 m9 VSS 5f
cw_r1 r1 VSS 5f
cw_r1p r1p VSS 5f  ; poly plate and its feed
cw_r2 r2 VSS 5f
.ends ttd_bit_b5
