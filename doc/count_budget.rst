Sensor count-error budget
=========================

The search counts fast-ring cycles over 16 slow-ring cycles and compares the
count with two thresholds at the geometric means of adjacent corners' counts
at 1.2 V, 27 C. Each error is therefore taken in ln(count), and all of them
together must fit inside the distance from a corner's count to its nearest
threshold. Every figure below is from the schematic. Runs named "nine points"
are ``signoff sim signoff/cumcornerref.toml sensor --corner ss,tt,ff
--samples 0 --at vdd=1.0,1.2,1.8 --at temp=27`` on the rings of commit
6c9ae30, and count_exact is 16 times the ratio of the mean slow period to the
mean fast period in the count window, free of the count's quantisation.

Gap
---

================  =====  ===========  ==================  ==================
Corner, 1.2 V     Count  count_exact  Lower threshold     Upper threshold
================  =====  ===========  ==================  ==================
ss                64     63.26        0.105 below         
tt                79     78.95        0.105 above         0.113 below
ff                99     98.60                            0.113 above
================  =====  ===========  ==================  ==================

The thresholds (72 and 89 in rtl/thresholds.svh) sit at 71.1 and 88.4, so a
count of 71 or less picks the ss-sized replica and 89 or more the ff-sized
one. The half gap is 0.105 to 0.113, against 0.12 between the two flavours'
starving currents in these bins in a DC deck (doc/notes_ring_bins.rst).

Terms
-----

====================================  ====================  =====================================================
Term                                  ln(count)             Run
====================================  ====================  =====================================================
Supply, 1.0 to 1.8 V                  0.017 (ss), 0.011     nine points, spread of ln(count_exact)
                                      (tt), 0.008 (ff)
Resistor corner, 15% either way       0.011                 the tt run of the nine points at 1.2 V with the
                                                            header's resistor and capacitor files set high and
                                                            low (count_exact 78.13 and 79.90 against 78.95)
vb settling                           0.006                 nine points: vb lies -1.6 to +3.0 mV from the held
                                                            osc_en operating point when the count starts and
                                                            drifts by at most 5 mV over the window; 3 mV is an
                                                            8% change of the starving currents, and the
                                                            resistor run moves ln(count) by 0.075 for each
                                                            unit of ln(bias current)
Unstarved rise                        0.0025                nine pull-up rises at ss, 1.0 V, 0 C against the
                                                            fast period (doc/notes_ring_bins.rst); it shrinks
                                                            at higher supply, so its supply part is smaller
Count quantisation                    0.016 (ss), 0.013     one count at 1.2 V
                                      (tt), 0.010 (ff)
3 sigma of mismatch                   see below             ``make sensor-mismatch``
====================================  ====================  =====================================================

Without mismatch the terms add to 0.053 at ss, 0.044 at tt and 0.038 at ff,
against a half gap of 0.105 to 0.113.

Temperature
-----------

Temperature is not budgeted. It moves the count by about four times the half
gap (sensor bench at each corner's own supply, ``--at temp=0,70``):

======  ===========  =======  ===========  ========
Corner  0 C          Code     70 C         Code
======  ===========  =======  ===========  ========
ss      88 (1.0 V)   1        40 (1.0 V)   0
tt      117 (1.2 V)  2        48 (1.2 V)   0
ff      not run      2        57 (1.8 V)   0
======  ===========  =======  ===========  ========

At ss, 0 C the count lies at the upper threshold: 88 at 1.0 V (code 1) and 92
at 1.8 V (code 2) (``--corner ss --at vdd=1.0,1.8 --at temp=0``). The search
therefore picks code 1 or code 2 there, and the precharge must serve both.
