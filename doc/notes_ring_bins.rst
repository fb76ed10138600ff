Rings starved in the replica's own bins
=======================================

The first rings were starved by 2.5/20 um devices, whose corner shift is a
third of the replica's. At one gate bias, 5 nA a device, 27 C, ln(I_lvt /
I_svt) is 2.38, 2.45 and 2.52 from ss to ff for those devices, against 2.60,
2.84 and 3.08 for an nfet_01v8_lvt of L = 0.5 um and an nfet_01v8 of
L = 0.285 um in 20 um fingers (DC deck of one finger each under the signoff
model header, schematic). The rings were therefore rebuilt around devices in
the tt-sized replica's bins. The same DC deck gives a drain-induced change of
ln(I_lvt / I_svt) of 0.045 at tt and 0.059 at ff from 0.7 to 1.5 V on the
drains, which is more than the supply budget of 0.03, so the starving drains
are cascoded.

Stage
-----

Every stage of both rings is the same, apart from the flavour and finger count
of its starving device.

======  =========================================  ==========================================
Device  Size                                       Role
======  =========================================  ==========================================
Mp      pfet_01v8 24/0.2 um, two fingers           pull-up; trips once its input has fallen
                                                   about 0.6 V below vdd
Mc      nfet_01v8_lvt 2/1 um, gate at vc           cascode; holds the starving drain at 0.13
                                                   to 0.25 V at every supply
Ms      nfet_01v8_lvt 5 x 20/0.5 um (fast ring),   starving device, gate at vb
        nfet_01v8 24 x 20/0.285 um (slow ring)
Mn      nfet_01v8 0.42/0.15 um                     switch below Ms, so the source node's
                                                   charge goes to vss and not to the output
C       cap_mim_m3_1 7 x 7 um to vdd               load; its charge over the trip depth sets
                                                   the fall time
Mh      nfet_01v8 0.42/0.15 um                     holds the starving drain at vss while off
======  =========================================  ==========================================

Only the fall is starved. The fall runs from vdd until the next stage's
pull-up trips, and both the trip depth and the load are referred to vdd, so
the fall time is C times the trip depth over the starving current at every
supply. The nine stages give each node time to fall five trip depths, so every
node reaches vss at 1.8 V and each stage starts its next fall from the same
state. Nine stages give 45 lvt and 216 svt starving fingers a ring, which
keeps the count's mismatch inside its budget.

osc_bias puts vb on five svt starving fingers carrying two copies of its
beta-multiplier current, so vb sets the slow ring's current directly, and vc
on an lvt diode like the cascodes over two svt fingers. A tap stage without a
load follows a9 and drives the Schmitt trigger, buf_2 and the clock driver of
the former rings.

Off state
---------

While osc_en is low, vb and vc are held at vss, a1 is held high, the even
nodes are held low and every starving drain is held at vss. The ring then
starts from a state with one edge in it, at stage 1. No node is left floating,
and the cascode and the starving device are off in series.

Attempts
--------

Every run below is a scratch transient of both rings with vb from an ideal
current into the svt bias diode, at 27 C under the signoff model header
(schematic), except where osc_bias is named. The supply term is the spread of
ln(16 x slow period / fast period) over 1.0, 1.2 and 1.8 V.

=============================================  ================  ==========================================
Ring                                           Supply term (tt)  Cause and next step
=============================================  ================  ==========================================
five stages, nfet MOS loads to vss             0.18              the load's capacitance follows the node's
                                                                 absolute voltage; loads to vdd
five stages, MIM loads to vdd                  0.10              at 1.8 V the nodes stop 0.2 to 0.7 V above
                                                                 vss, so the cascode node and the next
                                                                 switch never reset; more stages
seven stages, pull-ups of L = 0.5 um           0.07              an L = 0.5 um pfet_01v8 carries only 6 nA
                                                                 at a VSG of 0.7 V, so the stage trips near
                                                                 vss, a level referred to vss; L = 0.2 um
nine stages, L = 0.18 um pull-ups, 8 lvt and   0.024 (ss 0.035)  the fast ring's deeper trip leaves its
24 svt fingers a stage                                           cascode short of headroom at ss, 1.0 V;
                                                                 5 and 16 fingers bring the two stage
                                                                 currents within a factor of 5.3
nine stages, 3/0.2 um pull-ups, 5 and 16       0.017 (ss 0.020,  met; the unstarved rise is too slow at
fingers                                        ff 0.018)         ss, 1.0 V, 0 C (below)
nine stages, 24/0.2 um pull-ups, 5 and 24      0.007 (ss 0.014,  met; the slow ring runs 1.33 times faster,
fingers, with osc_bias                         ff 0.009)         so the count falls from 79 to 60 at tt and
                                                                 a search costs a quarter fewer fast cycles
=============================================  ================  ==========================================

The last row is the nine points of doc/count_budget.rst (sensor bench,
``--at vdd=1.0,1.2,1.8 --at temp=27``, schematic): count_exact 47.36 to 48.00
at ss, 59.66 to 60.07 at tt and 74.83 to 75.48 at ff. The 24 svt fingers a stage
also meet the mismatch estimate of about 24 fingers a ring with room to spare.

With osc_bias in the deck, the beta multiplier jumped to a false solution
after 610 us at tt, 1.8 V, with 1e5 V on its resistor string. The
res_xhigh_po model's voltage term turns its resistance negative beyond about
700 V a segment, and the solver can settle there. A diode-connected
0.42/1 um nfet now clamps the top of the string. It carries femtoamps at the
string's 56 mV, and no solution with a high string voltage exists with it. The
same 1 ms run then counted normally.

Unstarved rise
--------------

The part of the period that does not scale with the starving current is the
rise of each node while its pull-up is fully on. It was measured as the delay
from a 10 ps fall of one stage's input to its output crossing 0.4 V, the
switch threshold of the next stage, with the stage's load and the next stage's
input on the output (scratch deck of one fast-ring stage, vb from 10 nA into
the bias diode, schematic).

==========================  ==============  ===============  ==========================
Pull-up and load            ss, 1.0 V, 0 C  tt, 1.2 V, 27 C  nine rises against the fast
                                                             period at ss, 1.0 V, 0 C
==========================  ==============  ===============  ==========================
3/0.2 um, 8 x 8 um MIM      15.6 ns         0.98 ns          1.4% of 10.3 us
24/0.2 um, 7 x 7 um MIM     2.41 ns         not run          0.25% of 8.52 us
==========================  ==============  ===============  ==========================

The fast periods are those of the sensor bench at ss, 1.0 V, 0 C with each
ring (``signoff sim signoff/cumcornerref.toml sensor --corner ss --samples 0
--at vdd=1.0 --at temp=0``). The rings use the 24/0.2 um pull-up. Inside the
ring a node's 10 to 90% rise takes 14 to 19% of the period divided by nine
(sensor bench), because its pull-up's gate is the previous node, which falls
at the starved rate. That part of the rise scales with the starving current
and is not an unstarved phase.
