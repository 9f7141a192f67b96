b1 with two sections per arm
============================

b1 was first sized like b0, with one pi-section in each arm. One section per arm puts the cut-off of the
delay arm close enough to 4 GHz that its delay rises over the band faster than the reference arm's, as for b3,
and the step rippled by more than the 0.2 ps flatness budget of a fine bit. That figure came from a sizing
script that is not kept, so it is not quoted here.

Fix: b1 and b2 use two sections per arm (b3 now has three on its delay arm against one on its reference
arm). In their block runs b1 was then flat to 0.014 ps and b2 to 0.010 ps, and in the line to 0.06 and
0.27 ps (``bits`` and ``states``, tt, schematic, the first line).
