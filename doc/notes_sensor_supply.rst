Supply dependence of the count
==============================

With the first osc_bias, at 27 C the count 16 f_fast / f_slow was 112 at ss,
1.0 V, 176 at tt, 1.2 V and 326 at ff, 1.8 V, so the three corners separate.
At one supply the order was reversed and the spread was smaller: 205 at ss, 176 at tt and 131 at ff, all at
1.2 V. The corner counts are therefore set mostly by the supply, through the
parts of the period that are not starved (restoring inverters and the
switches), and not by the threshold difference alone.

With the beta-multiplier bias the counts at the corner supplies are 163 at ss,
1.0 V, 270 at tt, 1.2 V and 376 at ff, 1.8 V (sensor bench at 27 C,
schematic), which set the thresholds at 210 and 319. The counts of the three
corners at one supply have not been run with that bias. This is open. A search with these thresholds picks the right replica only at
the three corner supplies. The unstarved share of the period must be made
small, or the count corrected for supply, before the sensor can be used across
the supply range.
