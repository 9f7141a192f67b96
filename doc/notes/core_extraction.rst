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

Each bottom plate now hugs its MIM (0.2 um of met3 around capm), and a met3 tab beside the arm route ties it to
the VSS rail. B3_DM fell to 27.3 fF and b3's step error to 0.988 ps, which met the row with 0.012 ps to spare.
The MIM overlap that Magic counts stays in every extraction, so the fine bits were then trimmed on the
extracted core and not on the schematic.

Trim on the extracted core
--------------------------

Each fine bit was refitted in its block run (``bits`` at tt through the extracted core) by scaling its
delay-arm MIMs, its reference-arm MIMs and its half-link coils, with the coils of both arms kept, so that its
step is centred at tt and its match is kept. The fit was a throwaway least-squares script around the bits deck
and is not kept. b3's mid MIM was then moved by 1% so that its step sits midway between slow_cold and fast_hot
(``mismatch`` at both). The resulting sides and link coils are in the schematic and in the layout script's
MIM table, which are equal.

.. list-table:: Trimmed sizes
   :header-rows: 1

   * - Bit
     - Delay-arm MIM sides, um
     - Reference-arm MIM sides, um
     - Half-link coil, nH
   * - b0
     - 5.59 (was 5.69)
     - 2.1 (unchanged)
     - 0.4895 (unchanged)
   * - b1
     - 1.99 / 9.32 (was 2.13 / 9.97)
     - 1.08 / 5.27 (was 1.24 / 6.05)
     - 0.5394 (was 0.4767)
   * - b2
     - 4.44 / 11.53 (was 4.59 / 11.93)
     - 5.18 / 2.74 (was 5.41 / 2.86)
     - 0.7166 (was 0.6225)
   * - b3
     - 3.58 / 16.17 (was 3.76 / 16.85)
     - 4.31 (was 4.95)
     - 0.3884 (was 0.3305)

The longer half links absorb the 31.7 fF that each off arm end couples to its COM node across the series
device's strips. b0 could not be brought back to its schematic match with these sizes: its match is
-23.3 dB at tt and -20.3 dB at slow_cold (``bits``, extracted), against the -28 and -24 dB of the per-bit
budget. A higher delay-arm impedance reaches -29 dB at tt but tilts its single-section step by more than
0.5 ps over the band, so the flat step was kept. The line's return loss stays at 21.5 dB or more at every
corner (``states``).

Fingers joined after extraction
-------------------------------

With Magic's netlist as it comes, the whole line's function transient at tt had not finished after the bench's
30 minutes (``function`` at tt, extracted core), because each switch is held as its 40 or 8 fingers and the core
has 768 MOSFETs. A 60 ns slice of the same deck took 70 s with the fingers and 12 s with each finger group
joined into one device (one-off timing runs, not kept).

``make`` therefore builds the core's netlist in two steps. ``signoff extract`` gives Magic's C-only extraction,
and ``layout/merge_fingers.py`` joins the fingers that share drain, gate, source, bulk, model and length into
one device with nf, w, ad, as, pd and ps summed. The two orientations of an interleaved switch stay two devices
of 20 fingers, and every capacitor and net stays as extracted. Both sign-off configurations name the joined
netlist as the core's own extraction, and signoff checks it against the schematic and against Magic's
capacitance.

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
