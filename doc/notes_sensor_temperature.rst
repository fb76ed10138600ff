Temperature drift of the sensor ratio
=====================================

The count is 16 times the ratio of the two starving currents at one gate bias,
so the decision rests on ln(I_lvt / I_svt) at vb. That ratio was characterised
before any ring was changed, in a DC deck of the two starving devices alone
(nfet_01v8_lvt and nfet_01v8, W = 2.5 um, L from 0.5 to 20 um, drain at 0.6 V,
gate swept from 0 to 0.8 V). vb is taken where the nfet_01v8 carries the bias
current, so the slow ring's current equals the bias current, and ln(count/16)
is read as ln(I_lvt / I_bias). All figures are from the schematic with the
kit's models at the corner named. The deck is a scratch deck and is not kept.

Ratio at 27 C
-------------

The table gives ln(I_lvt / I_svt) at 5 nA per 2.5 um of width. The half gap is
a quarter of the ss to ff span, which is the distance from each corner to a
threshold at the geometric mean.

======  =====  =====  =====  ========  ==================  ==================
L (um)  ss     tt     ff     half gap  tt, 0 C minus 27 C  tt, 70 C minus 27 C
======  =====  =====  =====  ========  ==================  ==================
0.5     2.42   2.61   2.80   0.095     +0.28               -0.38
1       2.52   2.66   2.80   0.070     +0.22               -0.30
2       2.60   2.71   2.82   0.055     +0.33               -0.49
4       2.58   2.67   2.76   0.047     +0.29               -0.43
20      2.38   2.45   2.52   0.036     +0.18               -0.29
======  =====  =====  =====  ========  ==================  ==================

L = 20 um is the length of the present rings. Over 0 to 70 C the ratio at tt
moves by four (L = 0.5 um) to nine (L = 2 and 4 um) times the half gap, in the
direction of 1/T, as the plan expects.

Slope factors and the bias lever
--------------------------------

The plan relies on slope factors of about 1.16 (lvt) and 1.41 (svt), which
give a coefficient of about 0.2 on ln of the bias current. The kit's models do
not show that difference. At tt and 27 C, from the gate sweep at vb = 0.3 V,
the slope factor is 1.44 (lvt) against 1.47 (svt) at L = 0.5 um, 1.38 against
1.39 at L = 1 um, 1.33 against 1.47 at L = 2 um and 1.37 against 1.48 at
L = 20 um. Above about 2 nA per 2.5 um the lvt enters moderate inversion first
and the ratio falls as the bias current rises.

The coefficient of ln(ratio) on ln(I_bias), read from the same runs between
1 and 20 nA per 2.5 um, lies between -0.15 (L = 20 um) and +0.03 (L = 2 um).
A bias that rises 17 times from 0 to 70 C therefore moves ln(ratio) by at most
0.09, against a drift of 0.5 to 0.8 that it would have to cancel. For bias
currents between 0.03 and 20 nA per 2.5 um, the highest ratio at tt and 70 C
lies below the lowest at tt and 0 C at every length (narrowly at L = 20 um,
2.19 against 2.25), so no bias law in that range can hold a fixed threshold
over 0 to 70 C with these devices.

A bias that falls with temperature (tens of nA at 0 C, about 1 nA at 70 C)
would flatten the tt ratio at L = 20 um through moderate-inversion
compression, but it compresses the corner separation by the same mechanism
and was not pursued.

Consequence
-----------

With two flavours at one gate bias and fixed thresholds, the decision cannot
hold from 0 to 70 C in this kit. The count at 0 C sits above the tt band and
the count at 70 C below it for every length tried. The settle rows at 0 and
70 C depend on the replica that the search picks there, so they stay exposed
until the architecture changes. Two directions remain open: thresholds that
follow temperature (a third ring or a PTAT reference counted in the same
window), or a sensor quantity that is a voltage difference rather than its
ratio to kT/q.

Resistor corner
---------------

Because the ratio is nearly flat in the bias current near 5 nA per 2.5 um, the
res_xhigh_po corner (15% either way) moves ln(ratio) by 0.002 to 0.008 at
L = 0.5 to 4 um and by 0.023 at L = 20 um. A bias current that follows the
resistor is acceptable at the shorter lengths.
