b2 at the cap corners
=====================

With both arms matched, b2 missed its step row at slow_cold: 1.026 ps (``mismatch``, mean + 3 sigma of 30
seeds), 0.86 ps of it in b2's own block run (``bits``, slow_cold) and the rest from its neighbours in the line.
The cause is the MIM corner: a matched arm follows half of its capacitance change, and b2's capacitor share of
6.6 ps is mostly MIM, whose squares (2.9 to 11.9 um) move by 13 to 19 % by the kit's formula, while the
switches' own capacitance moves by 4 to 8 % (``spdt_cap``, slow_cold and fast_hot, schematic).

A first lean that only moved capacitance from the delay arm to the reference arm and coil the other way
tilted the step by 0.37 ps across the band at tt, because the two arms then disperse differently. The fix
refits all sizes together on b2's block runs at the three corners, with the step held flat at tt and each
state at -30 dB: the arms now differ by 240 fF of MIM and 0.656 nH of coil, each arm's coils summed (266 fF and
0.583 nH before). b2 is 0.140, 0.897 and 0.861 ps at tt, slow_cold and fast_hot (``mismatch``), flat to
0.05 ps, and the line keeps its return loss and RMS error (``states``, three corners).

On the floated-body switch
--------------------------

After the rematch on the floated-body switch and the coarse bits' re-centring, the whole line gave b2
1.018 ps at slow_cold and 0.851 ps at fast_hot (``mismatch``, extracted core), so b2 missed by 18 fs
and sat 0.08 ps off the centre between the corners. Its delay coils were shortened from 0.9051 to
0.901 nH, which moves the step by -0.09 ps and leaves the match as it was. b2 is now 0.200, 0.937 and
0.932 ps at tt, slow_cold and fast_hot (``mismatch``, extracted core). The margin is 63 fs.

b3's three-section rematch lengthened its reference arm by about 4 ps, and that moved b2 in the line to
0.994 and 0.899 ps at slow_cold and fast_hot (``mismatch``, extracted core). The delay coils were
shortened again to 0.8985 nH, which puts b2 at 0.231, 0.945 and 0.948 ps at tt, slow_cold and fast_hot
(``mismatch``, extracted core). The margin is 52 fs.

A lean like the earlier one was tried in block runs and not kept. Moving 40 fF of MIM per ps of lean
from the delay arm to the reference arm, with the coils moved the other way, cut b2's shift at 2 GHz
by about 0.09 ps per ps of lean at slow_cold but raised it at 4 GHz (0.92 to 0.98 ps at 1 ps of lean),
and took the match at tt from -41 to -34 dB (1 ps) and -28 dB (2 ps) (``bits``-style block runs on the
extracted core with substituted sizes, not kept). A least-squares search over all eight b2 sizes at
the three corners did not beat the matched sizes in the time it was given.
