Whole bench sequence and final values
=====================================

The whole bench runs cumcornerref_analog at the corner's own supply and
temperature with the replica chosen on pins. The rings run while every replica
is enabled and selected, so the precharge holds vref as it does during a
search. The pins then step as below, each window from the first pin edge of a
switch-over to the first edge of the next.

.. list-table::
   :header-rows: 1

   * - Window
     - Enabled
     - Selected
     - Step into the window
   * - corner's replica
     - all
     - corner's replica
     - from the precharge, as the search selects
   * - second replica
     - all
     - the lower-coded of the other two
     - closes 10 us before the previous switch opens
   * - third replica
     - all
     - the remaining one
     - closes 10 us before the previous switch opens
   * - merged
     - all
     - all, so the precharge is on again
     - two switches close together
   * - alone
     - corner's replica
     - corner's replica
     - two switches open, and the other enables fall 20 us later

The post script reads the windows from the saved control pins, so the deck
holds the only copy of the timing, and it fails unless the windows come in
this order from a precharged start. Each window's final value is an operating
point of ref_core from the run's own netlist with that window's pins held
(cornerref/operating.py, shared with the startup post). works is 1 when, in
every window, VREF settles within 1% of that value at least 1 ms before the
window ends, the window is at least five of the corner's time constants long
(the largest fitted over the single steps), VREF stays within 1 mV of the band
between its level before the switch-over and the final value, and over the
first 20 us after each pin edge it stays within 1 mV of the band between its
level just before that edge and the final value. Each ring must also give at
least 20 full-swing cycles with edges of 1.5 ns or less, pulses no narrower
than the flop's minimum and one divider toggle for each rising edge, and both
clocks must stay low while osc_en is low. A window that ends outside the 1% band, a missing edge or a
step too small for a time constant where one is needed stops the post with an
error instead of a figure.

Failure
-------

The former bench stepped ss, tt, ff, merged and tt alone at every corner. Its
switch-over band was measured in the merged window, where the precharge holds
vref, so it judged the precharge level against the replicas and never the
step from the precharge to the corner's replica that a search makes. It also
took each window's final value at the window's end, and printed a settling
that never happened as the window's length and a missing clock edge as
1e9 ns.

A first cut of the new deck drove each pin from a behavioural source that adds
the role waveforms with coefficients written as ``{own == 0 ? 1 : 0}``. The
sel pins never moved, because ngspice pastes the braces into the expression as
text, so the ternary took in the product that followed it. Each coefficient
now stands in its own parentheses.

Results
-------

From ``signoff sim signoff/cumcornerref.toml whole --corner C --samples 0``
at tt, ss and ff (schematic, with the deck and post of commit 0e36180). The
precharge level is the operating point of the merged window.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 1.2 V, 27 C
     - ss, 1.0 V, 0 C
     - ff, 1.8 V, 70 C
   * - Precharge level, corner's replica (mV)
     - 103.34, 89.59
     - 89.38, 88.83
     - 136.67, 90.44
   * - Select step, largest excursion at its edges (mV)
     - 0.20
     - 0.21
     - 0.25
   * - Largest excursion at any edge (mV)
     - 0.21
     - 0.25
     - 0.35
   * - Largest excursion in any window (mV)
     - 0.20
     - 0.25
     - 0.25
   * - Largest time constant, window (ms)
     - 0.35, 3
     - 4.48, 30
     - 0.036, 8
   * - Longest settling (ms)
     - 0.86
     - 9.16
     - 0.06
   * - Last value against the held-pin value (mV)
     - -0.27 to +0.26
     - -0.15 to +0.18
     - -0.47 to +0.45
   * - Fast and slow cycles in the ring window
     - 126, 23
     - 75, 23
     - 109, 21
   * - Slowest clock edge (ns)
     - 0.10
     - 1.20
     - 0.04
   * - Divider toggles off a clock edge
     - 0
     - 0
     - 0
   * - works
     - 1
     - 1
     - 1

At ss the precharge leaves vref 0.55 mV above the ss-sized replica, inside
the 1% band, so that step has nothing to settle and gives no time constant.
The ring window at ff holds 21 slow cycles against the 20 required.
