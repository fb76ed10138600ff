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
same sample, for 30 fixed mismatch seeds at 0 C, with the code's replica
(ss-sized at ss, tt-sized at tt). Each sample is a scratch transient of
ref_core alone (schematic) that starts with the code's pins held, so its
initial operating point is the final value, then sets every pin high for
1.44 ms as the search does. The figure is the precharge level minus that
final value.

=========  ======  ==========  =========  ==========  ==========
Corner     Supply  Mean (mV)   Sigma      Lowest      Highest
=========  ======  ==========  =========  ==========  ==========
ss         1.0 V   +0.75       0.39       +0.08       +1.60
ss         1.8 V   +0.02       0.40       -0.66       +0.90
tt         1.0 V   +1.67       0.38       +0.71       +2.23
tt         1.8 V   +1.07       0.38       +0.10       +1.64
=========  ======  ==========  =========  ==========  ==========

The tolerance at selection is about 1.6 mV at ss, 0 C and 4 mV at tt, 0 C.
The ss, 1.0 V case meets it with no margin, because the level sits 0.75 mV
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

The precharge draws 12.5 nA at ss, 1.0 V, 0 C, 0.21 uA at tt, 1.2 V, 27 C
and 7.4 uA at ff, 1.8 V, 70 C (unloaded operating points of the leaf,
schematic), because the bias follows the lvt zero-VGS current. The hot figure
breaks the 2 uA peak row while the search runs. A current limit in the
mirror supply (M9 long and narrow) is the next step, and it leaves the level
unchanged because the level does not depend on the bias current.

Re-entry dip
------------

When all three sel pins go high again with VREF settled (the merged window of
the whole bench, or a second rst_n pulse), the output node starts at vss,
where M20 holds it while the cell is disabled. It carries the gate of M13 and
the source of the 2100 um M15, several picofarads against the 1 pF filter, so
M22 closes onto it and VREF shares its charge. The output then overshoots on
its way up and carries VREF with it.

A scratch deck of ref_core with pin drivers at ss, 1.0 V, 0 C (schematic)
repeats the whole bench's figures. From the ff-sized replica (71.8 mV) with
the tt-sized one added (74.8 mV), VREF fell to 58.1 mV 0.4 us after the last
sel pin rose, rose to 94.0 mV at 15 us and settled at 89.4 mV. The whole
bench at tt, 1.2 V, 27 C (``signoff sim``, schematic) gives an excursion of
15.5 mV in the same window, and 13.7 mV at ss, 1.0 V, 0 C. The limit is
1 mV.

With the switches held open in the same deck, the output overshoots to
106 mV at 11.6 us and stays within 1 mV of its level (89.5 mV) after 15.5 us
and within 0.3 mV after 220 us at ss, 1.0 V, 0 C. At ff, 1.8 V, 70 C it is
within 0.3 mV of its level (137.4 mV) after 2.3 us. Closing the switches only
after the output has settled removes the dip, and the settling time follows
the bias current, so a delay drawn from the same mirror tracks it.

A delay made by a mirror leg charging a small gate does not work as it
stands. The mirror starts with its bias node at vss, so every leg carries far
more than its share for the first microsecond, and a 0.42/1 um leg into
about 20 fF tripped 0.4 us after enable at ss, 1.0 V, 0 C. A detector of the
output level, an nfet_01v8_lvt with its gate on the output against a
0.42/8 um mirror leg, did not trip at 40, 80 or 120 um. Neither is in the
schematic, and the re-entry dip remains open.
