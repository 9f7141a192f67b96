* PORTS
* 1 mV of DC at the input gives every switch a defined drain and source. At exactly 0 V
* the kit's nfet model picks its mode from rounding noise, and the delay jumps by picoseconds.
vp1 rf_in 0 dc 1m ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* CONTROL PINS, 1 kOhm source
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

* SUPPLY, 1 nH bond wire and pad
.include supply.inc
vsup board 0 dc {vdd}
xsupply board vdd 0 ttd_supply

xdut rf_in rf_out d0 d1 d2 d3 d4 d5 vdd 0 ttd_line
