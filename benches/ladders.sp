KHUDEL ladders: a 50 ps step from two matched ladders of ttd_coil, delay arm of 10 um MIM squares, reference arm of 1 um or of 10.2 um squares
.include ../circuits/ttd_coil.spice
.include ladders.inc

.param mim_scale = 1
.param mim_shift = 0

.control
* group delay by the phase slope over +-10 MHz at 2, 3 and 4 GHz (points 10, 110 and 210)
set steps = ( 10 110 210 )
set bands = ( 2 3 4 )
set case = corner
sp lin 221 1.9g 4.1g
let ph_d = cph(s_2_1)
let ph_s = cph(s_4_3)
let ph_m = cph(s_6_5)
let slope = 2 * pi * 20e6
let band = 1
foreach point $steps
  let below = $point - 1
  let above = $point + 1
  let tau_d = -1e12 * (ph_d[above] - ph_d[below]) / slope
  let tau_s = -1e12 * (ph_s[above] - ph_s[below]) / slope
  let tau_m = -1e12 * (ph_m[above] - ph_m[below]) / slope
  let step_small = tau_d - tau_s
  let step_matched = tau_d - tau_m
  echo delay_arm_{$case}_{$bands[$&band]}ghz_ps = $&tau_d
  echo step_small_{$case}_{$bands[$&band]}ghz_ps = $&step_small
  echo step_matched_{$case}_{$bands[$&band]}ghz_ps = $&step_matched
  let band = band + 1
end
let loss_d = -db(s_2_1)[210]
let loss_s = -db(s_4_3)[210]
let loss_m = -db(s_6_5)[210]
echo loss_delay_{$case}_4ghz_db = $&loss_d
echo loss_small_{$case}_4ghz_db = $&loss_s
echo loss_matched_{$case}_4ghz_db = $&loss_m
.endc
.end
