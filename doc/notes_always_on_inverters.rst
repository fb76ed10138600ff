Always-on inverters
===================

Six inverters stay powered from vdd after calibration: the enable inverter of
each replica (M1 and M2, driving the header gate) and the control inverter of
each tgate (M3 and M4, making sel_b). They were minimum size, W = 0.42 um and
L = 0.15 um. At ff, 1.8 V and 70 C the off pfet of a minimum inverter whose
input is high leaks 1.65 nA, while the off nfet of one whose input is low
leaks 7 pA. After calibration the selected replica's enable and its switch's
sel are high, so two such pfets drew about 3.3 nA, several times the
reference itself.

Both devices of every always-on inverter are now W = 0.42 um and L = 0.5 um.
Each then leaks 2.2 pA with its input high and 4.2 pA with it low, so the six
draw about 20 pA in total. A stack of two L = 0.5 um devices gives 2.2 to
3.0 pA and was not needed. These figures are operating points of a single
inverter (schematic, ff, 1.8 V, 70 C, res and cap low).

The longer channels only slow the inverters, which drive the header gate
(about 2 fF) and the pass pfet's gate. Switching was checked in the whole
circuit with the rings held off (schematic, ss, 1.0 V, 0 C), where every
window of the whole bench reached its own level: 88.91, 79.63 and 71.91 mV for
the ss-, tt- and ff-sized replicas and 79.59 mV for the tt-sized replica
alone with the other two disabled.

osc_bias's enable inverter
--------------------------

osc_bias stays powered after calibration, and its enable inverter (Mi1 to Mi3,
making en_b from osc_en) was also at minimum length. It is now a pfet of
0.42/1 um over two stacked nfets of 0.42/1 um. The idle bench's stretch row
idle_corner at ff, 1.8 V, 70 C reads 16.36 nA in run I of the README (10.18 nA
analog and 6.18 nA of synthesised cells as transistors), against 14.82 nA at
commit ff6d9d0 before the change (9.50 and 5.32 nA, ``signoff sim
signoff/cumcornerref.toml idle --corner ff`` run outside CI at that commit).
The two figures do not isolate the inverter: between the two commits the rings,
the bias and the precharge were rebuilt, which moves the analog part, and the
logic's deck now releases the cells from reset instead of solving an operating
point with rst_n high, which once the kit library was included in the deck
itself left two flops at mid-rail (benches/idle.py).
