Sensor count-error budget
=========================

The search compares the fast-ring count over 16 slow cycles with two
thresholds set at the geometric mean of adjacent corners' counts. Each error
is therefore taken in ln(count), and the sum of all errors at a corner must
stay inside that corner's distance to its nearest threshold. The budget is not
met. The temperature term alone exceeds the gap at every starving length that
was characterised, and the supply term of the present rings exceeds it several
times over.

All figures come from the schematic. The DC terms come from the scratch deck
of the two starving devices described in the note on temperature drift of the
sensor ratio (W = 2.5 um, 5 nA per 2.5 um, kit models at the corner named).
The transient terms come from the runs named in the table.

Gap
---

The gap is the distance in ln(count) from a corner to the nearest threshold
when the thresholds sit at the geometric means and the rings carry the DC
ratio of their starving devices (27 C, one supply).

==================  ================  ==================================
Starving length     Gap to threshold  Source
==================  ================  ==================================
20 um (present)     0.036             DC deck, ss, tt, ff at 27 C
2 um                0.055             DC deck, ss, tt, ff at 27 C
0.5 um              0.095             DC deck, ss, tt, ff at 27 C
==================  ================  ==================================

The present thresholds (210 and 319) were set from counts taken at each
corner's own supply (163 at ss, 1.0 V, 270 at tt, 1.2 V and 376 at ff, 1.8 V,
sensor bench at 27 C), which sit 0.16 to 0.25 from them. At one supply the
present rings order the corners the other way (205, 176 and 131 from ss to ff
at 1.2 V), so that gap belongs to the supply and not to the process.

Error terms
-----------

===========================  ==============  =======================================================
Term                         ln(count)       Run
===========================  ==============  =======================================================
Supply 1.0 to 1.8 V, rings   0.73            present rings and bias, sensor deck at tt, 27 C, 1.0 and 1.8 V (178 and 370)
Supply 1.0 to 1.8 V, rings   0.23            third ring attempt in the note on restoring stages, tt, 27 C
Supply, starving DIBL only   0.06 (20 um)    DC deck, tt, 27 C, drain at 0.2 and 1.2 V
Supply, starving DIBL only   0.037 (2 um)    DC deck, tt, 27 C, drain at 0.35 and 1.0 V
Temperature 27 to 0 C        +0.18 to +0.33  DC deck, tt, lengths 0.5 to 20 um
Temperature 27 to 70 C       -0.29 to -0.49  DC deck, tt, lengths 0.5 to 20 um
Resistor corner, 15%         0.023 (20 um)   DC deck, tt, 27 C, bias current 15% either way
Resistor corner, 15%         0.002 (2 um)    DC deck, tt, 27 C, bias current 15% either way
vb settling                  0.07 to 0.10    present bias and rings, vb 7 to 17 mV short at the count start at 1.0 V, 7 to 10% of count
3 sigma of mismatch          not run         no seed run of the sensor was made
===========================  ==============  =======================================================

The supply term of a ring cannot fall below the DIBL term of its starving
devices, because the starving device's drain sits near vdd less a threshold
while the starved node falls. A cascode held at a fixed voltage would remove
it, and no ring with one was tried.

The unstarved share of the fast ring's period was to be counted against the
fast ring at its shortest period (ff, 70 C). No ring met the supply term at
tt, so that figure was not taken.

The vb settling term is the present rings' count error from the vb shortfall
at the count start. At L = 2 um and 5 nA per 2.5 um the ratio is nearly flat
in the bias current, and 10 mV of vb moves ln(count) by at most 0.03.

Mismatch
--------

No mismatch run of the sensor was made. The samples need a mismatch row on
the sensor bench or 30 scratch runs with a fixed seed each, and neither was
run before the supply term was met.

Present rings
-------------

The slow ring now carries two starving devices a stage (doc/notes_count_length.rst).
At 1.2 V, 27 C the corners count 78, 86 and 94 from ss to ff, 0.098 and 0.089
apart in ln(count), so each corner sits about 0.045 from a threshold at the
geometric mean, and one count of quantisation is 0.012 of it. The transient
terms above were taken with the former rings and have not been taken again.
