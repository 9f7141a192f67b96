* ttd_fine_core: fine bits b0 to b3 with their switches and MIM capacitors, coil terminals as pins
* A arms carry the delay, B arms the reference. Each MIM top plate faces the RF node.

* B0 SHARE, 3.125 PS
* one pi-section per arm; MIM sides, coils and half links trimmed on the isolated-p-well core in the
* fine chain: 0.08 ps at tt (core, extracted), 0.49, 0.77 and 0.23 ps at tt, slow_cold and fast_hot
* (mismatch, 3 sigma). Alone the bit is flat to 0.29 ps but matches only to -13.9 dB (bits, tt)
.subckt ttd_fine_b0 IN OUT DS DE RS RE SEL SEL_B VSS
xsw_in IN DS RS SEL SEL_B body_in VSS ttd_spdt rpad=852
xsw_out OUT DE RE SEL SEL_B body_out VSS ttd_spdt rpad=852
* delay arm ends, 41 fF
xcds DS VSS sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xcde DE VSS sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
* reference arm ends, 13 fF
xcrs RS VSS sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
xcre RE VSS sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
.ends ttd_fine_b0

* B1 SHARE, 6.25 PS
* two pi-sections per arm, trimmed in the fine chain against all three corners: 0.41 ps at tt (core,
* extracted), 0.25, 0.62 and 0.45 ps at tt, slow_cold and fast_hot (mismatch, 3 sigma); alone it
* matches to -12.7 dB (bits, tt)
.subckt ttd_fine_b1 IN OUT DS DM DE RS RM RE SEL SEL_B VSS
xsw_in IN DS RS SEL SEL_B body_in VSS ttd_spdt rpad=462
xsw_out OUT DE RE SEL SEL_B body_out VSS ttd_spdt rpad=462
xcds DS VSS sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
xcdm DM VSS sky130_fd_pr__cap_mim_m3_1 w=8.24 l=8.24
xcde DE VSS sky130_fd_pr__cap_mim_m3_1 w=1.76 l=1.76
xcrs RS VSS sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.14
xcrm RM VSS sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
xcre RE VSS sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.14
.ends ttd_fine_b1

* B2 SHARE, 12.5 PS
* trimmed in the fine chain at tt, where a 1.5 ps ripple across the band sets its error: 0.76 ps (core,
* extracted); 0.57 and 0.68 ps at tt and slow_cold but 1.26 ps at fast_hot (mismatch, 3 sigma).
* Alone it is 1.2 ps short and matches to -13.4 dB (bits, tt)
.subckt ttd_fine_b2 IN OUT DS DM DE RS RM RE SEL SEL_B VSS
xsw_in IN DS RS SEL SEL_B body_in VSS ttd_spdt rpad=659
xsw_out OUT DE RE SEL SEL_B body_out VSS ttd_spdt rpad=659
xcds DS VSS sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xcdm DM VSS sky130_fd_pr__cap_mim_m3_1 w=10.84 l=10.84
xcde DE VSS sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xcrs RS VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcrm RM VSS sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88
xcre RE VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
.ends ttd_fine_b2

* B3 SHARE, 25 PS
* matched arms, the delay arm's scale centring the step between the cap corners in the fine chain
* (2.73 ps long at slow_cold, 2.72 ps short at fast_hot, core, extracted) and 0.88 ps at tt;
* the reference mid node needs no MIM of its own
* 344 Ohm pads trade a little loss for match at the cap corners (-14.3 dB at tt, bits)
.subckt ttd_fine_b3 IN OUT DS DM DE RS RM RE SEL SEL_B VSS
xsw_in IN DS RS SEL SEL_B body_in VSS ttd_spdt rpad=344
xsw_out OUT DE RE SEL SEL_B body_out VSS ttd_spdt rpad=344
xcds DS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcdm DM VSS sky130_fd_pr__cap_mim_m3_1 w=15.33 l=15.33
xcde DE VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcrs RS VSS sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcre RE VSS sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
.ends ttd_fine_b3

* CORE
.subckt ttd_fine_core IN B0_OUT B1_IN B1_OUT B2_IN B2_OUT B3_IN OUT
+ B0_DS B0_DE B0_RS B0_RE
+ B1_DS B1_DM B1_DE B1_RS B1_RM B1_RE
+ B2_DS B2_DM B2_DE B2_RS B2_RM B2_RE
+ B3_DS B3_DM B3_DE B3_RS B3_RM B3_RE
+ SEL0 SEL_B0 SEL1 SEL_B1 SEL2 SEL_B2 SEL3 SEL_B3 VDD VSS
xb0 IN B0_OUT B0_DS B0_DE B0_RS B0_RE SEL0 SEL_B0 VSS ttd_fine_b0
xb1 B1_IN B1_OUT B1_DS B1_DM B1_DE B1_RS B1_RM B1_RE SEL1 SEL_B1 VSS ttd_fine_b1
xb2 B2_IN B2_OUT B2_DS B2_DM B2_DE B2_RS B2_RM B2_RE SEL2 SEL_B2 VSS ttd_fine_b2
xb3 B3_IN OUT B3_DS B3_DM B3_DE B3_RS B3_RM B3_RE SEL3 SEL_B3 VSS ttd_fine_b3
.ends ttd_fine_core
