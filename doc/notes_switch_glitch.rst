Switch-over glitch
==================

At ff, 1.8 V and 70 C the whole bench's step from the merged replicas into the
ss-sized replica took vref 1.47 mV below the merged level, against the 1 mV
allowed outside the band between the two levels. The band is wide there
(99.1 mV merged, 110.7 mV ss-sized), but the dip points away from the new
level, so it counts in full.

Cause
-----

The dip lasts about 50 ps, at the instant sel_tt and sel_ff fall. Both
switches open together, and each pass nfet (W = 0.42 um, L = 0.5 um) gives up
its channel charge and its overlap charge, about half of it into vref. The
ss-sized replica's out node sits behind the third switch and cannot follow
within that time, so only the 1.2 pF of vref and its load take the charge.
The pass pfet's gate (sel_b) is made by the inverter inside the tgate, so it
rises about 50 ps after sel falls. Its kick is positive and larger, because
the pfet's gate couples to its well, which is tied to vref, but it arrives
after the nfet's. At 90 mV the pfet never conducts, so it balances nothing
while the nfet is turning off.

The figures come from a deck of ref_core alone with the whole bench's switch
sequence in 1 ms windows (schematic, ff, 1.8 V, 70 C, pins through
sky130_fd_sc_hd__buf_1 drivers). The first cut gives 1.45 mV on the step into
the ss-sized replica and 1.56 mV on the step into the lone tt-sized replica,
where two switches also open together.

Fix
---

Both pass devices are now at the minimum length (W = 0.42 um, L = 0.15 um),
which cuts the channel charge to about a third. The control inverter goes to
L = 0.5 um for leakage (doc/notes_always_on_inverters.rst), which adds a little
skew. In the same deck the excursions are:

.. list-table::
   :header-rows: 1

   * - tgate
     - into ss-sized
     - into tt-sized
     - into ff-sized
     - merge
     - into lone tt-sized
   * - first cut (pass L = 0.5 um, inverter L = 0.15 um)
     - 1.45 mV
     - 0.26 mV
     - 0.27 mV
     - 1.03 mV
     - 1.56 mV
   * - inverter L = 0.5 um alone
     - 1.90 mV
     - 0.68 mV
     - 0.69 mV
     - 0.84 mV
     - 1.90 mV
   * - pass nfet only, inverter L = 0.5 um
     - 1.64 mV
     - 0.68 mV
     - 0.71 mV
     - 0.00 mV
     - 1.64 mV
   * - pass nfet and pfet at L = 0.15 um, inverter L = 0.5 um (adopted)
     - 0.74 mV
     - 0.26 mV
     - 0.27 mV
     - 0.01 mV
     - 0.74 mV

Two other layouts were tried and gave no gain. A half-length dummy nfet on the
vref side, driven by sel_b, in place of the pfet gave 1.77 mV, because its
kick comes after the dip for the same reason as the pfet's. A wider control
inverter (W = 1 or 2 um) shortened the skew and gave 0.71 and 0.65 mV, which
is not worth the extra gate load on the pin drivers.

The short pass devices leak more when off. After calibration the out node of
a disabled replica sits near vss, so each open switch holds about 90 mV. The
tc and vref benches at the three corners show no change larger than 3 ppm/C
or 0.02 mV from the first cut (README, results).
