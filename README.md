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
   |  replica_ff --+ tgate --+    |   |  clock clamp        |   |  sequencer         |<-- rst_n
   |             cap_mim filter   |   +---------^-----------+   +--+----+-----+------+
   +-----^--------------^---------+             | osc_en           |    |     |
         | en_*         | sel_*                 +------------------+    |     |
         +--------------+---------------------------------------------------+-----+
```

## Results

All figures are from simulations of the schematic (no layout is drawn yet). Rows marked run G come from the local `.ci/run` on a fresh clone of commit ff6d9d0, with an empty HOME (`make test`, which ends with `signoff run signoff/cumcornerref.toml`). Rows marked D come from `signoff sim signoff/cumcornerref.toml BENCH --corner C --samples 0` of the tc, line and vref benches (doc/crossings.rst lists those commands), and rows marked E from `signoff sim signoff/cumcornerref.toml vref --corner ss --samples 30` and the same at ff, outside CI. Rows marked C are from an earlier `signoff run` and have not been repeated since the changes named beside them. The corners are tt (1.2 V, 27 C), ss (1.0 V, 0 C) and ff (1.8 V, 70 C). signoff/pending lists everything not met, with its reason.

| Row | Figure (worst) | Limit | Status | Run |
|---|---|---|---|---|
| VREF after selection, 1.2 V, 27 C | 89.57 (tt), 89.88 (ss), 89.96 (ff) mV | | printed | C |
| Spread after selection | 0.39 mV (tt-sized replica before selection: 18.8 mV) | at most 10 mV | met | C |
| TC, box method, 0 to 70 C | 178.1 ppm/C (ss); 77.9 (tt), 56.1 (ff) | at most 250 ppm/C | met | D |
| Line sensitivity, 1.0 to 1.8 V, 27 C | 0.922 %/V (ff); 0.900 (tt), 0.874 (ss) | at most 1 %/V | met | D, G |
| Ripple, 100 mV 1 MHz on 1.2 V | 0.62 mV (ss, tt), 0.37 mV (ff); vddf 34.3 to 38.6 dB below vdd | at most 2 mV | met | C, G |
| Supply current after calibration, tt | 0.56 nA (0.26 transistors, 0.30 logic leakage from the typical Liberty) | at most 20 nA | met | G |
| Same with the synthesised cells as transistors (stretch) | 1.05 nA (tt), 0.69 nA (ss), 14.8 nA (ff, 1.8 V, 70 C) | | printed | G |
| Whole circuit on pins, tt and every corner | works = 0 at tt and ss from the divider flops alone, and at ff also from 16 slow cycles in the ring window against 20; merged-window excursion 0.08 mV (tt), edges 1.06 and 1.23 ns at ss | 1 | not met | G |
| Search selects the corner's replica, 27 C, 1.0 to 1.8 V | right at tt, 1.2 V, ss, 1.0 and 1.2 V and ff, 1.2 and 1.8 V; wrong at tt, 1.0 V, ff, 1.0 V and ss, 1.8 V; no start at tt, 1.8 V | 1 | not met | G |
| Sensor count and its replica, 27 C, corner's supply | 54 (ss, 1.0 V), 86 (tt), 152 (ff, 1.8 V), each mapped to its replica | at most 1022, right replica | met | G |
| VREF settles within 1% | 1.13 ms at tt, 1.2 V, 27 C; 0.34 ms at ss, 1.0 V, 0 C; 0.76 ms at ff, 1.8 V, 70 C; 3.20 ms at ss, 1.8 V, 27 C with the wrong replica; no figure at tt, 0 C | at most 5 ms | not met at tt, 0 C | G |
| Peak current in calibration (stretch) | 1.77 uA at tt, 1.2 V; 0.63 uA at ss, 1.0 V, 0 C; 31.0 uA at ff, 1.8 V, 70 C | at most 2 uA | not met at 1.8 V and at ss and tt, 70 C | G |
| Mismatch sigma of VREF, tt, 30 samples (stretch) | 0.26 mV | at most 5 mV | met | E |
| Same at ss and ff, 1.2 V, 27 C, 30 samples each, every sample measured | 0.40 mV (ss, 89.04 to 90.62 mV), 0.31 mV (ff, 89.35 to 90.77 mV) | at most 5 mV | met | E |
| Restart after done, tt (rows restart, restart_code) | done 1, same code 1 (first search done at 0.28 ms, second 0.24 ms after the pulse) | 1 | met | G |
| Logic bench failures, reset unknowns | 0, 0 | 0 | met | G |
| Model against transistors | not built | at most 1.5 mV | open | |
| Flow: routing, setup, hold, derate | not built | 0, 0 ns, 0 ns, 5 % | open | |

The slow ring carries two starving devices a stage, so the count is about 86 at tt and a search ends about 0.27 ms after reset at tt, 1.2 V (doc/notes_count_length.rst). The thresholds (82 and 90) sit at the geometric means of the counts at 1.2 V, 27 C (78, 86 and 94 from ss to ff). The count still follows the supply, because the slow ring slows at 1.8 V, and it cannot hold its decision from 0 to 70 C with two flavours at one gate bias in this kit (doc/notes_sensor_temperature.rst, doc/count_budget.rst). The precharge's output switches close after a delay, which removes the re-entry dip of the merged window (doc/notes_precharge.rst). doc/whole_tt.png is from an earlier run, before the precharge and the real clock loads.

Bench run time on one thread, with up to eight runs on the machine (run G): vref, tc and line under 1 minute each, startup about 12 minutes at tt, 1.2 V and 15 to 22 minutes at 1.8 V, sensor 10 to 22 minutes, whole about 15 minutes. The whole `signoff run` took 404 CPU minutes (62 minutes on 8 cores), four times its 100 CPU-minute budget (signoff/pending, simulation_time).

## Use

Two commands do all the work on a fresh machine with the tools listed below:

    make          # the whole circuit at typical (whole bench, tt), then build/plots/whole_tt.png of vref and both clocks
    make test     # leaf netlists, d_cosim library, pytest, then signoff run signoff/cumcornerref.toml

At this commit the whole bench at tt takes about 15 minutes on one thread and gives works = 0, from its divider flops alone (signoff/pending, function_typ).

`.ci/run` installs the Python packages of requirements.txt and Debian's make, git and patch, checks that the tools below are present, calls `make test` and prints signoff/pending.

The project needs these tools, which the machine image carries: ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT` (sky130A) and `signoff`. signoff is the project's sign-off tool. It runs the benches at the corners of signoff/cumcornerref.limits.toml (a copy of the locked limits) and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which is the list of what is not met or not built yet.

Raw files are read with spicelib's RawRead (cornerref/rawfile.py), which raises on a truncated or garbled file.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols. The sensor leaves are typed out by xschem/mksch.py; the ref_core leaves are hand-written, except precharge.sch, which a script that is not kept typed out once, and which is edited as a schematic since. |
| spice/ | ref_core, sensor and cumcornerref_analog, hand-written; the leaf netlists are written there by `make netlists` and are not committed |
| rtl/ | The calibration search, its thresholds, its testbench, the d_cosim wrapper and rtl/cosim.mk |
| benches/ | One ngspice deck a bench, their Python post scripts, and the idle and logic command benches |
| cornerref/ | Measurement code shared by the benches: raw files, box method, settling, edges, worst-of, the count window |
| sweep/ | The pair sweep (`make pair-sweep`), recorded in doc/pair_sweep.rst |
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
| rst_n | input | Active-low reset from the host's power-on reset. Its release starts a search, and asserting it again restarts one. |
| code[1:0] | output | Latched replica code: 0 ss-sized, 1 tt-sized, 2 ff-sized |
| done | output | High once the code is latched and the sensor is off |

The analog top cumcornerref_analog has the pins vdd, vss, vref, en_ss, en_tt, en_ff, sel_ss, sel_tt, sel_ff, osc_en, clk_fast and clk_slow. The control pins are vdd-level logic inputs, and without the logic they choose the replica. A replica must be enabled (en_*) before its switch (sel_*) closes, and its switch closed before the previous one opens.
