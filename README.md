# cumcornerref

cumcornerref is a voltage reference for SKY130 (sky130A) that draws less than 20 nA from a 1.0 to 1.8 V rail, shared with the host's logic, from 0 to 70 C. VREF is set by two-transistor subthreshold replicas: an nfet_01v8_lvt with gate tied to source over a diode-connected nfet_01v8. Three replicas are sized for the ss, tt and ff corners and reach one cap_mim_m3_1 filter through transmission gates. At start-up a process sensor of two current-starved rings, one starved by nfet_01v8_lvt devices and one by nfet_01v8 devices, measures the threshold difference of the two flavours. A SystemVerilog search turns their frequency ratio into a replica code, keeps that replica on the filter, and powers down the other two and the sensor.

```
  vdd 1.0-1.8 V --+-----------------------------+--------------------------+
                  |                             |                          |
   +--------------+---------------+   +---------+-----------+   +----------+---------+
   | ref_core                     |   | sensor              |   | calibration (RTL)  |
   |  rail_filter -> vddf         |   |  osc_bias -> vb     |   |  slow-cycle window |
   |  replica_ss --+ tgate --+    |   |  osc_fast (lvt)     |-->|  fast-cycle count  |--> code[1:0]
   |  replica_tt --+ tgate --+-vref   |  osc_slow (svt)     |-->|  thresholds, latch |--> done
   |  replica_ff --+ tgate --+    |   |  clock clamp        |   |  sequencer         |<-- por_n, rst_n
   |             cap_mim filter   |   +---------^-----------+   +--+----+-----+------+
   +-----^--------------^---------+             | osc_en           |    |     |
         | en_*         | sel_*                 +------------------+    |     |
         +--------------+---------------------------------------------------+-----+
```

## Results

All figures are from simulations of the schematic; no layout is drawn yet. Rows marked I come from run I: the local `.ci/run` on a fresh clone of commit 3c0c9a1 with an empty HOME (`make test`, which ends with `signoff run signoff/cumcornerref.toml`), on this machine with 8 cores. Later commits change only this README, doc/ and the reasons in signoff/pending. Rows marked O come from runs outside CI on the same circuits, named in the doc they cite, and row E from `signoff sim signoff/cumcornerref.toml vref --corner ss --samples 30` and the same at ff at an earlier commit, not repeated. The corners are tt (1.2 V, 27 C), ss (1.0 V, 0 C) and ff (1.8 V, 70 C), and rows at 27 C run at 1.0, 1.2 and 1.8 V where they say so. signoff/pending lists everything not met, with its reason.

| Row | Figure (worst first) | Limit | Status | Run |
|---|---|---|---|---|
| VREF after selection, 1.2 V, 27 C | 89.57 (tt), 89.88 (ss), 89.96 (ff) mV | | printed | I |
| Spread after selection | 0.39 mV (tt-sized replica at every corner: 18.76 mV) | at most 10 mV | met | I |
| TC, box method, 0 to 70 C | 186.6 ppm/C (ss); 81.9 (tt), 58.6 (ff) | at most 250 ppm/C | met | I |
| Line sensitivity, 1.0 to 1.8 V, 27 C | 0.922 %/V (ff); 0.899 (tt), 0.875 (ss) | at most 1 %/V | met | I |
| Ripple, 100 mV 1 MHz on 1.2 V through 10 ohms | 0.615 mV (ss), 0.614 (tt), 0.365 (ff); vddf 34.3 to 38.6 dB below vdd | at most 2 mV | met | I |
| Supply current after calibration, tt | 0.79 nA (0.44 transistors, 0.36 logic leakage from the typical Liberty) | at most 20 nA | met | I |
| Same with the synthesised cells as transistors, released from reset with the clocks low (stretch) | 16.36 nA (ff, 1.8 V, 70 C), 1.34 nA (tt), 0.79 nA (ss) | | printed | I |
| Whole circuit on pins, tt | works = 1 | 1 | met | I |
| Whole circuit on pins, every corner | works = 1 at tt and ss; 0 at ff, 1.8 V, 70 C from the divider flops (29 and 19 false toggles) and a 2.52 mV dip at the step from the precharge to the ff-sized replica (doc/notes_whole_ff.rst) | 1 | not met | I |
| Search selects the corner's replica, 27 C, 1.0, 1.2 and 1.8 V | right at all nine corner and supply pairs | 1 | met | I |
| Sensor count and its replica, 27 C, corner's supply | 47 (ss, 1.0 V), 60 (tt), 75 (ff, 1.8 V), each mapped to its replica | at most 1022, right replica | met | I |
| Search completes, 0 and 70 C | done at every corner, 0.23 to 0.80 ms after the supply ramp | 1 | met | I |
| Code at 0 and 70 C (stretch) | 0 C: 1 (ss), 2 (tt), 2 (ff); 70 C: 0 at every corner | | printed | I |
| VREF within 1%, from the supply ramp | 3.38 ms (ss, 1.0 V, 27 C); 0.66 to 3.31 ms at the other 27 C points; 0.079 to 0.82 ms at 0 and 70 C | at most 5 ms | met | I |
| Calibration at ss, 1.8 V, 0 C | done at 0.567 ms, code 2 | 1.5 ms | met | O (finding 7 of doc/design_review.rst) |
| Peak current in calibration, largest 1 us mean (stretch) | 20.7 uA (ff, 1.8 V, 0 C); 17.5 uA (ff, 1.8 V, 27 C); 1.44 to 5.8 uA at 1.0 and 1.2 V | at most 2 uA | not met | I |
| Mismatch sigma of VREF, tt, 30 samples (stretch) | 0.359 mV | at most 5 mV | met | I |
| Same at ss and ff, 1.2 V, 27 C, 30 samples each | 0.40 mV (ss), 0.31 mV (ff) | at most 5 mV | met | E |
| Restart after done, tt (rows restart, restart_code) | done 1, same code 1; second search done 0.42 ms after the pulse; vref moves 0.015 mV | 1 | met | I |
| Logic bench failures, reset unknowns | 0, 0 | 0 | met | I |
| Sensor count's supply term, 1.0 to 1.8 V, 27 C | 0.014 (ss), 0.007 (tt), 0.009 (ff) in ln(count) | at most 0.03 | met | O (doc/count_budget.rst) |
| Sensor count's mismatch, 30 seeds a corner, 1.2 V, 27 C | sigma 0.0073 (ss), 0.0066 (tt), 0.0060 (ff) in ln(count); no measured seed picks another replica; 4 of 90 seeds gave no count | | printed | O (doc/count_budget.rst) |
| Model against transistors | not built | at most 1.5 mV | open | |
| Flow: routing, setup, hold, derate | not built | 0, 0 ns, 0 ns, 5 % | open | |

The rings are starved in the tt-sized replica's own bins: one nfet_01v8_lvt 5 x 20/0.5 um (fast ring) or nfet_01v8 24 x 20/0.285 um (slow ring) a stage, nine stages a ring, with only the fall starved (doc/notes_ring_bins.rst). The thresholds (54 and 68, rtl/thresholds.svh) sit at the geometric means of the counts at 1.2 V, 27 C (48, 60 and 75), and every term of the count's error budget, with three sigma of mismatch, fits inside the distance to a threshold (doc/count_budget.rst). Over 0 to 70 C the decision cannot hold with two flavours at one bias (doc/notes_sensor_temperature.rst): at 0 C the search picks the next code up at ss and tt (1 and 2) and keeps 2 at ff, and at 70 C it picks the ss-sized replica at every corner, and the precharge and settling serve whichever code it picks. TC and line sensitivity are met with the replica picked at 27 C. With the ff-sized replica that a power-up at ss, 1.8 V, 0 C can pick, both exceed the specification's limits: 251.7 ppm/C at ss, 1.8 V against 250, and 1.043 %/V at ss, 27 C against 1 (schematic, `signoff sim signoff/cumcornerref.toml tc --corner ss --samples 0 --at vdd=1.8 --at replica=2` and `line --corner ss --samples 0 --at temp=27 --at replica=2`, outside CI, on commit 2b53243, whose circuit is that of run I).

doc/whole_tt.png is drawn by benches/plot_whole.py from the raw file of the whole bench at tt in run I (schematic): the precharge holds vref while the rings run, then the tt-, ss- and ff-sized replicas take vref in turn, the three merge, and the tt-sized replica is left alone.

CPU time of each bench in run I, taken as the wall time of each run on its own thread with eight threads on the machine's eight cores (their sum, 140.7 minutes, matches the run's total CPU time of 140.9 minutes): vref 2.1 minutes for 33 runs, tc 1.3 for 3, line 0.8 for 3, ripple 27.4 for 3 (9.2 each), idle 9.5 for 3, whole 37.6 for 3 (11.5 to 13.1 each), startup 47.9 for 15 (2.1 to 5.8 each), restart 5.0, sensor 8.7 for 3, logic 0.3. The whole `.ci/run` took 140.9 CPU minutes and 20.6 minutes of wall time, almost all of it in `signoff run`, against a budget of 100 CPU minutes for the signoff run, and the whole bench's runs exceed the 10 minutes allowed a bench run (signoff/pending, simulation_time).

## Use

Two commands do all the work on a fresh machine with the tools listed below:

    make          # the whole circuit at typical (whole bench, tt), then build/plots/whole_tt.png of vref and both clocks
    make test     # leaf netlists, d_cosim library, pytest, then signoff run signoff/cumcornerref.toml

At this commit the whole bench at tt takes about 13 minutes on one thread and gives works = 1; the plot is drawn even where a row misses, and `make` then exits non-zero naming the row.

`.ci/run` installs the Python packages of requirements.txt and Debian's make, git and patch, checks that the tools below are present, calls `make test` and prints signoff/pending. `make sensor-mismatch` runs the sensor's 30-seed mismatch sweep at each corner (about 5 hours of CPU, outside CI) and writes build/sensor_mismatch/summary.txt.

The project needs these tools, which the machine image carries: ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Yosys, Magic (signoff extracts the kit cells' layouts with it), the SKY130 kit under `$PDK_ROOT` (sky130A) and `signoff`. signoff is the project's sign-off tool. It runs the benches at the corners of signoff/cumcornerref.limits.toml (a copy of the locked limits) and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which is the list of what is not met or not built yet.

Raw files are read with spicelib's RawRead (cornerref/rawfile.py), which raises on a truncated or garbled file.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols. The sensor leaves are typed out by xschem/mksch.py and the precharge by xschem/mkprecharge.py, each committed beside its output; the other ref_core leaves are hand-written. |
| spice/ | ref_core, sensor and cumcornerref_analog, hand-written; the leaf netlists are written there by `make netlists` and are not committed |
| rtl/ | The calibration search, its thresholds, its testbench, the d_cosim wrapper and rtl/cosim.mk |
| benches/ | One ngspice deck a bench, their Python post scripts, and the idle and logic command benches |
| cornerref/ | Measurement code shared by the benches: raw files, box method, settling, edges, worst-of, the count window |
| sweep/ | The pair sweep (`make pair-sweep`), recorded in doc/pair_sweep.rst, and the sensor's mismatch sweep (`make sensor-mismatch`), recorded in doc/count_budget.rst |
| flow/ | Synthesis of the search onto sky130_fd_sc_hd and its Liberty leakage |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests on known signals, with cases/ for the project's own inputs |
| doc/ | design_review.rst, the pair sweep and one note a design failure |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.0 to 1.8 V, shared with the host's logic |
| vss | ground | |
| vref | output | Filtered reference. The load is up to 0.2 pF to vss with no DC current. A load coupled to vdd adds ripple and is not supported. |
| por_n | input | Active-low power-on reset from the host. It clears the latched code, so the next search starts from power-up, with the precharge. |
| rst_n | input | Active-low reset. Its release starts a search. Asserted after done it restarts the search with the latched code kept on vref and the precharge off, and a switch moves only if the code changes. A restart whose count gives another code enables the new replica and closes its switch on the same slow edge, so vref dips and settles again without the precharge. |
| code[1:0] | output | Latched replica code: 0 ss-sized, 1 tt-sized, 2 ff-sized |
| done | output | High once the code is latched and the sensor is off |

The analog top cumcornerref_analog has the pins vdd, vss, vref, en_ss, en_tt, en_ff, sel_ss, sel_tt, sel_ff, pre_en, osc_en, clk_fast and clk_slow. pre_en enables the precharge of vref and the replicas' stack nodes, which the sequencer raises only in a search from power-up and lowers with done. The control pins are vdd-level logic inputs, and without the logic they choose the replica. A replica must be enabled (en_*) before its switch (sel_*) closes, and its switch closed before the previous one opens. The search breaks this order in a restart after done whose count gives another code.
