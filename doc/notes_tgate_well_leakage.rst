Switch well leakage
===================

With the pass pfet's n-well tied to vdd, every tgate pushed about 1.1 pA
into vref from each p+ junction, reverse-biased by 1.1 V, at any
temperature. Three switches gave about 10% of the replica current at 0 C,
which raised VREF by 1.6 mV at the cold end. The tt replica's TC rose from
44 to 288 ppm/C and its line sensitivity from 0.83 to 1.26 %/V.

The pass pfet's well is now tied to the b terminal (vref), so its junctions
have no bias and leak under 0.2 pA at 70 C. The well then adds its own
capacitance to vss on vref, which layout must keep small, and vdd no longer
reaches vref through it.
