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

Ground strap and body taps
--------------------------

VSS was first a 0.8 um met1 bus and a 0.6 um rail along the whole core, about 100 Ohm end to end, which
a C-only extraction shows as ideal. The core now has a met5 ground strap, 11 um wide, along the switch
row and below the MIM slots, so that it lies beside the MIMs and not over them. Every substrate tap,
every shunt source strap and every MIM bottom plate reaches it through its own via stack (the plates by
a met3 tab, via3, met4 and via4), and a VSS pin sits on it at the axis of each SPDT. The met1 bus and
rail stay for the bias and COM pad resistors, which carry no RF return.

Each series switch is four groups of ten fingers with a tap in each 2 um gap (see the note on switch body
resistance). The taps' via stacks lie beside the end COM strips of each group, so each COM node carries
about 11 fF more to VSS than before (17.3 fF against 6.0 fF), and every half link of the fine bits was
lengthened by 27.5 pH to absorb it.

Trim on the extracted core
--------------------------

The fine bits were trimmed on the joined extraction, without the MIM overlap count, in their block runs
(``bits`` at tt, extracted core). Each bit's delay-arm MIM areas and delay-arm coils were scaled together,
which keeps its arms matched, until its step error was centred over the band. b2 and b3 were then moved
up by 0.35% and 0.2% so that they sit between slow_cold and fast_hot (``mismatch`` at both). The sides
are in the schematic and in the layout script's MIM table, which are equal; the throwaway trim script is
not kept.

.. list-table:: Trimmed sizes
   :header-rows: 1

   * - Bit
     - Delay-arm MIM sides, um
     - Delay-arm coils, nH
     - Half-link coil, nH
   * - b0
     - 5.62 (was 5.59)
     - 1.3694 (was 1.3552)
     - 0.5170 (was 0.4895)
   * - b1
     - 1.99 / 9.34 (was 1.99 / 9.32)
     - 0.9062 (was 0.9022)
     - 0.5669 (was 0.5394)
   * - b2
     - 4.46 / 11.57 (was 4.44 / 11.53)
     - 1.0624 (was 1.0535)
     - 0.7441 (was 0.7166)
   * - b3
     - 3.60 / 16.26 (was 3.58 / 16.17)
     - 1.4431 (was 1.4282)
     - 0.4159 (was 0.3884)

The reference arms are unchanged. In their block runs at tt the four steps are centred within 0.13 ps
and flat to 0.09 ps (b1) to 0.28 ps (b3), and the matches are -21.3, -31.9, -26.7 and -25.9 dB (b0 to
b3, ``bits`` at tt, extracted core). b0 stays short of the per-bit budget of -28 dB, as before.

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
already holds that area. In the present core this is 63.8 fF over the 21 MIMs. Both sign-off
configurations name the joined netlist as the core's own extraction, and signoff checks it against the
schematic and against Magic's capacitance.

The join changes the delay figures little and the loss more. On the same layout at tt, the line's RMS error was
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

Magic's "rc" extraction was tried once on the core with the met5 strap (``signoff extract`` with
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
