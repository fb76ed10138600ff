Pair sweep
==========

Each replica sets VREF with an nfet_01v8_lvt, gate tied to source, over a
diode-connected nfet_01v8, both bodies at vss. VREF settles where the two
subthreshold currents are equal, so it follows the threshold difference of
the two flavours plus a PTAT term n kT/q ln(K_lvt/K_svt), with K the W/L
times the specific current. The sweep finds where that sum has no
first-order temperature coefficient, fixes one VREF target for the three
replicas, and sizes each replica to sit on the target at its own corner.

The sweep is run from the repository root::

    python3 sweep/pair_sweep.py

It writes its decks, raw columns and tables to ``build/pair_sweep/`` and
takes about 25 s on two ngspice processes of one thread each. The decks use
the kit's start-up lines (``ngbehavior=hsa``), because without them a wide
multi-finger device is binned on its total width and finds no model. Every
figure below is from that run, on transistors (ngspice-45, sky130A), with
every junction given ad, as, pd and ps.

Coarse grid
-----------

The bare pair is simulated with its lvt drain at 1.2 V, at tt, ss and ff,
from 0 to 70 C in 5 C steps. The grid covers the lvt length (0.35, 0.4, 0.5,
0.6, 0.7 and 1.0 um), the svt length (0.18 to 1.0 um, nine values) and the
ratio K_lvt/K_svt (13 values from 0.25 to 2). Both devices are scaled together
until each has at least 20 um2. Fingers are about 20 um wide, with the out
node on the shared inner strips. The zero-TC point of a length pair is the
ratio where the slope of a straight-line fit of VREF against temperature
crosses zero. tau0 is C/g of the out node at 0 C, from an AC impedance. It
does not depend on the widths.

Zero-TC points at lvt L = 0.5 um (``build/pair_sweep/zero_tc.txt`` has every
length pair):

========  =====  ======  =======  ======  ======  ======  ======
svt L     ratio  VREF    tau0     ratio   VREF    ratio   VREF
(um)      tt     tt      tt       ss      ss      ff      ff
========  =====  ======  =======  ======  ======  ======  ======
0.25      1.025  114 mV  0.97 ms  0.925   101 mV  1.121   128 mV
0.28      0.918  99 mV   0.95 ms  0.830   87 mV   0.998   112 mV
0.30      0.869  92 mV   0.98 ms  0.780   80 mV   0.935   103 mV
0.35      0.737  78 mV   1.05 ms  0.639   66 mV   0.797   88 mV
0.50      0.511  57 mV   1.36 ms  0.454   46 mV   0.551   66 mV
1.00      0.624  46 mV   2.65 ms  0.515   35 mV   0.676   56 mV
========  =====  ======  =======  ======  ======  ======  ======

The svt length is the strong knob. Its reverse short-channel effect raises
the svt threshold steeply below 0.35 um, so the zero-TC point climbs from
46 mV at 1 um to 114 mV at 0.25 um. The lvt length moves it by only a few
millivolts. At fixed lengths the point lies 10 to 13 mV lower at ss and
9 to 14 mV higher at ff.

Two findings set the target. The curvature left at the zero-TC point gives
a box of roughly 0.5 to 1 mV at ss over 0 to 70 C, so a target in the 35 to
60 mV range of long svt devices would cost 200 to 280 ppm/C at ss, against
the specification's 250 ppm/C. A target near 90 mV, on short svt devices,
divides the same box by a larger VREF. Second, tau0 is never below 0.95 ms
at tt and 2.1 ms at ss for any length pair. The pair alone therefore misses
the 0.6 ms time-constant budget at 0 C at tt and ss, before any filter
capacitance is added (see notes_replica_tau.rst).

Fine grid and sizes
-------------------

The lvt is fixed at L = 0.5 um and W = 1000 um. Its width gives a replica
current of about 40 pA at tt 0 C, at which the filter and load add about 60%
to the pair's own time constant. The fine grid sweeps the svt length from
0.25 to 0.34 um in 10 nm steps and the ratio from 0.7 to 1.25, with the pair
under the replica's stacked lvt (W = 3000 um, L = 0.5 um, gate tied to its
own source). The stack lowers every zero-TC point by about 10 mV. For each
corner the svt length and ratio whose zero-TC VREF is the common target
of 90 mV are interpolated. The length is then rounded to the 5 nm grid and
the width to whole 20 um fingers.

The sized pairs, each simulated at every corner
(``build/pair_sweep/chosen.txt``, 1.2 V on the stack, box over 0 to 70 C):

=========  ======  ===========  =======  ==========  ======  =======  =======
sized for  corner  svt W / L    VREF     slope       box     TC       tau0
                   (um)         (27 C)   (uV/C)      (mV)    (ppm/C)  (ms)
=========  ======  ===========  =======  ==========  ======  =======  =======
ss         ss      500 / 0.260  90.01    -1.43       0.48    76       2.78
tt         tt      580 / 0.285  89.64    -1.35       0.26    42       1.31
ff         ff      660 / 0.315  90.00    1.69        0.16    25       0.62
tt         ss      580 / 0.285  80.50    1.40        0.40    71       2.73
tt         ff      580 / 0.285  99.21    -5.47       0.40    58       0.62
=========  ======  ===========  =======  ==========  ======  =======  =======

Each replica sits within 0.4 mV of the target at its own corner with a
slope under 2 uV/C. The ss- and ff-sized replicas use both knobs: the svt
length moves by -25 and +30 nm from the tt size and the ratio by +6% and
-3%. The tt-sized pair spreads over 18.7 mV from ss to ff, which is the
spread that selection removes.

Replica sizes
-------------

Every replica leaf has the same stack, header and enable inverter and
differs only in its svt.

======  ==============  ======  =====  ===  ====================================
Device  Model           W (um)  L      nf   Reason
======  ==============  ======  =====  ===  ====================================
M5      nfet_01v8_lvt   1000    0.5    50   zero-TC pair, about 40 pA at tt 0 C
M4      nfet_01v8_lvt   3000    0.5    150  stack, keeps 0.25 V on M5 for line
M6 ss   nfet_01v8       500     0.260  25   ss zero-TC point at 90 mV
M6 tt   nfet_01v8       580     0.285  29   tt zero-TC point at 90 mV
M6 ff   nfet_01v8       660     0.315  33   ff zero-TC point at 90 mV
M3      pfet_01v8       2       0.5    1    enable header from vddf
M1, M2  pfet/nfet_01v8  0.42    0.15   1    enable inverter from vdd
======  ==============  ======  =====  ===  ====================================
