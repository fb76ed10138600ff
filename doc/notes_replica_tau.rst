Replica time constant
=====================

The time-constant budget of 0.6 ms at 0 C is not met. The pair's own out-node
capacitance is about 6 fF per um2 of gate, counting both gates, the junctions
and the overlaps, where a budget that takes the lvt's gate-to-body capacitance
alone assumes about 2 fF/um2. Both tau contributions scale as L2 over the
current per square. In this kit the current per square falls at short
lengths because of the reverse short-channel effect, so no length pair
brings the pair's own tau below 0.95 ms at tt or 2.1 ms at ss at 0 C.

In ref_core with 1 pF of filter and the 0.2 pF load, tau at 0 C is 2.1 ms at
tt, 4.5 ms at ss and 0.94 ms at ff (``tau`` is C/g of vref from an AC
impedance). A wider replica only approaches the pair's own figure. Meeting the
settling limit at ss 0 C needs a change of architecture, for example a
start-up precharge of vref or a pair topology with less gate area per unit of
current.

Attempts
--------

Three attempts were recorded on scratch decks of ref_core with a simplified
start-up (10 us ramp through 10 ohms, all en and sel high through kit buffers,
sel one-hot at 1.45 ms), schematic, tau as C/g of vref at 0 C. The first cut
gives 2.20, 4.82 and 1.00 ms at tt, ss and ff, and VREF is still 53 mV against
88.8 mV final 5 ms after the ramp at ss, 0 C.

Isolated-well lvt. The replica lvt was placed in an isolated p-well with its
body and deep n-well on out, which removes the body effect and takes its
gate-to-body capacitance off out. The kit's isolated-well diode models carry a
series resistance of about 1 nOhm that breaks the current balance at picoamps
in ngspice, so a copy without it was used. After the svt was resized to the
90 mV zero-TC point, tau at 0 C fell to 1.25, 2.65 and 0.60 ms. The line
sensitivity rose to 1.4 %/V, and a second stacked lvt that brought it back to
0.8 %/V raised tau to 1.40, 3.07 and 0.65 ms. Its stack nodes then charge
slowly from power-up, and settling still failed at ss and tt, 0 C.

Capacitance per current. Finger width has no effect on tau, because the
junction and overlap capacitance of both devices scale with gate width.
Without the 1 pF filter tau at ss, 0 C falls from 4.8 to 3.5 ms and the ripple
rises from 0.85 to 1.65 mV. Doubling the pair as well gives 3.2 ms. Neither
brings settling at ss, 0 C within 5 ms.

Start-up precharge. A follower cell, enabled while all three sel pins are
high, holds vref near 89 mV during reset and the search, and is cut off by a
minimum nfet switch at selection. In the simplified start-up it settled VREF
within 0.94 ms at ss, 3.1 ms at tt and 3.4 ms at ff, all at 0 C, for a search
that ends at 1.45 ms, with a residual under 1.1 mV over ten mismatch seeds at
ss, 0 C. It draws 7 nA at ss and 0.38 uA at ff during the search. It is a
change of architecture (a fourth driver of vref during the merged phase, and
the merged window of the whole bench would show its level), so it is not in
ref_core yet and the settling rows at 0 C stay open.
