Design review
=============

The plan was reviewed before design work by reading, with concrete cases worked through the sequence, the budgets and the worst corners. The table below keeps every fault that was shown, its fix, and the bench or test that covers it today. Findings 1 to 11 come from the first review of the plan, findings 12 to 15 from a second one, and findings 16 to 30 from a review of the first circuit after it ran at typical, with runs outside the three corners. "Covered" names a bench that runs in ``signoff run`` or a pytest test, and the status says what that run shows now.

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
     - rtl/calibration_tb.sv (logic bench, rows logic_bench and logic_reset): ring models that run only while osc_en is high, rst_n asserted after every slow edge of a search and after done, each followed by a full search. tests/test_cosim.py runs tests/cases/cosim_check.sp through d_cosim with a second rst_n pulse after done. Met. The restart bench (benches/restart.sp) runs the same start-up on the transistors with a second rst_n pulse after done, as rows restart and restart_code at tt. Met in run G of the README: done is cleared, the second search is done 0.24 ms after the pulse, and the code is 1 both times.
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
     - startup bench prints peak_ua, now integrated on the simulator's own time points (finding 22): 0.35 to 2.0 uA at ss, 0.96 uA at tt, 1.0 V, and 24.8 uA at tt, 1.2 V and 43.2 uA at ff, 70 C in run C, where the vb overshoot runs both rings at their unstarved speed and the precharge draws microamps (doc/notes_vb_overshoot.rst, doc/notes_precharge.rst). The Liberty estimate of the logic's switching is not added yet (pending key peak_logic_estimate).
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
   * - 16
     - At one supply the rings count 178 at tt, 1.0 V and 194 at ff, 1.0 V (both pick ss), and 370 at tt, 1.8 V and 359 at ss, 1.8 V (both pick ff), because the fast ring's L = 4 um restoring inverters set a third of its period.
     - fatal
     - A period set by the starving current alone, thresholds set at 1.2 V, and the select row at 1.0, 1.2 and 1.8 V.
     - Rows select (startup bench) and sensor_select (sensor bench) at three supplies. Not met: three ring attempts are recorded in doc/notes_ring_restoring.rst, and the best gave 0.23 in ln(count) between 1.0 and 1.8 V at tt, four times the distance to a threshold. The rings are unchanged and both rows are listed in signoff/pending.
   * - 17
     - ff, 1.8 V, 70 C counts 204 and picks the ss-sized replica, and tt at 0 C picks the ff-sized one, which misses settling at 0 C.
     - fatal
     - A decision that holds from 0 to 70 C through the bias current's temperature slope or a smaller threshold term.
     - Row code at 0, 27 and 70 C. Out of reach with this architecture: a DC characterisation of the two starving devices (doc/notes_sensor_temperature.rst) gives a temperature drift of 4 to 9 times the distance to a threshold at every length from 0.5 to 20 um, and the kit's slope factors (1.33 to 1.44 lvt, 1.39 to 1.48 svt) leave no bias lever. Thresholds that follow temperature need a change of architecture. Listed in signoff/pending.
   * - 18
     - ss and tt, 0 C: the pair's own time constant makes settling from 0 V take 25.6 ms at ss and 10.9 ms at tt against the held-pin operating point.
     - fatal
     - A precharge of vref and the out nodes while all sel pins are high, cut off at selection.
     - xschem/precharge.sch in ref_core. 30 seeds keep the level at selection within +0.08 to +1.60 mV at ss, 1.0 V and +0.10 to +2.23 mV at tt, 0 C (doc/notes_precharge.rst). The output and stack switches close after a delay on one MIM plate, which removes the re-entry dip and still closes them well before the search selects. The search is now done about 0.3 ms after reset. In run G of the README settle_ms is 0.34 to 3.2 ms wherever a figure is given (3.2 ms at ss, 1.8 V, 27 C, where the count picks the ff-sized replica). At ss, 0 C the 22 ms run gives VREF inside 1% from 0.34 ms. At tt, 0 C the count picks the ff-sized replica (finding 17) and the 10 ms run ends 0.2 mV from the operating point, so no figure is given there. Row settle is listed in signoff/pending.
   * - 19
     - ss, 0 C: each replica's stack node restores through body effect with a 30 ms time constant and leaves a 0.65 to 1 mV tail at 5 ms.
     - serious
     - The precharge also sets each stack node.
     - The stack node is a pin of each replica leaf and the precharge drives it through its own switch. Partly met: the precharge's stack level follows the supply at 15 mV/V against the node's own 46 mV/V, so at ss, 0 C a 6 ms run ends 0.13 to 0.46 mV from the operating point (doc/notes_precharge.rst).
   * - 20
     - settle_ms took its final value from the end of a run that still moved, which reads 5.9 ms for a true 25.6 ms.
     - serious
     - The final value is a held-pin operating point of the same netlist, and the run must end within 0.1 mV of it.
     - benches/startup_post.py solves ref_core with the chosen code's pins held in a deck of its own on the run's models, prints vref_op_mv, vref_end_mv and end_minus_op_mv, and gives no settling time when the end is 0.1 mV or more away. tests/test_measure.py checks it on a 4.8 ms exponential whose true 1% settling is 6.05 ms. Met.
   * - 21
     - The count sits 0.165 in ln from each threshold, with nothing budgeted for the resistor corner or vb settling.
     - moderate
     - One count-error budget in ln(count).
     - doc/count_budget.rst, with each term from a named run. Not met: temperature alone exceeds the gap. The 30-seed sensor mismatch run has not been made.
   * - 22
     - The startup bench's 14.1 uA peak came from resampling 0.1 ns buffer spikes on a 50 ns grid.
     - moderate
     - Charge integrated on the simulator's own time points; the vb start-up charge limited.
     - cornerref.measure.peak_average with a spike-train test in tests/test_measure.py; the startup bench prints peak_ua at every corner (stretch row peak). The revised osc_bias is in the sensor: the startup bench at tt, 1.2 V, 27 C gives peak_ua = 1.64 (run F of the README), but its start-up current reaches 2.4 to 3.9 uA at 1.8 V in scratch runs (doc/notes_vb_overshoot.rst), so the 0.5 uA aim is not met there. The precharge draws 7.4 uA at ff, 1.8 V, 70 C while the search runs (doc/notes_precharge.rst).
   * - 23
     - ss, 0 C: the whole bench's 3 ms windows are shorter than five time constants, and at ff the step into the ss-sized replica leaves the band by 1.47 mV.
     - serious
     - Windows of at least five time constants and the switch-over glitch fixed at its cause.
     - Windows of 30 ms, checked against five fitted time constants; pulse width and divider checks added. The glitch came from the pass nfet's charge, and L = 0.15 um pass devices halve it to 0.72 mV at ff (doc/notes_switch_glitch.rst). The windows follow the corner's replica (30, 12 and 8 ms at ss, tt and ff). The precharge's re-entry dip in the merged window is fixed by a switch delay (doc/notes_precharge.rst). In the local CI run of the README (run G, schematic) every replica window, band, edge, pulse and cycle check passes at tt and ss, with merged-window excursions of 0.01 to 0.11 mV and time constants up to 5.4 ms at ss in 30 ms windows. At ff, 1.8 V, 70 C the slow ring gives 16 cycles in the 0.7 ms ring window, against 41 in a 1.25 ms window of an earlier local run, so it starts slowly there. works is 0 at every corner because the divider flops toggle off their clock edges (finding 29), so rows function and function_typ are listed in signoff/pending.
   * - 24
     - Line sensitivity is 0.92 %/V at ff, 27 C and 1.00 %/V at ff, 70 C on the schematic.
     - moderate
     - A design target of 0.8 %/V at 27 C.
     - Not met: a second stacked lvt was tried (doc/notes_line_stack.rst) and not adopted because it slowed the replica at ss, 0 C. Line row met at 27 C (0.92 %/V at ff); the ff, 70 C crossing gives 1.002 %/V (doc/crossings.rst).
   * - 25
     - ss and tt, 1.8 V, 0 C: the sensor run did not finish, so the calibration time there was never shown.
     - serious
     - Carry the resistor's missing 4% and make the 1.8 V, 0 C run finish.
     - Not shown. The slow ring now has two starving devices a stage, which took it from 28.8 to 95.6 kHz at tt, 1.2 V, 27 C, but it slows at 1.8 V: the whole bench counts 16 slow cycles in its 0.7 ms ring window at ff, 1.8 V, 70 C (run G), and the search takes 1.05 ms at ss, 1.8 V, 27 C. No run at 1.8 V, 0 C has been made. Listed in signoff/pending (calibration_time).
   * - 26
     - ff, mismatch sample 18: the powered-down osc_bias resistor string floats and stops the operating point.
     - moderate
     - Every node of osc_bias held while it is off.
     - Met on the vref bench. The revised osc_bias holds every node while osc_en is low, and the vref bench starts both copies' rail filters from the supply with a nodeset. Every one of 30 samples is measured at tt, ss and ff (sigma 0.26, 0.40 and 0.31 mV, run E of the README, doc/notes_dc_sweep.rst).
   * - 27
     - ff, 1.8 V, 70 C: the idle figure takes the logic's leakage from the typical Liberty, while the cells and six minimum-length inverters draw 16 to 17 nA there.
     - moderate
     - Longer channels in the always-on inverters and the idle figure at every corner.
     - The replica and tgate inverters are at L = 0.5 um, which cut a pfet's leakage at ff, 70 C from 1.65 nA to 2.2 pA (doc/notes_always_on_inverters.rst). The idle bench prints idd_corner_na at every corner with the synthesised cells simulated as transistors (flow/logic_spice.py), as the stretch row idle_corner: 0.90 nA at tt, 0.68 nA at ss and 13.6 nA at ff, 1.8 V, 70 C in run C, against 0.55 nA for the row at tt.
   * - 28
     - A fresh clone cannot run make pair-sweep, because the deck includes a corner file that nothing writes.
     - moderate
     - The sweep writes every file it includes.
     - sweep/pair_sweep.py writes its corner files from the kit. make pair-sweep at this commit reproduces the sizes of doc/pair_sweep.rst (50 s). Met.
   * - 29
     - 1.8 V: a kit flop divider on clk_slow toggled 66 times for 32 edges in a large deck with trtol=1 and a 2 us step limit.
     - serious
     - Settings under which kit-cell flops stay quiet, shown by a divider that toggles once an edge.
     - The whole bench's clock loads each hold one whole kit flop wired as a divider (benches/fixture.spice), and the bench counts its toggles against the clock edges. Not met: at ngspice's default charge tolerance the dividers toggle off their edges in every whole run of run G, and in a 200 us copy of the startup netlist at tt with both dividers the fast one toggled 256 times for 90 edges. chgtol = 1e-15 cut that to 105 at 22% more CPU time, and chgtol = 1e-16 stops it in scratch decks but triples the time points (doc/notes_ring_driver.rst, doc/notes_count_length.rst). Listed in signoff/pending (divider_check).
   * - 30
     - ss, 1.0 V, 0 C: the benches loaded each clock with one flop, while the synthesised search puts 12 flops on clk_fast and 20 on clk_slow.
     - serious
     - Load each clock with the real clock pins and size the driver for 1.5 ns there.
     - benches/fixture.spice loads clk_fast with 12 and clk_slow with 20 clock pins of the synthesised netlist. The whole bench keeps one whole divider flop among them; the sensor, startup and restart benches, which read no divider, load the clocks with the clock pins alone (doc/notes_count_length.rst). Each ring drives its clock through a buf_2 into the stages of two buf_16 drawn as multi-finger devices. The whole bench at ss, 1.0 V, 0 C (run G) gives 1.06 ns (fast) and 1.23 ns (slow) edges into that load, and its edge and pulse checks pass at every corner. Met.
