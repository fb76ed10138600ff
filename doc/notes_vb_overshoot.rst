vb overshoot at the start of a search
=====================================

In the startup bench at tt, 1.2 V, 27 C (``signoff run``, schematic, with the
clock loads of the synthesised search and the default relative tolerance),
vb rose to 0.87 V within 1 us of osc_en, against about 0.45 V settled. Both
rings then ran at the same 4 MHz, set by their unstarved stages, and the search
went through WARM, COUNT and SELECT in 6 us. It latched code 0 from a count
near 16 and raised done at 36 us. A scratch copy of the same deck, run for
80 us with vb saved, showed vb at 0.69 V 0.5 us after osc_en and 0.89 V at
5 us.

The likely cause is the start-up detector of osc_bias. Its pull on the mirror gate
stays on until vb trips it, and the charge that it dumps into the vb gate
capacitance overshoots the level. The same deck at 1.0 V started normally
(done at 0.88 ms) and the earlier runs at tt with lighter clock loads did too,
so the overshoot depends on the conditions at the osc_en edge. Whether it is a
marginal start-up of the circuit or an effect of the time steps there has not
been separated.

The fix belongs to the bias. The revised osc_bias of the note on restoring
stages limits the start-up charge and latches its detector off once started,
and it was run alone only. Until it is in the sensor, the startup rows at tt,
1.2 V count a search that never measured the process.
