* ttd_all: every KHUDEL circuit, for benches that run the whole line
.include ttd_spdt.spice
.include ttd_coil.spice
.include ttd_driver.spice
.include ttd_decap.spice
.include ttd_fine_core.spice
.include ttd_fine_bit.spice
.include ttd_bit_coarse.spice
.include ttd_line.spice
