* ttd_line: six bits in cascade, link coils and drivers
* Order b4 b0 b1 b2 b3 b5, so the long coarse arms face the 50 Ohm ports and not another junction.
* Each link is two half coils, one owned by each bit, so the block runs see exactly the line's links.

.subckt ttd_line RF_IN RF_OUT D0 D1 D2 D3 D4 D5 VDD VSS
* COARSE BITS
xb4 RF_IN j40 sel4 sel_b4 VDD VSS ttd_bit_b4
xb5 j35 RF_OUT sel5 sel_b5 VDD VSS ttd_bit_b5

* FINE BITS, the drawn core and its coils
xfine j40 j35 sel0 sel_b0 sel1 sel_b1 sel2 sel_b2 sel3 sel_b3 VDD VSS ttd_fine_chain

* DRIVERS AND THEIR SUPPLY DECOUPLING
xdecap VDD VSS ttd_decap
xdrv0 D0 sel0 sel_b0 VDD VSS ttd_driver
xdrv1 D1 sel1 sel_b1 VDD VSS ttd_driver
xdrv2 D2 sel2 sel_b2 VDD VSS ttd_driver
xdrv3 D3 sel3 sel_b3 VDD VSS ttd_driver
xdrv4 D4 sel4 sel_b4 VDD VSS ttd_driver
xdrv5 D5 sel5 sel_b5 VDD VSS ttd_driver
.ends ttd_line
