* Every ladder sits between its own pair of 50 Ohm ports. Ladder d is the delay arm of both steps,
* ladder s (small squares) the reference arm that follows the cap corner as far in ps as d does,
* ladder m (matched squares) the reference arm built as today's arms are.
* Each MIM side is written through mim_scale and mim_shift, which the ladders_split bench moves so that
* Ca alone or dw alone changes at the kit's typical centre (0.15 um of dw); 1 and 0 leave the sizes.

.subckt mim_1um_x9 A VSS
xc1 A VSS sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xc2 A VSS sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xc3 A VSS sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xc4 A VSS sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xc5 A VSS sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xc6 A VSS sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xc7 A VSS sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xc8 A VSS sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xc9 A VSS sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
.ends mim_1um_x9

* PORTS
vp1 d_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 d_out 0 dc 0 ac 1 portnum 2 z0 50
vp3 s_in 0 dc 0 ac 1 portnum 3 z0 50
vp4 s_out 0 dc 0 ac 1 portnum 4 z0 50
vp5 m_in 0 dc 0 ac 1 portnum 5 z0 50
vp6 m_out 0 dc 0 ac 1 portnum 6 z0 50

* DELAY LADDER, 9 sections of 0.5151 nH and 206 fF, about 92.7 ps
xld1 d_in d1 ttd_coil lc=0.5151n
xld2 d1 d2 ttd_coil lc=0.5151n
xld3 d2 d3 ttd_coil lc=0.5151n
xld4 d3 d4 ttd_coil lc=0.5151n
xld5 d4 d5 ttd_coil lc=0.5151n
xld6 d5 d6 ttd_coil lc=0.5151n
xld7 d6 d7 ttd_coil lc=0.5151n
xld8 d7 d8 ttd_coil lc=0.5151n
xld9 d8 d_out ttd_coil lc=0.5151n
* half-capacitance ends of 10 x 4.85 um
xcd_in d_in 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(4.85+0.15+mim_shift)-0.15}
xcd_out d_out 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(4.85+0.15+mim_shift)-0.15}
xcd1 d1 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(10+0.15+mim_shift)-0.15}
xcd2 d2 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(10+0.15+mim_shift)-0.15}
xcd3 d3 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(10+0.15+mim_shift)-0.15}
xcd4 d4 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(10+0.15+mim_shift)-0.15}
xcd5 d5 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(10+0.15+mim_shift)-0.15}
xcd6 d6 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(10+0.15+mim_shift)-0.15}
xcd7 d7 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(10+0.15+mim_shift)-0.15}
xcd8 d8 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10+0.15+mim_shift)-0.15} l={mim_scale*(10+0.15+mim_shift)-0.15}

* SMALL-SQUARE REFERENCE, 4 sections of 0.5355 nH and 81 squares (214.2 fF), about 42.8 ps
xls1 s_in s1 ttd_coil lc=0.5355n
xls2 s1 s2 ttd_coil lc=0.5355n
xls3 s2 s3 ttd_coil lc=0.5355n
xls4 s3 s_out ttd_coil lc=0.5355n
* ends of 40 squares (105.8 fF)
xcs_in_1 s_in 0 mim_1um_x9
xcs_in_2 s_in 0 mim_1um_x9
xcs_in_3 s_in 0 mim_1um_x9
xcs_in_4 s_in 0 mim_1um_x9
xcs_in_single1 s_in 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xcs_in_single2 s_in 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xcs_in_single3 s_in 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xcs_in_single4 s_in 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xcs_out_1 s_out 0 mim_1um_x9
xcs_out_2 s_out 0 mim_1um_x9
xcs_out_3 s_out 0 mim_1um_x9
xcs_out_4 s_out 0 mim_1um_x9
xcs_out_single1 s_out 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xcs_out_single2 s_out 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xcs_out_single3 s_out 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xcs_out_single4 s_out 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(1+0.15+mim_shift)-0.15} l={mim_scale*(1+0.15+mim_shift)-0.15}
xcs1_1 s1 0 mim_1um_x9
xcs1_2 s1 0 mim_1um_x9
xcs1_3 s1 0 mim_1um_x9
xcs1_4 s1 0 mim_1um_x9
xcs1_5 s1 0 mim_1um_x9
xcs1_6 s1 0 mim_1um_x9
xcs1_7 s1 0 mim_1um_x9
xcs1_8 s1 0 mim_1um_x9
xcs1_9 s1 0 mim_1um_x9
xcs2_1 s2 0 mim_1um_x9
xcs2_2 s2 0 mim_1um_x9
xcs2_3 s2 0 mim_1um_x9
xcs2_4 s2 0 mim_1um_x9
xcs2_5 s2 0 mim_1um_x9
xcs2_6 s2 0 mim_1um_x9
xcs2_7 s2 0 mim_1um_x9
xcs2_8 s2 0 mim_1um_x9
xcs2_9 s2 0 mim_1um_x9
xcs3_1 s3 0 mim_1um_x9
xcs3_2 s3 0 mim_1um_x9
xcs3_3 s3 0 mim_1um_x9
xcs3_4 s3 0 mim_1um_x9
xcs3_5 s3 0 mim_1um_x9
xcs3_6 s3 0 mim_1um_x9
xcs3_7 s3 0 mim_1um_x9
xcs3_8 s3 0 mim_1um_x9
xcs3_9 s3 0 mim_1um_x9

* MATCHED-SQUARE REFERENCE, 4 sections of 0.5355 nH and 10.2 um squares (214.2 fF)
xlm1 m_in m1 ttd_coil lc=0.5355n
xlm2 m1 m2 ttd_coil lc=0.5355n
xlm3 m2 m3 ttd_coil lc=0.5355n
xlm4 m3 m_out ttd_coil lc=0.5355n
xcm_in m_in 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10.2+0.15+mim_shift)-0.15} l={mim_scale*(5.05+0.15+mim_shift)-0.15}
xcm_out m_out 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10.2+0.15+mim_shift)-0.15} l={mim_scale*(5.05+0.15+mim_shift)-0.15}
xcm1 m1 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10.2+0.15+mim_shift)-0.15} l={mim_scale*(10.2+0.15+mim_shift)-0.15}
xcm2 m2 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10.2+0.15+mim_shift)-0.15} l={mim_scale*(10.2+0.15+mim_shift)-0.15}
xcm3 m3 0 sky130_fd_pr__cap_mim_m3_1 w={mim_scale*(10.2+0.15+mim_shift)-0.15} l={mim_scale*(10.2+0.15+mim_shift)-0.15}
