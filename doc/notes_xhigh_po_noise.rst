Rail filter resistor in ngspice
===============================

The body of sky130_fd_pr__res_xhigh_po is a resistor whose value is an
expression of its own terminal voltages. ngspice treats it as a behavioural
element, so it has no thermal noise and ignores its tc1 and tc2. A .noise run
at vddf gives 20 nV/rtHz at 1 Hz, where 3.7 MOhm should give 250 nV/rtHz.

The operating point of vddf is correct at every corner (no false solution),
so the filter is kept. Its noise is taken by hand as 4kTR. Through the
replica's line sensitivity of 0.8 mV/V it reaches vref as about 0.2 nV/rtHz,
which is negligible. The missing temperature coefficient lowers R by about 7%
at 70 C, and RC stays above 16 us.
