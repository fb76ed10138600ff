Crossings
=========

The three corners of signoff pair slow transistors with low supply and cold,
and fast transistors with high supply and hot. The crossings below are the
other ends of the specification's ranges. Each block's shortest bench was run
once at each crossing, outside CI. Every figure is from the schematic.

Slow and fast transistors
-------------------------

The transistor crossings were run with signoff from the repository root, for
example::

    signoff sim signoff/cumcornerref.toml vref --corner ss --samples 0 --at vdd=1.8 --at temp=0
    signoff sim signoff/cumcornerref.toml tc --corner ss --samples 0 --at vdd=1.8
    signoff sim signoff/cumcornerref.toml line --corner ff --samples 0 --at temp=70

The tc bench sweeps the temperature and the line bench the supply, so each
takes the other end of the crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Limit
     - Result
   * - vref
     - ss, 1.8 V, 0 C
     - 89.44 mV selected, 80.04 mV tt-sized
     -
     - printed
   * - vref
     - ff, 1.0 V, 70 C
     - 89.75 mV selected, 98.62 mV tt-sized
     -
     - printed
   * - tc
     - ss, 1.8 V
     - 156.9 ppm/C
     - 250 ppm/C
     - met
   * - tc
     - ff, 1.0 V
     - 42.9 ppm/C
     - 250 ppm/C
     - met
   * - line
     - ss, 0 C
     - 0.884 %/V
     - 1 %/V
     - met
   * - line
     - ff, 70 C
     - 1.002 %/V
     - 1 %/V
     - not met
   * - ripple
     - ss, 1.8 V, 0 C and ff, 1.0 V, 70 C
     - not run
     - 2 mV
     - open
   * - whole
     - ss, 1.8 V, 0 C and ff, 1.0 V, 70 C
     - not run
     - works = 1
     - open

The line sensitivity of the ff-sized replica at ff and 70 C is 1.002 %/V,
just over the specification's 1 %/V, which the specification sets at 27 C.
At 27 C the same replica gives 0.922 %/V. The ripple bench was not run at the
crossings because its run at tt, 1.2 V, 27 C passed 30 minutes with the clock
loads of the sensor's off state in place. The whole bench was not run there
because its ring window alone is longer than that (doc/notes_whole_bench_time.rst).

Passives against transistors
----------------------------

signoff has no corner that pairs typical transistors with high or low
resistors and capacitors. These runs use a scratch deck whose model lines are
those that signoff writes for tt, with the rescap include lines and the
resistor and capacitor parameter files swapped to the kit's
res_high__cap_high and res_low__cap_low files. The deck holds ref_core with
the tt-sized replica selected through kit-cell pin drivers, the 10 ohm feed and
the 0.2 pF vref load, and it steps its operating points as the vref, tc and
line benches do (tt transistors, 1.2 V, 27 C, supply 1.0 to 1.8 V for line,
0 to 70 C for tc).

.. list-table::
   :header-rows: 1

   * - Passives
     - VREF at 1.2 V, 27 C
     - Line, 27 C
     - TC, 1.2 V
   * - typical
     - 89.59 mV
     - 0.900 %/V
     - 68 ppm/C
   * - res and cap high
     - 89.59 mV
     - 0.900 %/V
     - 68 ppm/C
   * - res and cap low
     - 89.59 mV
     - 0.900 %/V
     - 68 ppm/C

The reference carries no DC current through a resistor and holds no charge
on a capacitor at an operating point, so the passives' corner does not move
VREF, line or TC to the digits printed. The same deck at typical passives
gives the figures of the signoff tc and line benches at tt (67.7 ppm/C and
0.900 %/V). The passives act on the rail filter's ripple rejection and on the
replica time constant, which the ripple and whole benches measure, and those
were not run at these crossings.
