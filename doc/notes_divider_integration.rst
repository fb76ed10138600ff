Divider flops and the integration method
========================================

The whole bench loads each clock with one sky130_fd_sc_hd__dfrtp_1 wired as a
toggle divider, and its post script requires exactly one divider toggle for
each rising clock edge. With ngspice's default chgtol of 1e-14 C the dividers
toggled about three times an edge, because a flop's internal nodes hold a few
femtocoulombs and the time step ignores them (doc/notes_ring_driver.rst).
A charge tolerance of 1e-16 C alone did not make the divider check safe at
every corner.

Failure
-------

Every figure below comes from a scratch copy of the whole bench's netlist
(schematic, reltol = 1e-3 and trtol = 1 as in the bench), stopped after 100 us
of ring activity at tt, 1.2 V, 27 C, 80 us at ff, 1.8 V, 70 C and 250 us at
ss, 1.0 V, 0 C. The time is the analysis time that ngspice reports for one
thread, with other runs on the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Method and chgtol
     - Time points
     - Time
     - Toggles for rising edges (fast, slow)
   * - tt
     - trapezoidal, 1e-14
     - 12959
     - 95 s
     - 162 for 54, 30 for 9
   * - tt
     - trapezoidal, 1e-16
     - 33783
     - 152 s
     - 55 for 54, 10 for 9
   * - tt
     - trapezoidal, 1e-17
     - 45627
     - 178 s
     - 54 for 54, 9 for 9
   * - tt
     - gear, 1e-16
     - 50212
     - 197 s
     - 54 for 54, 9 for 9
   * - ss
     - trapezoidal, 1e-17
     - 52239
     - 188 s
     - 56 for 56, 17 for 17
   * - ff, 250 us of rings
     - trapezoidal, 1e-17
     - 47296
     - 178 s
     - 110 for 46, 46 for 8
   * - ff
     - trapezoidal, 1e-18
     - 23543
     - 96 s
     - 42 for 17, 10 for 2
   * - ff
     - trapezoidal, 1e-17, xmu = 0.4
     - 16585
     - 71 s
     - 31 for 17, 4 for 2
   * - ff
     - trapezoidal, 1e-17, 10 ns step limit
     - 27159
     - 79 s
     - 17 for 17, 2 for 2
   * - ff
     - gear, 1e-17
     - 24855
     - 87 s
     - 17 for 17, 2 for 2
   * - ff
     - gear, 1e-16
     - 17541
     - 75 s
     - 17 for 17, 2 for 2

Each false toggle is a jump of the flop's output within one time step while
its clock sits flat at 0 V, with a ringing of a few microvolts on the clock
from one time point to the next. At ff both dividers flipped at the same time
point, after the steps had grown to 50 to 140 ns between clock edges. A lower
charge tolerance (1e-18) and a damped trapezoidal rule (xmu = 0.4) left
false toggles at ff. A 10 ns step limit removed them, but a step limit holds
for the whole run, and the replica windows of up to 150 ms cannot afford it.

Fix
---

The whole bench runs with method = gear and chgtol = 1e-16, set in its own
control block, so the other benches keep the configuration's options. Gear
damps the point-to-point ringing, and at ff it took fewer time points than
the trapezoidal rule at 1e-17. At tt it costs about 10% more time than the
trapezoidal rule at 1e-17, which was quiet there. In the bench runs of
doc/notes_whole_bench_time.rst neither divider toggled off a clock edge at any
corner. The divider check is unchanged.

With the rebuilt rings the whole bench's dividers toggled off their edges
again: 7 false slow toggles in a 0.7 ms copy of the bench at tt under gear and
chgtol = 1e-16. The kit's SPICE netlists of the cells carry no wiring
capacitance, so the kit cells are now simulated from the kit's own layouts
with their extracted capacitance (``parasitics = "c"`` in
signoff/cumcornerref.toml). In the same copy that left no false toggle (115
and 31 toggles for 115 and 31 edges, 1275 s on one thread with other runs on
the machine), against 1 with the trapezoidal rule and 237 at the default
chgtol. In the bench runs of doc/notes_whole_ff.rst both dividers are exact at
tt and ss, and at ff, 1.8 V, 70 C they still flip, which that note follows up.
