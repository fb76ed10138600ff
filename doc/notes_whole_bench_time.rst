Whole bench run time
====================

The whole bench took 29.8 minutes of CPU at tt before each clock was loaded
with the synthesised search's clock pins, against 10 minutes for one bench
run. With those loads it is slower still, and it remains over the limit.

Profile
-------

Every figure below is CPU time of one ngspice thread on the schematic at tt,
1.2 V and 27 C, from copies of the bench's own netlist with the run shortened.

.. list-table::
   :header-rows: 1

   * - Run
     - Timepoints
     - CPU time
   * - rings held off, 16 ms, 2 us step limit
     - 8540
     - 209 s
   * - rings on from 50 us, first 70 us, clock loads in place
     - 4464
     - 151 s
   * - the same without the clock loads
     - 4196
     - 20 s
   * - the same without the clock loads, reltol = 1e-3
     - 1764
     - 17 s
   * - the same without the clock loads, trtol = 7
     - 2063
     - 12 s
   * - clock loads in place, reltol = 1e-3 and KLU
     - 1861
     - 92 s
   * - clock loads in place, reltol = 1e-3 and device bypass
     - 2128
     - 111 s
   * - the first 1.2 ms of the bench, clock loads in place
     - not finished
     - over 33 min

The ring window costs nearly all of the time. About half of the timepoints lie
within 50 ns of a clock edge, and at reltol = 1e-4 each fast-ring cycle takes
about 400 of them (165 at reltol = 1e-3). The 32 kit flops of the two clock
loads hold about 900 of the deck's 1100 transistors, so each timepoint costs
about 33 ms with them against 5 ms without. The replica windows are cheap once
the rings stop. KLU and device bypass do not reduce the load time, and
trtol = 7 steps over ring edges.

Changes made
------------

The transient now runs with a 50 us step limit. The ring edges keep the step
far below that while osc_en is high, so the limit only acts on the replica
windows, where the dividers on both clocks show whether the idle flops stay
quiet. reltol is 1e-3 in this bench. The settling band is 0.9 mV and the
switch-over band 1 mV, against a voltage tolerance of about 90 uV at vref.
With the rings held off, the 151.6 ms run of 30 ms windows takes 89 s at ss,
1.0 V, 0 C and 96 s at ff, 1.8 V, 70 C (schematic). Neither divider toggled
there.

What remains
------------

The slow ring must give 20 cycles, so the ring window is about 1 ms at tt and
1.5 ms at ss. At tt that is about 500 fast-ring cycles, which projects to about
45 minutes at reltol = 1e-3 with the clock loads in place. The bench therefore
still breaks the 10-minute rule at every corner, and signoff voids it at
30 minutes. The remaining lever is the cost of each timepoint in the clock
loads, not the replica windows.

Clock loads as clock input stages
---------------------------------

The clock loads were then cut to one whole divider flop a clock and, for the
other clock pins, the two clock inverters that the kit's dfrtp_1 and dfstp_1
put behind their CLK pin, merged into one stage of as many fingers as there
are pins (benches/fixture.spice). A scratch copy of the idle bench at tt,
1.2 V, 27 C (schematic, first 100 us, 50 us of rings) took 386 s with 32
whole flops, 172 s with eight devices a pin, 114 s with the merged stages and
87 s with the former load of one flop and two inverters. In ``signoff run``
the whole bench still ran past 30 minutes at tt and ff, and finished at ss,
1.0 V, 0 C, where the rings are slowest.

Windows by corner
-----------------

The ring window and the replica windows now follow the corner's ``replica``
parameter, and benches/whole_post.py holds the same table. The ring window
ends at 1.55 ms at ss, 0.85 ms at tt and 1.75 ms at ff, and the five replica
windows are 30 ms at ss, 12 ms at tt and 8 ms at ff. The checks are unchanged.
The ff window was first 0.85 ms as well, but with the revised osc_bias the slow
ring runs at 13.75 kHz at ff, 1.8 V, 70 C and gave only 11 cycles there (local
CI run, schematic), so it was lengthened to hold 20.

With these windows ``signoff sim signoff/cumcornerref.toml whole --corner tt
--samples 0`` (schematic, 1.2 V, 27 C) finished in 27 minutes on one thread,
against a time-out before. The ring window held 407 fast-ring and 23 slow-ring
cycles at 509 and 28.8 kHz, and the replica time constants were 0.31 to
0.33 ms, so 3 ms windows would do at tt. At ss, 1.0 V, 0 C the windows are
those of the former bench, and a copy of the netlist with the ss models took
23.5 minutes (1412 s) of CPU. Neither run meets the 10-minute rule, because
the ring window costs nearly all of it.

Tolerances against the ring window
----------------------------------

Every figure below is CPU time of one ngspice thread on a copy of the bench's
netlist at tt, 1.2 V and 27 C (schematic), stopped at 100 us, so the rings run
for 50 us. The reference run takes 5485 timepoints, 1718 of them rejected, and
about seven Newton iterations a timepoint. The fast ring runs at 2.28 us a
cycle, about 190 accepted timepoints and 3.5 s of CPU a cycle.

.. list-table::
   :header-rows: 1

   * - Options added to reltol = 1e-3
     - CPU time
     - Fast period
     - Result
   * - none
     - 80 s
     - 2.28 us
     - reference
   * - vntol = 1e-5
     - 69 s
     - 2.27 us
     - no gain
   * - vntol = 1e-4
     - 89 s
     - 2.27 us
     - no gain
   * - abstol = 1e-10
     - 76 s
     - not measured
     - no gain
   * - abstol = 1e-9, vntol = 1e-4
     - 54 s
     - 3.75 us
     - wrong, the starved stages run on nanoamps
   * - chgtol = 1e-13
     - 35 s
     - 2.81 us
     - wrong, 198 ns clock edges
   * - method = gear
     - 84 s
     - 2.31 us
     - no gain
   * - method = gear, trtol = 7
     - 55 s
     - 2.56 us
     - wrong, 3 ns clock edges
   * - xmu = 0.4 and 0.25
     - 86 s and 77 s
     - 2.39 and 2.52 us
     - no gain

A 70 us copy took 34 s with the whole circuit, 26 s without ref_core and 18 s
without the clock loads, so the sensor and its loads carry the cost and no
tolerance that keeps the ring right lowers it. The 20 slow-ring cycles need
about 300 fast-ring cycles at tt, so the ring window alone costs about 18
minutes of CPU there with today's rings.

At ff, 1.8 V, 70 C the same copy stopped at 56 us took 16 s, and stopped at
80 us it had not finished after 7.5 minutes of CPU, with a fast period of
1.39 us. The time step there collapses once the rings run, which has not been
traced yet.

Dividers
--------

In the same tt copies the divider on clk_fast toggled 57 times for 20 rising
clock edges, and the one on clk_slow 5 times with no clock edge at all. Each
false toggle is a jump of the flop's output in one time step while its clock
sits flat at 0 V, after steps of 40 to 60 ns, as in finding 29 of the design
review. Neither gear nor xmu below 0.5 removed it.

Flop-safe options and the present windows
-----------------------------------------

The bench now runs with method = gear and chgtol = 1e-16, which keep the
divider flops quiet at every corner (doc/notes_divider_integration.rst), and
its sequence starts from the precharge (doc/notes_whole_sequence.rst). The
ring window holds 20 slow-ring cycles with one to three to spare, set from the
present rings' rates, and each corner's windows stand in one place at the top
of benches/whole.sp. The table gives the CPU time of ``signoff sim
signoff/cumcornerref.toml whole --corner C --samples 0`` with its post script
and operating points (schematic, user time of the whole command), with up to
two of these runs and other simulations sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring window
     - Slow ring
     - Replica windows
     - Accepted time points
     - CPU time
   * - tt, 1.2 V, 27 C
     - 0.24 ms
     - 98 kHz
     - 5 x 3 ms
     - 119967
     - 527 s
   * - ss, 1.0 V, 0 C
     - 0.33 ms
     - 76.6 kHz
     - 5 x 30 ms
     - 79954
     - 353 s
   * - ff, 1.8 V, 70 C
     - 0.63 ms
     - 33 kHz
     - 5 x 8 ms
     - 119276
     - 518 s

The ring window still carries nearly all of the time: 95 to 99% of the time
points lie between osc_en rising and 0.8 ms, and each microsecond of rings
costs about 2 s of CPU at tt and 0.8 s at ff. The ff window is long
because the slow ring runs at only 33 kHz at 1.8 V. At the 118.7 kHz that it
gives at ff, 1.2 V, 27 C (doc/notes_count_length.rst), 20 cycles would take
about 0.17 ms.

With the rebuilt rings and the kit cells' extracted capacitance, the whole
bench took 12.9, 13.1 and 11.5 minutes at tt, ss and ff in run I of the README
(one thread a run, eight runs on eight cores). A copy of the tt run stopped at
the end of its ring window (0.6 ms, 26 slow cycles) took 827 s on one thread
with three other runs on the machine, so the ring window, under gear and
chgtol = 1e-16 for the divider flops, is nearly all of it, and the replica
windows cost little. Cutting each ring window to about 21 slow cycles would save
some 15% and leave the runs over 10 minutes; the window and the options stay,
and the overrun is listed (simulation_time). The ripple bench, 9.2 minutes a
run, took 554, 535 and 497 s at tt, ss and ff with its step limit raised from
20 to 50 ns in copies of run I's decks, no faster, so its time goes into the
ripple's 2000 edges and not the step limit; the deck is unchanged.
