KHUDEL bits: each bit alone as a two-port, with its switches and half links
.include ../circuits/ttd_all.spice

.csparam vddc={vdd}
.csparam points=83
.csparam fstart=1.975e9
.csparam fstop=4.025e9

* SIX BITS BETWEEN 50 OHM PORTS, each through its own driver
.include bits_fixture.inc

* SPDT ALONE, COM from 50 Ohm, both arms into 50 Ohm, arm A on
vsw swf 0 dc 1m ac 1
rsw swf sw_com 50
rsa sw_a 0 50
rsb sw_b 0 50
vdsw dsws 0 dc {vdd}
rdsw dsws dsw 1k
xsupply_sw board vdd_sw 0 ttd_supply
xdecap_sw vdd_sw 0 ttd_decap
xdrvsw dsw sel_sw sel_b_sw vdd_sw 0 ttd_driver
xsw sw_com sw_a sw_b sel_sw sel_b_sw vdd_sw 0 ttd_spdt_well

.control
* insertion to A and isolation to B at 4 GHz
ac lin 3 3.975g 4.025g
let spdt_il = -db(2 * v(sw_a)[1])
let spdt_iso = -db(2 * v(sw_b)[1])
echo spdt_il_4ghz_db = $&spdt_il
echo spdt_iso_4ghz_db = $&spdt_iso
.endc
.end
