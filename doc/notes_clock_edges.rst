Clock edges and crossbar current
================================

With the Schmitt trigger at L = 1 um and a buf_2, the first runs gave clock
edges of 0.26 ns at ff, 1.8 V, 70 C, 8.8 ns rising at ss, 1.0 V, 0 C and 1.9 ns
falling at tt, 1.2 V, 27 C. The tt figure was an artefact of the time step.
At ngspice's default truncation tolerance the solver stepped across a kit
buffer's edge in one or two steps of several nanoseconds, so the interpolated
10 to 90% time read 0.7 to 2.4 ns. A run with a 0.1 ns step limit gave 0.32 ns
rising and 0.17 ns falling, and ``trtol=1 reltol=1e-4`` gave 0.29 and 0.14 ns at
about 1.5 times the run time (scratch deck of the rings with the bias at tt,
1.2 V, 27 C, schematic). Every bench now runs with those options, set in the
signoff configuration.

The ss figure has not been repeated with those options. At 1.0 V and 0 C the
hvt pull-up of the kit buffer is nearly off and the Schmitt output is slow. A
buf_16 driven from an ideal 20 ns ramp gives 1.05 ns there, but in the sensor
it raised the largest 1 us supply average at tt, 1.2 V, 27 C from 1.9 to
5.0 uA, so it was not kept.

The same slow nodes cause the supply current while running. Every restoring
inverter and the Schmitt trigger see an input ramp of microseconds, and at
1.8 V their crossbar current dominates (4.8 uA largest 1 us average at ff,
1.8 V, 70 C with the first osc_bias). A restoring stage whose crossbar is
limited by a current tied to vb, and a Schmitt trigger that regenerates faster
than its input, are needed. This is open.
