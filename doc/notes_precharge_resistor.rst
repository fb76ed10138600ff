Precharge resistor string on a false solution
=============================================

Failure
-------

With R1 drawn as ten 100 um segments of res_xhigh_po_0p35, one of 30
mismatch seeds (seed 12) at ss, 1.8 V, 0 C gave VREF 15.2 mV above its final
value at selection, and 5.8 mV above it at 6 ms. The precharge drew 77 uA
through the whole search. The transient's initial solution, at zero supply,
held the inner nodes of the string at -514 V to -3600 V and +1013 V, and
bias at -0.83 V, so every mirror leg was fully on once the supply rose
(scratch start-up of ref_core, schematic).

Cause
-----

The inner nodes of a res_xhigh_po string connect to nothing but the
segments, and at zero supply every device around the loop is off, so the
operating point can settle on one of the resistor model's false solutions.
The note on vb overshoot records the same jump in osc_bias.

Fix
---

R1 is one segment of 1000 um, which leaves no inner node. None of the 120
seeded start-ups (seeds 1 to 30 at ss and tt, 1.0 and 1.8 V, 0 C) and none
of the 27 nominal ones at the three corners and 0, 27 and 70 C showed it.
