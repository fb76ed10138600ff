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

Peak at every corner with the rebuilt rings
-------------------------------------------

In run I of the README the startup bench gives peak_ua of 1.44 to 5.8 uA at
1.0 and 1.2 V, 10.8 to 17.5 uA at 1.8 V and 27 C, and 20.7 uA at ff, 1.8 V, 0 C,
where the starving currents are highest (stretch rows peak and peak_27, limit
2 uA). Splitting the supply current of that ff, 1.8 V, 0 C run (and of three
others, from the same run's raw files, integrated as straight lines between the
simulator's points with window starts every 0.1 us, so the worst figures sit
slightly below peak_ua, whose search over window starts is exact):

==========================  ==================  ==================  ================
Run                         Worst 1 us          Mean while the      Worst 1 us once
                                                rings count         counting runs
==========================  ==================  ==================  ================
ff, 1.8 V, 0 C              20.4 uA, 2 us       2.37 uA             3.52 uA
                            after rst_n
ff, 1.8 V, 27 C             17.4 uA, 2 us       2.12 uA             3.55 uA
                            after rst_n
tt, 1.2 V, 27 C             4.08 uA, 8 us       0.76 uA             1.25 uA
                            after rst_n
ss, 1.0 V, 0 C              1.75 uA, at done    0.48 uA             1.75 uA
==========================  ==================  ==================  ================

"Once counting runs" starts 50 us after osc_en rises. The peak is the start of
osc_bias and of the rings in the first microseconds after rst_n, when vb
passes its level (doc/notes_vb_overshoot.rst). The rings' own share while they
count, with the precharge, is 2.4 uA on average and 3.5 uA over the worst
microsecond at ff, 1.8 V, 0 C, so the rings alone already exceed the 2 uA
stretch limit there. The logic's switching is not added (peak_logic_estimate
in signoff/pending).
