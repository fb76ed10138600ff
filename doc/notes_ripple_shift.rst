Ripple bench and the shift of VREF
==================================

The ripple bench applies a 100 mV, 1 MHz square ripple with 1 ns edges to the
1.2 V supply through 10 ohms, with the corner's replica selected on pins, and
runs for 1 ms of ripple. ripple_mv is the larger of two figures: the peak
distance of VREF from its level before the ripple over the run, and the
ripple of VREF about its own mean over the last 100 us plus the whole shift
of that mean.

Failure
-------

The former post took the peak over the 1 ms run alone. At ss, 0 C the slowest
time constants of VREF are several milliseconds, so a shift of its mean under
the ripple had shown only in part by the end of the run. A run of five time
constants would take about two hours of CPU at ss, because the ripple's edges
hold the time step near 20 ns (264 s for the present 1 ms at tt).

Cause of the slow mean
----------------------

The ripple's first edge raises the supply's mean by 50 mV, which kicks VREF
through the capacitance that couples it to vdd, and the kick then relaxes
towards the shift set by the supply's mean. The held-pin response of ref_core
to a plain step of the supply from 1.2 to 1.25 V (from the run's own netlist)
shows the same path. Its mean follows the ripple run's mean to within 0.1 uV
at tt and 0.9 uV at ss over the whole run. At ss it relaxes with two time
constants, the second of some tens of milliseconds (0.407 mV above its start
at 2 ms, 0.130 mV at 10 ms, 0.068 mV at 20 ms and 0.047 mV at 50 ms, against
0.041 mV at the operating point), so a single exponential fitted to the first
millisecond cannot carry the run to its end. Such a fit gave -0.031 mV at ss.

Fix
---

The post takes the shift as the operating point at the ripple's mean against
the one at 1.2 V, plus what the ripple adds beyond the plain step. The added
part is the difference of the two runs' means over the last 100 us, divided by
the fraction of its relaxation that the step has made between 100 us after the
first edge and the end of the run. The step shares the kick and both time
constants, so they cancel in the difference, and a part that grows from the
first edge with one time constant is scaled up by a little more than it needs. The post
stops with an error if the step relaxes by less than 5% within the run.

Results
-------

From ``signoff sim signoff/cumcornerref.toml ripple --corner C --samples 0``
(schematic, 1.2 V, deck and post of commit 4317051).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - Shift at the ripple's mean, operating points (mV)
     - 0.043
     - 0.041
     - 0.048
   * - Mean at the end of the run, ripple and step (mV)
     - 0.101, 0.102
     - 0.487, 0.488
     - 0.048, 0.048
   * - Fraction of the step's relaxation made in the run
     - 0.86
     - 0.14
     - 1.01
   * - Added by the ripple, scaled (mV)
     - -0.0001
     - -0.006
     - -0.00005
   * - Settled peak, ripple about its mean plus the shift (mV)
     - 0.097
     - 0.092
     - 0.087
   * - Peak over the run, ripple_mv (mV)
     - 0.615
     - 0.616
     - 0.366
   * - vddf below vdd (dB)
     - 36.6
     - 38.6
     - 34.3
   * - CPU time of the run with its post (s)
     - 282
     - 283
     - 290

The peak over the run, which holds the first edge's kick, sets ripple_mv at
every corner, and the ripple adds no shift of its own beyond the supply's mean
that the scaled figure can resolve.
