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
the VSS rail. B3_DM fell to 27.3 fF and b3's step error to 0.988 ps, so the row is met at tt with 0.012 ps to
spare. No MIM was resized. The finger split and the MIM overlap that Magic counts stay in every extraction,
and b3's sizing must allow for them.

Extracted wiring
----------------

Wiring at the RF nodes of b2 and b3, from the extraction of the GDS that ``make all`` builds. The total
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
