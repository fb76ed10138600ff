Charge from the precharge's output switch
=========================================

Failure
-------

With the output switch (M36, nfet_01v8, W = 0.42 um, L = 1 um) opened by a
fast fall of close, VREF dropped by 0.60 mV at the cut-off at ss, 1.8 V, 0 C
with code 2 and by 0.21 mV at 1.0 V. The selected replica takes that back with
its own time constant of 4.4 ms, so at 4.5 ms VREF still lay 0.24 mV below its
final value at 1.8 V. Over 30 fixed mismatch seeds at ss, 1.8 V, 0 C the worst
sample kept only 0.067 mV of margin to the 1% band at 4.5 ms and returned into
it at 4.11 ms. These figures come from scratch transients of ref_core alone
(schematic, the cell with both level pairs and a fast cut-off), with the pins
driven through sky130_fd_sc_hd__buf_1 cells from the IP's own vdd, done at
1.0 ms and the chosen replica alone for the 47 us before it.

Cause
-----

M36 holds about C_ox W L (V_GS - V_T), some 4 fC at 1.8 V, in its channel.
When close falls in a few nanoseconds that charge splits between its two
sides, and the half on vref, about 3.4 pF with the selected replica's out node
and the load, moves VREF by about 0.6 mV. At 1.0 V the gate drive and the
charge are a third as large.

Fix
---

close is discharged through M50 in series with M51, a four-unit nfet_01v8
mirror of M8, so it falls in about 30 us at ss, 0 C. While M36 turns off
slowly, vref follows out through it, and the charge goes back into the level
pair. The bias stays up until close is below the switch threshold, because
hold rises only then. Once hold is high, M56 holds close at vss, since M51
stops with the bias.

In the same transients the step at the cut-off is now 0.15 mV at 1.8 V and
0.09 mV at 1.0 V, and the error at 4.5 ms at ss, 1.8 V, 0 C is 0.03 mV. The
falling close also draws a current through the switch's gate capacitance
while it ramps, which offsets vref by about 0.1 mV for those 30 us. The 30
seeds now keep at least 0.26 mV of margin at 4.5 ms at ss and tt, 0 C (see the
note on the start-up precharge).
