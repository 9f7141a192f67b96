KHUDEL supply: all 64 codes at 3 GHz with VDD through the supply model and with an ideal VDD
.include ../circuits/ttd_all.spice
.include supply.inc

.csparam vddc={vdd}

* Two copies of the line in one deck, so that both see the same codes, corner and mismatch
* draw. Each takes the code through its own 1 kOhm from shared ideal sources, which keep the two
* apart. Ports 1 and 2 hold the line on the supply model, ports 3 and 4 the line on the ideal
* supply.

* CODE SOURCES
vd0 d0s 0 dc 0
vd1 d1s 0 dc 0
vd2 d2s 0 dc 0
vd3 d3s 0 dc 0
vd4 d4s 0 dc 0
vd5 d5s 0 dc 0

* LINE ON THE SUPPLY MODEL
* 1 mV of DC at each input gives every switch a defined mode, as in the states bench.
vp1 rf_in_s 0 dc 1m ac 1 portnum 1 z0 50
vp2 rf_out_s 0 dc 0 ac 1 portnum 2 z0 50
rds0 d0s d0_s 1k
rds1 d1s d1_s 1k
rds2 d2s d2_s 1k
rds3 d3s d3_s 1k
rds4 d4s d4_s 1k
rds5 d5s d5_s 1k
vsup board 0 dc {vdd}
xsupply board vdd_s 0 ttd_supply
xsupplied rf_in_s rf_out_s d0_s d1_s d2_s d3_s d4_s d5_s vdd_s 0 ttd_line

* LINE ON THE IDEAL SUPPLY
vp3 rf_in_i 0 dc 1m ac 1 portnum 3 z0 50
vp4 rf_out_i 0 dc 0 ac 1 portnum 4 z0 50
rdi0 d0s d0_i 1k
rdi1 d1s d1_i 1k
rdi2 d2s d2_i 1k
rdi3 d3s d3_i 1k
rdi4 d4s d4_i 1k
rdi5 d5s d5_i 1k
vsup_ideal vdd_i 0 dc {vdd}
xideal rf_in_i rf_out_i d0_i d1_i d2_i d3_i d4_i d5_i vdd_i 0 ttd_line

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = 0
while code < 64
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  let b4 = floor(code / 16) % 2
  let b5 = floor(code / 32) % 2
  alter vd0 dc = b0 * vddc
  alter vd1 dc = b1 * vddc
  alter vd2 dc = b2 * vddc
  alter vd3 dc = b3 * vddc
  alter vd4 dc = b4 * vddc
  alter vd5 dc = b5 * vddc
  sp lin 3 2.975g 3.025g
  if code < 10
    set supplied = supplied_0{$&code}.dat
    set ideal = ideal_0{$&code}.dat
  else
    set supplied = supplied_{$&code}.dat
    set ideal = ideal_{$&code}.dat
  end
  wrdata $supplied s_1_1 s_2_1 s_2_2
  wrdata $ideal s_3_3 s_4_3 s_4_4
  destroy all
  let code = code + 1
end
.endc
.end
