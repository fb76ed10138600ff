Peak current measurement
========================

The startup bench first resampled the supply current on a 50 ns grid before
taking the largest 1 us average. A kit buffer's supply spike lasts about
0.1 ns and reaches about 200 uA, so a spike that fell on a grid point was
counted as 50 ns wide, about 10 pC instead of 10 fC. This gave 14.1 uA at ff,
1.8 V, 27 C, where the charge integrated on the simulator's own time points
gives 4.6 uA.

peak_average in cornerref/measure.py now integrates the current exactly as
straight lines between the simulator's own points and searches every window
start at which the average can peak. Its test on a train of 0.1 ns spikes
returns the base current plus the true spike charge, and a grid resampling of
the same train is shown to read more than a hundred times high.
