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
row and below the MIM slots, so that it lies beside the MIMs and not over them. Every shunt source strap
and every MIM bottom plate reaches it through its own via stack (the plates by a met3 tab, via3, met4 and
via4), and a VSS pin sits on it at the axis of each SPDT. The met1 bus and rail stay for the bias, COM
pad and body resistors, which carry no RF return.

Each SPDT sits in its own isolated p-well (see the note on the switch body). A deep n-well lies under
its devices, and an n-well ring, 1.55 um wide at the top and bottom and 2.05 um at the ends, overlaps the
deep n-well's edge. Each end of the ring carries an n-tap between the shunt device and the VSS strap,
which rises in met2 to a 0.8 um met2 VDD rail along the core (y = 10.2 to 11.0 um, under the MIM tabs),
so the deep n-well is held at VDD. A VDD pin sits on the rail at the axis of each SPDT.
The p-well inside the ring is 63.94 by 5.8 um. Its p-taps (one on the axis, one in each 2 um gap between
the four ten-finger groups, one between the series and shunt devices) are joined by a met2 body bus,
which drops in met3 to a 20 kOhm res_high_po (0.35 by 19.13 um) below the select lines, whose other end
lands on the VSS bus. The SPDT pitch grew from 70 to 74 um to keep neighbouring deep n-wells 6.3 um apart.

Magic lands the bulk of every device of an SPDT on that SPDT's p-well net (96 fingers each, named
xbN_body_in and xbN_body_out after the join), with the body resistor's end. Its C-only extraction keeps
the p-well to deep n-well capacitance (defaultoverlap pwell/dnwell, 120 aF/um2) as the wiring capacitor
from the body net to VDD, 45.4 fF for each SPDT, and 5.2 fF more goes from the body net to VSS. The
body nets also pick up 13.9 fF from each COM bus and about 3.3 fF from each arm end. The arm bus and
COM bus, which cross the ring, carry 1.6 and 2.4 fF to VDD (``signoff extract`` of the present layout).

The tapped core that came before tied every tap to the met5 strap. Its taps' via stacks lay beside the
end COM strips of each group and gave each COM node 11 fF more to VSS (17.3 fF against 6.0 fF), which
the half links had been lengthened by 27.5 pH to absorb.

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
already holds that area. In the present core this is 56.9 fF over the 21 MIMs. Both sign-off
configurations name the joined netlist as the core's own extraction, and signoff checks it against the
schematic and against Magic's capacitance.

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

The table above is from the first extraction with the met1 ground. On the core with the met5 strap and
the taps, each COM node carries 90.4 fF in total and 17.3 fF of it to VSS, each arm end about 50 fF and
15 fF, and the middle nodes lose the overlap count (B3_DM 3.4 fF to VSS once it is taken off).

Resistance extraction
---------------------

Magic's "rc" extraction was tried once on the tapped core with the met5 strap (``signoff extract`` with
parasitics = "rc" in a copy of the extraction configuration). It gave 19,699 wire resistors, 13,213 of
them over 1 kOhm, and 9,500 of those on pieces of VSS. Its netlist keeps every finger and can't be
joined, because each finger lands on its own piece of a net, and the MIM overlap count can't be taken off
for the same reason. It does simulate: the core bench at tt gives these figures against the joined C-only
netlist of the same layout.

.. list-table::
   :header-rows: 1

   * - Figure (``core`` at tt)
     - C-only, joined
     - "rc", fingers, overlap counted
   * - code 0 loss at 4 GHz, dB
     - 8.39
     - 15.57
   * - b2 step error, ps
     - 0.20
     - 0.71
   * - b3 step error, ps
     - 0.65
     - 1.82

The C-only column is the run before the last trim of b2 and b3 (0.2% and 0.35% of MIM area). About
0.56 ps of the b3 figure is the overlap count. The 7.2 dB of extra loss is not a ground return through
metal, which is now met5: most of the large resistors lie in the VSS pieces of the taps and the
substrate. The "rc" netlist is therefore not used for sign-off, and the loss it shows is a bound for the
same question that the switch body note leaves open.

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
