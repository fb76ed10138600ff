Precharge level against the code picked at ss, 0 C
==================================================

Failure
-------

The precharge had one level, set on the ff-sized replica at 0 C, because the
search was expected to pick code 2 at every process corner at 0 C. The present
rings pick code 1 at ss, 1.0 V, 0 C (count 88 against the upper threshold of
89) and code 2 at 1.8 V (count 92), so either code can be picked there with
mismatch. The tt-sized replica sits 7.7 mV above the ff-sized one at ss, 0 C,
and its own time constant there is 4.5 ms. With the earlier cell and sequence
(precharge off at the first edge of SELECT) and code 1 at ss, 0 C, VREF lay
7.7 mV below its final value at done and settled within 1% only at 10.9 ms
(1.0 V) and 11.5 ms (1.8 V). These figures come from scratch transients of
ref_core alone (schematic, pins through sky130_fd_sc_hd__buf_1 cells from the
IP's own vdd, done at 1.0 ms).

Cause
-----

With fixed thresholds the count moves with temperature by four times the gap
between corners (see the note on the sensor's temperature), so the code picked
at 0 C follows the rings' exact figures rather than the process corner. A
single level cannot lie within the 1.7 mV that ss, 0 C allows of two replicas
7.7 mV apart.

Fix
---

The cell has a second level pair in the tt-sized replica's bins, and the sel
pins choose the level: the tt-sized level when sel_tt is high alone, the
ff-sized level otherwise. pre_en now stays high through both cycles of SELECT
in a search from power-up and falls with done, so during the last slow cycle
the chosen replica alone sits on vref with the precharge at its level. In the
same transients code 1 at ss, 0 C now settles at 0.96 ms, when the level
changes, and lies within 0.07 mV of its final value at 4.5 ms (see the note on
the start-up precharge).
