* ttd_spdt: series-shunt SPDT, COM to A or B

.subckt ttd_spdt COM A B SEL_A SEL_B BODY_SA BODY_SB BODY_HA BODY_HB VSS rpad=660
xfets COM A B ga gb ha hb BODY_SA BODY_SB BODY_HA BODY_HB VSS ttd_spdt_fets
xbias A B SEL_A SEL_B ga gb ha hb BODY_SA BODY_SB BODY_HA BODY_HB VSS ttd_spdt_bias

* COM pad: G = Ron / Z0^2 cancels the series reflection at tt. The pad is poly and Ron is the
* channel, so they part at the corners, where the fine bits match to -23.4 dB or better (b3, bits,
* slow_cold)
xrpad COM VSS VSS sky130_fd_pr__res_high_po w=2.85 l={(rpad-137)/115}
.ends ttd_spdt

* SWITCHES
.subckt ttd_spdt_fets COM A B GA GB HA HB BODY_SA BODY_SB BODY_HA BODY_HB VSS
* SERIES PAIR
* 40 fingers of 5 um, drawn as eight groups of five, each its own instance with its own body network.
* Each side of a group has 3 strips (0.29 um, 14 licons each). nrd and nrs hold those licons at 185 Ohm
* each and the diffusion between gate and contacts, 5.10 Ohm a side at the kit's 461.3 Ohm a unit, in
* place of the kit's default of 0.14 / w, which gives each finger a contact column of its own. With a
* p-well for each switch, code 0 of the core loses 7.97 dB at 4 GHz (core, tt, extracted core, C-only,
* this branch)
xms_a1 A GA COM BODY_SA sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_a2 A GA COM BODY_SA sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_a3 A GA COM BODY_SA sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_a4 A GA COM BODY_SA sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_a5 A GA COM BODY_SA sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_a6 A GA COM BODY_SA sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_a7 A GA COM BODY_SA sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_a8 A GA COM BODY_SA sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_b1 B GB COM BODY_SB sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_b2 B GB COM BODY_SB sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_b3 B GB COM BODY_SB sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_b4 B GB COM BODY_SB sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_b5 B GB COM BODY_SB sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_b6 B GB COM BODY_SB sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_b7 B GB COM BODY_SB sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106
xms_b8 B GB COM BODY_SB sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.01106 nrs=0.01106

* SHUNT PAIR
* the off arm's shunt gives 30.6 dB isolation at 4 GHz with the body floated (bits, tt); its 4 drain
* and 5 source strips give nrd and nrs as above
xmh_a A HA VSS BODY_HA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.008104 nrs=0.006672
xmh_b B HB VSS BODY_HB sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.008104 nrs=0.006672
.ends ttd_spdt_fets

* GATE, ARM AND BODY RESISTORS
.subckt ttd_spdt_bias A B SEL_A SEL_B GA GB HA HB BODY_SA BODY_SB BODY_HA BODY_HB VSS
* gate resistors, 10 kOhm: 46 x 1/(wCg) of the 0.37 pF series gate at 2 GHz. The series gates
* cross mid-rail 1.8 to 2.6 ns after D and the shunt gates 0.5 to 0.8 ns (function, b5, three corners);
* input P1dB is 14.3 dBm at fast_hot and above 15 dBm at tt (p1db, extracted core)
xrga SEL_A GA VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
xrgb SEL_B GB VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
xrha SEL_B HA VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
xrhb SEL_A HB VSS sky130_fd_pr__res_high_po w=0.35 l=9.08

* arm bias, 20 kOhm to ground
xrba A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xrbb B VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13

* BODIES
* Each switch sits in a p-well of its own over the SPDT's deep n-well, and each well reaches VSS only
* through its own 20 kOhm, so that no junction current of one switch crosses another's well
xrbody_sa BODY_SA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xrbody_sb BODY_SB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xrbody_ha BODY_HA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xrbody_hb BODY_HB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
.ends ttd_spdt_bias

* WELL FEED
* The deep n-well under each SPDT floats at RF through 50 kOhm from VDD, so that VDD carries almost
* no RF current. Code 0 of the core then loses 7.62 dB at 4 GHz against 7.60 dB with the deep n-well
* tied to VDD (core, tt, extracted core, before the route via arrays). Drawn as eight 0.35 x 5.3 um
* res_high_po of 6.25 kOhm each with its head at tt, so that the kit's lumped end capacitance is
* spread as it is built.
.subckt ttd_well_feed WELL VDD VSS
xr1 WELL n1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.3
xr2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.3
xr3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.3
xr4 n3 n4 VSS sky130_fd_pr__res_high_po w=0.35 l=5.3
xr5 n4 n5 VSS sky130_fd_pr__res_high_po w=0.35 l=5.3
xr6 n5 n6 VSS sky130_fd_pr__res_high_po w=0.35 l=5.3
xr7 n6 n7 VSS sky130_fd_pr__res_high_po w=0.35 l=5.3
xr8 n7 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=5.3
.ends ttd_well_feed

* SPDT AS DRAWN, WITH ITS WELLS
* For the coarse bits, which are not drawn yet: the fine core's SPDT with the wiring, routes and wells that
* its extraction shows. The couplings are the mean of the eight SPDTs of the joined C-only extraction, and
* the routes the hand count of the extraction note (pins to fingers), each an estimate named as such.
* The wells are at the drawn core's sizes: each series device's p-well is 23.7 x 5.8 um and each shunt
* device's 5.04 x 5.8 um, inside one n-well ring with walls between them, and the deep n-well is 63.2 x
* 8.0 um. Every junction lies on the same deep n-well, so its own resistance to the ring's end taps is in
* series with the feed alone. That resistance is an estimate by hand: about 19 kOhm of deep n-well
* (2.2 kOhm a square) and 21 kOhm of the ring's two long sides (950 Ohm a square) in parallel, fed evenly
* along its length and tapped at both ends (R / 12).
.subckt ttd_spdt_well COM A B SEL_A SEL_B VDD VSS rpad=660
* ROUTES, estimates: COM strips, bus vias and bus 0.19 Ohm, arm strips, bus and riser to a 4 um MIM
* 0.29 Ohm (extraction note, hand count of B0_DS)
rroute_com COM com 0.19
rroute_a A a 0.29
rroute_b B b 0.29

xfets com a b ga gb ha hb body_sa body_sb body_ha body_hb VSS ttd_spdt_fets
xbias a b SEL_A SEL_B ga gb ha hb body_sa body_sb body_ha body_hb VSS ttd_spdt_bias
xrpad COM VSS VSS sky130_fd_pr__res_high_po w=2.85 l={(rpad-137)/115}

* WIRING, estimates from the extraction of the core with one p-well an SPDT; the body couplings of that
* single well are split between the series wells
cw_com_a com a 32.7f
cw_com_b com b 32.7f
cw_com_body_sa com body_sa 10.45f
cw_com_body_sb com body_sb 10.45f
cw_com_ga com ga 5.69f
cw_com_gb com gb 5.69f
cw_com_sel com SEL_A 2.31f
cw_com_vss com VSS 16.0f
cw_a_vss a VSS 16.5f
cw_b_vss b VSS 16.5f
cw_a_body a body_sa 11.2f
cw_b_body b body_sb 11.2f
cw_a_ga a ga 3.58f
cw_b_gb b gb 3.58f
cw_a_ha a ha 0.71f
cw_b_hb b hb 0.71f
cw_body_ga body_sa ga 3.08f
cw_body_gb body_sb gb 3.08f
cw_body_sa_vss body_sa VSS 3.58f
cw_body_sb_vss body_sb VSS 3.58f
cw_com_well com dnwell 2.90f
cw_a_well a dnwell 2.74f
cw_b_well b dnwell 2.74f

* WELLS
* The series A well keeps the name xpwell, whose current the p1db bench probes
xpwell body_sa dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=137.5 perim=59.0
xpwell_sb body_sb dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=137.5 perim=59.0
xpwell_ha body_ha dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=29.23 perim=21.68
xpwell_hb body_hb dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=29.23 perim=21.68
xdnwell VSS dnwell sky130_fd_pr__model__parasitic__diode_ps2dn area=505.6 perim=142.4
rwell dnwell taps 800
xfeed taps VDD VSS ttd_well_feed
.ends ttd_spdt_well
