KHUDEL p1db: 3 GHz input compression in code 63, 50 Ohm source
.include ../circuits/ttd_all.spice

.csparam vddc={vdd}

* RF SOURCE AND LOAD, 50 Ohm
vrf src 0 dc 1m sin(1m 0.2 3g 0 0 0)
rsrc src rf_in 50
rload rf_out 0 50

* CODE 63, 1 kOhm source
vd dsrc 0 dc {vdd}
rd0 dsrc d0 1k
rd1 dsrc d1 1k
rd2 dsrc d2 1k
rd3 dsrc d3 1k
rd4 dsrc d4 1k
rd5 dsrc d5 1k

* SUPPLY, 1 nH bond wire and pad
.include supply.inc
vsup board 0 dc {vdd}
xsupply board vdd 0 ttd_supply

xdut rf_in rf_out d0 d1 d2 d3 d4 d5 vdd 0 ttd_line

.control
set wr_singlescale
set wr_vecnames
* JUNCTION CURRENTS OF B4'S INPUT SPDT
* BSIM4's ibd and ibs are the drain- and source-to-body diode currents, forward positive, and id
* of the well diode less its capcur is the floated p-well's junction to its floated deep n-well, since
* ngspice's diode id includes the charging current of the junction capacitance. The post takes
* the highest input power whose peak stays below 10 uA as the maximum input.
save src rf_out
save @m.xdut.xb4.xsw_in.xfets.xms_a1.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_a1.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_a2.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_a2.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_a3.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_a3.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_a4.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_a4.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_a5.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_a5.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_a6.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_a6.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_a7.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_a7.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_a8.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_a8.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_b1.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_b1.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_b2.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_b2.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_b3.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_b3.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_b4.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_b4.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_b5.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_b5.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_b6.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_b6.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_b7.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_b7.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xms_b8.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xms_b8.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xmh_a.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xmh_a.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdut.xb4.xsw_in.xfets.xmh_b.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xb4.xsw_in.xfets.xmh_b.msky130_fd_pr__nfet_01v8[ibs]
save @d.xdut.xb4.xsw_in.xpwell.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xdut.xb4.xsw_in.xpwell.dsky130_fd_pr__model__parasitic__diode_pw2dn[capcur]
let index = 0
* available power in dBm; each level runs 20 ns so the gate and bias nodes settle
* The sweep stops at 15 dBm: at 16 dBm the transient fails to converge at tt (timestep too small in
* b5's driver), and the line compresses 0.84 dB at 15 dBm there (p1db, tt, extracted core), so a
* corner that has not reached 1 dB by 15 dBm reports 15 dBm as a lower bound (p1db_compressed = 0).
foreach dbm -10 -3 2 6 10 12 13 14 15
  let amplitude = sqrt(0.4 * 10^($dbm / 10))
  alter @vrf[sin] = [ 1m $&amplitude 3g 0 0 0 ]
  tran 2p 20n 0 2p
  let out = v(rf_out)
  let series_a1_drain = @m.xdut.xb4.xsw_in.xfets.xms_a1.msky130_fd_pr__nfet_01v8[ibd]
  let series_a1_source = @m.xdut.xb4.xsw_in.xfets.xms_a1.msky130_fd_pr__nfet_01v8[ibs]
  let series_a2_drain = @m.xdut.xb4.xsw_in.xfets.xms_a2.msky130_fd_pr__nfet_01v8[ibd]
  let series_a2_source = @m.xdut.xb4.xsw_in.xfets.xms_a2.msky130_fd_pr__nfet_01v8[ibs]
  let series_a3_drain = @m.xdut.xb4.xsw_in.xfets.xms_a3.msky130_fd_pr__nfet_01v8[ibd]
  let series_a3_source = @m.xdut.xb4.xsw_in.xfets.xms_a3.msky130_fd_pr__nfet_01v8[ibs]
  let series_a4_drain = @m.xdut.xb4.xsw_in.xfets.xms_a4.msky130_fd_pr__nfet_01v8[ibd]
  let series_a4_source = @m.xdut.xb4.xsw_in.xfets.xms_a4.msky130_fd_pr__nfet_01v8[ibs]
  let series_a5_drain = @m.xdut.xb4.xsw_in.xfets.xms_a5.msky130_fd_pr__nfet_01v8[ibd]
  let series_a5_source = @m.xdut.xb4.xsw_in.xfets.xms_a5.msky130_fd_pr__nfet_01v8[ibs]
  let series_a6_drain = @m.xdut.xb4.xsw_in.xfets.xms_a6.msky130_fd_pr__nfet_01v8[ibd]
  let series_a6_source = @m.xdut.xb4.xsw_in.xfets.xms_a6.msky130_fd_pr__nfet_01v8[ibs]
  let series_a7_drain = @m.xdut.xb4.xsw_in.xfets.xms_a7.msky130_fd_pr__nfet_01v8[ibd]
  let series_a7_source = @m.xdut.xb4.xsw_in.xfets.xms_a7.msky130_fd_pr__nfet_01v8[ibs]
  let series_a8_drain = @m.xdut.xb4.xsw_in.xfets.xms_a8.msky130_fd_pr__nfet_01v8[ibd]
  let series_a8_source = @m.xdut.xb4.xsw_in.xfets.xms_a8.msky130_fd_pr__nfet_01v8[ibs]
  let series_b1_drain = @m.xdut.xb4.xsw_in.xfets.xms_b1.msky130_fd_pr__nfet_01v8[ibd]
  let series_b1_source = @m.xdut.xb4.xsw_in.xfets.xms_b1.msky130_fd_pr__nfet_01v8[ibs]
  let series_b2_drain = @m.xdut.xb4.xsw_in.xfets.xms_b2.msky130_fd_pr__nfet_01v8[ibd]
  let series_b2_source = @m.xdut.xb4.xsw_in.xfets.xms_b2.msky130_fd_pr__nfet_01v8[ibs]
  let series_b3_drain = @m.xdut.xb4.xsw_in.xfets.xms_b3.msky130_fd_pr__nfet_01v8[ibd]
  let series_b3_source = @m.xdut.xb4.xsw_in.xfets.xms_b3.msky130_fd_pr__nfet_01v8[ibs]
  let series_b4_drain = @m.xdut.xb4.xsw_in.xfets.xms_b4.msky130_fd_pr__nfet_01v8[ibd]
  let series_b4_source = @m.xdut.xb4.xsw_in.xfets.xms_b4.msky130_fd_pr__nfet_01v8[ibs]
  let series_b5_drain = @m.xdut.xb4.xsw_in.xfets.xms_b5.msky130_fd_pr__nfet_01v8[ibd]
  let series_b5_source = @m.xdut.xb4.xsw_in.xfets.xms_b5.msky130_fd_pr__nfet_01v8[ibs]
  let series_b6_drain = @m.xdut.xb4.xsw_in.xfets.xms_b6.msky130_fd_pr__nfet_01v8[ibd]
  let series_b6_source = @m.xdut.xb4.xsw_in.xfets.xms_b6.msky130_fd_pr__nfet_01v8[ibs]
  let series_b7_drain = @m.xdut.xb4.xsw_in.xfets.xms_b7.msky130_fd_pr__nfet_01v8[ibd]
  let series_b7_source = @m.xdut.xb4.xsw_in.xfets.xms_b7.msky130_fd_pr__nfet_01v8[ibs]
  let series_b8_drain = @m.xdut.xb4.xsw_in.xfets.xms_b8.msky130_fd_pr__nfet_01v8[ibd]
  let series_b8_source = @m.xdut.xb4.xsw_in.xfets.xms_b8.msky130_fd_pr__nfet_01v8[ibs]
  let shunt_a_drain = @m.xdut.xb4.xsw_in.xfets.xmh_a.msky130_fd_pr__nfet_01v8[ibd]
  let shunt_a_source = @m.xdut.xb4.xsw_in.xfets.xmh_a.msky130_fd_pr__nfet_01v8[ibs]
  let shunt_b_drain = @m.xdut.xb4.xsw_in.xfets.xmh_b.msky130_fd_pr__nfet_01v8[ibd]
  let shunt_b_source = @m.xdut.xb4.xsw_in.xfets.xmh_b.msky130_fd_pr__nfet_01v8[ibs]
  let well = @d.xdut.xb4.xsw_in.xpwell.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] - @d.xdut.xb4.xsw_in.xpwell.dsky130_fd_pr__model__parasitic__diode_pw2dn[capcur]
  if index < 10
    set fname = p1db_0{$&index}.dat
  else
    set fname = p1db_{$&index}.dat
  end
  wrdata $fname src out series_a1_drain series_a1_source series_a2_drain series_a2_source series_a3_drain series_a3_source series_a4_drain series_a4_source series_a5_drain series_a5_source series_a6_drain series_a6_source series_a7_drain series_a7_source series_a8_drain series_a8_source series_b1_drain series_b1_source series_b2_drain series_b2_source series_b3_drain series_b3_source series_b4_drain series_b4_source series_b5_drain series_b5_source series_b6_drain series_b6_source series_b7_drain series_b7_source series_b8_drain series_b8_source shunt_a_drain shunt_a_source shunt_b_drain shunt_b_source well
  destroy all
  let index = index + 1
end
.endc
.end
