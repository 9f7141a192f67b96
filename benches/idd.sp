KHUDEL idd: static control-supply current with ttd_ctrl loading and holding codes 0, 63, 21 and 42
.include ../circuits/ttd_all.spice
.include ../build/synth/ttd_ctrl.spice
.include idd_stimulus.inc

* SUPPLY, 1 nH bond wire and pad
* The register and the line share the pad, so i(vsup) is the whole chip's supply current.
.include supply.inc
vsup board 0 dc {vdd}
xsupply board vdd 0 ttd_supply

* RF PORTS, 50 Ohm
rsrc rf_in 0 50
rload rf_out 0 50

* CONTROL
* The register at transistor level (its synthesised sky130_fd_sc_hd netlist) loads each code
* serially through 1 kOhm sources with 0.5 ns edges, then SCLK stops for 200 ns.
xreg sclk sdi le rst_n sdo d0 d1 d2 d3 d4 d5 vdd 0 ttd_ctrl
xdut rf_in rf_out d0 d1 d2 d3 d4 d5 vdd 0 ttd_line

.control
save i(vsup) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
* The step is held to 50 ps: with ff devices hot the default step control stops on vsup#branch with a
* timestep too small during a load.
tran 0.1n 1380n 0 0.05n

* HELD CODES
* Each hold runs from 100 ns to 200 ns after its latch edge (150, 490, 830 and 1170 ns).
* A D pin more than 10 % of the supply away from its bit stops the run without a figure.
compose latch_ns values 150 490 830 1170
compose codes values 0 63 21 42
let wrong = 0
let checked = 0
let worst = -1
let hold = 0
while hold < 4
  let start = (latch_ns[hold] + 100) * 1e-9
  let stop = (latch_ns[hold] + 200) * 1e-9
  let code = codes[hold]
  let weight = 32
  foreach pin d5 d4 d3 d2 d1 d0
    let expected = 0
    if code >= weight
      let expected = 1
      let code = code - weight
    end
    let level = -1
    let supply = -1
    meas tran level find v($pin) at=$&stop
    meas tran supply find v(vdd) at=$&stop
    if supply < 1
      let wrong = wrong + 1
    end
    if abs(level - expected * supply) > 0.1 * supply
      let wrong = wrong + 1
      echo idd: $pin is $&level V at the end of hold $&hold, expected bit $&expected
    end
    let checked = checked + 1
    let weight = weight / 2
  end
  let current = 1
  meas tran current avg i(vsup) from=$&start to=$&stop
  if current > 0
    let wrong = wrong + 1
    echo idd: no supply current measured in hold $&hold
  end
  if -1e6 * current > worst
    let worst = -1e6 * current
  end
  let hold = hold + 1
end

if wrong = 0 & checked = 24
  echo static_ua = $&worst
else
  echo idd: the register does not hold the loaded codes, so no current is reported
end
.endc
.end
