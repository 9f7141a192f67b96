* ttd_fine_bit: coils of each fine bit, and the four bits on one core with their coils for block runs
* LIN and LOUT are the far ends of the half links, so two bits joined there share one whole link coil.

* B0 COILS
.subckt ttd_fine_coils_b0 LIN IN OUT LOUT DS DE RS RE
xlin LIN IN ttd_coil lc=0.2081n
xlout OUT LOUT ttd_coil lc=0.2081n
xld DS DE ttd_coil lc=1.0345n
xlr RS RE ttd_coil lc=0.8695n
.ends ttd_fine_coils_b0

* B1 COILS
.subckt ttd_fine_coils_b1 LIN IN OUT LOUT DS DM DE RS RM RE
xlin LIN IN ttd_coil lc=0.1686n
xlout OUT LOUT ttd_coil lc=0.1686n
xld1 DS DM ttd_coil lc=0.7347n
xld2 DM DE ttd_coil lc=0.7347n
xlr1 RS RM ttd_coil lc=0.5470n
xlr2 RM RE ttd_coil lc=0.5470n
.ends ttd_fine_coils_b1

* B2 COILS
* delay coils 6.6 pH short of the matched 0.9051 nH to centre b2 between slow_cold and fast_hot
.subckt ttd_fine_coils_b2 LIN IN OUT LOUT DS DM DE RS RM RE
xlin LIN IN ttd_coil lc=0.2262n
xlout OUT LOUT ttd_coil lc=0.2262n
xld1 DS DM ttd_coil lc=0.9390n
xld2 DM DE ttd_coil lc=0.9390n
xlr1 RS RM ttd_coil lc=0.6205n
xlr2 RM RE ttd_coil lc=0.6205n
.ends ttd_fine_coils_b2

* B3 COILS
* delay coils set so that the line's b3 sits centred between the cap corners, 1.70 ps at slow_cold and
* fast_hot (mismatch, extracted core)
.subckt ttd_fine_coils_b3 LIN IN OUT LOUT DS DM DN DE RS RM RE
xlin LIN IN ttd_coil lc=0.2231n
xlout OUT LOUT ttd_coil lc=0.2231n
xld1 DS DM ttd_coil lc=0.8672n
xld2 DM DN ttd_coil lc=0.8672n
xld3 DN DE ttd_coil lc=0.8672n
xlr1 RS RM ttd_coil lc=0.6759n
xlr2 RM RE ttd_coil lc=0.6759n
.ends ttd_fine_coils_b3

* FINE BITS IN LINE
* The core with its coils joined bit to bit, as it sits in the line and in the core's own bench.
.subckt ttd_fine_chain IN OUT SEL0 SEL_B0 SEL1 SEL_B1 SEL2 SEL_B2 SEL3 SEL_B3 VDD VSS
xcore b0_in b0_out b1_in b1_out b2_in b2_out b3_in b3_out
+ b0_ds b0_de b0_rs b0_re
+ b1_ds b1_dm b1_de b1_rs b1_rm b1_re
+ b2_ds b2_dm b2_de b2_rs b2_rm b2_re
+ b3_ds b3_dm b3_dn b3_de b3_rs b3_rm b3_re
+ SEL0 SEL_B0 SEL1 SEL_B1 SEL2 SEL_B2 SEL3 SEL_B3 VDD VSS ttd_fine_core
xcoils0 IN b0_in b0_out j01 b0_ds b0_de b0_rs b0_re ttd_fine_coils_b0
xcoils1 j01 b1_in b1_out j12 b1_ds b1_dm b1_de b1_rs b1_rm b1_re ttd_fine_coils_b1
xcoils2 j12 b2_in b2_out j23 b2_ds b2_dm b2_de b2_rs b2_rm b2_re ttd_fine_coils_b2
xcoils3 j23 b3_in b3_out OUT b3_ds b3_dm b3_dn b3_de b3_rs b3_rm b3_re ttd_fine_coils_b3
.ends ttd_fine_chain

* BLOCK RUNS
* One core with each bit wrapped in its own coils, so that the block runs simulate the core as drawn and
* extracted. The bits share only VSS inside the core.
.subckt ttd_fine_bits IN0 OUT0 IN1 OUT1 IN2 OUT2 IN3 OUT3
+ SEL0 SEL_B0 SEL1 SEL_B1 SEL2 SEL_B2 SEL3 SEL_B3 VDD VSS
xcore b0_in b0_out b1_in b1_out b2_in b2_out b3_in b3_out
+ b0_ds b0_de b0_rs b0_re
+ b1_ds b1_dm b1_de b1_rs b1_rm b1_re
+ b2_ds b2_dm b2_de b2_rs b2_rm b2_re
+ b3_ds b3_dm b3_dn b3_de b3_rs b3_rm b3_re
+ SEL0 SEL_B0 SEL1 SEL_B1 SEL2 SEL_B2 SEL3 SEL_B3 VDD VSS ttd_fine_core
xcoils0 IN0 b0_in b0_out OUT0 b0_ds b0_de b0_rs b0_re ttd_fine_coils_b0
xcoils1 IN1 b1_in b1_out OUT1 b1_ds b1_dm b1_de b1_rs b1_rm b1_re ttd_fine_coils_b1
xcoils2 IN2 b2_in b2_out OUT2 b2_ds b2_dm b2_de b2_rs b2_rm b2_re ttd_fine_coils_b2
xcoils3 IN3 b3_in b3_out OUT3 b3_ds b3_dm b3_dn b3_de b3_rs b3_rm b3_re ttd_fine_coils_b3
.ends ttd_fine_bits
