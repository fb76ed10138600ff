Precharge level in the replica's own svt bin
============================================

Failure
-------

The level pair was first drawn in the ff-sized replica's own bins, an
nfet_01v8_lvt of L = 0.5 um over an nfet_01v8 of L = 0.315 um. At 10 nA and
0 C its level stepped by 6.6 and 6.8 mV from ss to tt to ff, against 8.9 and
9.0 mV for the ff-sized replica's VREF. Centred at ss, it would have left tt
2.3 mV and ff 4.5 mV low (operating points of the pair with a fixed current,
schematic).

Cause
-----

The replica runs at the lvt's zero-VGS current, so the lvt's threshold shift
from corner to corner reaches its VREF through the ratio of the two slope
factors. The biased pair takes the same shift once. The level moves by about
2.5 mV for each e-fold of the pair's current, which puts the two slope
factors about 0.1 apart, enough for the 2 mV a corner step.

Fix
---

A sweep of the pair over lvt lengths of 0.35, 0.5 and 1 um and svt lengths
of 0.15 to 1 um (same widths, 10 nA, 0 C) gave steps of 8.6 and 9.4 mV for an
lvt at 0.5 um over an svt at 0.25 um, the closest to the replica's. M13 is
therefore at L = 0.25 um, and its width centres the level. At 20 nA and
0 C the level then misses the ff-sized replica by -0.7, -1.2 and -1.0 mV at
ss, tt and ff before centring, within 0.5 mV of each other.
