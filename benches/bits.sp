KHUDEL bits: each bit alone as a two-port, with its switches and half links
.include ../circuits/ttd_all.spice

.csparam vddc={vdd}

* 50 OHM PORTS, forward and reverse sources
* Two AC runs a state stand in for .sp, because one .sp analysis with twelve ports had not
* finished after ten minutes.
* 1 mV of DC at each input gives every switch a defined drain and source, as in the states bench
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

* ONE CONTROL PIN FOR ALL BITS, 1 kOhm source
vd ds 0 dc 0
rd ds d 1k
vsup vdd 0 dc {vdd}
xdrv d sel sel_b vdd 0 ttd_driver

* SPDT ALONE, COM from 50 Ohm, both arms into 50 Ohm
vsw swf 0 dc 1m ac 1
rsw swf sw_com 50
rsa sw_a 0 50
rsb sw_b 0 50
xsw sw_com sw_a sw_b sel sel_b 0 ttd_spdt

* BITS
xfine b0_in b0_out b1_in b1_out b2_in b2_out b3_in b3_out
+ sel sel_b sel sel_b sel sel_b sel sel_b 0 ttd_fine_bits
xb4 b4_in b4_out sel sel_b 0 ttd_bit_b4
xb5 b5_in b5_out sel sel_b 0 ttd_bit_b5

.control
set wr_singlescale
set wr_vecnames

* STATE 0
alter vd dc = 0 * vddc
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
ac lin 83 1.975g 4.025g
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
ac lin 83 1.975g 4.025g
let s_1_1 = 2 * {$forward}.v(b0_in) - 1
let s_2_1 = 2 * {$forward}.v(b0_out)
let s_1_2 = 2 * v(b0_in)
let s_2_2 = 2 * v(b0_out) - 1
wrdata bit0_0.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b1_in) - 1
let s_2_1 = 2 * {$forward}.v(b1_out)
let s_1_2 = 2 * v(b1_in)
let s_2_2 = 2 * v(b1_out) - 1
wrdata bit1_0.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b2_in) - 1
let s_2_1 = 2 * {$forward}.v(b2_out)
let s_1_2 = 2 * v(b2_in)
let s_2_2 = 2 * v(b2_out) - 1
wrdata bit2_0.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b3_in) - 1
let s_2_1 = 2 * {$forward}.v(b3_out)
let s_1_2 = 2 * v(b3_in)
let s_2_2 = 2 * v(b3_out) - 1
wrdata bit3_0.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b4_in) - 1
let s_2_1 = 2 * {$forward}.v(b4_out)
let s_1_2 = 2 * v(b4_in)
let s_2_2 = 2 * v(b4_out) - 1
wrdata bit4_0.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b5_in) - 1
let s_2_1 = 2 * {$forward}.v(b5_out)
let s_1_2 = 2 * v(b5_in)
let s_2_2 = 2 * v(b5_out) - 1
wrdata bit5_0.dat s_1_1 s_2_1 s_1_2 s_2_2

* STATE 1
alter vd dc = 1 * vddc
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
ac lin 83 1.975g 4.025g
set forward = $curplot
* arm A on: insertion to A and isolation to B at 4 GHz (point 81)
let spdt_il = -db(2 * v(sw_a)[81])
let spdt_iso = -db(2 * v(sw_b)[81])
echo spdt_il_4ghz_db = $&spdt_il
echo spdt_iso_4ghz_db = $&spdt_iso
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
ac lin 83 1.975g 4.025g
let s_1_1 = 2 * {$forward}.v(b0_in) - 1
let s_2_1 = 2 * {$forward}.v(b0_out)
let s_1_2 = 2 * v(b0_in)
let s_2_2 = 2 * v(b0_out) - 1
wrdata bit0_1.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b1_in) - 1
let s_2_1 = 2 * {$forward}.v(b1_out)
let s_1_2 = 2 * v(b1_in)
let s_2_2 = 2 * v(b1_out) - 1
wrdata bit1_1.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b2_in) - 1
let s_2_1 = 2 * {$forward}.v(b2_out)
let s_1_2 = 2 * v(b2_in)
let s_2_2 = 2 * v(b2_out) - 1
wrdata bit2_1.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b3_in) - 1
let s_2_1 = 2 * {$forward}.v(b3_out)
let s_1_2 = 2 * v(b3_in)
let s_2_2 = 2 * v(b3_out) - 1
wrdata bit3_1.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b4_in) - 1
let s_2_1 = 2 * {$forward}.v(b4_out)
let s_1_2 = 2 * v(b4_in)
let s_2_2 = 2 * v(b4_out) - 1
wrdata bit4_1.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = 2 * {$forward}.v(b5_in) - 1
let s_2_1 = 2 * {$forward}.v(b5_out)
let s_1_2 = 2 * v(b5_in)
let s_2_2 = 2 * v(b5_out) - 1
wrdata bit5_1.dat s_1_1 s_2_1 s_1_2 s_2_2

.endc
.end
