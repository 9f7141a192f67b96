KHUDEL function: 3 GHz through the whole line while ttd_ctrl loads 0 1 2 4 8 16 32 63 0
.include ../circuits/ttd_all.spice
.include function_stimulus.inc

* RF SOURCE AND LOAD, 50 Ohm
* 1 mV of DC gives every switch a defined drain and source at rest, as in the states bench.
vrf src 0 dc 1m sin(1m 0.2 3g 0 0 0)
rsrc src rf_in 50
rload rf_out 0 50

* CONTROL REGISTER IN ICARUS
* Bridge delays are set to 1 ps because XSPICE defaults to 1 ns.
aadc [sclk sdi le rst_n] [sclk_d sdi_d le_d rst_n_d] pin_adc
actrl [sclk_d sdi_d le_d rst_n_d] [sdo_d d5_d d4_d d3_d d2_d d1_d d0_d] ctrl_cosim
adac [sdo_d d5_d d4_d d3_d d2_d d1_d d0_d] [sdo d5o d4o d3o d2o d1o d0o] ctrl_dac
.model pin_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ttd_ctrl.vvp"] delay=10p)
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* register output pins, 500 Ohm each, and SDO loaded by 10 fF
rd0 d0o d0 500
rd1 d1o d1 500
rd2 d2o d2 500
rd3 d3o d3 500
rd4 d4o d4 500
rd5 d5o d5 500
csdo sdo 0 10f

* SUPPLY, 1 nH bond wire and pad
.include supply.inc
vsup board 0 dc {vdd}
xsupply board vdd 0 ttd_supply

xdut rf_in rf_out d0 d1 d2 d3 d4 d5 vdd 0 ttd_line

.csparam vddc={vdd}

.control
set wr_singlescale
set wr_vecnames
save src rf_out d0 d1 d2 d3 d4 d5 xdut.sel5 xdut.sel_b5
save xdut.xb5.xsw_in.ga xdut.xb5.xsw_in.gb xdut.xb5.xsw_in.ha xdut.xb5.xsw_in.hb
tran 2p 1410n 0 5p
let out = v(rf_out)
wrdata function.dat src out d0 d1 d2 d3 d4 d5

* B5 EDGE ORDER AT THE CHANGE TO CODE 32
* mid-rail crossings after D5 rises, in ns; arm A of each SPDT is the delay arm
let half = vddc / 2
meas tran t_d5 when v(d5)=$&half rise=1 from=980n
meas tran t_sel when v(xdut.sel5)=$&half rise=1 from=980n
meas tran t_sel_b when v(xdut.sel_b5)=$&half fall=1 from=980n
meas tran t_series_on when v(xdut.xb5.xsw_in.ga)=$&half rise=1 from=980n
meas tran t_series_off when v(xdut.xb5.xsw_in.gb)=$&half fall=1 from=980n
meas tran t_shunt_off when v(xdut.xb5.xsw_in.ha)=$&half fall=1 from=980n
meas tran t_shunt_on when v(xdut.xb5.xsw_in.hb)=$&half rise=1 from=980n
let b5_sel_ns = 1e9 * (t_sel - t_d5)
let b5_sel_b_ns = 1e9 * (t_sel_b - t_d5)
let b5_series_on_ns = 1e9 * (t_series_on - t_d5)
let b5_series_off_ns = 1e9 * (t_series_off - t_d5)
let b5_shunt_off_ns = 1e9 * (t_shunt_off - t_d5)
let b5_shunt_on_ns = 1e9 * (t_shunt_on - t_d5)
echo b5_sel_ns = $&b5_sel_ns
echo b5_sel_b_ns = $&b5_sel_b_ns
echo b5_series_on_ns = $&b5_series_on_ns
echo b5_series_off_ns = $&b5_series_off_ns
echo b5_shunt_off_ns = $&b5_shunt_off_ns
echo b5_shunt_on_ns = $&b5_shunt_on_ns
.endc
.end
