* ttd_fine_bit: coils of each fine bit, and one bit with its coils for block runs
* LIN and LOUT are the far ends of the half links, so two bits joined there share one whole link coil.

* B0 COILS
.subckt ttd_fine_coils_b0 LIN IN OUT LOUT DS DE RS RE
xlin LIN IN ttd_coil lc=0.4895n
xlout OUT LOUT ttd_coil lc=0.4895n
xld DS DE ttd_coil lc=1.3552n
xlr RS RE ttd_coil lc=1.3594n
.ends ttd_fine_coils_b0

* B1 COILS
.subckt ttd_fine_coils_b1 LIN IN OUT LOUT DS DM DE RS RM RE
xlin LIN IN ttd_coil lc=0.4767n
xlout OUT LOUT ttd_coil lc=0.4767n
xld1 DS DM ttd_coil lc=0.9022n
xld2 DM DE ttd_coil lc=0.9022n
xlr1 RS RM ttd_coil lc=0.7661n
xlr2 RM RE ttd_coil lc=0.7661n
.ends ttd_fine_coils_b1

* B2 COILS
.subckt ttd_fine_coils_b2 LIN IN OUT LOUT DS DM DE RS RM RE
xlin LIN IN ttd_coil lc=0.6225n
xlout OUT LOUT ttd_coil lc=0.6225n
xld1 DS DM ttd_coil lc=1.0535n
xld2 DM DE ttd_coil lc=1.0535n
xlr1 RS RM ttd_coil lc=0.7256n
xlr2 RM RE ttd_coil lc=0.7256n
.ends ttd_fine_coils_b2

* B3 COILS
.subckt ttd_fine_coils_b3 LIN IN OUT LOUT DS DM DE RS RM RE
xlin LIN IN ttd_coil lc=0.3305n
xlout OUT LOUT ttd_coil lc=0.3305n
xld1 DS DM ttd_coil lc=1.4282n
xld2 DM DE ttd_coil lc=1.4282n
xlr1 RS RM ttd_coil lc=0.85n
xlr2 RM RE ttd_coil lc=0.85n
.ends ttd_fine_coils_b3

* BLOCK-RUN WRAPPERS
.subckt ttd_fine_bit0 IN OUT SEL SEL_B VSS
xcore com_in com_out ds de rs re SEL SEL_B VSS ttd_fine_b0
xcoils IN com_in com_out OUT ds de rs re ttd_fine_coils_b0
.ends ttd_fine_bit0

.subckt ttd_fine_bit1 IN OUT SEL SEL_B VSS
xcore com_in com_out ds dm de rs rm re SEL SEL_B VSS ttd_fine_b1
xcoils IN com_in com_out OUT ds dm de rs rm re ttd_fine_coils_b1
.ends ttd_fine_bit1

.subckt ttd_fine_bit2 IN OUT SEL SEL_B VSS
xcore com_in com_out ds dm de rs rm re SEL SEL_B VSS ttd_fine_b2
xcoils IN com_in com_out OUT ds dm de rs rm re ttd_fine_coils_b2
.ends ttd_fine_bit2

.subckt ttd_fine_bit3 IN OUT SEL SEL_B VSS
xcore com_in com_out ds dm de rs rm re SEL SEL_B VSS ttd_fine_b3
xcoils IN com_in com_out OUT ds dm de rs rm re ttd_fine_coils_b3
.ends ttd_fine_bit3
