Start-up precharge
==================

The precharge leaf in ref_core drives vref and, through the closed switches,
the out node of every replica to the level of the ff-sized replica, and sets
each replica's stack node, while pre_en is high. The sequencer raises pre_en
only in a search from power-up, from the power-on reset until the first edge
of SELECT, and keeps it low in a search after done (see the note on the
restart after done). Without the precharge, VREF settles from 0 V with the
selected replica's own time constant, which at 0 C is several times the
5 ms limit allows.

Design
------

The level is the difference of the gate-source voltages of an nfet_01v8
(M13) and a diode-connected nfet_01v8_lvt (M12) that carry the same current.
In weak inversion, with the two flavours' slope factors nearly equal, that
difference is the threshold difference plus n kT/q ln(K_lvt / K_svt), as in a
replica, but at a current that the cell sets itself, about 900 times the
ff-sized replica's current density at ss, 0 C. The lvt sits in the ff-sized replica's
bin (L = 0.5 um, 20 um fingers). The svt is at L = 0.25 um instead of the
replica's 0.315 um, because in that bin the level steps by the same amount
from corner to corner as the ff-sized replica does at 0 C (see the note on
the precharge's svt bin). The width of M13 centres the level on that
replica's VREF at ss and tt, 0 C. The level moves by about 2.5 mV for each
e-fold of its current, so the current is defined rather than left to follow
the lvt zero-VGS current.

The bias is a beta multiplier in weak inversion. M9, eight times M8, works
against R1 (one res_xhigh_po segment of 1000 um, about 6 MOhm), so each unit
leg of the pfet_01v8_lvt mirror carries about n kT/q ln 8 / R1, 7 nA at ss,
1.0 V, 0 C. The mirror feeds six units into the level pair (M11) and two into
the stack level, an nfet_01v8 diode (M15) that the three stack switches
connect to the stack nodes. Nothing in the bias depends on the cell's output.
C1 holds bias low while the supply ramps, and when hold releases it, so the
mirror conducts until ref has risen and the loop has started. M10, a small
zero-VGS lvt, only removes the zero-current solution from the operating point
(see the note on the precharge's start-up).

The enable is pre_en through two inverters. The switch delay and the hold
order are those of the previous cell. The four switches (M21 to vref, M22 to
M24 to the stack nodes) close only once close, charged through ten
pfet_01v8_lvt devices in series (L = 20 um) into one 22 x 22 um plate, has
risen, about 90 us after enable at ss, 1.0 V, 0 C and 15 to 20 us at 1.8 V,
so the output reaches vref after its own start-up. While the cell is off,
hold keeps bias, ref, gate, out and level at vss and opens the supply switch
M5, and hold rises at disable only once close has fallen below the switches'
threshold, so the output stays driven until the switches are open.

Levels and current
------------------

Operating points of the leaf with pre_en high, nominal devices, schematic,
against the VREF and the stack node of the ff-sized replica (code 2) from
operating points of ref_core with that code's pins held. All values in mV.

========  =======  ==============  ===========  ====================  =================
Corner    Supply   Level at 0 C    VREF code 2  Stack level at 0 C    Stack node code 2
========  =======  ==============  ===========  ====================  =================
ss        1.0 V    71.68           71.60        271                   256
ss        1.8 V    72.21           72.21        278                   291
tt        1.0 V    80.47           80.48        261                   271
tt        1.8 V    80.99           81.10        268                   307
ff        1.0 V    90.15           89.52        252                   285
ff        1.8 V    90.67           90.16        258                   322
========  =======  ==============  ===========  ====================  =================

The level falls with temperature as the ff-sized replica's own pair would at a
fixed density, to 64.5 to 82.8 mV at 27 C and 53.4 to 69.6 mV at 70 C. The
codes picked there lie 7 to 25 mV above it at 27 C and 34 to 38 mV at 70 C,
which the replicas' time constants there (0.69 ms at ss, 27 C, 0.06 ms at ss,
70 C) bring in well before 5 ms.

The enabled cell draws 71.8 nA at ss, 1.0 V, 0 C, 98.1 nA at tt, 1.2 V, 27 C
and 156.4 nA at ff, 1.8 V, 70 C, and at most 157 nA at any of the nine
corner, temperature and supply points. Disabled, the leaf and its pin driver
draw 14.7 to 59.3 pA from vdd, the largest at ff, 1.8 V, 70 C. The open
switch M21 leaks 0.08 pA out of vref at ss, 0 C against 23.6 pA in the
ff-sized replica, and 1.41 pA at ff, 70 C against 6.3 nA in the ss-sized one,
at most 0.34% of the selected replica's current over the three corners, 0 to
70 C and both supply ends. Over 30 mismatch seeds the level has a sigma of
0.25 mV at ss, 1.0 V, 0 C and 0.24 mV at tt, 1.8 V, 0 C, and the cell's
current a sigma of 8%.

Settling
--------

The time constant of the selected replica on vref at 0 C is 4.4 ms at ss,
2.1 ms at tt and 0.96 ms at ff for code 2 (C/g from a charge step on vref of
ref_core, schematic). To settle within 1% by 5 ms, with 0.5 ms of margin, the
level must lie within 1% x exp((4.5 ms - t_sel) / tau) of the final value at
the selection time t_sel: 1.43 mV at ss and 3.5 mV at tt for t_sel = 1.45 ms,
1.84 mV and 6.0 mV for t_sel = 0.35 ms.

Each figure below comes from a scratch transient of ref_core alone
(schematic), with every pin driven through a sky130_fd_sc_hd__buf_1 from the
IP's own vdd after a 10 us supply ramp through 10 ohms. All en and sel pins
and pre_en are high from the start, the code's sel pins stay high, the other
sel pins and pre_en fall at t_sel, and the other en pins 60 us later. The
final value is an operating point of the same instance, with the same
mismatch draw, with the code's pins held. Errors are VREF minus that value.

.. list-table::
   :header-rows: 1

   * - Corner, supply, temperature
     - Code
     - t_sel (ms)
     - Final (mV)
     - Error at t_sel (mV)
     - Error at 4.5 ms (mV)
     - Last outside 1% (ms)
   * - ss, 1.0 V, 0 C
     - 2
     - 1.45
     - 71.60
     - +0.10
     - +0.087
     - 0.13
   * - ss, 1.8 V, 0 C
     - 2
     - 1.45
     - 72.21
     - +0.01
     - -0.175
     - 0.06
   * - tt, 1.0 V, 0 C
     - 2
     - 1.45
     - 80.48
     - +0.00
     - -0.005
     - 0.11
   * - tt, 1.8 V, 0 C
     - 2
     - 1.45
     - 81.10
     - -0.09
     - -0.156
     - 0.05
   * - ff, 1.0 V, 0 C
     - 2
     - 1.45
     - 89.52
     - +0.66
     - -0.023
     - 0.10
   * - ff, 1.8 V, 0 C
     - 2
     - 1.45
     - 90.16
     - +0.54
     - -0.051
     - 0.04
   * - ss, 1.2 V, 27 C
     - 0
     - 0.35
     - 89.88
     - -25.13
     - -0.219
     - 3.01
   * - tt, 1.2 V, 27 C
     - 1
     - 0.35
     - 89.57
     - -16.33
     - -0.039
     - 1.46
   * - ff, 1.2 V, 27 C
     - 2
     - 0.35
     - 89.96
     - -7.27
     - +0.001
     - 0.74
   * - ss, 1.0 V, 70 C
     - 0
     - 0.35
     - 89.32
     - -34.09
     - -0.000
     - 0.62
   * - ff, 1.8 V, 70 C
     - 0
     - 0.35
     - 110.71
     - -37.73
     - -0.000
     - 0.41

The 27 C rows at 1.0 and 1.8 V settle
within 0.05 ms of the 1.2 V rows. With t_sel = 0.35 ms the 0 C rows settle
no later than with 1.45 ms. The remaining error at 0 C is mostly the stack
node's tail, which pulls VREF up at 1.0 V, where the stack level is high, and
down at 1.8 V.

Over 30 fixed mismatch seeds (1 to 30) at 0 C with code 2 and
t_sel = 1.45 ms, on the same scratch transients:

.. list-table::
   :header-rows: 1

   * - Condition
     - Final VREF sigma (mV)
     - Error at t_sel, mean and sigma (mV)
     - Error at t_sel, lowest and highest (mV)
     - Worst error at 4.5 ms (mV)
     - 1% band (mV)
     - Latest return into the band (ms)
   * - ss, 1.0 V
     - 0.25
     - +0.05, 0.40
     - -0.83, +0.88
     - +0.490
     - 0.716
     - 2.58
   * - ss, 1.8 V
     - 0.25
     - -0.04, 0.40
     - -0.89, +0.79
     - -0.639
     - 0.722
     - 3.99
   * - tt, 1.0 V
     - 0.25
     - -0.05, 0.41
     - -0.93, +0.80
     - -0.237
     - 0.805
     - 2.10
   * - tt, 1.8 V
     - 0.26
     - -0.14, 0.40
     - -1.00, +0.69
     - -0.371
     - 0.811
     - 2.76

The worst sample keeps 0.08 mV of margin to the 1% band at 4.5 ms, at ss,
1.8 V, and every sample settles by 4 ms. Most of the spread is the replica's own VREF (0.25 mV sigma), which
the precharge cannot follow, and the level's own 0.25 mV.

The level is that of the ff-sized replica, because with fixed thresholds the
search picks code 2 at 0 C at every process corner (see the note on the
sensor's temperature). If the search picks another code at ss or tt, 0 C,
the level misses its VREF by 7.6 to 8.5 mV (tt-sized) or 17 to 19 mV
(ss-sized), and the settle row fails there. The present rings do pick code 0
at ss, 1.0 V, 0 C (restart bench at that corner), and the scratch transient
above with code 0 there settles only at 14.8 ms, where the previous cell,
whose level sat at 89.4 mV, gave 0.34 ms.

In the startup bench at tt, 1.2 V, 27 C (``signoff sim
signoff/cumcornerref.toml startup -j 1 --corner tt --samples 0 --at vdd=1.2
--at temp=27``, schematic, the present rings) the search is done at 0.28 ms
with code 1, VREF settles in 1.38 ms and ends 0.002 mV from the held-pin
operating point, and peak_ua is 1.72 uA. The previous cell gave 1.13 ms and
1.66 uA in the same run.
