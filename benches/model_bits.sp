KHUDEL model bits: each bit alone as a two-port at 3 GHz and 3 GHz +- 25 MHz

.csparam vddc={vdd}
.csparam points=3
.csparam fstart=2.975e9
.csparam fstop=3.025e9

* SIX BITS BETWEEN 50 OHM PORTS, each through its own driver
.include bits_fixture.inc
.end
