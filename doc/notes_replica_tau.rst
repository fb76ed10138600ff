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
