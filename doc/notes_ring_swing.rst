Ring swing with an unstarved pull-up
====================================

The first ring was five NMOS-starved inverters with plain pfet_01v8 pull-ups,
the Schmitt trigger hanging on the last node. At tt, 1.2 V and 27 C the clocks
never toggled. The pull-up is far stronger than the starved pull-down, so each
stage switches close to vdd and a node only falls while its input is above that
threshold. With five stages a node falls by about twice vdd minus that
threshold before it is pulled up again, and the last node, slowed further by
the Schmitt input, stayed between 0.4 V and vdd. Seven and nine stages showed
the same shortfall at 1.8 V and irregular counts that point to more than one
wavefront in the ring.

Each starved stage now drives a long-channel restoring inverter (0.42/4). The
nodes between stages swing from rail to rail, the stage delay is the starved
fall of the internal node to the restoring threshold, and the Schmitt trigger
sits on a restored node.
