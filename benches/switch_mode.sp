KHUDEL switch_mode: one 200 um series switch at Vds = 0, S21 and S12 with the DC across it set each way

.csparam vddc={vdd}

* PORTS AND GATE
vp1 p1 0 dc 1m ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vg gs 0 dc {vdd}
rg gs g 10k

* the series device of ttd_spdt, drain on port 2
xm p2 g p1 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.18

.control
* on: phase at 3 GHz in degrees, off: isolation at 3 GHz in dB

* PLUS 1 MV ON PORT 1
alter vp1 dc = 1m
alter vg dc = vddc
sp lin 3 2g 4g
let s21_deg = 180 / pi * cph(s_2_1)[1]
let s12_deg = 180 / pi * cph(s_1_2)[1]
echo on_s21_deg_plus_1mv = $&s21_deg
echo on_s12_deg_plus_1mv = $&s12_deg
alter vg dc = 0
sp lin 3 2g 4g
let s21_db = -db(s_2_1)[1]
let s12_db = -db(s_1_2)[1]
echo off_s21_db_plus_1mv = $&s21_db
echo off_s12_db_plus_1mv = $&s12_db
destroy all

* MINUS 1 MV ON PORT 1
alter vp1 dc = -1m
alter vg dc = vddc
sp lin 3 2g 4g
let s21_deg = 180 / pi * cph(s_2_1)[1]
let s12_deg = 180 / pi * cph(s_1_2)[1]
echo on_s21_deg_minus_1mv = $&s21_deg
echo on_s12_deg_minus_1mv = $&s12_deg
alter vg dc = 0
sp lin 3 2g 4g
let s21_db = -db(s_2_1)[1]
let s12_db = -db(s_1_2)[1]
echo off_s21_db_minus_1mv = $&s21_db
echo off_s12_db_minus_1mv = $&s12_db
destroy all

* PLUS 1 UV ON PORT 1
alter vp1 dc = 1u
alter vg dc = vddc
sp lin 3 2g 4g
let s21_deg = 180 / pi * cph(s_2_1)[1]
let s12_deg = 180 / pi * cph(s_1_2)[1]
echo on_s21_deg_plus_1uv = $&s21_deg
echo on_s12_deg_plus_1uv = $&s12_deg
alter vg dc = 0
sp lin 3 2g 4g
let s21_db = -db(s_2_1)[1]
let s12_db = -db(s_1_2)[1]
echo off_s21_db_plus_1uv = $&s21_db
echo off_s12_db_plus_1uv = $&s12_db
destroy all
.endc
.end
