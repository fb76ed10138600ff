Start-up precharge
==================

The precharge leaf in ref_core drives vref and, through the closed switches,
the out node of every selected replica, and it sets each replica's stack node,
while pre_en is high. Its level is that of the replica which the sel pins
name: the tt-sized replica's VREF at 0 C when sel_tt is high alone, and the
ff-sized replica's otherwise. The sequencer raises pre_en only in a search
from power-up, from the power-on reset until done, and keeps it low in a
search after done (see the note on the restart after done). During the last
slow cycle of SELECT the chosen replica alone is selected, so the precharge
brings vref and that replica's out node to the chosen code's level before done
cuts it off. Without it VREF settles from 0 V with the selected replica's own
time constant, which at 0 C is several times what the 5 ms limit allows.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     -
   * - pre_en
     - input
     - enables the cell, which draws only leakage while it is low
   * - en_ss, en_tt, en_ff
     - input
     - the replicas' enables
   * - sel_tt, sel_ff
     - input
     - choose the level
   * - vref
     - inout
     - output, through the cut-off switch M36
   * - stack_ss, stack_tt, stack_ff
     - inout
     - each replica's stack node, through M37 to M39

.. list-table::
   :header-rows: 1

   * - sel_tt
     - sel_ff
     - Level on out
   * - 1
     - 0
     - tt-sized pair (pair_tt), code 1 selected
   * - 1
     - 1
     - ff-sized pair (pair_ff), replicas merged
   * - 0
     - 0 or 1
     - ff-sized pair (pair_ff), code 0 or code 2

Design
------

Each level is the difference of the gate-source voltages of an nfet_01v8 and a
diode-connected nfet_01v8_lvt that carry the same current. In weak inversion
that difference is the threshold difference plus n kT/q ln(K_lvt / K_svt), as
in a replica, but at a current that the cell sets itself, hundreds of times
the replica's current density. The level moves by about 2.5 mV for each
e-fold of its current, so the current is defined rather than left to follow
the lvt zero-VGS current.

The ff-sized pair (M12, M13) has its lvt in the ff-sized replica's bin
(L = 0.5 um) over an svt at L = 0.25 um, which steps with that replica from
corner to corner (see the note on the precharge's svt bin). The tt-sized pair
(M15, M16) has an lvt at L = 0.35 um over an svt at L = 0.26 um. In a sweep
of lvt lengths of 0.35, 0.5 and 0.75 um and svt lengths of 0.25 to 0.315 um
(operating points at 0 C, fed from the cell's mirror, schematic), this pair
stepped by 9.5 and 10.2 mV from ss to tt to ff, the closest to the tt-sized
replica's 9.7 and 9.9 mV. The svt widths centre each level on its replica at
ss, 0 C.

The bias is a beta multiplier in weak inversion. M9, eight times M8, works
against R1 (one res_xhigh_po segment of 1000 um, about 6 MOhm), so each unit
leg of the pfet_01v8_lvt mirror carries about n kT/q ln 8 / R1, 7 nA at ss,
1.0 V, 0 C. The mirror feeds six units into each level pair (M11, M14) and two
into the stack level, an nfet_01v8 diode (M18) that the three stack switches
connect to the stack nodes. Nothing in the bias depends on the cell's output.
C1 holds bias low while the supply ramps and when hold releases it, so the
mirror conducts until the loop has started, and M10 removes the zero-current
solution from the operating point (see the note on the precharge's start-up).

Both pairs run whenever the cell is on. The sel pins drive a NAND and an
inverter (M19 to M26), which put pair_tt on out through M28 when sel_tt is
high and sel_ff low, and pair_ff through M27 otherwise. M36 connects out to
vref.

The switches M36 to M39 close only once close has risen, charged through ten
pfet_01v8_lvt devices in series (L = 20 um) into one 22 x 22 um plate, about
90 us after enable at ss, 1.0 V, 0 C and 15 to 20 us at 1.8 V. At disable close
falls through M50 and M51, a four-unit mirror of M8, in about 30 us, so the
switch's channel charge goes back to out rather than onto vref (see the note
on the precharge's cut-off). hold rises only once close is below the switch
threshold, and then opens the supply switch M5, holds bias, ref, both pairs
and level at vss, and holds close through M56.

While hold is high, the stack node of every disabled replica is held at vss
through two series nfets (M59 and M60, M63 and M64, M67 and M68), so that a
disabled replica stops running on the charge left on its top node (see the
note on the disabled replicas). The selected replica's stack sees only the
off nfet gated by its en_b.

Levels and current
------------------

Operating points of the leaf with pre_en high (schematic, nominal devices),
against the VREF and stack node of the tt-sized (code 1) and ff-sized (code 2)
replicas from operating points of ref_core with that code's pins held. All
values are in mV at 0 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - pair_tt
     - VREF code 1
     - pair_ff
     - VREF code 2
     - Stack level
     - Stack node code 1
     - Stack node code 2
   * - ss
     - 1.0 V
     - 79.40
     - 79.23
     - 71.68
     - 71.55
     - 271
     - 262
     - 255
   * - ss
     - 1.8 V
     - 79.90
     - 79.83
     - 72.21
     - 72.13
     - 278
     - 297
     - 289
   * - tt
     - 1.0 V
     - 88.98
     - 88.91
     - 80.47
     - 80.46
     - 261
     - 279
     - 270
   * - tt
     - 1.8 V
     - 89.48
     - 89.53
     - 80.99
     - 81.06
     - 268
     - 315
     - 306
   * - ff
     - 1.0 V
     - 99.19
     - 98.84
     - 90.15
     - 89.51
     - 252
     - 294
     - 284
   * - ff
     - 1.8 V
     - 99.69
     - 99.48
     - 90.67
     - 90.14
     - 258
     - 331
     - 321

Both levels fall with temperature as a pair at a fixed density would: pair_ff
to 64.5 to 82.8 mV at 27 C and 53.4 to 69.6 mV at 70 C, pair_tt to 74.7 to
94.4 mV at 27 C and 66.8 to 84.9 mV at 70 C. The replicas are ten or more
times faster there, so the codes picked at 27 and 70 C still settle well
within 5 ms (see below).

The enabled cell draws 115 nA at ss, 1.0 V, 0 C, 157 nA at tt, 1.2 V, 27 C and
252 nA at ff, 1.8 V, 70 C, the most of the 27 corner, temperature and supply
points. In a transient of the leaf alone with a 10 us supply ramp and pre_en
rising with it, the largest 1 us average is 1.1 to 3.4 uA, during the ramp
itself (the cell with one pair drew 1.6 to 2.5 uA there), and 0.49 uA at ss,
1.0 V, 0 C while close falls at disable. Disabled, the leaf draws 20 to 62 pA
from vdd, the most at ff, 1.8 V, 70 C. The open switch M36 leaks 0.09 pA out of
vref at ss, 0 C against 18.6 pA in the ss-sized replica's svt, and 1.41 pA at
ff, 70 C against 6.2 nA, at most 0.50% of the selected replica's current over
the three corners, three codes, 0 to 70 C and both supply ends.

Over 30 mismatch seeds (1 to 30) pair_tt has a sigma of 0.20 mV and pair_ff
0.27 mV at ss, 1.0 V, 0 C (0.20 and 0.27 mV at tt, 1.8 V, 0 C), and the cell's
current a sigma of 6%.

Settling
--------

The selected replica's time constant at 0 C is 4.5 ms (code 1) and 4.4 ms
(code 2) at ss, and 2.1 ms at tt (C/g from a charge step on vref of ref_core,
schematic). To settle within 1% by 5 ms with 0.5 ms of margin, the level must
lie within 1% x exp((4.5 ms - t_done) / tau) of the final value at done:
1.7 mV (code 1) and 1.6 mV (code 2) at ss, 0 C with done at 1.0 ms, and 5.0 mV
at tt, 0 C with done at 0.7 ms.

Each figure below comes from a scratch transient of ref_core alone
(schematic), with every pin driven through a sky130_fd_sc_hd__buf_1 from the
IP's own vdd after a 10 us supply ramp through 10 ohms. All en and sel pins
and pre_en are high from the start. One slow period before done the other sel
pins fall, and at done pre_en and the other en pins fall. The slow period is
47 us at ss, 0 C, 30 us at tt, 0 C, 40 us at ss, 27 C, 28 us at tt, 27 C and
20 us elsewhere, and done comes at 1.0 ms (ss, 0 C), 0.7 ms (tt, 0 C), 0.5 ms
(ff, 0 C), 0.85, 0.6 and 0.45 ms (ss, tt, ff at 27 C) and 0.4 ms (70 C). The
final value is an operating point of the same instance with the code's pins
held. Errors are VREF minus that value.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Code
     - Supply
     - Final (mV)
     - Error at done (mV)
     - Error at 4.5 ms (mV)
     - Last outside 1% (ms)
   * - ss, 0 C
     - 1
     - 1.0 V, 1.8 V
     - 79.24, 79.83
     - +0.16, +0.07
     - +0.068, -0.068
     - 0.96, 0.96
   * - ss, 0 C
     - 2
     - 1.0 V, 1.8 V
     - 71.55, 72.13
     - +0.14, +0.09
     - +0.080, -0.048
     - 0.16, 0.07
   * - tt, 0 C
     - 2
     - 1.0 V, 1.8 V
     - 80.46, 81.06
     - +0.01, -0.07
     - -0.048, -0.126
     - 0.11, 0.05
   * - tt, 0 C
     - 1
     - 1.0 V, 1.8 V
     - 88.91, 89.53
     - +0.07, -0.05
     - -0.070, -0.137
     - 0.68, 0.67
   * - ff, 0 C
     - 2
     - 1.0 V, 1.8 V
     - 89.51, 90.14
     - +0.63, +0.53
     - -0.074, -0.084
     - 0.10, 0.04
   * - ss, 27 C
     - 0
     - 1.0, 1.2, 1.8 V
     - 89.70 to 90.33
     - -25.1 to -25.3
     - -0.34 to -0.36
     - 3.52 to 3.56
   * - tt, 27 C
     - 1
     - 1.0, 1.2, 1.8 V
     - 89.39 to 90.03
     - -5.4 to -5.5
     - -0.06
     - 1.32 to 1.34
   * - ff, 27 C
     - 2
     - 1.0, 1.2, 1.8 V
     - 89.77 to 90.43
     - -7.5 to -7.6
     - -0.006
     - 0.84 to 0.86
   * - ss, tt, ff, 70 C
     - 0
     - 1.0 V, 1.8 V
     - 89.32 to 110.71
     - -35.1 to -39.5
     - 0.000
     - 0.47 to 0.68

With code 1 the settling time is the moment the level changes, one slow
period before done. At 27 C the tt-sized level lies 5.4 mV below the tt-sized
replica, and the ff-sized level 25 mV below the ss-sized replica, which its
0.69 ms time constant at ss, 27 C brings in by 3.6 ms. The remaining error at
0 C is mostly the stack node's tail.

Over 30 fixed mismatch seeds (1 to 30) at 0 C, on the same scratch
transients:

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Final VREF sigma (mV)
     - Error at done, mean and sigma (mV)
     - Error at done, lowest and highest (mV)
     - Worst error at 4.5 ms (mV)
     - 1% band (mV)
     - Latest return into the band (ms)
   * - ss, 1.0 V
     - 1
     - 0.26
     - +0.16, 0.32
     - -0.58, +0.96
     - +0.448
     - 0.789
     - 1.45
   * - ss, 1.8 V
     - 1
     - 0.26
     - +0.07, 0.32
     - -0.67, +0.86
     - -0.425
     - 0.802
     - 1.19
   * - ss, 1.0 V
     - 2
     - 0.26
     - +0.09, 0.41
     - -0.78, +0.94
     - +0.446
     - 0.712
     - 1.88
   * - ss, 1.8 V
     - 2
     - 0.26
     - +0.04, 0.40
     - -0.82, +0.87
     - -0.461
     - 0.724
     - 2.33
   * - tt, 1.0 V
     - 2
     - 0.26
     - -0.04, 0.41
     - -0.93, +0.81
     - -0.209
     - 0.807
     - 1.24
   * - tt, 1.8 V
     - 2
     - 0.26
     - -0.12, 0.41
     - -0.98, +0.72
     - -0.274
     - 0.814
     - 1.53

Every sample settles by 2.33 ms, and the worst keeps 0.26 mV of margin to
the 1% band at 4.5 ms. Most of the spread is the replica's own VREF
(0.26 mV sigma), which the precharge cannot follow, and the level's own 0.20
or 0.27 mV.

Startup bench
-------------

On the transistors with the logic acting (schematic, commit 595c228), from
``signoff sim signoff/cumcornerref.toml startup --samples 0 -j 1`` with
``--corner ss --at vdd=1.0 --at temp=0`` and with ``--corner tt --at vdd=1.2
--at temp=0``:

.. list-table::
   :header-rows: 1

   * - Corner, supply, temperature
     - Code
     - done (ms)
     - settle_ms
     - End minus operating point (mV)
     - peak_ua
   * - ss, 1.0 V, 0 C
     - 1
     - 1.056
     - 1.016
     - +0.028
     - 1.26
   * - tt, 1.2 V, 0 C
     - 2
     - 0.709
     - 0.079
     - -0.046
     - 4.31

At tt, 0 C the largest 1 us average comes 6.5 us after the release of rst_n,
while the sensor starts. The precharge draws about 0.19 uA at that moment in
the leaf's own transient, and 142 nA once settled. signoff reads the 0.079 ms
at tt as a figure in the wrong unit and does not judge it.
