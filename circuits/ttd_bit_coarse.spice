* ttd_bit_coarse: the 50 ps (b4) and 100 ps (b5) bits, each with half of its links
* Delay arms are ladders of sections of about 8 ps, so that their dispersion over 2 to 4 GHz equals that of
* the reference line. The reference arm is a 50-75-50 Ohm lumped line: a middle section of 75 Ohm by its own
* L and C between two outer sections of about 42 Ohm that hold the SPDT's arm capacitance. The middle
* section carries the matched loss pad, whose series part is a compact poly resistor, since a met5 strip of
* that resistance would be a 0.3 or 0.8 nH coil.
* In the line b4 is flat to 0.41 ps and b5 to 0.66 ps at tt, and the loss spread is 0.37, 0.38 and 0.45 dB
* at tt, slow_cold and fast_hot (states, extracted core).

* B4, 50 PS
.subckt ttd_bit_b4 IN OUT SEL SEL_B VDD VSS
* HALF LINKS AND SWITCHES
* link coils and COM pads set with the arms; the bit matches to -25.6 dB with the deep n-well at VDD (bits, tt)
xlin IN com_in ttd_coil lc=0.6807n
xlout com_out OUT ttd_coil lc=0.6807n
xsw_in com_in ds rs SEL SEL_B VDD VSS ttd_spdt_well rpad=693
xsw_out com_out de re SEL SEL_B VDD VSS ttd_spdt_well rpad=693

* DELAY ARM, 9 SECTIONS
* step -0.06 ps at 2 GHz and +0.38 ps at 4 GHz, 0.44 ps flat (bits, tt), between the corners' errors
* of +3.13 / +3.29 ps (slow_cold) and -3.56 / -2.45 ps (fast_hot)
* Inner sections are 51.4 Ohm and 8.4 ps. The SPDT puts 112 fF on ds and de (spdt_cap, tt), and the
* end sections were set with the link coils for the match.
xld1 ds m1 ttd_coil lc=0.1443n
xld2 m1 m2 ttd_coil lc=0.3730n
xld3 m2 m3 ttd_coil lc=0.5148n
xld4 m3 m4 ttd_coil lc=0.5148n
xld5 m4 m5 ttd_coil lc=0.5148n
xld6 m5 m6 ttd_coil lc=0.5148n
xld7 m6 m7 ttd_coil lc=0.5148n
xld8 m7 m8 ttd_coil lc=0.3730n
xld9 m8 de ttd_coil lc=0.1443n
xcds ds VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
xcde de VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
xcm1 m1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
xcm2 m2 VSS sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14
xcm3 m3 VSS sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14
xcm4 m4 VSS sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14
xcm5 m5 VSS sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14
xcm6 m6 VSS sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14
xcm7 m7 VSS sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14
xcm8 m8 VSS sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46

* REFERENCE LINE AND LOSS PAD
* outer sections: 0.459 nH between rs and r1, 41.7 Ohm and 11.0 ps
* rs holds 165 fF: 112 fF of SPDT (spdt_cap, tt), 10 fF of wire and 43 fF of MIM
* middle section: 0.5 nH with 44.4 fF of r1 and of r2, 75.0 Ohm
* r1 and r2 hold 144 fF each: 135 fF of MIM, 5 fF of wire and 4 fF of the shunt resistor
* reference state matched to -25.6 dB, loss 0.015 dB above the delay state's at 3 GHz (bits, tt)
xlr1 rs r1 ttd_coil lc=0.2176n
xlr2 r1 r1p ttd_coil lc=0.5n
* 1.93 Ohm at 27 C, as the balance needs: 0.87 Ohm of body (45 x 0.64 um) and 0.53 Ohm a head
* (kit's sheet at tt and the heads' estimates, DC through the pad).
* The pad is 45 um wide, because at 30 um the two heads alone would take 1.6 of the 1.93 Ohm.
xrpad_ser r1p r2 ttd_coarse_pad w=45 l=0.822 licons=132 mcons=125
xlr3 r2 re ttd_coil lc=0.2176n
xcrs rs VSS sky130_fd_pr__cap_mim_m3_1 w=4.22 l=4.22
xcre re VSS sky130_fd_pr__cap_mim_m3_1 w=4.22 l=4.22
xcr1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=8.92 l=8.92
xcr2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=8.92 l=8.92
xrp1 r1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=32.40
xrp2 r2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=32.40

* ESTIMATED WIRE LOADS
* The SPDT nodes carry the drawn SPDT's own wiring (ttd_spdt_well); these are the coil landings.
cw_m1 m1 VSS 5f
cw_m2 m2 VSS 5f
cw_m3 m3 VSS 5f
cw_m4 m4 VSS 5f
cw_m5 m5 VSS 5f
cw_m6 m6 VSS 5f
cw_m7 m7 VSS 5f
cw_m8 m8 VSS 5f
cw_r1 r1 VSS 5f
cw_r1p r1p VSS 5f  ; pad feed
cw_r2 r2 VSS 5f
* pad's poly plate, 45 x 3.18 um at Magic's 0.106 fF/um2 and 0.055 fF/um of edge, half at each end
cw_pad_r1p r1p VSS 10.3f
cw_pad_r2 r2 VSS 10.3f
.ends ttd_bit_b4

* B5, 100 PS
.subckt ttd_bit_b5 IN OUT SEL SEL_B VDD VSS
* HALF LINKS AND SWITCHES
* link coils and COM pads set with the arms; the bit matches to -26.6 dB with the deep n-well at VDD (bits, tt)
xlin IN com_in ttd_coil lc=0.3140n
xlout com_out OUT ttd_coil lc=0.3140n
xsw_in com_in ds rs SEL SEL_B VDD VSS ttd_spdt_well rpad=554
xsw_out com_out de re SEL SEL_B VDD VSS ttd_spdt_well rpad=554

* DELAY ARM, 16 SECTIONS
* step +0.26 ps at 2 GHz and +0.02 ps at 4 GHz, 0.34 ps flat (bits, tt), between the corners' errors
* of +5.91 / +7.32 ps (slow_cold) and -6.10 / -6.24 ps (fast_hot)
* Inner sections are 50.2 Ohm and 7.3 ps.
xld1 ds m1 ttd_coil lc=0.7872n
xld2 m1 m2 ttd_coil lc=0.1704n
xld3 m2 m3 ttd_coil lc=0.3772n
xld4 m3 m4 ttd_coil lc=0.3772n
xld5 m4 m5 ttd_coil lc=0.3772n
xld6 m5 m6 ttd_coil lc=0.3772n
xld7 m6 m7 ttd_coil lc=0.3772n
xld8 m7 m8 ttd_coil lc=0.3772n
xld9 m8 m9 ttd_coil lc=0.3772n
xld10 m9 m10 ttd_coil lc=0.3772n
xld11 m10 m11 ttd_coil lc=0.3772n
xld12 m11 m12 ttd_coil lc=0.3772n
xld13 m12 m13 ttd_coil lc=0.3772n
xld14 m13 m14 ttd_coil lc=0.3772n
xld15 m14 m15 ttd_coil lc=0.1704n
xld16 m15 de ttd_coil lc=0.7872n
xcds ds VSS sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96
xcde de VSS sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96
xcm1 m1 VSS sky130_fd_pr__cap_mim_m3_1 w=10.82 l=10.82
xcm2 m2 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm3 m3 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm4 m4 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm5 m5 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm6 m6 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm7 m7 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm8 m8 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm9 m9 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm10 m10 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm11 m11 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm12 m12 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm13 m13 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm14 m14 VSS sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26
xcm15 m15 VSS sky130_fd_pr__cap_mim_m3_1 w=10.82 l=10.82

* REFERENCE LINE AND LOSS PAD
* outer sections: 0.444 nH between rs and r1, 41.5 Ohm and 10.7 ps
* rs holds 159 fF: 112 fF of SPDT (spdt_cap, tt), 10 fF of wire and 37 fF of MIM
* middle section: 0.5 nH with 44.4 fF of r1 and of r2, 75.0 Ohm
* r1 and r2 hold 143 fF each: 135 fF of MIM, 5 fF of wire and 2 fF of the shunt resistor
* reference state matched to -30.1 dB, loss 0.045 dB below the delay state's at 3 GHz (bits, tt)
xlr1 rs r1 ttd_coil lc=0.5683n
xlr2 r1 r1p ttd_coil lc=0.5n
* 4.59 Ohm at 27 C, as the balance needs: 2.99 Ohm of body (30 x 1.69 um) and 0.80 Ohm a head
* (kit's sheet at tt and the heads' estimates, DC through the pad)
xrpad_ser r1p r2 ttd_coarse_pad w=30 l=1.962 licons=88 mcons=83
xlr3 r2 re ttd_coil lc=0.5683n
xcrs rs VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
xcre re VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
xcr1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38
xcr2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38
xrp1 r1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=15.70
xrp2 r2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=15.70

* ESTIMATED WIRE LOADS
* The SPDT nodes carry the drawn SPDT's own wiring (ttd_spdt_well); these are the coil landings.
cw_m1 m1 VSS 5f
cw_m2 m2 VSS 5f
cw_m3 m3 VSS 5f
cw_m4 m4 VSS 5f
cw_m5 m5 VSS 5f
cw_m6 m6 VSS 5f
cw_m7 m7 VSS 5f
cw_m8 m8 VSS 5f
cw_m9 m9 VSS 5f
cw_m10 m10 VSS 5f
cw_m11 m11 VSS 5f
cw_m12 m12 VSS 5f
cw_m13 m13 VSS 5f
cw_m14 m14 VSS 5f
cw_m15 m15 VSS 5f
cw_r1 r1 VSS 5f
cw_r1p r1p VSS 5f  ; pad feed
cw_r2 r2 VSS 5f
* pad's poly plate, 30 x 4.23 um at Magic's 0.106 fF/um2 and 0.055 fF/um of edge, half at each end
cw_pad_r1p r1p VSS 8.6f
cw_pad_r2 r2 VSS 8.6f
.ends ttd_bit_b5

* SERIES LOSS PAD
* A res_generic_po body between two contact heads. The kit models the body alone (sheet x l / w),
* so each head is drawn here: four rows of licon across the pad's width at 0.34 um pitch, the
* body starting at the inner row's edge and 0.08 um of poly beyond the outer row (head 1.27 um
* long), li1 over the rows and three rows of mcon at 0.36 um pitch up to met1. Each head's met1 is
* strapped to the coil's metal along its whole width. Current enters the inner rows first, so
* the rows are a ladder with the poly between them.
* licons and mcons are the counts in one row, floor((w - 0.16 + 0.17) / 0.34) and floor((w - 0.16 + 0.19) / 0.36)
.subckt ttd_coarse_pad A B w=30 l=1 licons=88 mcons=83
* BODY, between the centres of the inner rows
xbody poly_a1 poly_b1 sky130_fd_pr__res_generic_po w={w} l={l + 0.17}

* HEAD AT A
* estimates from Magic's tech file: 152 Ohm a licon and 9.3 Ohm an mcon; li1 under 0.02 Ohm is left out
rcut_a A li_a {9.3 / (3 * mcons)}
rrow_a1 li_a poly_a1 {152 / licons}
rrow_a2 li_a poly_a2 {152 / licons}
rrow_a3 li_a poly_a3 {152 / licons}
rrow_a4 li_a poly_a4 {152 / licons}
xgap_a1 poly_a1 poly_a2 sky130_fd_pr__res_generic_po w={w} l=0.34
xgap_a2 poly_a2 poly_a3 sky130_fd_pr__res_generic_po w={w} l=0.34
xgap_a3 poly_a3 poly_a4 sky130_fd_pr__res_generic_po w={w} l=0.34

* HEAD AT B
rcut_b B li_b {9.3 / (3 * mcons)}
rrow_b1 li_b poly_b1 {152 / licons}
rrow_b2 li_b poly_b2 {152 / licons}
rrow_b3 li_b poly_b3 {152 / licons}
rrow_b4 li_b poly_b4 {152 / licons}
xgap_b1 poly_b1 poly_b2 sky130_fd_pr__res_generic_po w={w} l=0.34
xgap_b2 poly_b2 poly_b3 sky130_fd_pr__res_generic_po w={w} l=0.34
xgap_b3 poly_b3 poly_b4 sky130_fd_pr__res_generic_po w={w} l=0.34
.ends ttd_coarse_pad
