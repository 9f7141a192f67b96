* SUPPLY MODEL
* The chip's VDD pad reached from the board supply through its bond wire. The wire is taken as
* 1 nH per mm. Its 0.23 Ohm per mm is the 3 GHz resistance of 25 um gold at 27 C (2.5e-8 Ohm m,
* skin depth 1.45 um), an estimate from the wire's size, and scales with the wire. The pad's
* 0.2 pF to VSS is an estimate for the bond pad.
.subckt ttd_supply BOARD VDD VSS lbond=1n
lbond BOARD wire {lbond}
rbond wire VDD {0.23 * lbond / 1n}
cpad VDD VSS 0.2p
.ends ttd_supply
