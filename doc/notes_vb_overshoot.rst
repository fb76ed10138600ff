vb overshoot at the start of a search
=====================================

Failure
-------

In the startup bench at tt, 1.2 V, 27 C (``signoff run``, schematic, with the
clock loads of the synthesised search and the default relative tolerance),
vb rose to 0.87 V within 1 us of osc_en, against about 0.45 V settled. Both
rings then ran at the same 4 MHz, set by their unstarved stages, and the search
went through WARM, COUNT and SELECT in 6 us. It latched code 0 from a count
near 16 and raised done at 36 us.

Cause
-----

The single-diode bias put every large gate on vb. The bias diode (10/20 um),
the four ln 4 devices of the beta multiplier (40/20 um) and the ten starving
devices of the rings add up to about 1500 um2 of L = 20 um gate, all charged by
the 5 nA core current. The small-signal time constant of that node is estimated
at over 100 us from the gate area and the diode's transconductance, so the
start-up detector had to pull the mirror gate hard to reach the level in time.
Its pull on the mirror gate was a plain nfet with no current limit, and it
stayed on until vb tripped it, so vb ran past its level with microamps of
charge current. At 1.8 V the detector did not turn off at all. Its weak pull-up
kept st near 0.45 V, which drew about 0.3 uA and lifted the settled vb by 24 to
33 mV.

A first attempt limited the start pull with a res_xhigh_po string. In the
scratch transients at ss, 1.0 V, 0 C with ``reltol=1e-3`` the core's own
resistor string then jumped to a false solution (ns near -0.9 V, vb at
0.85 V) during a quiet stretch with 125 ns time steps. The same jump appeared
once when the long devices of a gated start stack were left floating after
start-up, so the start path now uses devices whose gates are tied to vdd and
every node of the stack stays tied.

Fix
---

osc_bias now has three parts.

======================  ======================================================
Part                    Devices
======================  ======================================================
Core                    Beta multiplier with 1/20 um nfet_01v8 devices (one
                        diode, four ln 4 devices) and the unchanged 12 x 100 um
                        res_xhigh_po string, so i = n Ut ln 4 / R as before.
                        The mirror is pfet_01v8_lvt 2/4 um, which keeps
                        headroom at ss, 1.0 V, 0 C.
Output leg              Three pfet_01v8_lvt copies of the core current into
                        four nfet_01v8 diodes of 10/20 um. vb is the diodes'
                        gate. The 3:4 ratio matches the settled vb of the
                        single-diode bias.
Start-up                Latch st, set while osc_en is low. While st is high,
                        the mirror gate is pulled through a switch and 16
                        nfet_01v8 0.42/8 um devices in series with their gates
                        at vdd. A 20/5 um nfet at vb clears st once its current
                        exceeds a keeper that carries a quarter of the mirror
                        current, and st then holds itself low with the keeper
                        off.
======================  ======================================================

While osc_en is low, vb and the core gate are held at vss, the mirror gate at
vdd and st at vdd, and the resistor string and the start stack are tied to
vss. Once started, the bias draws only its three legs (22 to 49 nA over the
corners, from the 150 us transients below).

Results
-------

Every figure below comes from a scratch transient on the schematic: osc_bias,
osc_fast and osc_slow with the clock_load_fast and clock_load_slow loads of
the bench fixture, 20 fF on vb, the 10 us supply ramp through 10 ohms and
osc_en rising at 30 us through a kit buffer, ``reltol=1e-4``, 150 us long.
vb is the mean over 5 us around each time (the rings' edges move vb by a
few millivolts). Settled is the mean over the last 30 us. Times are from the
rising edge of osc_en. Corners are tt, ss with high resistors and capacitors,
ff with low resistors and capacitors. The bias peak is the largest 1 us mean
of the bias's own supply current.

======  ======  ====  =====  =====  ======  =======  =======  ===========  =========  ========
Corner  Supply  Temp  40 us  60 us  150 us  Settled  Peak vb  Within 3 mV  Bias peak  CPU time
                      mV     mV     mV      mV       mV       us           uA         s
======  ======  ====  =====  =====  ======  =======  =======  ===========  =========  ========
tt      1.0 V   27 C  396.9  393.9  392.1   391.8    401.4    21           0.37       125
tt      1.2 V   27 C  413.0  397.3  394.3   393.9    426.7    34           0.70       157
tt      1.8 V   27 C  421.1  401.8  399.8   399.9    475.1    28           3.93       92
tt      1.8 V   0 C   447.6  428.5  427.5   427.0    504.6    29           3.01       166
tt      1.0 V   70 C  349.4  350.8  348.7   348.9    354.5    10           0.37       152
ss      1.0 V   0 C   415.0  429.2  427.4   427.8    436.0    25           0.30       76
ss      1.2 V   0 C   452.5  435.3  430.2   429.9    461.3    42           0.67       123
ss      1.8 V   0 C   458.9  439.4  437.2   435.9    510.9    35           2.75       126
ff      1.0 V   70 C  347.4  342.9  341.3   341.2    351.2    28           0.45       147
ff      1.2 V   70 C  354.6  345.0  343.5   343.3    365.5    28           0.78       214
ff      1.8 V   70 C  369.3  350.3  348.8   348.8    422.3    25           2.39       72
======  ======  ====  =====  =====  ======  =======  =======  ===========  =========  ========

vb is within 3 mV of its settled value 10 to 42 us after osc_en at every
point, before the count window opens. The peak of vb lasts 1 to 6 us and
stays below 0.52 V, so the rings stay starved. The bias started at every
point, including ss, 1.0 V, 0 C, where st cleared 10 us after osc_en.

The settled vb follows the single-diode bias. The operating points of both
biases (osc_en high, schematic, no rings) differ by -3.3 to +5.4 mV at 1.0
and 1.2 V over tt, ss and ff and 0, 27 and 70 C. At 1.8 V the new vb is 22
to 33 mV lower, because the old detector stayed half on there and lifted vb.

The startup bench at tt, 1.2 V, 27 C (``signoff sim signoff/cumcornerref.toml
startup --corner tt --samples 0 --at vdd=1.2 --at temp=27``, schematic)
latched code 1 and raised done at 0.801 ms, with a peak of 1.64 uA and VREF
settled at 1.63 ms. It took 1578 s of CPU time.

Open points
-----------

The start charge is not limited to about 0.5 uA at 1.8 V. The 16-device
stack works in strong inversion there, so the bias peak is 2.4 to 3.9 uA
(1 us mean) against 0.30 to 0.45 uA at 1.0 V, and vb passes its level by 50
to 75 mV for about 1 us. A limit that does not follow the supply needs a
resistor in the start path, which must first be shown free of the false
solution above. The thresholds were set with the old bias, so the 1.8 V
counts move with the lower vb there and must be checked on the sensor bench
at three supplies.

Start-up latch at turn-off
--------------------------

The idle bench at tt, 1.2 V, 27 C (``signoff sim signoff/cumcornerref.toml
idle --corner tt --samples 0``, schematic) drew 19.5 uA after the sensor was
turned off, against 0.25 nA before. When osc_en fell, Mpre pulled st up while
Mh, held on by stb, still pulled it down, and the two settled at st = 0.26 V
with about 20 uA through them. The scratch runs above never turned osc_en off.
Mh is now 0.42/8 um, so Mpre sets st when osc_en falls and stb turns Mh off,
while Mh still holds st low against leakage once the bias has started.
