Restoring stages and the supply dependence of the count
=======================================================

At one supply the present rings count 178 at tt, 1.0 V and 370 at tt, 1.8 V
(27 C), because the L = 4 um restoring inverters of the fast ring switch in
subthreshold at 1.0 V and make up a third of its period. The aim was a period
set by the starving current alone, with the unstarved delay much shorter than
the starved fall in both rings. This is not met yet, and the committed rings
are still the L = 20 um rings with L = 4 um restoring inverters.

Every run below is a scratch transient of osc_bias and both rings from the
10 us supply ramp through 10 ohms, with osc_en rising at 30 us through a kit
buffer, at tt and 27 C, on the schematic with the kit's models. The clock pins
carried 20 fF instead of the kit-cell clock loads, to keep each run short.
The count is estimated as 16 times the ratio of the mean slow period to the
mean fast period after 150 us, because no run reached the full count window.

Attempts
--------

Limited pull-down in every stage. Each restoring inverter and the closing
inverter had a strong pfet_01v8 pull-up and an nfet pull-down in series with a
device of the ring's own flavour at vb, so that every delay in the loop scaled
with the ring's current and the crossbar current was bounded by it. Starving
devices were 10/2 um and limiters 2.5/2 um. At 1.2 V the ring ran with several
pulses at once. a1 stayed near vdd with short dips, r1 toggled 217 times in
9 us, and the clock stayed high. The restored nodes fall as slowly as the
starved ones, so nothing in the loop regenerates and the ring does not keep
one wavefront.

Limited pull-up. Each restoring inverter's pull-up was a pfet_01v8 in series
with a 4.2/0.5 um pfet at a bias vpb, mirrored from eight copies of the bias
diode. vpb settled at 0.35 V at 1.2 V, so the limiter was far stronger than
planned. The fast periods ranged from 0.7 to 2.6 us and the fast ring stopped
by 45 us.

Faster restoring inverters with a load on the starved node. The present
topology was kept, with starving devices of 10/2 um in both rings, restoring
and closing inverters of 0.84/1 um (pfet) and 0.42/1 um (nfet), a
cap_mim_m3_1 of 4.5 x 4.5 um on each starved node, and a buf_2 driving a buf_8
at the output. The bias diode and its four copies were made 10/2 um as well,
so the slow ring's current is the bias current.

======  ==============  ==============  ===============  ==========  =========
Supply  Slow period us  Fast period us  Estimated count  vb settled  CPU time
======  ==============  ==============  ===============  ==========  =========
1.0 V   36.1            3.39            170              329 mV      163 s
1.8 V   29.5            2.20            214              335 mV      180 s
======  ==============  ==============  ===============  ==========  =========

The two supplies differ by 0.23 in ln(count), four times the half gap of
0.055 between corners at L = 2 um (see the note on temperature drift). The
periods were not steady. The fast period varied by up to 8.8 us within one
run at 1.0 V, and the slow period by 40 us at 1.8 V, which points to more than
one wavefront or to missed clock edges through the Schmitt trigger, and was
not resolved. An earlier run of the same ring with 5 x 5 um plates and the
first start-up circuit (0.42/20 um pull-up and pull devices) left vb at 0.65 V
at 1.0 V instead of 0.33 V, with slow and fast periods of 0.48 and 0.53 us, so
the bias can also settle at a wrong operating point with the rings attached.

osc_bias start-up
-----------------

A revised osc_bias was run alone with 3 pF on vb. Its start-up detector
latches its own pull-up off once vb trips it, its start-up pull on the mirror
gate is an nfet of 0.42/8 um behind an enable switch, and the resistor string
is held at vss while osc_en is low. Both 0.42/20 um devices of the first
try failed the kit's BSIM parameter check at ss, 0 C (Pclm not positive), so
the lengths were cut to 8 um.

==========  ========  ==========  ==========  ===========  ==============
Corner      Supply    vb, 40 us   vb, 60 us   vb, 150 us   Supply current
==========  ========  ==========  ==========  ===========  ==============
tt, 27 C    1.0 V     126 mV      343 mV      332 mV       46 nA
tt, 27 C    1.2 V     390 mV      358 mV      335 mV       51 nA
ss, 0 C     1.0 V     45 mV       143 mV      375 mV       32 nA
ss, 0 C     1.8 V     437 mV      407 mV      385 mV       48 nA
ff, 70 C    1.0 V     301 mV      282 mV      261 mV       59 nA
ff, 70 C    1.8 V     327 mV      292 mV      267 mV       76 nA
==========  ========  ==========  ==========  ===========  ==============

The supply current is the mean from 140 to 150 us and includes a mirror leg
of eight bias copies that the third ring attempt did not use. vb still moves
by 20 to 60 mV after 60 us at 1.8 V and rises slowly at ss, 1.0 V, so the start-up
charge current needs a floor that does not collapse at 1.0 V before this bias
can replace the present one.
