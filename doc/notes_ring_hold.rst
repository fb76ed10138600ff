Starved source nodes while the rings are off
============================================

While osc_en is low, vb is held at vss and every stage's pull-down is off, so
the node between each stage's switching nfet and its starving device (s1 to
s5) had no DC path. Its voltage was set by leakage, and its charge of about
1 fF a volt lies far below ngspice's charge tolerance, so the solver could
place it almost anywhere.

In ``signoff sim signoff/cumcornerref.toml startup --corner tt --samples 0
--at vdd=1.8 --at temp=27`` (schematic) neither ring produced a clock edge.
The run ran to 2.44 ms with osc_en high and then stopped on a time step of
2.5e-18 s at clk_slow. A scratch copy of that netlist with the ring nodes
saved showed s1, s2 and s5 of the fast ring at 3.8, 1.9 and 2.1 V 0.5 us after
osc_en rose and at 6.2, 5.2 and 5.3 V 1 us after it, against a 1.8 V supply.
The starving devices drained that charge over tens of microseconds, the stages
did not keep one wavefront, and a1 and a2 hung at intermediate levels while
a3 to x stood still. The same netlist at 1.2 V counted normally.

A hold was tried. Each ring made en_b from osc_en with a minimum inverter, and
a 0.42/0.15 um nfet on en_b held every starved source node at vss while the
ring was off. With it the startup run at tt, 1.8 V, 27 C counted and completed
(done at 0.385 ms), and the sensor run at tt, 1.2 V counted 87. The idle bench
then failed at tt, 1.2 V and 1.8 V. Its transient stopped on a time step of
2.5e-18 s at s1 of the fast ring at 250 us, when two replicas' enables fall
with the rings off (``signoff sim signoff/cumcornerref.toml idle --corner tt
--samples 0`` and the same at 1.8 V, and the idle run of the local CI run).
The held node sits at 0 V behind a fully-on device and carries only a few
femtofarads, and the solver could not settle it. A copy of the 1.8 V idle deck
with the hold devices' gates on vss ran through, and one with the hold devices
at L = 1 um crawled at 200 us and did not reach 250 us.

The hold is therefore not in the schematic, and the rings at tt, 1.8 V do not
start in the startup bench. The row select is listed in signoff/pending at
that point in any case. A hold that keeps a defined level without a fully-on
device at zero drain voltage, or a node capacitance that makes the solver's
task well posed, is the next attempt.
