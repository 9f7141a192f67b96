* 50 OHM PORTS, forward and reverse sources
* Two AC runs a state stand in for .sp, because one .sp analysis with twelve ports had not
* finished after ten minutes. 1 mV of DC at each input sets every switch's mode as in the line.
vf0 f0 0 dc 1m ac 1
rf0 f0 b0_in 50
vr0 r0 0 dc 0 ac 0
rr0 r0 b0_out 50
vf1 f1 0 dc 1m ac 1
rf1 f1 b1_in 50
vr1 r1 0 dc 0 ac 0
rr1 r1 b1_out 50
vf2 f2 0 dc 1m ac 1
rf2 f2 b2_in 50
vr2 r2 0 dc 0 ac 0
rr2 r2 b2_out 50
vf3 f3 0 dc 1m ac 1
rf3 f3 b3_in 50
vr3 r3 0 dc 0 ac 0
rr3 r3 b3_out 50
vf4 f4 0 dc 1m ac 1
rf4 f4 b4_in 50
vr4 r4 0 dc 0 ac 0
rr4 r4 b4_out 50
vf5 f5 0 dc 1m ac 1
rf5 f5 b5_in 50
vr5 r5 0 dc 0 ac 0
rr5 r5 b5_out 50

* CONTROL PINS, a driver for each bit as in the line, 1 kOhm source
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
xdrv0 d0 sel0 sel_b0 vdd_d0 0 ttd_driver
xdrv1 d1 sel1 sel_b1 vdd_d1 0 ttd_driver
xdrv2 d2 sel2 sel_b2 vdd_d2 0 ttd_driver
xdrv3 d3 sel3 sel_b3 vdd_d3 0 ttd_driver
xdrv4 d4 sel4 sel_b4 vdd_d4 0 ttd_driver
xdrv5 d5 sel5 sel_b5 vdd_d5 0 ttd_driver

* SUPPLIES, a bond wire and pad for each driver, each coarse bit and the fine core
* One shared model would couple the six block runs through its VDD node, and the cascade of
* runs would then hold a coupling that the line does not have. The four fine bits share the
* core's one VDD rail, as drawn. Each supply carries the line's own decoupling, so that every
* driver sees the VDD that it sees in the line.
.include supply.inc
vsup board 0 dc {vdd}
xsupply_d0 board vdd_d0 0 ttd_supply
xdecap_d0 vdd_d0 0 ttd_decap
xsupply_d1 board vdd_d1 0 ttd_supply
xdecap_d1 vdd_d1 0 ttd_decap
xsupply_d2 board vdd_d2 0 ttd_supply
xdecap_d2 vdd_d2 0 ttd_decap
xsupply_d3 board vdd_d3 0 ttd_supply
xdecap_d3 vdd_d3 0 ttd_decap
xsupply_d4 board vdd_d4 0 ttd_supply
xdecap_d4 vdd_d4 0 ttd_decap
xsupply_d5 board vdd_d5 0 ttd_supply
xdecap_d5 vdd_d5 0 ttd_decap
xsupply_fine board vdd_fine 0 ttd_supply
xdecap_fine vdd_fine 0 ttd_decap
xsupply_b4 board vdd_b4 0 ttd_supply
xdecap_b4 vdd_b4 0 ttd_decap
xsupply_b5 board vdd_b5 0 ttd_supply
xdecap_b5 vdd_b5 0 ttd_decap

* BITS
xfine b0_in b0_out b1_in b1_out b2_in b2_out b3_in b3_out
+ sel0 sel_b0 sel1 sel_b1 sel2 sel_b2 sel3 sel_b3 vdd_fine 0 ttd_fine_bits
xb4 b4_in b4_out sel4 sel_b4 vdd_b4 0 ttd_bit_b4
xb5 b5_in b5_out sel5 sel_b5 vdd_b5 0 ttd_bit_b5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let state = 0
while state < 2
  alter vd0 dc = state * vddc
  alter vd1 dc = state * vddc
  alter vd2 dc = state * vddc
  alter vd3 dc = state * vddc
  alter vd4 dc = state * vddc
  alter vd5 dc = state * vddc
  alter vf0 ac = 1
  alter vr0 ac = 0
  alter vf1 ac = 1
  alter vr1 ac = 0
  alter vf2 ac = 1
  alter vr2 ac = 0
  alter vf3 ac = 1
  alter vr3 ac = 0
  alter vf4 ac = 1
  alter vr4 ac = 0
  alter vf5 ac = 1
  alter vr5 ac = 0
  ac lin $&points $&fstart $&fstop
  set forward = $curplot
  alter vf0 ac = 0
  alter vr0 ac = 1
  alter vf1 ac = 0
  alter vr1 ac = 1
  alter vf2 ac = 0
  alter vr2 ac = 1
  alter vf3 ac = 0
  alter vr3 ac = 1
  alter vf4 ac = 0
  alter vr4 ac = 1
  alter vf5 ac = 0
  alter vr5 ac = 1
  ac lin $&points $&fstart $&fstop
  let s_1_1 = 2 * {$forward}.v(b0_in) - 1
  let s_2_1 = 2 * {$forward}.v(b0_out)
  let s_1_2 = 2 * v(b0_in)
  let s_2_2 = 2 * v(b0_out) - 1
  set fname = bit0_{$&state}.dat
  wrdata $fname s_1_1 s_2_1 s_1_2 s_2_2
  let s_1_1 = 2 * {$forward}.v(b1_in) - 1
  let s_2_1 = 2 * {$forward}.v(b1_out)
  let s_1_2 = 2 * v(b1_in)
  let s_2_2 = 2 * v(b1_out) - 1
  set fname = bit1_{$&state}.dat
  wrdata $fname s_1_1 s_2_1 s_1_2 s_2_2
  let s_1_1 = 2 * {$forward}.v(b2_in) - 1
  let s_2_1 = 2 * {$forward}.v(b2_out)
  let s_1_2 = 2 * v(b2_in)
  let s_2_2 = 2 * v(b2_out) - 1
  set fname = bit2_{$&state}.dat
  wrdata $fname s_1_1 s_2_1 s_1_2 s_2_2
  let s_1_1 = 2 * {$forward}.v(b3_in) - 1
  let s_2_1 = 2 * {$forward}.v(b3_out)
  let s_1_2 = 2 * v(b3_in)
  let s_2_2 = 2 * v(b3_out) - 1
  set fname = bit3_{$&state}.dat
  wrdata $fname s_1_1 s_2_1 s_1_2 s_2_2
  let s_1_1 = 2 * {$forward}.v(b4_in) - 1
  let s_2_1 = 2 * {$forward}.v(b4_out)
  let s_1_2 = 2 * v(b4_in)
  let s_2_2 = 2 * v(b4_out) - 1
  set fname = bit4_{$&state}.dat
  wrdata $fname s_1_1 s_2_1 s_1_2 s_2_2
  let s_1_1 = 2 * {$forward}.v(b5_in) - 1
  let s_2_1 = 2 * {$forward}.v(b5_out)
  let s_1_2 = 2 * v(b5_in)
  let s_2_2 = 2 * v(b5_out) - 1
  set fname = bit5_{$&state}.dat
  wrdata $fname s_1_1 s_2_1 s_1_2 s_2_2
  let state = state + 1
end
.endc
