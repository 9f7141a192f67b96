KHUDEL driver: output resistance and SEL to SEL_B skew of one ttd_driver loading b5
.include ../circuits/ttd_all.spice

.csparam vddc={vdd}

* OUTPUT RESISTANCE, each output held 100 mV from its rail
vsup_r vdd_r 0 dc {vdd}
vd_r d_r 0 dc {vdd}
xdrv_r d_r sel_r sel_b_r vdd_r 0 ttd_driver
vpull sel_r 0 dc {vdd - 0.1}
vpush sel_b_r 0 dc 0.1

* EDGES, D from 500 Ohm with 100 ps edges into one driver and its b5 bit
vrf src 0 dc 1m sin(1m 0.2 3g 0 0 0)
rsrc src rf_in 50
rload rf_out 0 50
vd ds 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
rd ds d 500
vsup vdd 0 dc {vdd}
xdrv d sel sel_b vdd 0 ttd_driver
xb5 rf_in rf_out sel sel_b vdd 0 ttd_bit_b5

.control
op
let rout_p = 0.1 / abs(i(vpull))
let rout_n = 0.1 / abs(i(vpush))
echo rout_p_ohm = $&rout_p
echo rout_n_ohm = $&rout_n

save d sel sel_b
tran 2p 70n 0 5p
let half = vddc / 2
meas tran t_sel_rise when v(sel)=$&half rise=1
meas tran t_sel_b_fall when v(sel_b)=$&half fall=1
meas tran t_sel_fall when v(sel)=$&half fall=1
meas tran t_sel_b_rise when v(sel_b)=$&half rise=1
let skew_rise = 1e12 * (t_sel_rise - t_sel_b_fall)
let skew_fall = 1e12 * (t_sel_fall - t_sel_b_rise)
echo skew_d_rise_ps = $&skew_rise
echo skew_d_fall_ps = $&skew_fall
.endc
.end
