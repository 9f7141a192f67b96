KHUDEL core: S-parameters of codes 0, 1, 2, 4 and 8 through the fine core and its coils
.include ../circuits/ttd_all.spice

.csparam vddc={vdd}

* PORTS
* 1 mV of DC at the input gives every switch a defined drain and source, as in the line benches
vp1 rf_in 0 dc 1m ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* CONTROL PINS, 1 kOhm source
vd0 d0s 0 dc 0
vd1 d1s 0 dc 0
vd2 d2s 0 dc 0
vd3 d3s 0 dc 0
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k

* SUPPLY, 1 nH bond wire and pad
.include supply.inc
vsup board 0 dc {vdd}
xsupply board vdd 0 ttd_supply

* DRIVERS
xdrv0 d0 sel0 sel_b0 vdd 0 ttd_driver
xdrv1 d1 sel1 sel_b1 vdd 0 ttd_driver
xdrv2 d2 sel2 sel_b2 vdd 0 ttd_driver
xdrv3 d3 sel3 sel_b3 vdd 0 ttd_driver

* FINE CORE, its coils joined as in the line
xfine rf_in rf_out sel0 sel_b0 sel1 sel_b1 sel2 sel_b2 sel3 sel_b3 vdd 0 ttd_fine_chain

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 4 8
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  alter vd0 dc = b0 * vddc
  alter vd1 dc = b1 * vddc
  alter vd2 dc = b2 * vddc
  alter vd3 dc = b3 * vddc
  sp lin 83 1.975g 4.025g
  set fname = sp_0{$code}.dat
  wrdata $fname s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
end
.endc
.end
