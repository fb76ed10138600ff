Ring output driver and divider toggles
======================================

Each ring drove its clock from the Schmitt node sh through one buf_2. Into the
real clock load of the synthesised search (clock_load_fast and
clock_load_slow in the benches' fixture) the whole bench at ss, 1.0 V, 0 C
gave 10 to 90% edges of 9.8 ns on clk_fast and 12.5 ns on clk_slow, against
1.5 ns. The toggle dividers on both clocks also missed or added toggles.

Clock edges
-----------

At 1.0 V and 0 C the hvt pull-ups of the kit cells are barely on, so the
rising edge is set by the width of the last pull-up. The table gives the
rising and falling edges into clock_load_slow and 5 fF of wire from a 150 ns
input ramp, which is about the Schmitt output's own edge there (scratch deck of
kit cells alone, ss, 1.0 V, 0 C, schematic, reltol = 1e-4, trtol = 1, 50 ps
step limit).

.. list-table::
   :header-rows: 1

   * - Driver
     - Rise (ns)
     - Fall (ns)
   * - buf_2
     - 11.5
     - 3.0
   * - buf_1 into buf_16
     - 1.92
     - 0.91
   * - buf_2 into buf_16
     - 1.86
     - 0.90
   * - buf_2 into clkbuf_16
     - 1.82
     - 1.14
   * - buf_2 into two buf_16
     - 1.27
     - 0.85

A third stage in front of one buf_16 gains less than 0.1 ns, so the candidate
driver is a buf_2 into two buf_16 on the same output. The buf_2
keeps the load on sh at that of the former driver, so the ring period is not
changed. In the rings themselves (scratch deck of osc_bias, both rings and
both clock loads from the supply ramp, chgtol = 1e-16, schematic) clk_fast
rises in 1.05 ns and falls in 0.85 ns at ss, 1.0 V, 0 C, with high pulses of
at least 471 ns, and rises in 0.08 ns at tt, 1.2 V, 27 C. The fast ring's
frequency at tt moved from 438.8 to 436.9 kHz (-0.4%). The largest 1 us
supply average while the rings run at tt, 1.2 V, 27 C rose from 0.27 to
0.41 uA. The four buf_16 leak 0.11 nA at tt, 1.2 V, 27 C and 1.5 nA at ff,
1.8 V, 70 C with their input low.

Divider toggles
---------------

The dividers toggled between clock edges, often while the clock sat flat at
0 V, and sometimes twice within two time points. The faster driver did not
cure this. With the new driver, the same scratch deck at tt, 1.2 V, 27 C gave
41 extra toggles in 20 fast edges at the deck's reltol = 1e-3, which shows that
the fault lies in the integration, not in the clock edge.

The cause is the charge tolerance of the time-step control. ngspice's default
chgtol is 1e-14 C, while the internal latch nodes of a dfrtp_1 hold about
1 fC. The truncation error of those nodes is then never checked, the solver
takes steps of tens of nanoseconds across them, and a latch lands in its other
stable state. With chgtol = 1e-15 the scratch deck still gave 4 extra toggles
in 20 edges. With chgtol = 1e-16 it gave none, at tt with both drivers and at
ss, 1.0 V, 0 C with the new one. Gear integration at the default chgtol left
42 extra toggles in 51 edges (buf_2, first 150 us at tt). trtol = 7 and a
trapezoidal xmu of 0.3 shift the fast ring's frequency by -20% and -6%, so
neither is used.

A sensor bench that runs with chgtol = 1e-16, saves both dividers and prints
div_fast_errors and div_slow_errors (the difference between the divider
toggles and the rising clock edges after osc_en rises) was written with the
candidate driver.

Simulation cost
---------------

The tighter charge tolerance and the sharper clock edges raise the cost. The
first 80 us of the scratch deck at tt, 1.2 V, 27 C (about 45 us of ring
activity) took the CPU times below on one thread.

.. list-table::
   :header-rows: 1

   * - Driver and options
     - Timepoints a fast cycle
     - CPU time
   * - buf_2, reltol = 1e-3
     - 177
     - 45 s
   * - buf_2, reltol = 1e-3, chgtol = 1e-16
     - 499
     - 64 s
   * - buf_2 into two buf_16, reltol = 1e-3
     - 182
     - 124 s
   * - buf_2 into two buf_16, reltol = 1e-3, chgtol = 1e-16
     - 535
     - 163 s

About half of the time points lie within 5 ns of a fast clock edge, where the
two buf_16, the clock pins and the divider flop switch together. The sensor
bench's 1.2 ms transient therefore still runs far past 10 minutes.
``signoff sim signoff/cumcornerref.toml sensor --corner tt --samples 0`` and
the same at ``--corner ss`` (27 C, schematic) were both voided at 30 minutes,
as the run at tt was with the former driver and options.

Driver as multi-finger devices
------------------------------

The rings now drive each clock through the buf_2 into the two stages of a
pair of buf_16 drawn as four multi-finger devices: an inverter of 12 fingers
(pfet_01v8_hvt 1 um, nfet_01v8 0.65 um a finger, L = 0.15 um) into one of 32
fingers, the widths of the two kit cells together. The edge is the same, and
the simulator evaluates four devices instead of 88.

Scratch decks of the committed osc_bias, both rings and both clock loads from
the supply ramp (schematic, reltol = 1e-3, default chgtol):

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ss, 1.0 V, 0 C, 250 us
     - clk_fast rises in 1.06 ns and falls in 0.90 ns, clk_slow 1.22 and 0.77 ns
   * - tt, 1.2 V, 27 C, first 80 us, buf_2 alone
     - 7724 time points, 55.6 s
   * - tt, 1.2 V, 27 C, first 80 us, multi-finger driver
     - 9266 time points, 59.5 s

The only incomplete rising edge in the ss run is the clock following the
supply ramp to 0.31 V before osc_en, which the benches with a fixed supply do
not see. The dividers still toggled 81 times for 50 fast edges there, which is
the charge-tolerance fault above.

Status
------

The multi-finger driver is in the rings. The whole bench runs with gear
integration at chgtol = 1e-16, under which its dividers toggle once an edge at
tt, ss and ff, and at ss, 1.0 V, 0 C it gives edges of 1.03 ns (fast) and
1.20 ns (slow) into the real clock load (doc/notes_divider_integration.rst,
doc/notes_whole_sequence.rst). The sensor, startup and restart benches keep
the configuration's options and carry no divider.
