KHUDEL junction: one SPDT with the kit's well diodes against the same SPDT with linear p-well junctions
.include ../circuits/ttd_spdt.spice
.include ../circuits/ttd_driver.spice

.csparam vddc={vdd}

* SPDT WITH ITS WELLS
* The drawn SPDT's four p-wells over one deep n-well, which floats at RF through its feed. The junctions
* are the kit's diodes in junction_diode and, in junction_linear, the capacitors that the core's joined
* extraction holds in their place: the kit's pw2dn at 1.8 V reverse for each drawn p-well
* (layout/merge_fingers.py), at every corner.
.subckt junction_diode COM A B SEL_A SEL_B VDD VSS rpad=660
xsw COM A B SEL_A SEL_B body_sa body_sb body_ha body_hb VSS ttd_spdt rpad={rpad}
xpwell_sa body_sa dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=137.46 perim=59.0
xpwell_sb body_sb dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=137.46 perim=59.0
xpwell_ha body_ha dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=29.232 perim=21.68
xpwell_hb body_hb dnwell sky130_fd_pr__model__parasitic__diode_pw2dn area=29.232 perim=21.68
xdnwell VSS dnwell sky130_fd_pr__model__parasitic__diode_ps2dn area=505.6 perim=142.4
rwell dnwell taps 800
xfeed taps VDD VSS ttd_well_feed
.ends junction_diode

.subckt junction_linear COM A B SEL_A SEL_B VDD VSS rpad=660
xsw COM A B SEL_A SEL_B body_sa body_sb body_ha body_hb VSS ttd_spdt rpad={rpad}
cpwell_sa body_sa dnwell 48.3f
cpwell_sb body_sb dnwell 48.3f
cpwell_ha body_ha dnwell 12.69f
cpwell_hb body_hb dnwell 12.69f
xdnwell VSS dnwell sky130_fd_pr__model__parasitic__diode_ps2dn area=505.6 perim=142.4
rwell dnwell taps 800
xfeed taps VDD VSS ttd_well_feed
.ends junction_linear

* SUPPLY, 1 nH bond wire and pad for each SPDT's driver and well
.include supply.inc
vsup board 0 dc {vdd}
xsupply_diode board vdd_diode 0 ttd_supply
xsupply_linear board vdd_linear 0 ttd_supply

* ARM A ON, 1 kOhm source
vd dsrc 0 dc {vdd}
rd_diode dsrc d_diode 1k
rd_linear dsrc d_linear 1k
xdrv_diode d_diode sel_diode sel_b_diode vdd_diode 0 ttd_driver
xdrv_linear d_linear sel_linear sel_b_linear vdd_linear 0 ttd_driver

* RF, 50 Ohm source and loads, as b4's input SPDT, where the line compresses first
vrf_diode src_diode 0 dc 1m ac 1 sin(1m 0.2 3g 0 0 0)
rsrc_diode src_diode com_diode 50
xdiode com_diode a_diode b_diode sel_diode sel_b_diode vdd_diode 0 junction_diode rpad=659
rload_a_diode a_diode 0 50
rload_b_diode b_diode 0 50

vrf_linear src_linear 0 dc 1m ac 1 sin(1m 0.2 3g 0 0 0)
rsrc_linear src_linear com_linear 50
xlinear com_linear a_linear b_linear sel_linear sel_b_linear vdd_linear 0 junction_linear rpad=659
rload_a_linear a_linear 0 50
rload_b_linear b_linear 0 50

.control
* SMALL SIGNAL, 2 to 4 GHz
ac lin 81 2g 4g
let ratio = v(a_diode) / v(a_linear)
let loss_db = vecmax(abs(db(ratio)))
let phase_deg = vecmax(abs(ph(ratio))) * 180 / pi
echo junction_small_loss_db = $&loss_db
echo junction_small_phase_deg = $&phase_deg
destroy all

* THE P1DB BENCH'S LEVELS AT 3 GHZ
* available power in dBm; each level runs 20 ns so the gate, bias and well nodes settle, and the
* 3 GHz phasor of each output is taken over the last 15 periods
set worst_loss = 0
set worst_phase = 0
foreach dbm -10 -3 2 6 10 12 13 14 15
  let amplitude = sqrt(0.4 * 10^($dbm / 10))
  alter @vrf_diode[sin] = [ 1m $&amplitude 3g 0 0 0 ]
  alter @vrf_linear[sin] = [ 1m $&amplitude 3g 0 0 0 ]
  tran 2p 20n 0 2p
  linearize v(a_diode) v(a_linear)
  let last = length(time) - 1
  let first = last - 2500
  let window = time[first, last - 1]
  let omega = 2 * pi * 3e9
  let diode = v(a_diode)[first, last - 1]
  let linear = v(a_linear)[first, last - 1]
  let phasor_diode = mean(diode * cos(omega * window)) - j(mean(diode * sin(omega * window)))
  let phasor_linear = mean(linear * cos(omega * window)) - j(mean(linear * sin(omega * window)))
  let level_ratio = phasor_diode / phasor_linear
  let level_loss = abs(db(level_ratio))
  let level_phase = abs(ph(level_ratio)) * 180 / pi
  echo junction level $dbm dBm: $&level_loss dB, $&level_phase deg
  if level_loss > $worst_loss
    set worst_loss = $&level_loss
  end
  if level_phase > $worst_phase
    set worst_phase = $&level_phase
  end
  destroy all
end
echo junction_large_loss_db = $worst_loss
echo junction_large_phase_deg = $worst_phase
.endc
.end
