Count length and ring-bench run time
====================================

Every bench that runs the rings pays for each fast-ring cycle, and a search
counts fast cycles over 16 slow cycles after two synchroniser and two warm-up
cycles. With both rings starved by one 2.5/20 um device a stage, the count was
about 270 at tt, so a start-up run simulated about 400 fast cycles before done
and took 26 minutes of CPU at tt, 1.2 V, 27 C. Several runs of the full
``signoff run`` passed signoff's 30-minute limit, and the whole run took more
than 800 CPU minutes on eight cores.

Cause
-----

Every figure below is CPU time of one ngspice thread on copies of the startup
bench's netlist at tt, 1.2 V, 27 C (schematic), stopped at 130 us, so that the
rings run for 100 us, with six other runs on the same machine.

=================================  ==========  ========  ==========  ========
Copy                               Timepoints  Rejected  Iterations  CPU time
=================================  ==========  ========  ==========  ========
as committed, with divider flops   17455       5523      108477      279 s
clock pins alone                   16326       5392      99616       203 s
pins from sources, no d_cosim      17618       5630      107744      261 s
3 fF on internal clock nodes       18493       6040      110106      239 s
=================================  ==========  ========  ==========  ========

Matrix load takes 83% of the time, about 2 ms an iteration for the deck's
1350 equations. 61% of the accepted time points lie within 20 ns of a clock
edge. The median step there is 1 ns and the fifth percentile 14 ps, set by the
internal nodes of the kit flops and of the clock pins (18 to 30 V/ns) and by
the clock driver's middle node. The logic's events add no time points, and
loading the internal clock nodes did not lengthen the steps. The divider flops
cost a quarter of the run and are read only by the whole bench. ``trtol = 1``
and the default gave the same time points and iterations in these copies.

Fix
---

The slow ring's starving devices are doubled (two 2.5/20 um nfet_01v8 in
parallel a stage). The fast ring is unchanged. In the same copies the slow
period fell from 32.5 us to 10.5 us, so the count falls to about a third and
the search ends three times sooner. The slow ring's frequency rises 3.1 times
for twice the current (8.5 times for four devices, 3.83 us), which points to a
current of about half the single device's that opposes the starving current
in the svt ring at tt. That current was not traced.

The sensor, startup and restart benches now load the clocks with the clock
pins alone, because none of them reads the divider flops. At tt, 1.2 V, 27 C a
sensor run with the divider flops stopped on a time step of 2.5e-18 s at
160 us, and a copy without them finished.

Counts at 1.2 V, 27 C (schematic):

=======  =====  ===========  ==========  ============
Corner   Count  Slow ring    Fast ring   Count closes
=======  =====  ===========  ==========  ============
ss       78     78.1 kHz     381 kHz     0.27 ms
tt       86     95.6 kHz     514 kHz     0.25 ms
ff       94     118.7 kHz    697 kHz     0.21 ms
=======  =====  ===========  ==========  ============

The ss figure is from ``signoff sim signoff/cumcornerref.toml sensor --corner ss
--samples 0 --at vdd=1.2 --at temp=27`` with the divider flops still on the
clocks. The tt and ff figures are from copies of that deck at their corners
with the clock pins alone (the tt copy ran 0.6 ms in 1252 s, the ff copy
0.35 ms in 682 s). The thresholds are 82 and 90, at the geometric means.
Adjacent corners sit 8 counts apart at 1.2 V against 24 to 29 before, so the
count's own quantisation of one cycle is now a quarter of the distance to a
threshold.

What remains
------------

The slow ring slows at 1.8 V. At ff, 1.8 V, 27 C the sensor bench counts 152
with the slow ring at 30.6 kHz and the count window closing 0.68 ms after
osc_en. The whole bench at ff, 1.8 V, 70 C counted 41 slow cycles in a
1.25 ms ring window and 16 in the present 0.7 ms one, so the ring also starts
slowly there, and the bench's cycle check fails at ff. The runs at
1.8 V therefore simulate more fast cycles than those at 1.2 V, and the count's
supply dependence is mostly the slow ring's.

A start-up run at tt, 1.2 V, 27 C now ends in about 12 minutes with eight runs
on the machine (done at 0.28 ms), and the sensor run in about 10 minutes. Each
is still over the 10-minute rule on a loaded machine. In the local CI run the
whole ``signoff run`` took 404 CPU minutes (62 minutes on eight cores), against
812 before the change and a budget of 100. A count of about 30 (four slow-ring devices)
would halve it again, but the search would then select 0.15 ms after reset at
tt, before the precharge has brought VREF to its level at ss, 1.0 V, 0 C.
Cheaper time points need fewer kit-cell nodes on the clock paths or a driver
with fewer stages.
