KHUDEL test case: ports 3 and 4 of a four-port .sp run, written as the supply bench writes them
* ports 1 and 2: 50 Ohm in series
vp1 a 0 dc 0 ac 1 portnum 1 z0 50
vp2 b 0 dc 0 ac 1 portnum 2 z0 50
r1 a b 50

* ports 3 and 4: 10 Ohm and 1 pF ahead of a matched 100 ps line
vp3 c 0 dc 0 ac 1 portnum 3 z0 50
vp4 e 0 dc 0 ac 1 portnum 4 z0 50
r3 c d 10
c3 d 0 1p
t3 d 0 e 0 z0=50 td=100p

.control
set wr_singlescale
set wr_vecnames
sp lin 3 2.975g 3.025g
wrdata ngspice_pair.dat s_3_3 s_4_3 s_4_4
.endc
.end
