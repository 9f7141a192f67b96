KHUDEL supply_sweep: all 64 codes over 2 to 4 GHz with VDD through bond wires of 0 to 2 nH and with an ideal VDD
.include ../circuits/ttd_all.spice
.include supply.inc

.csparam vddc={vdd}

* Three copies of the line in one deck, each between its own pair of ports, so that all see the
* same codes and corner. Each takes the code through its own 1 kOhm from shared ideal sources,
* which keep the lines apart. The line without a bond wire has its pad on the board supply, so it
* shows the bench's own floor. The bond wire of the third line is changed between runs, because
* seven copies in one deck did not finish their first operating point in 15 minutes.

.subckt coded_line RF_IN RF_OUT D0S D1S D2S D3S D4S D5S VDD
rd0 D0S d0 1k
rd1 D1S d1 1k
rd2 D2S d2 1k
rd3 D3S d3 1k
rd4 D4S d4 1k
rd5 D5S d5 1k
xline RF_IN RF_OUT d0 d1 d2 d3 d4 d5 VDD 0 ttd_line
.ends coded_line

* CODE SOURCES AND BOARD SUPPLY
vd0 d0s 0 dc 0
vd1 d1s 0 dc 0
vd2 d2s 0 dc 0
vd3 d3s 0 dc 0
vd4 d4s 0 dc 0
vd5 d5s 0 dc 0
vsup board 0 dc {vdd}

* IDEAL SUPPLY, PORTS 1 AND 2
* 1 mV of DC at each input gives every switch a defined mode, as in the states bench.
vp1 in_ideal 0 dc 1m ac 1 portnum 1 z0 50
vp2 out_ideal 0 dc 0 ac 1 portnum 2 z0 50
vsup_ideal vdd_ideal 0 dc {vdd}
xideal in_ideal out_ideal d0s d1s d2s d3s d4s d5s vdd_ideal coded_line

* NO BOND WIRE, PORTS 3 AND 4
vp3 in_bare 0 dc 1m ac 1 portnum 3 z0 50
vp4 out_bare 0 dc 0 ac 1 portnum 4 z0 50
cpad_bare board 0 0.2p
xbare in_bare out_bare d0s d1s d2s d3s d4s d5s board coded_line

* BOND WIRE OF 0.25 TO 2 NH, PORTS 5 AND 6
vp5 in_wire 0 dc 1m ac 1 portnum 5 z0 50
vp6 out_wire 0 dc 0 ac 1 portnum 6 z0 50
xsupply_wire board vdd_wire 0 ttd_supply lbond=1n
xwire in_wire out_wire d0s d1s d2s d3s d4s d5s vdd_wire coded_line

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
  * the underscore keeps the number a string, so that its leading zero stays
  if code < 10
    set number = _0{$&code}
  else
    set number = _{$&code}
  end
  let first = 1
  * bond wire in pH, its resistance scaled as in the supply model
  foreach picohenries 250 500 1000 1500 2000
    let henries = $picohenries * 1e-12
    let ohms = 0.23 * $picohenries / 1000
    alter l.xsupply_wire.lbond = $&henries
    alter r.xsupply_wire.rbond = $&ohms
    sp lin 83 1.975g 4.025g
    if first = 1
      wrdata ideal{$number}.dat s_1_1 s_2_1 s_2_2
      wrdata bond_0ph{$number}.dat s_3_3 s_4_3 s_4_4
    end
    wrdata bond_{$picohenries}ph{$number}.dat s_5_5 s_6_5 s_6_6
    destroy all
    let first = 0
  end
  let code = code + 1
end
.endc
.end
