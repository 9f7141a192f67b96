KHUDEL body: the switch wells' body resistance swept on one SPDT and on the whole line, at 4 GHz and over 2 to 4 GHz

* BODY NETWORK
* Each of the SPDT's four p-wells (one for each series and shunt device, as drawn) reaches VSS through
* rwell, swept from a body tied to VSS (10 Ohm) to far above the drawn 20 kOhm, with its junction to
* the deep n-well at the drawn well's size and the deep n-well floated through its feed.
.param rwell=20k

* The SPDT has no VDD port, so its well feed reaches the supply as a global node.
.global vdd

* SPDT WITH ITS BODY NETWORK
* Defined ahead of the circuit files, so that every SPDT of the fine core uses it: ngspice keeps the
* first definition of a subcircuit. The devices and resistors are ttd_spdt's own; the bias block's
* body resistors are left on spare nodes, so that rwell stands in their place.
.subckt ttd_spdt COM A B SEL_A SEL_B BODY_SA BODY_SB BODY_HA BODY_HB VSS rpad=660
xfets COM A B ga gb ha hb BODY_SA BODY_SB BODY_HA BODY_HB VSS ttd_spdt_fets
xbias A B SEL_A SEL_B ga gb ha hb spare_sa spare_sb spare_ha spare_hb VSS ttd_spdt_bias
xrpad COM VSS VSS sky130_fd_pr__res_high_po w=2.85 l={(rpad-137)/115}
xrwell_sa BODY_SA VSS sky130_fd_pr__res_generic_po w=1 l={rwell/48.2}
xrwell_sb BODY_SB VSS sky130_fd_pr__res_generic_po w=1 l={rwell/48.2}
xrwell_ha BODY_HA VSS sky130_fd_pr__res_generic_po w=1 l={rwell/48.2}
xrwell_hb BODY_HB VSS sky130_fd_pr__res_generic_po w=1 l={rwell/48.2}
xpwell_sa BODY_SA dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=137.46 perim=59.0
xpwell_sb BODY_SB dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=137.46 perim=59.0
xpwell_ha BODY_HA dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=29.232 perim=21.68
xpwell_hb BODY_HB dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=29.232 perim=21.68
xdnwell VSS dnwell sky130_fd_pr__model__parasitic__diode_ps2dn area=505.6 perim=142.4
rdnwell dnwell taps 800
xfeed taps vdd VSS ttd_well_feed
.ends ttd_spdt

.include ../circuits/ttd_spdt.spice
.include ../circuits/ttd_coil.spice
.include ../circuits/ttd_driver.spice
.include ../circuits/ttd_decap.spice
.include ../circuits/ttd_fine_core.spice
.include ../circuits/ttd_fine_bit.spice
.include ../circuits/ttd_bit_coarse.spice

* WHOLE LINE ON THE SCHEMATIC CORE
* The line and its fine chain as in ttd_line and ttd_fine_chain, with the core built from its four
* bits here, since the configuration holds the drawn core's extraction and the sweep needs the body
* network above in every SPDT of the fine bits. The coarse bits keep their own SPDTs (ttd_spdt_well).
.subckt body_core IN B0_OUT B1_IN B1_OUT B2_IN B2_OUT B3_IN OUT
+ B0_DS B0_DE B0_RS B0_RE
+ B1_DS B1_DM B1_DE B1_RS B1_RM B1_RE
+ B2_DS B2_DM B2_DE B2_RS B2_RM B2_RE
+ B3_DS B3_DM B3_DN B3_DE B3_RS B3_RM B3_RE
+ SEL0 SEL_B0 SEL1 SEL_B1 SEL2 SEL_B2 SEL3 SEL_B3 VSS
xb0 IN B0_OUT B0_DS B0_DE B0_RS B0_RE SEL0 SEL_B0 VSS ttd_fine_b0
xb1 B1_IN B1_OUT B1_DS B1_DM B1_DE B1_RS B1_RM B1_RE SEL1 SEL_B1 VSS ttd_fine_b1
xb2 B2_IN B2_OUT B2_DS B2_DM B2_DE B2_RS B2_RM B2_RE SEL2 SEL_B2 VSS ttd_fine_b2
xb3 B3_IN OUT B3_DS B3_DM B3_DN B3_DE B3_RS B3_RM B3_RE SEL3 SEL_B3 VSS ttd_fine_b3
.ends body_core

.subckt body_chain IN OUT SEL0 SEL_B0 SEL1 SEL_B1 SEL2 SEL_B2 SEL3 SEL_B3 VSS
xcore b0_in b0_out b1_in b1_out b2_in b2_out b3_in b3_out
+ b0_ds b0_de b0_rs b0_re
+ b1_ds b1_dm b1_de b1_rs b1_rm b1_re
+ b2_ds b2_dm b2_de b2_rs b2_rm b2_re
+ b3_ds b3_dm b3_dn b3_de b3_rs b3_rm b3_re
+ SEL0 SEL_B0 SEL1 SEL_B1 SEL2 SEL_B2 SEL3 SEL_B3 VSS body_core
xcoils0 IN b0_in b0_out j01 b0_ds b0_de b0_rs b0_re ttd_fine_coils_b0
xcoils1 j01 b1_in b1_out j12 b1_ds b1_dm b1_de b1_rs b1_rm b1_re ttd_fine_coils_b1
xcoils2 j12 b2_in b2_out j23 b2_ds b2_dm b2_de b2_rs b2_rm b2_re ttd_fine_coils_b2
xcoils3 j23 b3_in b3_out OUT b3_ds b3_dm b3_dn b3_de b3_rs b3_rm b3_re ttd_fine_coils_b3
.ends body_chain

.subckt body_line RF_IN RF_OUT D0 D1 D2 D3 D4 D5 VDD VSS
xb4 RF_IN j40 sel4 sel_b4 VDD VSS ttd_bit_b4
xfine j40 j35 sel0 sel_b0 sel1 sel_b1 sel2 sel_b2 sel3 sel_b3 VSS body_chain
xb5 j35 RF_OUT sel5 sel_b5 VDD VSS ttd_bit_b5
xdecap VDD VSS ttd_decap
xdrv0 D0 sel0 sel_b0 VDD VSS ttd_driver
xdrv1 D1 sel1 sel_b1 VDD VSS ttd_driver
xdrv2 D2 sel2 sel_b2 VDD VSS ttd_driver
xdrv3 D3 sel3 sel_b3 VDD VSS ttd_driver
xdrv4 D4 sel4 sel_b4 VDD VSS ttd_driver
xdrv5 D5 sel5 sel_b5 VDD VSS ttd_driver
.ends body_line

.csparam vddc={vdd}

* SUPPLY, 1 nH bond wire and pad
.include supply.inc
vsup board 0 dc {vdd}
xsupply board vdd 0 ttd_supply

* ONE SPDT, COM at port 1, A (on) at port 2, B (off) at port 3
* 1 mV at COM gives the switches a defined drain and source, as in the line benches
vp1 com 0 dc 1m ac 1 portnum 1 z0 50
vp2 arm_a 0 dc 0 ac 1 portnum 2 z0 50
vp3 arm_b 0 dc 0 ac 1 portnum 3 z0 50
vds dss 0 dc {vdd}
rds dss ds 1k
xdrvs ds sel_a sel_b vdd 0 ttd_driver
xspdt com arm_a arm_b sel_a sel_b body_sa body_sb body_ha body_hb 0 ttd_spdt rpad=660

* WHOLE LINE, ports 4 and 5, code pins through 1 kOhm
vp4 rf_in 0 dc 1m ac 1 portnum 4 z0 50
vp5 rf_out 0 dc 0 ac 1 portnum 5 z0 50
vd0 d0s 0 dc 0
vd1 d1s 0 dc 0
vd2 d2s 0 dc 0
vd3 d3s 0 dc 0
vd4 d4s 0 dc 0
vd5 d5s 0 dc 0
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
xline rf_in rf_out d0 d1 d2 d3 d4 d5 vdd 0 body_line

.control
let point = 0
foreach ohms 10 100 300 1000 3000 10000 20000 30000 100000
  alterparam rwell = $ohms
  reset

  * codes 0, 8 and 63 over 2 to 4 GHz, each in a plot of its own
  foreach code 0 8 63
    alter vd0 dc = vddc * ($code % 2)
    alter vd1 dc = vddc * (floor($code / 2) % 2)
    alter vd2 dc = vddc * (floor($code / 4) % 2)
    alter vd3 dc = vddc * (floor($code / 8) % 2)
    alter vd4 dc = vddc * (floor($code / 16) % 2)
    alter vd5 dc = vddc * (floor($code / 32) % 2)
    sp lin 41 2g 4g
    set plot{$code} = $curplot
  end

  * SPDT and line loss at 4 GHz, b3's step error over the band
  let spdt_loss = -db({$plot0}.s_2_1[40])
  let loss0 = -db({$plot0}.s_5_4[40])
  let loss63 = -db({$plot63}.s_5_4[40])
  let tau0 = -deriv(cph({$plot0}.s_5_4)) / (2 * pi)
  let tau8 = -deriv(cph({$plot8}.s_5_4)) / (2 * pi)
  let b3_error = vecmax(abs(tau8 - tau0 - 25p)) * 1e12
  echo "well_r{$&point}_ohms = $ohms"
  echo "well_r{$&point}_spdt_loss_4ghz_db = $&spdt_loss"
  echo "well_r{$&point}_code0_loss_4ghz_db = $&loss0"
  echo "well_r{$&point}_code63_loss_4ghz_db = $&loss63"
  echo "well_r{$&point}_b3_step_error_ps = $&b3_error"
  destroy all
  let point = point + 1
end
.endc
.end
