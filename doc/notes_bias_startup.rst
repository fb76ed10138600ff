osc_bias start-up from power-up
===============================

The first osc_bias took its reference from the zero-VGS current of an
nfet_01v8_lvt (about 28 pA at tt, 27 C and 6 pA at ss, 0 C) and mirrored it up
while osc_en was high. During the supply ramp the gate capacitance of the
pfet_01v8 mirrors pulled the diode node up with vdd, which turned every
mirror off, and the picoamp reference alone then had to discharge that node.
In a transient from a 10 us ramp, vb was still 0.09 V at tt, 27 C and 0.12 V
at ss, 0 C, 2 ms after the ramp, against 0.45 V settled.

The reference is now a subthreshold beta multiplier that runs only while
osc_en is high, with I = n kT/q ln 4 / R and R of 9 MOhm of res_xhigh_po
(about 5 nA). A detector pulls the mirror gate low through a weak nfet until
vb is within about 80 mV of its level, and osc_en low pulls the mirror gate to
vdd and vb to vss, so nothing is drawn while the sensor is off. In a
transient from the 10 us ramp with osc_en rising at 30 us (scratch deck of
the bias with both rings, schematic), vb reached 397 mV at 40 us and stayed
within 384 to 393 mV at tt, 1.2 V, 27 C. At ss, 1.0 V, 0 C the weak detector
is slower, and vb was 325 mV at 100 us and 412 mV at 400 us, which is not
settled before the count starts there.
