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
