Subthreshold mirror gain in osc_bias
====================================

The run boost was first a single pfet_01v8 of W = 50 um mirroring a 0.5 um
wide diode, for a nominal gain of 100. In the operating point the boost
carried about the diode current, so vb took milliseconds to move. In weak
inversion the mirror ratio follows the threshold difference between the two
widths rather than W/L.

Every device of the mirrors was then made a unit finger of W = 1 um,
L = 2 um, with the ratios set by mult, and the boost carried 100 times the
reference current (2.9 nA at tt, 1.2 V, 27 C into vb). That bias was replaced
by a gated beta multiplier because it could not start from power-up (see the
note on osc_bias start-up). Its mirror is 1:1 between two equal devices, so
the lesson is kept there too.
