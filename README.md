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

All figures are from simulations of the schematic (no layout is drawn yet). Rows marked run C come from `signoff run signoff/cumcornerref.toml` made before the revised osc_bias and the whole bench's corner windows, and rows marked run D from `signoff sim signoff/cumcornerref.toml BENCH --corner C --samples 0` of the tc, line and vref benches on the present sources (doc/crossings.rst lists those commands). Rows marked F come from `signoff sim signoff/cumcornerref.toml startup --corner tt --samples 0 --at vdd=1.2 --at temp=27` and `signoff sim signoff/cumcornerref.toml whole --corner tt --samples 0` on the present sources. Rows marked E come from `signoff sim signoff/cumcornerref.toml vref --corner ss --samples 30` and the same at ff, outside CI. Rows marked A are from the earlier run of the first cut and have not been repeated since the changes named beside them. The corners are tt (1.2 V, 27 C), ss (1.0 V, 0 C) and ff (1.8 V, 70 C). signoff/pending lists everything not met, with its reason.

| Row | Figure (worst) | Limit | Status | Run |
|---|---|---|---|---|
| VREF after selection, 1.2 V, 27 C | 89.57 (tt), 89.88 (ss), 89.96 (ff) mV | | printed | C |
| Spread after selection | 0.39 mV (tt-sized replica before selection: 18.8 mV) | at most 10 mV | met | C |
| TC, box method, 0 to 70 C | 178.1 ppm/C (ss); 77.9 (tt), 56.1 (ff), with the precharge off in ref_core | at most 250 ppm/C | met | D |
| Line sensitivity, 1.0 to 1.8 V, 27 C | 0.922 %/V (ff); 0.900 (tt), 0.874 (ss) | at most 1 %/V | met | D |
| Ripple, 100 mV 1 MHz on 1.2 V | 0.62 mV (ss, tt), 0.37 mV (ff); vddf 34.3 to 38.6 dB below vdd | at most 2 mV | met | C |
| Supply current after calibration, tt | 0.55 nA (0.25 transistors, 0.30 logic leakage from the typical Liberty) | at most 20 nA | met | C |
| Same with the synthesised cells as transistors (stretch) | 0.90 nA (tt), 0.68 nA (ss), 13.6 nA (ff, 1.8 V, 70 C) | | printed | C |
| Whole circuit on pins, tt and every corner | works = 0 at tt (merged-window excursion 15.5 mV, divider flops off by 853 and 109 toggles; run F) and at ss (run C); voided at ff | 1 | not met | C, F |
| Search selects the corner's replica, 27 C, 1.0 to 1.8 V | 1 at tt, 1.2 V (run F); 1 at ss, 1.0 V and 0 at tt, 1.0 V (run C, before the revised osc_bias) | 1 | not met | C, F |
| VREF settles within 1% | 1.63 ms at tt, 1.2 V, 27 C (run F); 2.70 ms at ss, 1.0 V, 27 C (run C) | at most 5 ms | not met at every condition | C, F |
| Peak current in calibration (stretch) | 1.64 uA at tt, 1.2 V (run F); 0.96 uA at tt, 1.0 V and 0.55 uA at ss, 1.0 V (run C); the revised bias alone reaches 2.4 to 3.9 uA at 1.8 V in scratch runs | at most 2 uA | not met at 1.8 V | C, F |
| Mismatch sigma of VREF, tt, 30 samples (stretch) | 0.26 mV | at most 5 mV | met | E |
| Same at ss and ff, 1.2 V, 27 C, 30 samples each, every sample measured | 0.40 mV (ss, 89.04 to 90.62 mV), 0.31 mV (ff, 89.35 to 90.77 mV) | at most 5 mV | met | E |
| Restart after done, tt (rows restart, restart_code) | done 1, same code 1 in run C, with both searches in the vb overshoot mode; with the revised osc_bias the run of two full searches passes 30 minutes and has no figure | 1 | not met | C |
| Logic bench failures, reset unknowns | 0, 0 | 0 | met | C |
| Model against transistors | not built | at most 1.5 mV | open | |
| Flow: routing, setup, hold, derate | not built | 0, 0 ns, 0 ns, 5 % | open | |

The whole bench at ss, 1.0 V, 0 C (run C) gives replica time constants of 5.3, 4.4 and 4.3 ms after the steps into the ss-, tt- and ff-sized replicas inside 30 ms windows, rings of 198 and 17.3 kHz, and clock edges of 9.8 ns (fast) and 12.5 ns (slow) into the real clock load of the synthesised search. The rings now drive each clock through a larger multi-finger stage, which gives edges of 1.22 ns or less there in scratch decks (doc/notes_ring_driver.rst); the whole bench has not been run at ss with it. The switch-over excursion at ff, 1.8 V, 70 C is 0.72 mV with the rings held off (doc/notes_switch_glitch.rst). The sensor cannot hold its decision from 0 to 70 C with two flavours at one gate bias in this kit (doc/notes_sensor_temperature.rst, doc/count_budget.rst). doc/whole_tt.png is from run A, before the precharge and the real clock loads.

Bench run time on one thread: vref, tc and line under 1 minute each (run D; 30 mismatch samples of vref in 16 s on 8 cores, run E), ripple about 7 minutes and idle about 4 minutes (run C), startup 26 minutes at tt, 1.2 V and whole 27 minutes at tt (run F), startup at 1.8 V, sensor, restart and whole at ff past 30 minutes. The whole `signoff run` is far over its 100 CPU-minute budget (signoff/pending, simulation_time).

## Use

Two commands do all the work on a fresh machine with the tools listed below:

    make          # the whole circuit at typical (whole bench, tt), then build/plots/whole_tt.png of vref and both clocks
    make test     # leaf netlists, d_cosim library, pytest, then signoff run signoff/cumcornerref.toml

At this commit the whole bench at tt takes about 27 minutes on one thread and gives works = 0 (signoff/pending, function_typ).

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
