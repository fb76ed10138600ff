Whole bench at ff, 1.8 V, 70 C
==============================

With the rebuilt rings, the whole bench passes every check at tt, 1.2 V, 27 C
and at ss, 1.0 V, 0 C, and fails two at ff, 1.8 V, 70 C (``signoff sim
signoff/cumcornerref.toml whole --corner tt,ss,ff``, schematic, kit cells with
their extracted capacitance, gear and chgtol = 1e-16 in the bench's control
block):

- both dividers toggle off their clock edges: 111 toggles for 82 fast edges and
  49 for 30 slow edges (clk_fast_toggle_mismatch 29, clk_slow_toggle_mismatch
  19);
- the first step, from the precharge to the ff-sized replica, takes vref 2.52 mV
  below its value just before the edge (edge_ff_mv), against the bench's 1 mV.

The ring window now holds 30 slow cycles at ff (20 needed), so the slow start
seen at 1.8 V with the earlier rings is gone.

Divider flips at ff
-------------------

In a 150 us copy of the bench's netlist at ff (rings on from 50 us), every false
toggle is a jump of the whole divider into its other stable state within one
time step of about 4 ns while its clock sits at 0 V: the master's nodes, the
slave's storage node, Q and the divider's inverter all change sign together,
about 13 ns before the next clock edge, and the flop's dynamic node a_651_413
stands at 2.1 V, above the rail. No clock pin or supply moves at that point:
the clock is at 0.0000 V and vdd dips by less than 2 mV. The same copy was run
with each of these changes to the bench's options, and every one kept false
toggles at the same moments (fast and slow, for 37 and 13 edges):

=======================================  ============  ============
Change                                   Fast toggles  Slow toggles
=======================================  ============  ============
none (gear, chgtol = 1e-16)              45            22
bypass = 0                               45            22
abstol = 1e-15                           45            16
vntol = 1e-9                             46            17
100 pF from vdd to vss inside the feed   49            21
gear of order 1 (backward Euler)         37            14
=======================================  ============  ============

Backward Euler removes every false toggle, with 330,776 time points against
59,334 (5.6 times; about 27 minutes on one thread for these 150 us, with other
runs on the machine), so the ring window of
the bench alone would take about 50 minutes at ff. The flips follow the solver's
steps and integration order rather than any node of the circuit, so they are
taken to be the solver's: Newton's iteration lands the bistable loop in its
other state within one step, which a time step limit of about 10 ns avoided in
the earlier scratch decks (doc/notes_divider_integration.rst), and which the
replica windows cannot afford. At tt and ss the extracted cells left both
dividers exact (97 and 26 toggles for 97 and 26 edges at tt, 97 and 23 at ss).
The divider check stays, and row function is listed in signoff/pending.

Hand-over dip at ff, 70 C
-------------------------

During the ring window the three replicas and the precharge hold vref at
73.0 mV, because the precharge's ff-sized level pair falls with temperature
like a pair at a fixed density (doc/notes_precharge.rst: 53.4 to 69.6 mV at
70 C). When the ss- and tt-sized replicas leave and pre_en falls, vref follows
the precharge's output through its switch, whose gate falls over 15.6 us by
design (doc/notes_precharge_cutoff.rst), down to 70.5 mV, and only then rises to
the ff-sized replica's 90.4 mV within 64 us. A search at 70 C goes through a
like hand-over at SELECT, where the precharge holds the chosen replica for one
slow cycle; the startup bench judges only its settling, which it meets (0.31 ms
at ff, 70 C in run I of the README).

A scratch deck of the bench's netlist with the rings held off (the same
sequence from 100 us on, 2 s a run) gives the dip for three cut-off speeds, set
by the width of the sink M51 that discharges the switch's gate:

==========================  ======================  ========
M51                         Gate below 0.1 V after  Dip
==========================  ======================  ========
20/2 um (the cell)          15.6 us                 2.51 mV
60/2 um                     3.3 us                  1.84 mV
100/2 um                    1.2 us                  1.36 mV
200/2 um                    0.5 us                  0.89 mV
==========================  ======================  ========

Only the fastest cut-off meets 1 mV, and a fast cut-off is the one that the note
on the output switch's charge rejected: it puts the switch's channel charge
on vref at ss, 0 C and leaves 0.067 mV of settling margin over 30 seeds there,
against 0.26 mV with the slow one. The cell is therefore unchanged. The cause
is the level's temperature slope, and the fix is a level pair that stays within
1 mV of the chosen replica from 0 to 70 C; that is listed with row function in
signoff/pending.
