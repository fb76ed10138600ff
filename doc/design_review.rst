Design review
=============

The plan was reviewed before design work by reading, with concrete cases worked through the sequence, the budgets and the worst corners. The table below keeps every fault that was shown, its fix, and the bench or test that covers it today. Findings 1 to 11 come from the first review of the plan, findings 12 to 15 from a second one, findings 16 to 30 from a review of the first circuit after it ran at typical, findings 31 to 40 from a third review after three landings of the corners work, and findings 41 to 44 from a review of the amended sensor plan. "Covered" names a bench that runs in ``signoff run`` or a pytest test.

Every status rests on run I unless it names a scratch deck or a run outside CI: the local ``.ci/run`` on a fresh clone of commit 3c0c9a1 with an empty HOME (``make test``, which runs pytest and ``signoff run signoff/cumcornerref.toml``), on the schematic, whose figures are listed in the README. Later commits change only the README, doc/ and the reasons in signoff/pending.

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
     - rtl/calibration_tb.sv (rows logic_bench and logic_reset) with ring models that run only while osc_en is high and rst_n asserted after every slow edge of a search and after done; tests/test_cosim.py through d_cosim with a second rst_n pulse after done. Met in run I: 0 failures and 0 reset unknowns. The restart bench runs the same start-up on the transistors at tt (rows restart and restart_code): in run I done is cleared, the second search is done 0.42 ms after the pulse with code 1 both times, and vref moves by at most 0.015 mV. Met.
   * - 2
     - ss, 0 C: the lvt at VGS = 0 carries so little current that the replica's own gate capacitance sets its time constant, and a large filter adds to it. Settling misses 5 ms.
     - fatal
     - lvt L of 1 um or less, filter about 1 pF, settle_ms taken against the end of a run at least 4 ms past the last switch.
     - The startup bench prints settle_ms at 0 C, and the whole bench tau for every replica step. The pair's own time constant is unchanged (tau 5.13 ms at ss, 1.0 V, 0 C in the whole bench of run I; doc/notes_replica_tau.rst), and the precharge of finding 18 carries the settling: in run I settle_ms at 0 C is 0.77 ms (ss, code 1), 0.079 ms (tt, code 2) and 0.30 ms (ff, code 2). Met.
   * - 3
     - Ripple at any corner: the lvt's drain overlap couples a 100 mV supply step into vref by several mV.
     - fatal
     - Rail filter of res_xhigh_po and a MIM capacitor (RC 18 us) feeding the replicas from vddf, a stacked lvt between vddf and the pair, and capacitance from vdd to vref under 1% of the vref node.
     - Ripple bench, which prints vddf_ripple_mv and vddf_rejection_db beside ripple_mv. Met in run I: 0.615 mV (ss), 0.614 mV (tt) and 0.365 mV (ff), with vddf 34.3 to 38.6 dB below vdd.
   * - 4
     - TC at any corner: the pair's zero-TC point is not at the 150 mV of stacked designs, and pulling VREF with the W ratio alone costs about 400 ppm/C.
     - serious
     - Sweep of the bare pair over W ratio and both lengths at three corners (``make pair-sweep``, doc/pair_sweep.rst), a common target of 90 mV, and each replica sized with both knobs.
     - tc bench at every corner, a dc sweep of temperature (doc/notes_dc_sweep.rst). Met in run I: 81.9 (tt), 186.6 (ss) and 58.6 (ff) ppm/C.
   * - 5
     - After done the ring outputs float, so kit-cell inputs sit at mid-rail and draw tens of nA.
     - serious
     - Both clocks and one ring node clamped low while osc_en is low.
     - idle bench, which runs the sensor, powers it down with kit-cell clock loads and fails if a clock is not held low; the whole bench checks both clocks low while disabled (at most 39 uV in run I). Met.
   * - 6
     - COUNT right after power-up while vb still moves; the two flavours' slope factors differ, so the count ratio moves about 6% per 10 mV of vb.
     - serious
     - osc_bias on from power-up, with a nanoamp boost while osc_en is high, and only the rings gated.
     - sensor bench from the supply ramp (rows sensor_select and sensor_count), which prints vb at the start of the count window against an operating point with osc_en held high: +2.1 mV (tt, 1.2 V), -4.2 mV (ss, 1.0 V) and +16.5 mV (ff, 1.8 V) at 27 C in run I, with drifts of -5.3, -1.2 and -15.3 mV over the window. The 3 mV goal is missed at ff, 1.8 V; the count's supply term, which contains it, is 0.009 in ln(count) there (doc/count_budget.rst).
   * - 7
     - 1.8 V, 0 C: a starved ring is slowest at high supply and cold, and the sequence is longer than 18 slow cycles, so calibration can overrun 1.5 ms.
     - serious
     - The slow ring is sized for 1.5 ms at 1.8 V and 0 C at every corner. The RTL takes 23 slow edges from the release of rst_n to done (two synchroniser edges, one to leave RESET, two in WARM, sixteen counted and two in SELECT), so the slow ring must run at 15.3 kHz or more there.
     - The sensor bench prints count_end_ms and the startup bench done_ms: at most 0.80 ms in run I (ss, 1.0 V, 0 C). At ss, 1.8 V, 0 C the search is done at 0.567 ms with code 2 (``signoff sim signoff/cumcornerref.toml startup --corner ss --at vdd=1.8 --at temp=0``, outside CI, on the rings and cells of this commit). Met against 1.5 ms.
   * - 8
     - ss, 1.0 V, 0 C: starved inverters give edges of microseconds, against the kit cells' 1.5 ns limit, so the logic may double-clock.
     - serious
     - Schmitt restoring stage and a kit buffer on each ring output.
     - The whole bench measures every 10 to 90% edge into the clock pins and a divider flop and counts a runt as a failed edge. Met in run I at every corner: 1.06 ns (fast) and 1.22 ns (slow) at ss, 1.0 V, 0 C, 0.14 and 0.11 ns at tt, 0.04 ns at ff.
   * - 9
     - vref loaded by pfet gates couples vref to vdd through their bodies and overlaps.
     - moderate
     - The load is 0.2 pF to vss as an nfet_01v8 gate with no DC path, and a vdd-referenced load is not supported.
     - Every bench loads vref with that gate (benches/fixture.spice, vref_load). Met.
   * - 10
     - ff, 70 C: junction leakage of the lvt's drain and of the off switches is a few percent of the replica current.
     - moderate
     - Every MOS carries ad, as, pd and ps. The tgate's pfet well is tied to its vref side, which removed about 1.1 pA a device of well leakage into vref (doc/notes_tgate_well_leakage.rst).
     - tc bench at ff with junction areas set: 58.6 ppm/C in run I. Met.
   * - 11
     - ff, 1.8 V, 70 C: the starving current rises tens of times from ss cold to ff hot, so the peak current during calibration can break 2 uA, and the logic's own switching was not counted.
     - moderate
     - osc_bias bounds the fast ring's top frequency. peak_ua is the transistors' largest 1 us average.
     - The startup bench prints peak_ua, integrated on the simulator's own time points (finding 22). In run I the stretch rows peak and peak_27 give 1.44 to 5.8 uA at 1.0 and 1.2 V, 10.8 to 17.5 uA at 1.8 V and 27 C, and 20.7 uA at ff, 1.8 V, 0 C; not met (peak_current in signoff/pending). The Liberty estimate of the logic's switching is not added yet (peak_logic_estimate).
   * - 12
     - ss, 1.0 V, 0 C: the kit cells of the search run at 1.0 V, far below any Liberty corner, while the fast ring does not slow with them. The counter can miss fast cycles.
     - serious
     - A row that simulates the synthesised counter, synchronisers and clock buffers as transistors at ss, 1.0 V, 0 C, at the fast ring's frequency there.
     - Not built yet (pending key logic_low_supply).
   * - 13
     - A picoamp bias cannot settle vb before the search starts, and the sensor bench started with vb already settled.
     - serious
     - osc_bias runs at nanoamps while osc_en is high and drops to picoamps afterwards. The sensor bench starts from the supply ramp.
     - sensor bench from the supply ramp, vb_error_mv (finding 6), and the startup bench, which completes at every corner and temperature from the ramp (row complete met in run I, and done at every one of the 15 startup runs).
   * - 14
     - The ripple bench drove the switch control pins from steady sources, which hides the coupling from the rippled vdd through the selected switch's gate.
     - moderate
     - Every control pin in every bench is driven by a kit cell on the ip's own vdd, and capacitance from vdd to vref is held under 1% of the vref node.
     - ripple bench (benches/fixture.spice, corner_pins). Met in run I (finding 3).
   * - 15
     - A triode pfet cannot serve as the rail filter's resistor at both ss, 1.0 V and ff, 1.8 V.
     - moderate
     - The rail filter is five segments of res_xhigh_po (about 3.7 MOhm) with 3.6 pF of MIM capacitance.
     - ripple and tc benches, met in run I. ngspice's res_xhigh_po model has no thermal noise and no temperature coefficient (doc/notes_xhigh_po_noise.rst), which affects no row; its voltage term can overflow or solve to hundreds of volts from a cold start, which shaped the tc and line benches (doc/notes_dc_sweep.rst).
   * - 16
     - At one supply the rings count 178 at tt, 1.0 V and 194 at ff, 1.0 V (both pick ss), and 370 at tt, 1.8 V and 359 at ss, 1.8 V (both pick ff), because the fast ring's L = 4 um restoring inverters set a third of its period.
     - fatal
     - A period set by the starving current alone, thresholds set at 1.2 V, and the select row at 1.0, 1.2 and 1.8 V.
     - Rows select (startup bench at 1.0, 1.2 and 1.8 V) and sensor_select (sensor bench at each corner's supply). Met in run I at all nine corner and supply pairs with the rings rebuilt in the replica's bins (finding 31).
   * - 17
     - ff, 1.8 V, 70 C counts 204 and picks the ss-sized replica, and tt at 0 C picks the ff-sized one, which misses settling at 0 C.
     - fatal
     - A decision that holds from 0 to 70 C through the bias current's temperature slope or a smaller threshold term.
     - Rows complete, code and settle at 0 and 70 C. In run I the search completes everywhere and picks codes 1, 2 and 2 at 0 C (ss, tt, ff) and 0 at every corner at 70 C, and settle is met with those codes. Holding the decision over temperature is out of reach with two flavours at one bias (finding 33, doc/notes_sensor_temperature.rst); listed in signoff/pending (sensor_temperature).
   * - 18
     - ss and tt, 0 C: the pair's own time constant makes settling from 0 V take 25.6 ms at ss and 10.9 ms at tt against the held-pin operating point.
     - fatal
     - A precharge of vref and the out nodes while all sel pins are high, cut off at selection.
     - xschem/precharge.sch in ref_core, with two level pairs chosen by the sel pins, its own enable pre_en, a slow cut-off and parked stacks (doc/notes_precharge.rst and its companions). In run I settle_ms is 0.079 to 0.82 ms at 0 and 70 C and 0.66 to 3.38 ms at 27 C from 1.0 to 1.8 V (3.38 ms at ss, 1.0 V). Met.
   * - 19
     - ss, 0 C: each replica's stack node restores through body effect with a 30 ms time constant and leaves a 0.65 to 1 mV tail at 5 ms.
     - serious
     - The precharge also sets each stack node.
     - The stack node is a pin of each replica leaf and the precharge drives it through its own switch at the chosen level. In run I the startup runs at 0 C end within 0.045 mV of the held-pin operating point (ss +0.028, tt -0.045, ff -0.039 mV). Met.
   * - 20
     - settle_ms took its final value from the end of a run that still moved, which reads 5.9 ms for a true 25.6 ms.
     - serious
     - The final value is a held-pin operating point of the same netlist, and the run must end within 0.1 mV of it.
     - benches/startup_post.py solves ref_core with the chosen code's pins held in a deck of its own on the run's models, prints vref_op_mv, vref_end_mv and end_minus_op_mv, and gives no settling time when the end is 0.1 mV or more away. tests/test_measure.py and tests/test_startup_post.py check it on cut-short and still-moving waveforms. Met.
   * - 21
     - The count sits 0.165 in ln from each threshold, with nothing budgeted for the resistor corner or vb settling.
     - moderate
     - One count-error budget in ln(count).
     - doc/count_budget.rst, redone for the rebuilt rings with each term from a named run: supply 0.007 to 0.014, resistor corner 0.015, vb settling up to 0.034, unstarved rise 0.0025, quantisation 0.013 to 0.021 and three sigma of mismatch 0.018 to 0.022 in ln(count), together 0.078 to 0.091 against half gaps of 0.110 to 0.118. The 30-seed mismatch run (outside CI) picks no other replica in the 86 seeds it measured. Temperature is not budgeted (finding 33).
   * - 22
     - The startup bench's 14.1 uA peak came from resampling 0.1 ns buffer spikes on a 50 ns grid.
     - moderate
     - Charge integrated on the simulator's own time points; the vb start-up charge limited.
     - cornerref.measure.peak_average with a spike-train test in tests/test_measure.py; the startup bench prints peak_ua at every corner (finding 11 for the figures). Met as a measurement.
   * - 23
     - ss, 0 C: the whole bench's 3 ms windows are shorter than five time constants, and at ff the step into the ss-sized replica leaves the band by 1.47 mV.
     - serious
     - Windows of at least five time constants and the switch-over glitch fixed at its cause.
     - Windows of at least five time constants, checked against fitted time constants (tau up to 5.13 ms at ss in 30 ms windows in run I), pulse width and divider checks, and every switch edge judged over its first 20 us (finding 36). In run I every window, band, edge, pulse and cycle check passes at tt and ss. At ff the ring window holds 30 slow cycles, and two checks fail: the dividers (finding 38) and a 2.52 mV dip at the step from the precharge to the ff-sized replica (doc/notes_whole_ff.rst). Row function is listed in signoff/pending.
   * - 24
     - Line sensitivity is 0.92 %/V at ff, 27 C and 1.00 %/V at ff, 70 C on the schematic.
     - moderate
     - A design target of 0.8 %/V at 27 C.
     - Not met as a design target: a second stacked lvt was tried (doc/notes_line_stack.rst) and not adopted because it slowed the replica at ss, 0 C. The line row is met in run I: 0.922 %/V at ff, 0.899 at tt and 0.875 at ss, from the line bench's staircase of supply steps (doc/notes_dc_sweep.rst); the ff, 1.0 V, 70 C crossing gave 1.002 %/V (doc/crossings.rst, not run again).
   * - 25
     - ss and tt, 1.8 V, 0 C: the sensor run did not finish, so the calibration time there was never shown.
     - serious
     - Carry the resistor's missing 4% and make the 1.8 V, 0 C run finish.
     - The calibration time at ss, 1.8 V, 0 C comes from a run that finishes: done at 0.567 ms (finding 7). Met.
   * - 26
     - ff, mismatch sample 18: the powered-down osc_bias resistor string floats and stops the operating point.
     - moderate
     - Every node of osc_bias held while it is off.
     - The mismatch row runs the vref bench over 30 samples at tt: sigma 0.359 mV in run I, every sample measured. The ss and ff samples are not part of CI; they were measured at an earlier commit (README, run E). The sensor mismatch run meets the same rail-filter overflow in 3 of 90 seeds, and those are listed, not replaced (doc/count_budget.rst).
   * - 27
     - ff, 1.8 V, 70 C: the idle figure takes the logic's leakage from the typical Liberty, while the cells and six minimum-length inverters draw 16 to 17 nA there.
     - moderate
     - Longer channels in the always-on inverters and the idle figure at every corner.
     - The replica and tgate inverters are at L = 0.5 um (doc/notes_always_on_inverters.rst), and osc_bias's enable inverter is now at L = 1 um with a stacked nfet. The idle bench prints idd_corner_na at every corner with the synthesised cells simulated as transistors, released from reset with the clocks low (benches/idle.py), as the stretch row idle_corner: 1.34 nA (tt), 0.79 nA (ss) and 16.36 nA (ff, 1.8 V, 70 C) in run I, against 0.79 nA for the row idle at tt. Before the osc_bias inverters were changed (commit ff6d9d0, ``signoff sim signoff/cumcornerref.toml idle --corner ff``, outside CI) the same figure was 14.82 nA, with 9.50 nA of analog current against 10.18 nA now; the rebuilt sensor and precharge changed the analog part too, so the inverters' own share was not separated.
   * - 28
     - A fresh clone cannot run make pair-sweep, because the deck includes a corner file that nothing writes.
     - moderate
     - The sweep writes every file it includes.
     - sweep/pair_sweep.py writes its corner files from the kit; make pair-sweep reproduced the sizes of doc/pair_sweep.rst at an earlier commit. It was not run again for this one.
   * - 29
     - 1.8 V: a kit flop divider on clk_slow toggled 66 times for 32 edges in a large deck with trtol=1 and a 2 us step limit.
     - serious
     - Settings under which kit-cell flops stay quiet, shown by a divider that toggles once an edge.
     - The whole bench's clock loads each hold one whole kit flop wired as a divider, and the bench counts its toggles against the clock edges. With gear, chgtol = 1e-16 and the kit cells' extracted capacitance, both dividers are exact at tt and ss in run I (97 and 26 toggles for 97 and 26 edges at tt). At ff, 1.8 V, 70 C they jump between edges (29 and 19 false toggles) under every tolerance tried, and only backward Euler, at 5.6 times the time points, quiets them (doc/notes_whole_ff.rst). Listed in signoff/pending (divider_check, function).
   * - 30
     - ss, 1.0 V, 0 C: the benches loaded each clock with one flop, while the synthesised search puts 12 flops on clk_fast and 20 on clk_slow.
     - serious
     - Load each clock with the real clock pins and size the driver for 1.5 ns there.
     - benches/fixture.spice loads clk_fast with 12 and clk_slow with 20 clock pins of the synthesised netlist; the whole bench keeps one whole divider flop among them, and the sensor, startup and restart benches load the clocks with the clock pins alone. In run I the whole bench at ss, 1.0 V, 0 C gives 1.06 ns (fast) and 1.22 ns (slow) edges, and its edge and pulse checks pass at every corner. Met.
   * - 31
     - tt, 1.0 V and ff, 1.0 V picked the ss-sized replica and ss, 1.8 V the ff-sized one: the rings' 2.5/20 um starving devices sit in bins whose corner shift is a third of the replica's (half gap 0.036 in ln(count)).
     - fatal
     - Starving devices in the tt-sized replica's bins, one a stage: nfet_01v8_lvt 5 x 20/0.5 um (fast ring) and nfet_01v8 24 x 20/0.285 um (slow ring), nine stages, so 45 lvt and 216 svt fingers a ring, with cascoded starving drains (doc/notes_ring_bins.rst). Thresholds 54 and 68 at the geometric means of the counts at 1.2 V, 27 C (48, 60 and 75).
     - Row select, startup bench at nine corner and supply pairs: met in run I at all nine pairs (codes 0, 1 and 2 at ss, tt and ff at 1.0, 1.2 and 1.8 V). Counts at the nine points (sensor bench, doc/count_budget.rst): count_exact 47.36 to 48.00 (ss), 59.66 to 60.07 (tt), 74.83 to 75.48 (ff), half gap 0.110 to 0.118. Sensor mismatch over 30 seeds a corner (``make sensor-mismatch``, outside CI): sigma 0.0073 (ss), 0.0066 (tt) and 0.0060 (ff) in ln(count), three sigma 0.018 to 0.022, and no measured seed picks another replica (28 or 29 seeds a corner measured; doc/count_budget.rst).
   * - 32
     - ss, 1.0 V, 0 C: the clock's high phase was the unstarved rising wave, 4.7% of the count, 4.6% of it following the supply.
     - serious
     - Only the fall is starved, referred to vdd (MIM loads to vdd, trip set by a 24/0.2 um pull-up), and the rise is fast: nine pull-up rises take 0.25% of the fast period at ss, 1.0 V, 0 C (doc/notes_ring_bins.rst).
     - The sensor bench prints each ring's high and low phase (fast 2953 and 2553 ns at tt, 1.2 V, 27 C in run I). The count's supply term from 1.0 to 1.8 V is 0.014 (ss), 0.007 (tt) and 0.009 (ff) in ln(count), against 0.03 (nine points of doc/count_budget.rst, schematic, outside CI). Met.
   * - 33
     - tt, 0 C picks the ff-sized replica and every corner at 70 C the ss-sized one: two flavours at one bias with fixed thresholds cannot hold the decision over 0 to 70 C.
     - fatal for a decision over temperature; no locked row
     - The decision is held at 27 C over supply; at 0 and 70 C the search must complete and VREF settle with whatever code it picks.
     - Rows complete, code and settle at 0 and 70 C (startup bench): met in run I; codes at 0 C 1, 2 and 2 and at 70 C 0, 0 and 0 (ss, tt, ff), settle 0.079 to 0.82 ms. Counts at 0 and 70 C in doc/count_budget.rst (outside CI). The miss stays listed (sensor_temperature).
   * - 34
     - ff, 1.8 V, 70 C: the precharge's bias fed back from its output drew 7.4 uA, and its level was PTAT.
     - serious
     - A precharge biased by a beta multiplier of its own with no path from its output, two level pairs chosen by the sel pins, pre_en from the sequencer, parked stacks (doc/notes_precharge.rst and its companions). It draws at most 252 nA at ff, 1.8 V, 70 C (scratch operating points). The levels still fall with temperature, and the settle rows are taken to show that harmless.
     - Startup bench, settle and peak at every corner and temperature: settle met in run I everywhere (0.079 to 3.38 ms); the precharge's current lies inside peak_ua, which at 1.8 V is dominated by the bias start-up and the ring drivers (finding 11). The whole bench at ff, 70 C shows the level's slope as a 2.52 mV dip when the precharge hands vref to the ff-sized replica (doc/notes_whole_ff.rst), listed with row function.
   * - 35
     - A rst_n pulse after done raised every en and sel at once, so VREF fell to 37 mV at ss, 1.0 V, 0 C.
     - serious
     - In a search after done sel stays at the latched code and the precharge stays off; at SELECT a switch moves only if the code changes; por_n alone clears the code.
     - Restart bench at tt: in run I done is cleared and the second search ends 0.42 ms after the pulse with the same code 1, and vref moves at most 0.015 mV (0.017%) from its value before the pulse. tests/test_restart.py and the d_cosim case of tests/test_cosim.py. Met with the code kept. A restart that changes the code enables and switches in the new replica on one slow edge, so vref dips and settles without the precharge (README, Pins); no transistor bench runs that case.
   * - 36
     - The whole bench judged the switch-over only in a merged window held by the precharge.
     - serious
     - The bench steps from the precharge to the corner's own replica at the corner's temperature and judges every switch edge over its first 20 us against vref just before it.
     - Rows function_typ and function: in run I works = 1 at tt and ss, and 0 at ff, 1.8 V, 70 C from the dividers and the 2.52 mV hand-over dip; function_typ met, function listed in signoff/pending.
   * - 37
     - whole_post took final values from the ends of windows, capped a settling that never happened, printed a missing edge as 1e9 ns; sensor_post took vb's settled value from a still-moving run.
     - serious
     - Final values from operating points with the pins held; a failed measurement exits with an error; vb's settled value from an operating point with osc_en held, and its drift printed.
     - cornerref/operating.py and the posts; pytest cases on cut-short and still-moving waveforms (tests/test_startup_post.py, tests/test_whole_post.py, tests/test_ripple_post.py, tests/test_restart.py and tests/test_measure.py). Met: 116 pytest tests pass in run I.
   * - 38
     - The function rows failed at every corner from the divider flops toggling off their clock edges.
     - serious
     - gear and chgtol = 1e-16 in the whole bench's control block, and the kit cells simulated with their extracted capacitance (``parasitics = "c"``), with the divider check kept.
     - Whole bench: no false toggle at tt and ss, and at ff, 1.8 V, 70 C 29 and 19 false toggles that no tolerance tried removes (doc/notes_whole_ff.rst): in run I works = 1 at tt and ss, and 0 at ff, 1.8 V, 70 C from the dividers and the 2.52 mV hand-over dip; function_typ met, function listed in signoff/pending. Listed (divider_check, function).
   * - 39
     - The cosim restart case used counts that gave one code; idle corners shared build/logic; replica_ok was silently left out without SIGNOFF_REPLICA.
     - moderate
     - Counts of 40 and 60 that give codes 0 and 1; each idle run synthesises into its own run folder; a post without SIGNOFF_REPLICA stops with an error.
     - tests/test_cosim.py, tests/test_logic_folders.py, tests/test_bench_inputs.py and the idle bench at three corners in run I. Met.
   * - 40
     - design_review.rst gave false statuses, and the README's runs named no commit.
     - moderate
     - Each status from one named run with its commit and command.
     - This table: every status above rests on run I unless it names a scratch deck or a run outside CI.
   * - 41
     - A mirror into every stage would add its own mismatch, about 0.29 sigma on ln(count).
     - serious
     - No mirror in the rings' current path: each stage's starving device takes vb directly, and osc_bias's output diode is five svt starving fingers.
     - Sensor mismatch over 30 seeds a corner at 1.2 V, 27 C (outside CI): sigma 0.0073 (ss), 0.0066 (tt) and 0.0060 (ff) in ln(count), three sigma 0.018 to 0.022, and no measured seed picks another replica (28 or 29 seeds a corner measured; doc/count_budget.rst).
   * - 42
     - A ring with both edges starved through a pfet mirror lost its gain.
     - serious
     - Only the fall is starved; the rise is the pull-up's, 0.25% of the fast period at ss, 1.0 V, 0 C.
     - Sensor bench prints each ring's high and low phase at every run; the rings start and count at all nine corner and supply pairs (met in run I at all nine pairs (codes 0, 1 and 2 at ss, tt and ff at 1.0, 1.2 and 1.8 V)).
   * - 43
     - A mirror-starved stage with a cascode does not fit at ss, 1.0 V, 0 C, and drains held by a standing current make every stage draw at once.
     - serious
     - Pull-up, lvt cascode (gate at vc), starving device and a minimum switch below it, with no standing current: the starved drain is held only while the ring is off.
     - The sensor post prints each device's VDS of stage 1 at the ring's DC point: at ss, 1.0 V, 0 C pull-up 476 and 389 mV, cascode 177 and 296 mV, starving device 250 and 297 mV, switch 98 and 18 mV (fast and slow ring; the post rerun on the sensor run at ss, 0 C of doc/count_budget.rst, outside CI). Peak at every corner: peak_ua in run I up to 20.7 uA at ff, 1.8 V, 0 C (stretch rows, not met).
   * - 44
     - A reset after done left the precharge off while replicas at 0 V joined vref.
     - serious
     - As in finding 35: the precharge has its own enable pre_en from the sequencer, on only in a search from power-up.
     - Restart bench: in run I done is cleared and the second search ends 0.42 ms after the pulse with the same code 1, and vref moves at most 0.015 mV (0.017%) from its value before the pulse. Met.
