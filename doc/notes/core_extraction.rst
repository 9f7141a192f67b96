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
deep n-well's edge. The p-well inside the ring is 63.94 by 5.8 um and the deep n-well 67.14 by 8.0 um.
Its p-taps (one on the axis, one in each 2 um gap between the four ten-finger groups, one between the
series and shunt devices) are joined by a met2 body bus. From the tap beside the shunt device on one
side the bus drops in met3 to a 20 kOhm res_high_po (0.35 by 19.13 um) below the select lines, whose
other end lands on the VSS bus. The SPDT pitch grew from 70 to 74 um to keep neighbouring deep n-wells
6.3 um apart.

Magic lands the bulk of every device of an SPDT on that SPDT's p-well net (96 fingers each, named
xbN_body_in and xbN_body_out after the join), with the body resistor's end. The body nets pick up
15.5 fF from each COM bus, about 4.1 fF from each arm end and 4.2 fF to VSS (``signoff extract`` of the
present layout).

The tapped core that came before tied every tap to the met5 strap. Its taps' via stacks lay beside the
end COM strips of each group and gave each COM node 11 fF more to VSS (17.3 fF against 6.0 fF), which
the half links had been lengthened by 27.5 pH to absorb.

Well feed
---------

The deep n-well was first tied to the VDD rail by met2 from the n-tap at each end of its ring. The
p-well couples to it through its junction, so VDD carried RF current. With 1 nH and 0.2 pF on VDD the
line's RMS error at tt went from 0.50 to 21.5 ps in a review run of the extracted line (not kept).
Each deep n-well now floats at RF. The two end
taps of its ring are joined by a met2 well line under the VDD rail, and the line reaches the rail
through a feed of eight res_high_po segments in series (0.35 by 5.3 um each, 50 kOhm with their heads
at tt). The segments are drawn as eight resistors in a block above the VDD rail on the side of the
SPDT that faces its bit's middle, so that the kit's per-instance head and end capacitance are what is
built. The schematic core holds the same feed (ttd_well_feed), and LVS sees each SPDT's well net.

The ring is tapped at its ends only. Taps along its long sides were not drawn, because the arm bus lies
over the top side and the COM bus and gate bar over the bottom side. The well's own resistance to the
taps is about 0.8 kOhm by hand: 18.5 kOhm of deep n-well (2.2 kOhm a square over 67.14 by 8.0 um) and
20.8 kOhm of the ring's long sides (950 Ohm a square) in parallel, fed evenly along its length and
tapped at both ends. It is in series with the feed alone, because the p-well's junction and the deep
n-well's own junction to the substrate lie on the same deep n-well.

Both junctions are models, not drawn devices, and they are handled as follows.

.. list-table:: Junctions of one SPDT's wells
   :header-rows: 1

   * - Junction
     - Magic's C-only count
     - Kit model at the drawn size, 1.8 V reverse, tt
     - In the joined netlist
     - In ttd_spdt_well
   * - p-well to deep n-well (pw2dn)
     - 45.5 fF, linear
     - 125.1 fF (194 fF at 0 V)
     - 125.1 fF, linear
     - the kit's pw2dn diode
   * - deep n-well to substrate (ps2dn)
     - 84.4 fF, linear, with the ring and the well line
     - 110 fF
     - Magic's 84.4 fF
     - the kit's ps2dn diode

The joined netlist cannot hold the kit's diode. signoff checks the core's own extraction against its
schematic device for device, and no layout device stands for the junction, so a pw2dn instance in the
extraction fails that check and one in the schematic fails LVS. The join therefore replaces Magic's
120 aF per um2 by the kit's small-signal value at the 1.8 V that VDD puts across the junction, which
it computes from the drawn p-well (0.2375 fF per um2 and 0.2653 fF per um from the kit's model, one
ngspice AC run at tt). The value does not follow the supply or the corner, and the junction stays
linear at large signal.

Floating the wells moved the core little: code 0 loses 7.62 dB at 4 GHz against 7.60 dB with the deep
n-well tied to VDD, and core_step_error is 0.268 ps against 0.261 ps (``core`` at tt, joined C-only
netlist, before the via arrays below).

Routes
------

Each SPDT's through path first crossed two 1 x 1 um met1 to met4 via stacks and a 1 um met1 COM bus fed
from one end, about 6.3 Ohm by hand against 3.8 Ohm of switch. The COM bus is now met1 under the COM
strips with met2, met3 and met4 2.4 um tall over it, a full via array at every level along both series
devices and its pin at the axis. The arm bus is met1 to met3 over the drains with via arrays, and a
riser of met3 and met4 as wide as the MIM (4 um at most) climbs from its middle to the MIM's top
plate, its met3 stopping 1.5 um short of the MIM as the tabs do.

.. list-table:: Through path of one SPDT by hand, Ohm (B0_DS with a 4 um riser, B1_DS with a 2.06 um riser)
   :header-rows: 1

   * - Piece
     - B0_DS
     - B1_DS
   * - COM strips, met1 0.23 um, and their mcons (9.3 Ohm a cut, 13 a strip)
     - 0.091
     - 0.091
   * - COM bus vias, 241 via1 (4.5 Ohm), 384 via2 and 384 via3 (3.41 Ohm) for one side
     - 0.037
     - 0.037
   * - COM bus along one side, 25.8 um of met1 to met4 fed at the axis, R / 3
     - 0.066
     - 0.066
   * - arm strips and their mcons
     - 0.099
     - 0.099
   * - arm bus vias, 231 via1 and 123 via2 under the series device
     - 0.048
     - 0.048
   * - arm bus along the series device, met1 to met3 fed at the riser, R / 3
     - 0.046
     - 0.051
   * - riser, met3 and met4 (0.047 Ohm a square each) and its via3
     - 0.056
     - 0.118
   * - met4 above the riser's met3 and half the MIM's top plate to the pin
     - 0.042
     - 0.058
   * - total
     - 0.485
     - 0.567

On Magic's rc extraction the same paths come to 0.22 and 0.41 Ohm from pin to pin with each finger
taken as a short and Magic's pieces at the fingers' contacts shorted (a throwaway nodal solution of
the rc netlist, not kept), and to 3.39 and 3.57 Ohm with those contact pieces in. The old layout gave
7.9 Ohm in the same way. The COM pads stay at their sizes, to be matched to (Ron + Rroute) / Z0^2 with
Rroute of about 0.5 Ohm.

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
set of 40 fingers is split again into four devices of ten, as the schematic holds each series switch,
because the kit's body network is per instance. Every net stays as extracted.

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
arrays, each COM node carries 112.1 fF in total and 15.2 fF of it to VSS, each arm end 61.2 fF and
16.7 fF, and the middle nodes lose the overlap count (B3_DM 2.68 fF to VSS once it is taken off).

Resistance extraction
---------------------

Magic's "rc" extraction of the present core is simulated in the core's own configuration,
signoff/khudel_core_rc.toml, with the core bench. Its netlist keeps every finger and 10,496 wire
resistors. It also keeps Magic's met4 over met3 count under the MIMs, which can't be taken off there,
because each finger and plate lands on its own piece of a net, so the bench's steps are printed and not
judged on it. Its one row is code 0's loss at 4 GHz at tt.

We bounded each kind of piece by shorting it in the rc netlist and running the same deck again (a
throwaway script, not kept). A route piece belongs to an RF net (a COM, arm or middle node), a body
piece to a p-well net and a ground piece to VSS. Magic's pieces at the fingers' diffusion contacts
(the resistors that reach a source or drain terminal) are counted apart, because the kit's nfet model
already holds that resistance: it gives each side of a 5 um finger rsh x nrd = 12.9 Ohm, close to the
13.2 Ohm of its 14 licons at 185 Ohm each, and Magic adds its own 17 Ohm a strip on top.

.. list-table:: Code 0 at 4 GHz and the fine steps through the rc netlist (``core`` at tt, this branch)
   :header-rows: 1

   * - Pieces shorted
     - Loss, dB
     - b0, ps
     - b1, ps
     - b2, ps
     - b3, ps
   * - none
     - 11.18
     - 0.18
     - 0.32
     - 0.77
     - 1.92
   * - diffusion contacts (COM, arm and shunt sources)
     - 8.63
     - 0.17
     - 0.15
     - 0.42
     - 0.86
   * - route
     - 8.76
     - 0.17
     - 0.28
     - 0.83
     - 1.61
   * - route and ground
     - 8.43
     - 0.17
     - 0.14
     - 0.45
     - 0.83
   * - route and body
     - 7.94
     - 0.20
     - 0.32
     - 0.62
     - 1.54
   * - route, body and ground
     - 7.54
     - 0.21
     - 0.23
     - 0.24
     - 0.83
   * - diffusion contacts and body
     - 7.76
     - 0.21
     - 0.24
     - 0.22
     - 0.86

The C-only joined netlist of the same layout gives 7.63 dB and steps of 0.15, 0.11, 0.19 and 0.25 ps
(``core`` at tt). With every piece shorted the rc netlist loses 0.08 dB less, which is the finger join,
and its b3 sits 0.58 ps further out, which is mostly the MIM overlap count. From the table:

- The diffusion contacts take 2.54 dB: 2.24 dB at the series devices and 0.30 dB at the shunt sources.
  The shunt sources' share also moves b1 to b3 by up to 0.8 ps, through the off arm's ground. These
  pieces repeat the kit's own resistance and are not a property of the routes.
- The routes' metal takes 0.18 dB (route pieces with the contacts shorted against the contacts alone),
  within the 0.7 dB that 1 Ohm for each of the eight SPDTs allows.
- The ground's metal, without the shunt contacts, takes 0.03 dB and moves no step by more than 0.02 ps.
- The p-well body pieces take 0.82 dB and move b2 by about 0.2 ps, against the 0.3 dB and 0.1 ps that
  the budget gives the body and ground pieces together.

The body pieces are physical. Magic gives the p-well 4.4 kOhm a square, and each finger's bulk reaches
its SPDT's body node through 0.9 to 3.5 kOhm of pieces, the first 334 Ohm of them in a piece of each
finger's own.
A sheet estimate of the p-well between a ten-finger group and its two side taps, fed evenly, is about
350 Ohm. Put in series with the bulk of every device of the joined C-only netlist, 350 Ohm raises code 0
from 7.63 to 8.63 dB and 1 kOhm to 8.77 dB, while 30 and 100 Ohm give 7.74 and 7.99 dB (``core`` at tt,
throwaway netlists, not kept). The kit's body network of 50 Ohm resistors per instance stands only for
the well under each device, so the C-only netlist leaves about 1 dB of body loss out of code 0.

Nearer taps do not draw Magic's count down enough. Shorting the pieces of 400 Ohm and more, which
nearer taps would shorten, takes 0.11 dB off, and shorting the smaller ones (each finger's own piece)
alone adds 0.13 dB, so the loss comes with the well as a whole. Bringing each device's body within
about 80 Ohm of a tap (the resistance at which the C-only core loses 0.3 dB more) needs taps every
two or three fingers, which was not tried.

The row's limit is the C-only loss (7.63 dB) with the two budgets (0.7 dB of route and 0.3 dB of body and
ground) and the contacts' 2.54 dB, 11.17 dB in all. The present core gives 11.18 dB, so the row is
pending: the route's spare 0.5 dB does not quite cover the body's excess. The planted slip, b0's input
COM bus in met1 alone with one via at each level under the pin, adds 11.4 Ohm to that SPDT's through
path and takes code 0 to 12.08 dB (``core`` at tt on the rc extraction of the patched copy).

Before the via arrays the rc netlist lost 13.97 dB at 4 GHz against 7.62 dB C-only, and 8.81 dB with
every route piece shorted (``core`` at tt, this branch with the well feed alone).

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
