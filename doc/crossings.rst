Crossings
=========

The three corners of signoff pair slow transistors with low supply and cold,
and fast transistors with high supply and hot. The crossings below are the
other ends of the specification's ranges. Each block's shortest bench was run
once at each crossing, outside CI. Every figure is from the schematic, in runs
on commit 2b53243, whose circuit is that of run I of the README.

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
     - 89.20 mV corner's replica on pins, 79.83 mV tt-sized
     -
     - printed
   * - vref
     - ff, 1.0 V, 70 C
     - 89.74 mV corner's replica on pins, 98.61 mV tt-sized
     -
     - printed
   * - tc
     - ss, 1.8 V
     - 191.8 ppm/C
     - 250 ppm/C
     - met
   * - tc
     - ff, 1.0 V
     - 49.3 ppm/C
     - 250 ppm/C
     - met
   * - line
     - ss, 0 C
     - no figure
     - 1 %/V
     - open
   * - line
     - ff, 70 C
     - 1.003 %/V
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

With the search acting, the code at these crossings follows temperature as
the README's results state, and VREF is that of the replica picked.

At ss and 0 C the line bench gives no figure: its post stops because vref
still moves 217 uV in the last 2 ms of the first step, which holds 1.0 V for
30 ms while the ss-sized replica charges vref from 0 V without the precharge.
That step is too short at ss and 0 C. The
line sensitivity of the ff-sized replica at ff and 70 C is 1.003 %/V,
just over the specification's 1 %/V, which the specification sets at 27 C.
At 27 C the same replica gives 0.922 %/V. The ripple bench was not run at the
crossings because its run at tt, 1.2 V, 27 C passed 30 minutes with the clock
loads of the sensor's off state in place. The whole bench was not run there
because its ring window alone is longer than that (doc/notes_whole_bench_time.rst).

Passives against transistors
----------------------------

signoff has no corner that pairs typical transistors with high or low
resistors and capacitors. These runs take the decks that
``signoff sim signoff/cumcornerref.toml vref --corner tt --samples 0`` (and
the same for tc and line) writes on commit 2b53243, swap the rescap include
lines and the resistor and capacitor parameter files to the kit's
res_high__cap_high and res_low__cap_low files (parameters_res_high and
parameters_cap_high, or low), run them in ngspice with signoff's .spiceinit,
and read them with the benches' own posts, outside CI. The decks are the
signoff benches at tt: the tt-sized replica on pins, the sensor held off, the
10 ohm feed and the 0.2 pF vref load, tt transistors, 1.2 V and 27 C, supply
1.0 to 1.8 V for line and 0 to 70 C for tc.

.. list-table::
   :header-rows: 1

   * - Passives
     - VREF at 1.2 V, 27 C
     - Line, 27 C
     - TC, 1.2 V
   * - typical
     - 89.57 mV
     - 0.899 %/V
     - 81.9 ppm/C
   * - res and cap high
     - 89.57 mV
     - 0.899 %/V
     - 81.8 ppm/C
   * - res and cap low
     - 89.57 mV
     - 0.899 %/V
     - 81.9 ppm/C

At an operating point the only DC current through a resistor is the
replicas' supply current through the rail filter, and the capacitors' values
do not enter, so the passives' corner does not move
VREF or line to the digits printed, and moves TC by 0.1 ppm/C. At typical
passives the decks give the figures of run I at tt (81.9 ppm/C and
0.899 %/V). The passives act on the rail filter's ripple rejection and on the
replica time constant, which the ripple and whole benches measure, and those
were not run at these crossings.
