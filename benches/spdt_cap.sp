KHUDEL spdt_cap: the own capacitance of one ttd_spdt_well at COM and at each arm, arm A on
.include ../circuits/ttd_spdt.spice

.csparam vddc={vdd}

* One node is driven at a time and the other two are held at AC ground, so each figure is the
* capacitance of that node to everything else, junctions, overlap and channel together.
vcom com 0 dc 1m ac 0
va a 0 dc 0 ac 0
vb b 0 dc 0 ac 0
vsa sel_a 0 dc {vdd}
vsb sel_b 0 dc 0
vsup vdd 0 dc {vdd}
xsw com a b sel_a sel_b vdd 0 ttd_spdt_well rpad=660

.control
let omega = 2 * pi * 1e9
foreach node com a b
  alter vcom acmag = 0
  alter va acmag = 0
  alter vb acmag = 0
  alter v$node acmag = 1
  ac lin 1 1g 1g
  let farads = imag(-i(v$node)) / omega
  let femto = 1e15 * farads
  echo spdt_{$node}_ff = $&femto
end
.endc
.end
