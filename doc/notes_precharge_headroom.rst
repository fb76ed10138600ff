Precharge mirror headroom at ss, 1.0 V, 0 C
===========================================

Failure
-------

With the bias mirror in pfet_01v8 (4/4 um a unit) the cell's current at ss,
0 C was 56.9 nA at 1.0 V against 70.9 nA at 1.2 V, and the level sat 0.54 mV
lower at 1.0 V, where the ff-sized replica's VREF moves by 0.17 mV between
the two supplies (operating points of the leaf, schematic).

Cause
-----

The pfet diode M6 needs about 0.92 V of source-gate voltage at ss, 0 C, so
bias sat at 70 mV and left M9 only 25 mV between drain and source above the
45 mV across R1. Under four kT/q the weak-inversion current of M9 falls, and
with it the loop's current.

Fix
---

The mirror is in pfet_01v8_lvt (8/4 um a unit). At ss, 1.0 V, 0 C bias now
sits at 548 mV and M9 has 489 mV. The level rises by 0.53 mV from 1.0 to
1.8 V at ss, 0 C, against 0.61 mV for the ff-sized replica.
