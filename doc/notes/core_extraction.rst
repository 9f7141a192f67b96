Extracted wiring of the drawn core
==================================

The drawn ttd_fine_core lost the schematic's estimated wire loads (10 fF at each switch node, 5 fF at each mid
node) and is judged through its Magic C-only extraction. The first extraction gave 1.034 ps of b3 step error
at tt against the 1 ps of core_step_error, while the same bench on the schematic gave 0.209 ps (bench
``core`` at tt, extracted and schematic).

Cause
-----

Two things move b3, and about half of the shift comes from each.

- The extraction holds each switch as its fingers (40 or 8 devices of 5 um), where the schematic holds one
  device with nf. The kit's nfet_01v8 model does not give the same answer for the two: with every wiring
  capacitor taken out of the extracted netlist, the core bench gives 0.563 ps on b3 and 0.639 ps on b0
  against 0.209 ps and 0.459 ps on the schematic (one-off run at tt, not kept). The same split lowers the
  switch loss: code 0 of the core bench loses 7.78 dB at 4 GHz in that run, 7.86 dB with the wiring, and
  9.40 dB on the schematic.
- B3_DM carried 29.6 fF of wiring and B3_RM, which has no MIM, 0.4 fF. Magic counts the met4 top plate over
  met3 as wiring at 0.084 fF/um2 (its default met4 to met3 overlap) on top of the MIM device itself,
  although the capm plate lies between the two. Under the 16.85 um MIM of B3_DM this is 24 fF, about 4% of
  the MIM. The other 5.8 fF was met4 fringing onto the met3 bottom plate, which was first drawn as the whole
  26 um slot.

Fix
---

Each bottom plate now hugs its MIM (0.2 um of met3 around capm), which took the fringing away. The
met4 over met3 count was first left in and the bits trimmed to it, which hid about 22 fF of MIM on
b3's middle node alone. It is now taken off in the join (below), so that no MIM is sized to it.

Ground strap and isolated p-wells
---------------------------------

VSS was first a 0.8 um met1 bus and a 0.6 um rail along the whole core, about 100 Ohm end to end, which
a C-only extraction shows as ideal. The core now has a met5 ground strap, 11 um wide, along the switch
row and below the MIM slots, so that it lies beside the MIMs and not over them. Every MIM bottom plate
reaches it through its own via stack (a met3 tab, via3, met4 and via4), the shunt sources through via
arrays in met1 to met4 under a met5 tab of the strap at each end of the SPDT, and each COM pad's lower
head through a via stack and a 3.2 um met5 tongue beside the COM pin. A VSS pin sits on the strap at
the axis of each SPDT. The met1 bus and rail stay for the bias and body resistors.

Each SPDT sits in its own isolated p-well (see the note on the switch body). A deep n-well lies under
its devices, and an n-well ring, 1.55 um wide at the top and bottom and 2.05 um at the ends, overlaps the
deep n-well's edge. The p-well inside the ring is 65.87 by 5.8 um and the deep n-well 69.07 by 8.0 um.
Each series device is drawn as eight groups of five fingers. A p-tap 0.41 um wide with one licon column
sits in every gap between groups, 0.27 um from the diffusion on each side (difftap.3), so the gaps are
0.95 um. Further taps sit on the axis, in a 1.25 um gap between the series and shunt devices and beyond
each shunt device, 0.15 um inside the ring. A met2 body bus joins them. From the tap between the series
and shunt devices on one side the bus drops in met3 to a 20 kOhm res_high_po (0.35 by 19.13 um) below
the select lines, whose other end lands on the VSS bus. The SPDT pitch is 76 um, which keeps
neighbouring deep n-wells at least 6.3 um apart, and the core measures 800.0 by 44.5 um (35,571 um2, against
784.0 by 44.5 um with groups of ten in 2 um gaps).

Magic lands the bulk of every device of an SPDT on that SPDT's p-well net (96 fingers each, named
xbN_body_in and xbN_body_out after the join), with the body resistor's end. The taps cost wiring
capacitance on the RF nodes (``signoff extract``, C-only, groups of ten against groups of five):

.. list-table:: Wiring of b0's input SPDT, fF
   :header-rows: 1

   * - Node
     - Groups of ten
     - Groups of five
   * - COM node, in total
     - 112.1
     - 119.0
   * - COM node, to VSS
     - 15.2
     - 16.0
   * - arm end, in total
     - 61.2
     - 68.5
   * - arm end, to VSS
     - 16.7
     - 16.7
   * - p-well net from COM
     - 15.5
     - 20.9
   * - p-well net from each arm end
     - 4.1
     - 11.1
   * - p-well net to VSS
     - 4.2
     - 7.2

The tapped core that came before tied every tap to the met5 strap. Its taps' via stacks lay beside the
end COM strips of each group and gave each COM node 11 fF more to VSS (17.3 fF against 6.0 fF), which
the half links had been lengthened by 27.5 pH to absorb.

Well feed
---------

The deep n-well was first tied to the VDD rail by met2 from the n-tap at each end of its ring. The
p-well couples to it through its junction, so VDD carried RF current. With 1 nH and 0.2 pF on VDD the
line's RMS error at tt went from 0.50 to 21.5 ps in a review run of the extracted line (not kept).
Each deep n-well now floats at RF. The two end taps of its ring are joined by a met2 well line under
the VDD rail, and the line reaches the rail through a feed of eight res_high_po segments in series
(0.35 by 5.3 um each, 50 kOhm with their heads at tt). The segments are drawn as eight resistors in a
block above the VDD rail on the side of the SPDT that faces its bit's middle, so that the kit's
per-instance head and end capacitance are what is built. The schematic core holds the same feed
(ttd_well_feed), and LVS sees each SPDT's well net.

The ring is tapped at its ends only. Taps along its long sides were not drawn, because the arm bus lies
over the top side and the COM bus and gate bar over the bottom side. The well's own resistance to the
taps is about 0.8 kOhm by hand: about 19 kOhm of deep n-well (2.2 kOhm a square over 69.07 by 8.0 um)
and about 21 kOhm of the ring's long sides (950 Ohm a square) in parallel, fed evenly along its length
and tapped at both ends. It is in series with the feed alone, because the p-well's junction and the
deep n-well's own junction to the substrate lie on the same deep n-well.

Both junctions are models, not drawn devices, and they are handled as follows.

.. list-table:: Junctions of one SPDT's wells
   :header-rows: 1

   * - Junction
     - Magic's C-only count
     - In the joined netlist
     - In ttd_spdt_well
   * - p-well to deep n-well (pw2dn)
     - 47.8 fF, linear
     - 128.7 fF, linear (the kit's diode at the drawn size, 1.8 V reverse, tt)
     - the kit's pw2dn diode
   * - deep n-well to substrate (ps2dn)
     - 85.8 fF, linear, with the ring and the well line
     - Magic's 85.8 fF
     - the kit's ps2dn diode

The joined netlist cannot hold the kit's diode. signoff checks the core's own extraction against its
schematic device for device, and no layout device stands for the junction, so a pw2dn instance in the
extraction fails that check and one in the schematic fails LVS. The join therefore replaces Magic's
120 aF per um2 by the kit's small-signal value at the 1.8 V that VDD puts across the junction, which
it computes from the drawn p-well (0.2375 fF per um2 and 0.2653 fF per um from the kit's model, one
ngspice AC run at tt). The value does not follow the supply or the corner, and the junction stays
linear at large signal.

The ``junction`` bench of the studies configuration checks that stand-in. It runs one SPDT with its
wells as ttd_spdt_well holds them (the kit's diodes) beside the same SPDT with the p-well junction as
the 128.7 fF capacitor, each as b4's input SPDT with arm A on, its own driver and its own supply model,
between 50 Ohm ports. It prints the largest difference between the two in loss and in phase over
2 to 4 GHz, and at 3 GHz at the p1db bench's levels (-10 to 15 dBm, each level 20 ns, the phasor over
the last 15 periods).

.. list-table:: Diode against linear junction (``junction``, schematic SPDT, this branch)
   :header-rows: 1

   * - Corner
     - Small signal, dB
     - Small signal, deg
     - -10 to 15 dBm at 3 GHz, dB
     - -10 to 15 dBm at 3 GHz, deg
   * - tt
     - 0.0075
     - 0.0024
     - 0.0073
     - 0.034
   * - slow_cold
     - 0.0083
     - 0.076
     - 0.0035
     - 0.075
   * - fast_hot
     - 0.0020
     - 0.082
     - 0.176 (at 15 dBm)
     - 0.333 (at 15 dBm)

At fast_hot the two part from 12 dBm up (0.046 dB at 12 dBm), where the diode starts to conduct, which
is the junction onset of the note on junction conduction at large input. The bench does resolve the
value: with Magic's 45 fF in place of the kit's value it gives 0.41 degrees at tt (a throwaway run of
the same deck, not kept).

Floating the wells moved the core little: code 0 loses 7.62 dB at 4 GHz against 7.60 dB with the deep
n-well tied to VDD, and core_step_error is 0.268 ps against 0.261 ps (``core`` at tt, joined C-only
netlist, before the via arrays below). The core bench now feeds VDD through the supply model (1 nH and
0.2 pF), which moves code 0 from 8.167 to 8.169 dB (``core`` at tt, C-only, this branch).

Routes
------

Each SPDT's through path first crossed two 1 x 1 um met1 to met4 via stacks and a 1 um met1 COM bus fed
from one end, about 6.3 Ohm by hand against 3.8 Ohm of switch. The COM bus is now met1 under the COM
strips with met2, met3 and met4 2.4 um tall over it, via arrays at every level along both series
devices and its pin at the axis. The arm bus is met1 to met3 over the drains with via arrays, and a
riser of met3 and met4 as wide as the MIM (4 um at most) climbs from its middle to the MIM's top
plate, its met3 stopping 1.5 um short of the MIM as the tabs do.

The arrays along the buses are drawn in blocks of three cuts, split by 0.06 um (0.1 um for via4) more
than the cut spacing. Magic merges cuts closer than its CIF closing distance (0.17 um for via1, 0.2 um
for via2 and via3, 0.8 um for via4) into one contact, and its resistance extraction takes a contact as
one node. With one array along a whole bus, the upper metals of the bus met the met1 only at the COM pin
in the rc netlist, and the current ran along the met1 alone. The blocks cost about 5% of the cuts.

.. list-table:: Through path of one SPDT by hand, Ohm (B0_DS with a 4 um riser, B1_DS with a 2.06 um riser)
   :header-rows: 1

   * - Piece
     - B0_DS
     - B1_DS
   * - COM strips, met1 0.23 um, and their mcons (9.3 Ohm a cut, 13 a strip), 24 strips
     - 0.091
     - 0.091
   * - COM bus vias, about 238 via1 (4.5 Ohm), 384 via2 and 384 via3 (3.41 Ohm) for one side
     - 0.037
     - 0.037
   * - COM bus along one side, 27 um of met1 to met4 fed at the axis, R / 3
     - 0.070
     - 0.070
   * - arm strips and their mcons, 24 strips
     - 0.083
     - 0.083
   * - arm bus vias under the series device
     - 0.050
     - 0.050
   * - arm bus along the series device, met1 to met3 fed at the riser, R / 3
     - 0.048
     - 0.054
   * - riser, met3 and met4 (0.047 Ohm a square each) and its via3
     - 0.056
     - 0.118
   * - met4 above the riser's met3 and half the MIM's top plate to the pin
     - 0.042
     - 0.058
   * - route in all
     - 0.48
     - 0.56
   * - diffusion contacts of the series device, COM and arm sides (below)
     - 1.28
     - 1.28

The COM pads stay at their sizes, to be matched to (Ron + Rroute) / Z0^2.

Diffusion contacts
------------------

The kit's nfet_01v8 defaults to nrd = nrs = 0.14 / w, which its rsh of 89.1 nf / w + 443.5 (461.3 Ohm for
5 um fingers) turns into 12.9 Ohm on each side of a 5 um finger, as if every finger had a contact column
of its own. The drawn strips are shared by two fingers, so every device in ttd_spdt and every joined
device of the extraction now carries nrd and nrs from its drawn strips: 14 licons a strip at Magic's
185 Ohm each, in parallel over the strips of that side, and the diffusion between each gate and its
contact column (120 Ohm a square over 0.145 by 5 um, 3.48 Ohm a finger side). A group of five has 3
strips a side, 5.10 Ohm a side, so each series switch of eight groups has 0.64 Ohm on its COM side and
0.64 Ohm on its arm side. The shunt device has 3.74 Ohm on its drains and 3.08 Ohm on its sources.

The drawn contacts took code 0 of the core from 7.63 to 8.21 dB at 4 GHz and core_step_error from 0.25
to 0.39 ps with groups of ten (``core`` at tt, joined C-only netlist, this branch). With groups of five
code 0 loses 8.17 dB and core_step_error is 0.43 ps, set by b3, which the bits' re-centring takes up.

Rematch with the deep n-well at VDD
-----------------------------------

Floating the bodies took the switches' junction capacitance off the ground side of the arm and COM
nodes. A first trim in the fine chain brought the steps back, but each bit alone then matched to only
-12.7 to -14.3 dB (``bits`` at tt), because the COM pads and arm-end MIMs were still those sized with
the junctions on ground, and the chain and the block runs disagreed by 1 to 3 ps.

Each bit was therefore rematched in its own block run on the joined extraction with the deep n-well at
VDD. A throwaway least-squares search, not kept, scaled the COM pad, the end and middle MIM sides, the
delay and reference coils and the half links of all four bits at once against S11, S22 (both states)
and the step error over 2 to 4 GHz at tt, substituting the sizes into the extracted netlist. The sizes
are in the schematic and in the layout script's tables, which are equal, and the core was drawn and
extracted again with them.

.. list-table:: Rematched sizes
   :header-rows: 1

   * - Bit
     - COM pad, Ohm
     - Delay-arm MIM sides, um
     - Reference-arm MIM sides, um
     - Delay-arm coils, nH
     - Reference-arm coils, nH
     - Half-link coil, nH
   * - b0
     - 600 (was 852)
     - 5.54 (was 4.38)
     - 3.99 (was 2.39)
     - 1.0132 (was 1.5068)
     - 0.8723 (was 1.3641)
     - 0.226 (was 0.4929)
   * - b1
     - 554 (was 462)
     - 2.06 / 11.69 (was 1.76 / 8.24)
     - 2.70 / 8.47 (was 1.14 / 5.55)
     - 0.7165 (was 0.9664)
     - 0.5608 (was 0.7433)
     - 0.2475 (was 0.6159)
   * - b2
     - 537 (was 659)
     - 5.91 / 13.33 (was 4.18 / 10.84)
     - 7.84 / 2.81 (was 5.44 / 2.88)
     - 0.9051 (was 1.1321)
     - 0.5839 (was 0.7364)
     - 0.3371 (was 0.7448)
   * - b3
     - 543
     - 5.75 / 12.94 / 12.94 (was 8.00 / 15.15)
     - 9.14 (was 7.94)
     - 0.8412, three coils (was 1.1292, two)
     - 0.6228 (was 0.5161)
     - 0.4155 (was 0.4092)

The b3 row holds the three-section sizes of the section on b3 flatness below, and its "was" column
the two-section sizes of this rematch. b2's delay coils were later set short of the 0.9051 nH in the
table (see the note on b2 and the cap corners).

.. list-table:: Each bit alone after the rematch (``bits``, extracted core)
   :header-rows: 1

   * - Bit
     - Match tt, dB
     - Match slow_cold, dB
     - Match fast_hot, dB
     - Step error tt, ps
     - Step error slow_cold, ps
     - Step error fast_hot, ps
   * - b0
     - -44.1
     - -35.1
     - -32.4
     - -0.11 to 0.13
     - 0.10 to 0.36
     - -0.31 to -0.10
   * - b1
     - -44.2
     - -30.4
     - -30.7
     - -0.10 to 0.10
     - 0.29 to 0.54
     - -0.47 to -0.33
   * - b2
     - -40.6
     - -27.8
     - -29.0
     - -0.07 to 0.08
     - 0.73 to 0.93
     - -0.85 to -0.78
   * - b3
     - -36.7
     - -26.0
     - -28.5
     - -0.50 to 0.78
     - 1.11 to 2.55
     - -2.09 to -1.07

The b3 delay arm rests on its 8 um end MIMs, the size limit that the search was given, and its two
sections leave a 1.3 ps ripple across the band. The cap corners move each step by about 7%, so b2 moves
+0.9 and -0.85 ps.

.. list-table:: Steps after the rematch, the b2 trim and the coarse bits' re-centring, two-section b3, ps (revision 5c73bf2b5136, extracted core)
   :header-rows: 1

   * - Run
     - b0
     - b1
     - b2
     - b3
   * - ``core`` at tt, fine chain
     - 0.14
     - 0.12
     - 0.17
     - 0.82
   * - ``mismatch`` at tt, line, mean + 3 sigma
     - 0.12
     - 0.11
     - 0.20
     - 0.71
   * - ``mismatch`` at slow_cold
     - 0.36
     - 0.58
     - 0.94
     - 2.52
   * - ``mismatch`` at fast_hot
     - 0.33
     - 0.48
     - 0.93
     - 2.07

core_step_error was then 0.815 ps at tt (``core`` in the core's configuration), set by b3's tilt, which the
third delay section below removed. Right after the rematch,
before the coarse bits were re-centred, the line gave b2 1.26 ps at slow_cold and b3 3.45 ps; the re-centred
coarse bits and the shorter b2 delay coils (note on b2 at the cap corners) brought b2 inside 1 ps at every
corner.

Fingers joined after extraction
-------------------------------

With Magic's netlist as it comes, the whole line's function transient at tt had not finished after the bench's
30 minutes (``function`` at tt, extracted core), because each switch is held as its 40 or 8 fingers and the core
has 768 MOSFETs. A 60 ns slice of the same deck took 70 s with the fingers and 12 s with each finger group
joined into one device (one-off timing runs, not kept).

``make`` therefore builds the core's netlist in two steps. ``signoff extract`` gives Magic's C-only
extraction, and ``layout/merge_fingers.py`` joins the fingers that share gate, bulk, model, length and the
unordered pair of drain and source nets, since Magic names either strip of a finger its drain. A joined
set of 40 fingers is split again into eight devices of five, as the schematic holds each series switch,
because the kit's body network is per instance. Each joined device gets nrd and nrs from its drawn
strips (see the diffusion contacts above). Every net stays as extracted.

The same script takes Magic's met4 over met3 count under each MIM plate off the wiring capacitor between
the MIM's two nets. Magic adds its default met4 to met3 overlap (0.08403 fF per um2) under the met4 top
plate, although the capm plate between the two carries the top-plate net and the cap_mim_m3_1 model
already holds that area. In the present core this is 106.8 fF over the 22 MIMs. It also puts the kit's
pw2dn value in place of Magic's p-well count and the well's resistance in series with each feed (see the
well feed above), and it refuses a res_high_po longer than 40 um, which the kit's model lumps too
coarsely. Both sign-off configurations of the whole line and of the core's C-only row name the joined
netlist as the core's own extraction, and signoff checks it against the schematic and against Magic's
capacitance.

The join changes the delay figures little and the loss more. On one layout of the tapped core at tt, the
line's RMS error was
0.706 ps with the fingers and 0.707 ps joined, and the reference loss 13.36 dB and 14.13 dB (``states``, one-off
comparison on one extraction). The kit's model loses less in a single 5 um finger than in the same width held as
one device with nf, and every other switch of the line (the coarse bits) is held with nf too. Every extracted
figure of the project comes from the joined netlist.

Extracted wiring
----------------

Wiring at the RF nodes of b2 and b3, from the extraction of the core before the trim above. The total
includes 31.7 fF from each arm end to its COM node across the series device's interleaved drain and source
strips, 3.2 fF to the series gate and 0.6 fF to the shunt gate.

.. list-table::
   :header-rows: 1

   * - Node
     - Schematic estimate, fF
     - Extracted to VSS, fF
     - Extracted in total, fF
   * - B2_DS, B2_DE
     - 10
     - 13.0
     - 48.5
   * - B2_RS, B2_RE
     - 10
     - 12.9
     - 48.3
   * - B2_DM
     - 5
     - 13.2
     - 13.2
   * - B2_RM
     - 5
     - 0.5
     - 0.5
   * - B3_DS, B3_DE
     - 10
     - 12.0
     - 47.5
   * - B3_RS, B3_RE
     - 10
     - 13.1
     - 48.5
   * - B3_DM
     - 5
     - 27.3
     - 27.3
   * - B3_RM
     - 5
     - 0.2
     - 0.2
   * - COM nodes (B2_IN to OUT)
     - 10
     - 6.0
     - 78.3

The table above is from the first extraction with the met1 ground. On the present core, with the via
arrays and the taps every five fingers, each COM node carries 119.0 fF in total and 16.0 fF of it to
VSS, each arm end 68.5 fF and 16.7 fF, and the middle nodes lose the overlap count (B3_DM 2.68 fF to
VSS once it is taken off, before the taps).

Resistance extraction
---------------------

``make`` builds the core's rc netlist in two steps, as it does the C-only one. ``signoff extract`` with
layout/extract_rc.toml gives Magic's rc extraction, and layout/rc_contacts.py counts the fingers'
contacts once and as drawn (below). The core's own configuration, signoff/khudel_core_rc.toml,
simulates that netlist with the core bench, and signoff accepts it as the core's own extraction (it
matches the schematic and holds Magic's capacitance). The netlist keeps every finger and Magic's met4
over met3 count under the MIMs, which can't be taken off there, because each finger and plate lands on
its own piece of a net, so the bench's steps are printed and not judged on it. Its one row is code 0's
loss at 4 GHz at tt.

What Magic's netlist counts twice or not as drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We read the resistor trees of Magic's rc extraction (its flat.res.ext and the netlist before signoff's
node reduction) and solved the pin-to-pin resistance of each switch with its fingers shorted (a
throwaway nodal solution, not kept). A strip shared by two fingers comes out right: 3.48 Ohm of
diffusion from each finger to the strip's contact node and 15.8 Ohm from there to the bus, against
15.3 Ohm drawn (14 licons at 185 Ohm, 13 mcons at 9.3 Ohm and about 1.4 Ohm of met1). The 162 Ohm
resistors that hang on each finger terminal in the simulated netlist are signoff's node reduction of
that star, not a count of one contact. Three things are not right, and each is mended.

- The kit's model holds the contacts again. Every finger keeps the kit's default nrd = nrs = 0.14 / w
  (12.9 Ohm a side) on top of Magic's strips. rc_contacts.py sets nrd = nrs = 0 on every finger. On the
  first drawn floated core this took code 0 from 11.18 to 10.71 dB (``core`` at tt, throwaway netlist).
- A strip at the end of a group serves one finger, and Magic joins that finger to the strip's
  diffusion at one point and runs its current along the diffusion (140.7 Ohm a licon pitch) from licon
  to licon, about 93 Ohm in all, although the channel feeds the strip along its whole width.
  rc_contacts.py scales every resistor on such a terminal so that the terminal sees the drawn
  18.8 Ohm (the shared strip's pieces for one finger). It finds the 288 end strips by the resistance
  that their terminals see (89.9 to 93.1 Ohm, against about 6 Ohm on a shared strip) and fails unless
  it finds two for every group. With groups of ten this was worth 0.09 dB.
- A long via array is one contact to Magic, so each bus conducted in its met1 alone. The arrays are
  now drawn in blocks (see the routes above). With groups of ten this took b0's input switch from
  3.39 to 2.21 Ohm pin to pin and code 0 from 10.71 to 9.89 dB (``core`` at tt, nrd = nrs = 0).

On the present core b0's input switch is 2.36 Ohm pin to pin in Magic's netlist and 1.84 Ohm with the
end strips as drawn (b1's 2.47 and 1.95 Ohm), against 1.76 Ohm by hand (0.48 Ohm of route and 1.28 Ohm
of contacts).

The row
~~~~~~~

The row's limit comes from the budgets alone: the C-only loss of the same layout with its drawn
contacts (8.17 dB, ``core`` at tt, joined C-only netlist, this branch) with 0.7 dB for 1 Ohm of route in
each of the eight SPDTs and 0.3 dB for the p-well body and ground pieces, 9.17 dB. The bits will be
re-centred on this core, and the C-only figure in the limit follows them. The present core loses
9.80 dB, so the row is pending. The planted slip, b0's input COM bus in met1 alone with one via at each
level under the pin, takes code 0 to 10.82 dB (``core`` at tt on the rc netlist of the patched copy),
1.01 dB more than the clean core, so the row will catch it once the clean core passes.

Pieces
~~~~~~

We bounded each kind of piece by shorting it in the rc netlist and running the same deck again (a
throwaway script, not kept). A route piece belongs to an RF net (a COM, arm or middle node, with its
strips), a body piece to a p-well net and a ground piece to VSS.

.. list-table:: Code 0 at 4 GHz and the fine steps through the rc netlist (``core`` at tt, this branch)
   :header-rows: 1

   * - Pieces shorted
     - Loss, dB
     - b0, ps
     - b1, ps
     - b2, ps
     - b3, ps
   * - none
     - 9.80
     - 0.17
     - 0.33
     - 0.69
     - 1.74
   * - body
     - 8.87
     - 0.20
     - 0.31
     - 0.62
     - 1.61
   * - ground
     - 9.54
     - 0.18
     - 0.22
     - 0.29
     - 1.01
   * - body and ground
     - 8.60
     - 0.24
     - 0.30
     - 0.34
     - 1.03
   * - route
     - 8.39
     - 0.18
     - 0.27
     - 0.61
     - 1.47
   * - route, body and ground
     - 7.17
     - 0.24
     - 0.24
     - 0.25
     - 0.85

With the routes shorted, the body and ground pieces take 1.21 dB of code 0 and move b2 by 0.36 ps and
b3 by 0.62 ps, against the budget's 0.3 dB and 0.1 ps. The routes with their strips take 1.41 dB. The
drawn contacts alone take 1.05 dB of the C-only core (8.17 dB against 7.12 dB with nrd = nrs = 0), so
the routes' metal takes about 0.36 dB, within the 0.7 dB that 1 Ohm for each SPDT allows.

.. list-table:: Body and ground pieces before and after the taps (``core`` at tt, rc netlist with nrd = nrs = 0 and the via arrays in blocks)
   :header-rows: 1

   * - Layout
     - Body, dB
     - Body and ground, dB
     - The same with the routes shorted, dB
   * - Groups of ten, 2 um tap gaps, shunt tapped on one side
     - 0.79
     - 1.05
     - 1.11
   * - Groups of five, 0.95 um tap gaps, shunt tapped on both sides
     - 0.94
     - 1.21
     - 1.21

The nearer taps did not draw the body pieces down. An AC run at 4 GHz on code 0 (throwaway, not kept)
puts 9.5% of the available power into the body pieces, 4.7% around the series devices and 4.3% around
the shunt devices, almost all of it in the pieces between a finger and its tap. Magic's p-well is
4.4 kOhm a square: 334 Ohm from finger to finger and 751 Ohm from the nearest finger to a tap across a
0.95 um gap. Magic also joins the well to a tap at one point and spreads it over the tap's licons
(585 Ohm each on p-diffusion) through the tap's diffusion, several times the 42 Ohm of its 14 licons
by count.

The p-well is the larger part, and it is physical. Put in series with the bulk of every device of the
joined C-only netlist, a sheet estimate of each group between its two taps (fed evenly) raises code 0
by 0.95 dB for groups of ten (796 Ohm a group, 1926 Ohm for the one-sided shunt) and by 0.85 dB for
groups of five (380 Ohm a group, 464 Ohm for the shunt). To stay within 0.3 dB each group of five
needs about 100 Ohm (0.28 dB), which takes a tap beside about every finger (``core`` at tt, throwaway
netlists, not kept). The loss lies near the top of its curve against the body resistance, which falls
again once the devices' bodies are held apart.

Splitting each SPDT's p-well in four, one well for each series device and each shunt device, each
floated through its own 20 kOhm and each with its share of the junction to the deep n-well, takes
code 0 to 8.06 dB with the same group resistances, below the 8.17 dB of the C-only netlist (the same
throwaway netlists). That is a change of the plan's single well for each SPDT and is not drawn.

The ground pieces take 0.27 dB and move b3 by 0.73 ps. Magic makes the VSS port at one of the eight VSS
labels, the first SPDT's, so in the rc netlist the return current of every far MIM and shunt runs
along the met5 strap to that pin (0.029 Ohm a square, about 2 Ohm end to end). The level above joins
all eight pins. Tying the nodes nearest the other seven pins to the port in Magic's netlist before
signoff's reduction took 0.14 dB and 0.40 ps on b3 off the same run (throwaway, not kept). Listing
VSS as joined in the rc configuration did not change the port.

b3 flatness on the merged line
------------------------------

With two sections per arm b3 kept a 1.2 ps tilt across the band (``states`` at tt, extracted core:
-0.52 ps at 2 GHz, +0.69 ps at 4 GHz), so the line's RMS error was 0.847 ps at tt. Block runs with
substituted sizes (not kept) showed little leverage in the MIM split. A 9 um end MIM on the delay arm,
with the middle MIM trimmed to keep the arm's capacitance, left the tilt at 1.28 ps. Moving the
reference arm's capacitance into a middle MIM made it worse (1.45 ps at 5 um and 1.63 ps at 8 um).

The tilt is the dispersion of the lumped ladders. A constant-k section of delay tau_s has a group delay
of about tau_s (1 + (omega tau_s)^2 / 8), so an arm of N sections gains N tau_s^3 (omega4^2 - omega2^2) / 8
from 2 to 4 GHz. The two 22 ps sections of the delay arm gain about 1.3 ps against 0.45 ps for the single
20 ps section of the reference arm. In the block run the delay state's group delay rose 1.87 ps and the
reference state's 0.57 ps over the band (``bits`` at tt, extracted core).

The delay arm now has three sections. The core carries a third mid slot for the new node B3_DN, which
lengthens the core by 28 um (34,862 um2, ``khudel_core``), and three delay coils lie outside it. We
rematched b3 in its block run at tt with a throwaway Nelder-Mead search (not kept) over the MIM sides,
the coils and the half links, on the drawn and extracted core at every step. The COM pad stayed at 543 Ohm,
because 30 Ohm more moved the match by 0.1 dB and the step by 3 fs.

.. list-table:: b3 block runs (``bits`` at tt, extracted core)
   :header-rows: 1

   * - Design
     - Match, dB
     - Step error, ps
     - Flatness, ps
   * - Two sections, as rematched above
     - -36.3
     - -0.51 to 0.80
     - 1.31
   * - Three 15.4 ps sections, reference arm as it was
     - -29.8
     - -0.09 to 0.39
     - 0.49
   * - Three sections matched, reference arm as it was
     - -33.9
     - -0.15 to 0.39
     - 0.54
   * - Three sections, both arms about 4 ps longer (kept)
     - -33.2
     - -0.08 to 0.23
     - 0.31

The third section took most of the tilt away, but with the reference arm as it was the delay state still
rose 1.04 ps against the reference state's 0.56 ps. The switches, COM nodes and half links add dispersion
of their own that the closed form leaves out, and b0 to b2 show 0.15 to 0.25 ps of tilt in their block runs
for the same reason. The tilt came down only where the arm's impedance fell below 50 Ohm, which cost the
match (-23 dB at 0.3 ps of flatness). Lengthening both arms by about 4 ps instead grows the reference
arm's dispersion faster than the delay arm's, because it has one section against three. The kept b3
has a reference arm of 2 x 0.6228 nH on 9.14 um end MIMs, close to the 9.2 um that the arm slot allows
beside the VDD rail. Its delay coils were then set 0.9 pH short of the search's value so that the line's
b3 sits midway between the cap corners.

b3's new reference delay moved b2 in the line by about +0.05 ps, to 0.994 and 0.899 ps at slow_cold and
fast_hot (``mismatch``, extracted core), 6 fs inside its 1 ps. b2's delay coils were therefore shortened
from 0.901 to 0.8985 nH, which re-centres it.

.. list-table:: The line with three-section b3, ps (extracted core)
   :header-rows: 1

   * - Run
     - b0
     - b1
     - b2
     - b3
   * - ``states`` at tt, flatness (two-section b3)
     - 0.23 (0.23)
     - 0.20 (0.20)
     - 0.09 (0.05)
     - 0.19 (1.20)
   * - ``core`` at tt, fine chain
     - 0.13
     - 0.11
     - 0.21
     - 0.26
   * - ``mismatch`` at tt, 3 sigma
     - 0.12
     - 0.11
     - 0.23
     - 0.12
   * - ``mismatch`` at slow_cold, 3 sigma
     - 0.36
     - 0.56
     - 0.94
     - 1.70
   * - ``mismatch`` at fast_hot, 3 sigma
     - 0.33
     - 0.47
     - 0.95
     - 1.70

The line's RMS error is 0.498 ps at tt (``states``, extracted core), against 0.847 ps with two
sections. At slow_cold and fast_hot it falls from 8.66 to 8.23 ps and from 7.54 to 7.37 ps, where the
cap corner's common scale dominates it. b3 still misses its 1 ps at the cap corners, now by 0.70 ps on
each side, because the step follows the MIM corner by about 7%. Its block-run match at slow_cold fell from -26.0 to -23.4 dB, and it
is -28.7 dB at fast_hot (``bits``, extracted core). b2 sits 0.05 ps further from zero at tt than before
(-0.21 to -0.12 ps in ``states``), which is the price of its re-centring. In the same run b4's step is
0.41 ps flat against 0.35 ps before, just over its 0.4 ps flatness budget, and b5's 0.66 ps against 0.68 ps.
