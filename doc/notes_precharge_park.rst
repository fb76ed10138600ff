Disabled replicas running beside vref
=====================================

Failure
-------

The startup bench at ss, 1.0 V, 0 C (``signoff sim
signoff/cumcornerref.toml startup --corner ss --samples 0 --at vdd=1.0 --at
temp=0 -j 1``, schematic, commit 2f6dcc1) picked code 1 and was done at
1.056 ms. VREF lay within 0.02 mV of the held-pin operating point (79.290 mV)
at 1.1 ms, then rose and ended the 22 ms run at 79.480 mV, still 0.190 mV
above it. The post requires 0.1 mV there, so it gave no settling time.

Cause
-----

A disabled replica's header opens, but its top node keeps about vddf on the
stack lvt's drain capacitance, and the replica runs on that charge for
hundreds of milliseconds. In a scratch transient of ref_core alone (schematic,
same pins and timing as the bench) the ss- and ff-sized replicas' out nodes
were at 88.0 and 70.9 mV at 20 ms and their top nodes at 0.69 and 0.67 V,
where the operating point puts the out nodes at 14 and 8 mV. Their switches
leak into those nodes from vref, and at ss, 0 C the selected replica carries
only about 20 pA, so the 0.15 pA that the difference makes moves VREF by
0.19 mV. The transient would reach the operating point only once the top
nodes had drained.

Fix
---

Once hold is high, the precharge holds the stack node of every disabled
replica at vss through two series nfets (M59 and M60 for the ss-sized
replica, gated by en_ss_b and hold). The pair lvt then discharges the out node,
and the stack lvt the top node. The enable, not the select, decides, because
a replica that is enabled and not selected (in the whole bench) must stay
warm for its switch-over. In a search the enables and selects are equal
whenever pre_en is low.

In the scratch transient the disabled out nodes fall below 2 mV by 5 ms, and
VREF ends the 22 ms run 0.029 mV above the operating point. The held-pin
operating point itself moves by -0.06 mV at ss, 1.0 V, 0 C (79.235 mV with
code 1), from the parked out nodes and the added drain on the selected stack
node.
