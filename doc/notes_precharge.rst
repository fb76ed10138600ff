Start-up precharge
==================

Without a precharge, VREF settles from 0 V with the replica's own time
constant at 0 C (2.1 ms at tt and 4.5 ms at ss with the filter), so the 1%
settling takes four to five times the 5 ms limit. Against the held-pin
operating point the first cut settled in 25.6 ms at ss, 0 C and 10.9 ms at tt,
0 C. The stack node between each replica's two lvts restores only through the
stack lvt's body effect, with a time constant of about 30 ms at ss, 0 C, and
its start level follows the supply.

Design
------

The precharge leaf in ref_core is enabled by a NAND3 and an inverter while
all three sel pins are high, which is the case from the asynchronous reset
until the first edge of SELECT. Its level is the difference of the gate-source
voltages of two nfet_01v8_lvt devices that carry the same current at a
density ratio of about 120 (M15 at L = 1 um over M16 at L = 4 um). Both are
the same flavour, so the corner shift of the threshold cancels and the level
is n kT/q times the log of the ratio, independent of the bias current. The
bias is an lvt sink with its gate at the output (about 16 times its zero-VGS
current) beside a zero-VGS sink that gives a third of the final current from
the start, mirrored ten times into the output pair and five times into an
nfet_01v8 diode that sets the three stack nodes. The output reaches vref
through a minimum nfet_01v8 switch (L = 1 um), and each stack node through its
own minimum switch. While disabled, every internal node is held at vss and the
mirror's supply switch is open, so the cell draws only leakage.

The four switches do not close at enable. Their gate (close) is charged from
vdd through ten pfet_01v8_lvt devices in series (W = 0.42 um, L = 20 um, gates
on en_b) into one 22 x 22 um MIM plate of about 1 pF, and M36 discharges it
while the cell is disabled. The switches stay open until the output has come
through its own start-up overshoot. The figures below up to the section on the
shorter calibration were taken with two 30 x 30 um plates (about 3.6 pF), with
which close reached 0.5 V 12 to 25 us after enable at 1.8 V and about 280 us
after it at ss, 1.0 V, 0 C. The single plate gives about a quarter of that
delay. The output
settles within 1 mV of its level in 2 us at ff, 1.8 V, 70 C and in 10 to 17 us
at ss and tt, 0 C, with the switches held open (scratch transients of ref_core,
schematic, nominal devices).

The nodes that are held at vss while disabled (bias, gate, out, level) and the
mirror's supply switch M9 follow a separate signal, hold, which is the NOR of
en and close. Hold falls at enable together with en, but rises at disable only
once close has fallen below the switches' threshold. Without that order the
pull-down of bias by M18 couples through the 940 um M13's gate-drain
capacitance into the output while M22 is still on, and took VREF down by 9 mV
at ss, 1.8 V, 0 C.

Levels at 0 C from scratch decks of ref_core with pin-driven start-up
(schematic, operating points, nominal devices):

==========================================  ============  ============  ============
Quantity                                    ss            tt            ff
==========================================  ============  ============  ============
Selected replica at 1.0 and 1.8 V (mV)      88.6, 89.3    88.9, 89.6    89.6, 90.2
Stack node of that replica at 1.0, 1.8 V    0.273, 0.308  0.279, 0.317  0.285, 0.323
==========================================  ============  ============  ============

Results
-------

The level at selection was taken against the held-pin operating point of the
same sample, for 30 fixed mismatch seeds (1 to 30) at 0 C, with the code's
replica (ss-sized at ss, tt-sized at tt). Each sample is a scratch transient of
ref_core alone (schematic, pins through sky130_fd_sc_hd__buf_1 drivers) that
starts with the code's pins held, so its initial operating point is the final
value, then sets every pin high for 1.44 ms as the search does. The figure is
the precharge level minus that final value, on the present schematic with the
switch delay. The cell without the delay gives the same figures to 0.01 mV in
the same run.

=========  ======  ==========  =========  ==========  ==========
Corner     Supply  Mean (mV)   Sigma      Lowest      Highest
=========  ======  ==========  =========  ==========  ==========
ss         1.0 V   +0.74       0.39       +0.07       +1.60
ss         1.8 V   +0.02       0.40       -0.66       +0.89
tt         1.0 V   +1.66       0.38       +0.70       +2.22
tt         1.8 V   +1.07       0.38       +0.10       +1.63
=========  ======  ==========  =========  ==========  ==========

The tolerance at selection is about 1.6 mV at ss, 0 C and 4 mV at tt, 0 C.
The ss, 1.0 V case meets it with no margin, because the level sits 0.74 mV
high on average. A level about 0.4 mV lower (M15 near 2050 um) centres ss
between its two supplies and moves tt closer, and has not been run yet.

In pin-driven scratch start-ups of ref_core at ss, 0 C (schematic, nominal
devices, selection at 1.45 ms, an earlier level device of 193/1 um with one
finger), VREF entered the 1% band before selection and stayed there at 1.0 and
1.8 V. At 6 ms VREF was still 0.46 mV above the operating point at 1.0 V and
0.13 mV above it at 1.8 V. The remaining approach has the selected replica's
own time constant, plus the stack node's tail where the level misses the
stack node (0.286 V against 0.308 V at 1.8 V), so the startup bench's check
that the run ends within 0.1 mV of the operating point is not met at ss, 0 C
with a 6 ms run.

A first start-up from a 10 us supply ramp with every pin high and the code's
pins from 1.45 ms (scratch transient of ref_core, schematic, 0 C, nominal
devices) gives the same level at selection as the cell without the delay at
ss and tt, 1.0 and 1.8 V. At ss, 1.0 V VREF now enters the 1% band 0.96 ms
after the ramp instead of 0.15 ms, because close passes 0.5 V at 0.29 ms and
M22 conducts fully only once close is well above its threshold. That leaves
0.49 ms before selection.

The precharge draws 12.5 nA at ss, 1.0 V, 0 C, 0.21 uA at tt, 1.2 V, 27 C
and 7.37 uA at ff, 1.8 V, 70 C (unloaded operating points of the leaf,
schematic), because the bias follows the lvt zero-VGS current. The delay adds
no static current while enabled, only the charge of the plates (6.5 pC at
1.8 V). Disabled, the leaf draws 29 pA from vdd at ff, 1.8 V, 70 C (17 pA
without the delay and the NOR), and 1.4 pA leaks out of VREF with VREF at
90.5 mV, the same as before. The hot enabled figure breaks the 2 uA peak row
while the search runs. A current limit in the mirror supply would leave the
level unchanged, because M15 and M16 always carry the same current, but it
also has to pass about 25 nA at ss, 1.0 V, 0 C. A limit of 1 uA at ff,
1.8 V, 70 C then allows a ratio of at most 40 between the two conditions,
while a long pfet's current changes by 50 to 100 between them (scratch decks
of the delay with a single pfet_01v8), so the limit is not in the schematic.

Re-entry dip
------------

When all three sel pins go high again with VREF settled (the merged window of
the whole bench, or a second rst_n pulse), the output node starts at vss,
where M20 holds it while the cell is disabled. It carries the gate of M13 and
the source of the 2100 um M15, several picofarads against the 1 pF filter. With
M22 closing at enable, VREF shared its charge with that node and then followed
the output's own overshoot. The whole bench at tt, 1.2 V, 27 C (``signoff
sim``, schematic) gave an excursion of 15.5 mV in the merged window, and
13.7 mV at ss, 1.0 V, 0 C, against the 1 mV limit.

The switch delay removes both parts, because the switches close only after
the output has settled at its level. VREF then moves from the old replica's
level towards the precharge level without leaving the band between them.
The figures below come from a scratch transient of ref_core alone
(schematic, nominal devices, pins through sky130_fd_sc_hd__buf_1 drivers on
the same vdd). The ff- and tt-sized replicas are enabled and selected, all
three replicas are enabled as in the whole bench, and sel_ss rises at 10 us.
The excursion is taken against the band between VREF at 10 us and VREF at the
end of the enabled window (400 us, or 700 us at ss and at tt, 1.0 V).

.. list-table::
   :header-rows: 1

   * - Corner, supply, temperature
     - Old level (mV)
     - Precharge level (mV)
     - Excursion without delay (mV)
     - Excursion with delay (mV)
     - Close at 0.5 V (us)
   * - ss, 1.0 V, 0 C
     - 75.5
     - 89.4
     - 17.0
     - 0.13
     - 278
   * - tt, 1.2 V, 27 C
     - 85.1
     - 103.3
     - 15.5
     - 0.03
     - 70
   * - ff, 1.8 V, 70 C
     - 94.6
     - 136.7
     - 29.5
     - 0.00
     - 14.5
   * - ss, 1.8 V, 0 C
     - 76.1
     - 89.3
     - 48.9
     - 0.09
     - 25
   * - sf, 1.8 V, 0 C
     - 90.0
     - 93.9
     - 48.9
     - 0.06
     - 22
   * - tt, 1.0 V, 0 C
     - 84.6
     - 90.7
     - 19.6
     - 0.08
     - 153

The remaining 0.1 mV is the ss-sized replica's own switch closing at 10 us,
and it is the same with the precharge removed from the deck. With the delay
cut to about a quarter (one 22 x 22 um plate) the excursion grows to 0.40 mV
at ss, 1.8 V, 0 C and 0.69 mV at sf, 1.8 V, 0 C, where the delay is shortest
against the output's settling. One 32 x 32 um plate (a little over half the
present delay) gives 0.09 and 0.15 mV there.

At ff, 1.8 V, 0 C the precharge level (92.7 mV) lies below the merged level
(94.5 mV), and closing the ss-sized replica's switch alone lifts VREF to
98.9 mV at 10 us, with or without the precharge. That 4.4 mV excursion
belongs to the merge of the three replicas, not to the precharge, and the
whole bench does not visit that condition.

At disable, the step back to the tt-sized replica alone now dips by 0.27 to
0.76 mV at 1 to 3 ns, the charge of the tgate switches opening, against 0.31
to 1.27 mV without the delay in the same deck. Close falls in 50 to 90 ns at
1.8 V and in 0.64 us at ss, 1.0 V, and the output stays driven until then.

When a second rst_n pulse starts a new search after done, the two unselected
replicas are disabled, and their out nodes, near 0 V, join VREF as soon as
every sel pin is high. In the held-pin transient at ss, 1.0 V, 0 C (seed 1)
VREF falls to 37 mV and stays below 57 mV until close rises, and it is back
at its level 0.5 ms after the pins went high. The cell without the delay
brought it back within 50 us. The level at selection is unchanged, as the
table under Results shows, because those transients start from the held
code.

Other delays failed. A mirror leg charging a small gate tripped too
early, because the mirror starts with its bias node at vss, so every leg
carries far more than its share for the first microsecond. A 0.42/1 um leg
into about 20 fF tripped 0.4 us after enable at ss, 1.0 V, 0 C. A detector of
the output level, an nfet_01v8_lvt with its gate on the output against a
0.42/8 um mirror leg, did not trip at 40, 80 or 120 um. A pfet_01v8
charging close from vdd changes its delay by a factor of 53 between 1.0 and
1.8 V at ss, 0 C, too much to cover the output's settling at 1.8 V and stay
within 0.3 ms at 1.0 V. The lvt device changes it by a factor of 10, and ten
in series at L = 20 um, the longest its model takes, give the delay with
3.6 pF. Leaving the stack switches on en let the level node, which starts at
vss, pull on the held replicas' stack nodes, and VREF rose 12 mV at ss, 1.8 V,
0 C before the output switch closed.

Shorter calibration
-------------------

With the slow ring's starving devices doubled (see the note on count length)
the search selects about 0.3 ms after reset at ss, 1.0 V, 0 C, where it had
selected after 1.4 ms. With the two 3.6 pF plates the switches closed only
about 280 us after enable there, and ``signoff sim signoff/cumcornerref.toml
startup --corner ss --samples 0 --at temp=0`` (schematic) gave VREF at 26 mV at
0.3 ms and 51.5 mV at 0.4 ms, after done at 0.355 ms. The selected replica
then brought it to only 73.3 mV by 6 ms.

With one 22 x 22 um plate the same run (``--at vdd=1.0 --at temp=0``) gives
done at 0.354 ms with code 0, VREF at 89.45 mV at 0.2 ms, 89.73 mV at 0.25 ms
and last outside 1% of the operating point (88.65 mV) at 0.34 ms. The
tail of the stack node then brings VREF down by 0.7 mV over 16 ms (88.76 mV at
16 ms, 0.102 mV above the operating point), so the startup bench runs 22 ms at
the ss corner and 10 ms at the others. At tt, 1.2 V, 27 C the search is done
at 0.28 ms and VREF settles in 1.13 ms.

The single plate keeps the re-entry excursion within 1 mV in the scratch decks
above (0.40 mV at ss, 1.8 V, 0 C and 0.69 mV at sf, 1.8 V, 0 C).
