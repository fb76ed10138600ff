Design review
=============

The plan was reviewed before design work by reading, with concrete cases worked through the sequence, the budgets and the worst corners. The table below keeps every fault that was shown, its fix, and the bench or test that covers it today. Findings 1 to 11 come from the first review of the plan and findings 12 to 15 from a second one. "Covered" names a bench that runs in ``signoff run`` or a pytest test, and the status says what that run shows now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - rst_n released while the plan held osc_en low in RESET: the rings are the logic's only clocks, so the state machine never leaves RESET.
     - fatal
     - osc_en = rst_n AND NOT done, done cleared asynchronously by rst_n. The state machine and the fast counter leave reset through two-flop synchronisers on their own ring clocks.
     - rtl/calibration_tb.sv (logic bench, rows logic_bench and logic_reset): ring models that run only while osc_en is high, rst_n asserted after every slow edge of a search and after done, each followed by a full search. tests/test_cosim.py runs tests/cases/cosim_check.sp through d_cosim with a second rst_n pulse after done. Met. A startup run with a second rst_n pulse on the transistors is not built yet (pending key restart_bench).
   * - 2
     - ss, 0 C: the lvt at VGS = 0 carries so little current that the replica's own gate capacitance sets its time constant, and a large filter adds to it. Settling misses 5 ms.
     - fatal
     - lvt L of 1 um or less, filter about 1 pF, settle_ms taken against the end of a run at least 4 ms past the last switch.
     - The whole bench prints tau for every replica step, and the startup bench prints settle_ms. Still open: the pair's own time constant at 0 C is 2.1 ms at tt and 4.5 ms at ss (doc/notes_replica_tau.rst, three attempts), so settle at 0 C is listed in signoff/pending.
   * - 3
     - Ripple at any corner: the lvt's drain overlap couples a 100 mV supply step into vref by several mV.
     - fatal
     - Rail filter of res_xhigh_po and a MIM capacitor (RC 18 us) feeding the replicas from vddf, a stacked lvt between vddf and the pair, and capacitance from vdd to vref under 1% of the vref node.
     - Ripple bench, which prints vddf_ripple_mv and vddf_rejection_db beside ripple_mv. Met at every corner: 0.82 mV worst (tt), vddf 34 to 39 dB below vdd.
   * - 4
     - TC at any corner: the pair's zero-TC point is not at the 150 mV of stacked designs, and pulling VREF with the W ratio alone costs about 400 ppm/C.
     - serious
     - Sweep of the bare pair over W ratio and both lengths at three corners (``make pair-sweep``, doc/pair_sweep.rst), a common target of 90 mV, and each replica sized with both knobs.
     - tc bench at every corner. Met on the schematic: 67, 153 and 51 ppm/C at tt, ss and ff.
   * - 5
     - After done the ring outputs float, so kit-cell inputs sit at mid-rail and draw tens of nA.
     - serious
     - Both clocks and one ring node clamped low while osc_en is low.
     - idle bench, which runs the sensor, powers it down with kit-cell clock loads and fails if a clock is not held low. whole bench checks both clocks low while disabled.
   * - 6
     - COUNT right after power-up while vb still moves; the two flavours' slope factors differ, so the count ratio moves about 6% per 10 mV of vb.
     - serious
     - osc_bias on from power-up, with a nanoamp boost while osc_en is high, and only the rings gated.
     - sensor bench from the supply ramp (rows sensor_select and sensor_count), which prints vb at the start of the count window against its settled value: -2.1 mV at tt, -9.3 mV at ss and +1.8 mV at ff at 27 C. The 3 mV goal is missed at ss (vb is slow to start at 1.0 V).
   * - 7
     - 1.8 V, 0 C: a starved ring is slowest at high supply and cold, and the sequence is longer than 18 slow cycles, so calibration can overrun 1.5 ms.
     - serious
     - The slow ring is sized for 1.5 ms at 1.8 V and 0 C at every corner. The RTL takes 23 slow edges from the release of rst_n to done (two synchroniser edges, one to leave RESET, two in WARM, sixteen counted and two in SELECT), so the slow ring must run at 15.3 kHz or more there.
     - sensor bench prints count_end_ms and the startup bench done_ms (1.40 ms at ss, 1.0 V, 0 C). The 1.8 V, 0 C crossing has not been run with the present bias.
   * - 8
     - ss, 1.0 V, 0 C: starved inverters give edges of microseconds, against the kit cells' 1.5 ns limit, so the logic may double-clock.
     - serious
     - Schmitt restoring stage and a kit buffer on each ring output.
     - whole bench measures every 10 to 90% edge into a kit-cell load and counts a runt as a failed edge. Met at tt (0.46 ns worst) and ff; the fast clock's edges fail at ss, 1.0 V, 0 C (row function in signoff/pending).
   * - 9
     - vref loaded by pfet gates couples vref to vdd through their bodies and overlaps.
     - moderate
     - The load is 0.2 pF to vss as an nfet_01v8 gate with no DC path, and a vdd-referenced load is not supported.
     - Every bench loads vref with that gate (benches/fixture.spice, vref_load).
   * - 10
     - ff, 70 C: junction leakage of the lvt's drain and of the off switches is a few percent of the replica current.
     - moderate
     - Every MOS carries ad, as, pd and ps. The tgate's pfet well is tied to its vref side, which removed about 1.1 pA a device of well leakage into vref (doc/notes_tgate_well_leakage.rst).
     - tc bench at ff with junction areas set: 51 ppm/C, met.
   * - 11
     - ff, 1.8 V, 70 C: the starving current rises tens of times from ss cold to ff hot, so the peak current during calibration can break 2 uA, and the logic's own switching was not counted.
     - moderate
     - osc_bias bounds the fast ring's top frequency. peak_ua is the transistors' largest 1 us average.
     - startup bench prints peak_ua: 14.1 uA at ff, 27 C against the 2 uA stretch limit, from crossbar current in the ring's restoring inverters (doc/notes_clock_edges.rst). The Liberty estimate of the logic's switching is not added yet (pending key peak_logic_estimate).
   * - 12
     - ss, 1.0 V, 0 C: the kit cells of the search run at 1.0 V, far below any Liberty corner, while the fast ring does not slow with them. The counter can miss fast cycles.
     - serious
     - A row that simulates the synthesised counter, synchronisers and clock buffers as transistors at ss, 1.0 V, 0 C, at the fast ring's frequency there.
     - Not built yet (pending key logic_low_supply).
   * - 13
     - A picoamp bias cannot settle vb before the search starts, and the sensor bench started with vb already settled.
     - serious
     - osc_bias runs at nanoamps while osc_en is high and drops to picoamps afterwards. The sensor bench starts from the supply ramp.
     - sensor bench, vb_error_mv (see finding 6), and the startup bench, which completes at every corner and temperature from the ramp.
   * - 14
     - The ripple bench drove the switch control pins from steady sources, which hides the coupling from the rippled vdd through the selected switch's gate.
     - moderate
     - Every control pin in every bench is driven by a kit cell on the ip's own vdd, and capacitance from vdd to vref is held under 1% of the vref node.
     - ripple bench (benches/fixture.spice, corner_pins).
   * - 15
     - A triode pfet cannot serve as the rail filter's resistor at both ss, 1.0 V and ff, 1.8 V.
     - moderate
     - The rail filter is five segments of res_xhigh_po (about 3.7 MOhm) with 3.6 pF of MIM capacitance.
     - ripple and tc benches. ngspice's res_xhigh_po model has no thermal noise and no temperature coefficient (doc/notes_xhigh_po_noise.rst), which affects no row.
