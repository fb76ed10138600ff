Sensor count-error budget
=========================

The search counts fast-ring cycles over 16 slow-ring cycles and compares the
count with two thresholds at the geometric means of adjacent corners' counts
at 1.2 V, 27 C. Each error is therefore taken in ln(count), and all of them
together must fit inside the distance from a corner's count to its nearest
threshold. Every figure below is from the schematic of the rings with 5 lvt
and 24 svt starving fingers a stage (doc/notes_ring_bins.rst). Runs named
"nine points" are ``signoff sim signoff/cumcornerref.toml sensor --corner
ss,tt,ff --samples 0 --at vdd=1.0,1.2,1.8 --at temp=27`` on those rings, and
count_exact is 16 times the ratio of the mean slow period to the mean fast
period in the count window, free of the count's quantisation.

Gap
---

================  =====  ===========  ==================  ==================
Corner, 1.2 V     Count  count_exact  Lower threshold     Upper threshold
================  =====  ===========  ==================  ==================
ss                48     48.00        0.112 below
tt                60     60.07        0.113 above         0.110 below
ff                75     75.48                            0.118 above
================  =====  ===========  ==================  ==================

The thresholds (54 and 68 in rtl/thresholds.svh) round the geometric means
53.67 and 67.08, so a count of 53 or less picks the ss-sized replica and 68 or
more the ff-sized one. The half gap is 0.110 to 0.118, against 0.12 between the
two flavours' starving currents in these bins in a DC deck
(doc/notes_ring_bins.rst).

Terms
-----

====================================  ====================  =====================================================
Term                                  ln(count)             Run
====================================  ====================  =====================================================
Supply, 1.0 to 1.8 V                  0.014 (ss), 0.007     nine points, spread of ln(count_exact): 47.36 to
                                      (tt), 0.009 (ff)      48.00, 59.66 to 60.07 and 74.83 to 75.48
Resistor corner, 15% either way       0.015                 the tt run of the nine points at 1.2 V with the
                                                            header's resistor and capacitor files set high and
                                                            low (count_exact 59.20 and 61.01 against 60.07;
                                                            scratch copies of that run's deck); the slow ring
                                                            runs at 39.3 and 60.7 kHz against 48.3 kHz, so the
                                                            count moves by 0.07 for each unit of ln(bias
                                                            current)
vb settling                           0.009 (ss), 0.017     nine points: vb lies -4.2 to +3.0 mV (ss), -1.7 to
                                      (tt), 0.034 (ff)      +8.2 mV (tt) and 0.2 to 16.7 mV (ff) from the held
                                                            osc_en operating point when the count starts, the
                                                            largest at 1.8 V; with a slope factor of 1.35 that
                                                            is up to 0.48 in ln(bias current) at ff, 1.8 V,
                                                            times 0.07. The nine points already contain it, so
                                                            adding it to the supply term counts it twice
Unstarved rise                        0.0025                nine pull-up rises at ss, 1.0 V, 0 C against the
                                                            fast period (doc/notes_ring_bins.rst); it shrinks
                                                            at higher supply, so its supply part is smaller
Count quantisation                    0.021 (ss), 0.017     one count at 1.2 V
                                      (tt), 0.013 (ff)
3 sigma of mismatch                   see below             ``make sensor-mismatch``
====================================  ====================  =====================================================

Without mismatch the terms add to 0.061 at ss, 0.058 at tt and 0.073 at ff,
against a half gap of 0.110 to 0.118, which leaves 0.04 to 0.05 for three
sigma of mismatch.

Mismatch
--------

Thirty fixed seeds a corner at 1.2 V, 27 C, with the kit's mismatch switched
on in copies of the sensor bench's deck, 15% more run time each
(sweep/sensor_mismatch.py with 5 workers, as ``make sensor-mismatch`` runs it
with 4, outside CI, schematic). It ran in a worktree of commit b24f6d0, whose
rings, bias and ref_core are those of this commit but whose kit cells came from
the kit's SPICE netlists, with the sweep script and sensor post of c0e8cb1:

======  =======  =======  ========  =======  ======  ===============  ============
Corner  Nominal  Mean ln  Sigma ln  3 sigma  Counts  Other replica    Not measured
======  =======  =======  ========  =======  ======  ===============  ============
ss      48       3.8652   0.0073    0.022    47..48  0 of 29          1
tt      60       4.0929   0.0066    0.020    59..61  0 of 29          1
ff      75       4.3235   0.0060    0.018    75..76  0 of 28          2
======  =======  =======  ========  =======  ======  ===============  ============

Three sigma is 0.018 to 0.022 in ln(count), within the 0.04 that a third of the
half gap allows and within the 0.04 to 0.05 left by the other terms, and no
measured seed picks another replica. All terms together reach 0.083 (ss), 0.078
(tt) and 0.091 (ff) against half gaps of 0.112, 0.110 and 0.118.

Four seeds gave no count, and are listed, not replaced: at tt seed 4 and ff
seed 10 the transient stopped with "out of range for ^" in the rail filter's
res_xhigh_po, at ff seed 23 it stopped on a time step of 2.5e-18 s at the
precharge's parked tt stack, and at ss seed 22 the count was taken (48.10) but
the held osc_en operating point that gives vb's settled value failed in the
rail filter, so the post stopped. The sigma comes from the 28 or 29 seeds that
were measured.

Temperature
-----------

Temperature is not budgeted (doc/notes_sensor_temperature.rst). It moves the
count by three to five times the half gap (sensor bench at each corner's own
supply, ``signoff sim signoff/cumcornerref.toml sensor --corner ss,tt,ff --at
temp=0`` and ``--at temp=70`` with the bench's stop set to 1.2 ms at 0 C and
0.5 ms at 70 C in a scratch copy of the project, schematic):

======  ===========  =======  ===========  ========
Corner  0 C          Code     70 C         Code
======  ===========  =======  ===========  ========
ss      67 (1.0 V)   1        31 (1.0 V)   0
tt      88 (1.2 V)   2        37 (1.2 V)   0
ff      no count     2        45 (1.8 V)   0
======  ===========  =======  ===========  ========

At ff, 1.8 V, 0 C the sensor bench stopped on a time step of 7e-18 s at 43 us,
just after osc_en rose; the code there is the startup bench's, whose search
completed with code 2 (run I of the README). From 27 to 0 C the
count rises by 0.35 (ss) and 0.38 (tt) in ln, and from 27 to 70 C it falls by
0.44 (ss), 0.48 (tt) and 0.52 (ff), so at 0 C the search picks the next code
up at ss and tt (ff keeps code 2) and at 70 C the ss-sized replica at every
corner. The precharge
and settling serve whatever code is picked (startup bench at 0 and 70 C).

At ss, 1.0 V, 0 C the sensor post gives vb 52.9 mV above its held osc_en
operating point when the count starts, while vb moves only 0.4 mV over the
count window (vb_error_mv and vb_drift_mv of the 0 C run above, the post rerun
at commit c0e8cb1). At 27 C the same figure is -4.2 to +16.7 mV. The cause,
a slow tail of vb or another operating point of the bias at 0 C, was not traced.
