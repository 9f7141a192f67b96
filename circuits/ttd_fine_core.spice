* ttd_fine_core: fine bits b0 to b3 with their switches and MIM capacitors, coil terminals as pins
* A arms carry the delay, B arms the reference. Each MIM top plate faces the RF node.

* B0 SHARE, 3.125 PS
* one pi-section per arm; COM pads, MIM sides, coils and half links matched with the deep n-well at
* VDD: -44.1, -35.0 and -33.6 dB at tt, slow_cold and fast_hot, step within 0.14 ps at tt (bits,
* extracted); 0.13 ps in the fine chain (core, tt, extracted)
.subckt ttd_fine_b0 IN OUT DS DE RS RE SEL SEL_B VSS
xsw_in IN DS RS SEL SEL_B body_in_sa body_in_sb body_in_ha body_in_hb VSS ttd_spdt rpad=546
xsw_out OUT DE RE SEL SEL_B body_out_sa body_out_sb body_out_ha body_out_hb VSS ttd_spdt rpad=546
xcds DS VSS sky130_fd_pr__cap_mim_m3_1 w=5.52 l=5.52
xcde DE VSS sky130_fd_pr__cap_mim_m3_1 w=5.52 l=5.52
xcrs RS VSS sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcre RE VSS sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
.ends ttd_fine_b0

* B1 SHARE, 6.25 PS
* two pi-sections per arm, matched to -43.8, -30.3 and -31.4 dB at tt, slow_cold and fast_hot, step
* within 0.11 ps at tt (bits, extracted); 0.11 ps in the fine chain (core, tt, extracted)
.subckt ttd_fine_b1 IN OUT DS DM DE RS RM RE SEL SEL_B VSS
xsw_in IN DS RS SEL SEL_B body_in_sa body_in_sb body_in_ha body_in_hb VSS ttd_spdt rpad=605
xsw_out OUT DE RE SEL SEL_B body_out_sa body_out_sb body_out_ha body_out_hb VSS ttd_spdt rpad=605
xcds DS VSS sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcdm DM VSS sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcde DE VSS sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcrs RS VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcrm RM VSS sky130_fd_pr__cap_mim_m3_1 w=8.69 l=8.69
xcre RE VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
.ends ttd_fine_b1

* B2 SHARE, 12.5 PS
* matched to -40.6, -27.3 and -30.1 dB at tt, slow_cold and fast_hot (bits, extracted); delay coils
* set short so that the line's b2 sits centred between the cap corners, 0.945 and 0.948 ps at
* slow_cold and fast_hot and 0.231 ps at tt (mismatch, extracted core)
.subckt ttd_fine_b2 IN OUT DS DM DE RS RM RE SEL SEL_B VSS
xsw_in IN DS RS SEL SEL_B body_in_sa body_in_sb body_in_ha body_in_hb VSS ttd_spdt rpad=598
xsw_out OUT DE RE SEL SEL_B body_out_sa body_out_sb body_out_ha body_out_hb VSS ttd_spdt rpad=598
xcds DS VSS sky130_fd_pr__cap_mim_m3_1 w=6.39 l=6.39
xcdm DM VSS sky130_fd_pr__cap_mim_m3_1 w=13.16 l=13.16
xcde DE VSS sky130_fd_pr__cap_mim_m3_1 w=6.39 l=6.39
xcrs RS VSS sky130_fd_pr__cap_mim_m3_1 w=8.14 l=8.14
xcrm RM VSS sky130_fd_pr__cap_mim_m3_1 w=2.23 l=2.23
xcre RE VSS sky130_fd_pr__cap_mim_m3_1 w=8.14 l=8.14
.ends ttd_fine_b2

* B3 SHARE, 25 PS
* three sections on the delay arm and one on the reference arm, both arms about 4 ps longer than the
* step needs, so that the reference arm's dispersion offsets the delay arm's. Matched to -33.2, -23.4
* and -28.7 dB at tt, slow_cold and fast_hot, step -0.08 to +0.23 ps at tt (bits, extracted), 0.26 ps
* in the fine chain (core, tt). The reference mid node needs no MIM of its own
.subckt ttd_fine_b3 IN OUT DS DM DN DE RS RM RE SEL SEL_B VSS
xsw_in IN DS RS SEL SEL_B body_in_sa body_in_sb body_in_ha body_in_hb VSS ttd_spdt rpad=630
xsw_out OUT DE RE SEL SEL_B body_out_sa body_out_sb body_out_ha body_out_hb VSS ttd_spdt rpad=630
xcds DS VSS sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87
xcdm DM VSS sky130_fd_pr__cap_mim_m3_1 w=12.55 l=12.55
xcdn DN VSS sky130_fd_pr__cap_mim_m3_1 w=12.55 l=12.55
xcde DE VSS sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87
xcrs RS VSS sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19
xcre RE VSS sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19
.ends ttd_fine_b3

* CORE
.subckt ttd_fine_core IN B0_OUT B1_IN B1_OUT B2_IN B2_OUT B3_IN OUT
+ B0_DS B0_DE B0_RS B0_RE
+ B1_DS B1_DM B1_DE B1_RS B1_RM B1_RE
+ B2_DS B2_DM B2_DE B2_RS B2_RM B2_RE
+ B3_DS B3_DM B3_DN B3_DE B3_RS B3_RM B3_RE
+ SEL0 SEL_B0 SEL1 SEL_B1 SEL2 SEL_B2 SEL3 SEL_B3 VDD VSS
xb0 IN B0_OUT B0_DS B0_DE B0_RS B0_RE SEL0 SEL_B0 VSS ttd_fine_b0
xb1 B1_IN B1_OUT B1_DS B1_DM B1_DE B1_RS B1_RM B1_RE SEL1 SEL_B1 VSS ttd_fine_b1
xb2 B2_IN B2_OUT B2_DS B2_DM B2_DE B2_RS B2_RM B2_RE SEL2 SEL_B2 VSS ttd_fine_b2
xb3 B3_IN OUT B3_DS B3_DM B3_DN B3_DE B3_RS B3_RM B3_RE SEL3 SEL_B3 VSS ttd_fine_b3

* WELL FEEDS
* The deep n-well under each SPDT, tapped at both ends of its ring, floats at RF through its own
* feed. The junctions to it are not drawn devices, so the schematic holds none; the core's extraction
* carries them.
xfeed0_in b0_well_in VDD VSS ttd_well_feed
xfeed0_out b0_well_out VDD VSS ttd_well_feed
xfeed1_in b1_well_in VDD VSS ttd_well_feed
xfeed1_out b1_well_out VDD VSS ttd_well_feed
xfeed2_in b2_well_in VDD VSS ttd_well_feed
xfeed2_out b2_well_out VDD VSS ttd_well_feed
xfeed3_in b3_well_in VDD VSS ttd_well_feed
xfeed3_out b3_well_out VDD VSS ttd_well_feed
.ends ttd_fine_core
