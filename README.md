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

All figures are from simulations of the schematic (no layout is drawn yet). Rows marked run A come from `signoff run signoff/cumcornerref.toml` on the sources of this commit except the tc and line benches, which that run took as dc sweeps, and rows marked run B from `signoff sim signoff/cumcornerref.toml tc` and `line` with per-point operating points (doc/notes_dc_sweep.rst). The corners are tt (1.2 V, 27 C), ss (1.0 V, 0 C) and ff (1.8 V, 70 C); signoff/pending lists everything not met.

| Row | Figure (worst) | Limit | Status | Run |
|---|---|---|---|---|
| VREF after selection, 1.2 V, 27 C | 89.58 (tt), 89.90 (ss), 89.96 (ff) mV | | printed | A |
| Spread after selection | 0.38 mV | at most 10 mV | met | A |
| Spread of the tt-sized replica (before selection) | 18.7 mV | | printed | A |
| TC, box method, 0 to 70 C | 153 ppm/C (ss); 67 (tt), 51 (ff) | at most 250 ppm/C | met | B |
| Line sensitivity, 1.0 to 1.8 V, 27 C | 0.92 %/V (ff); 0.90 (tt), 0.88 (ss) | at most 1 %/V | met | B |
| Ripple, 100 mV 1 MHz on 1.2 V | 0.82 mV (tt); vddf 36.6 dB below vdd | at most 2 mV | met | A |
| Supply current after calibration, tt | 0.71 nA (0.41 transistors, 0.30 logic leakage) | at most 20 nA | met | A |
| Whole circuit on pins, tt (function_typ) | works = 1 | 1 | met | A |
| Whole circuit on pins, every corner | works = 0 at ss and ff | 1 | not met | A |
| Search selects the corner's replica, 27 C | 1 at tt, ss and ff | 1 | met | A |
| Search completes, 0 and 70 C | done = 1 everywhere | 1 | met | A |
| Code latched | tt: 2, 1, 0 at 0, 27, 70 C | | printed | A |
| VREF settles within 1% | 5.88 ms (ss, 0 C); 1.49 ms at tt, 27 C | at most 5 ms | not met | A |
| Peak current in calibration (stretch) | 14.1 uA (ff, 27 C); 2.56 uA at tt | at most 2 uA | not met | A |
| Mismatch sigma of VREF, tt, 30 samples (stretch) | 0.29 mV | at most 5 mV | met | A |
| Logic bench failures, reset unknowns | 0, 0 | 0 | met | A |
| Model against transistors | not built | at most 1.5 mV | open | |
| Flow: routing, setup, hold, derate | not built | 0, 0 ns, 0 ns, 5 % | open | |

At tt the whole bench gives replica time constants of 0.36, 0.32 and 0.31 ms after the steps into the ss-, tt- and ff-sized replicas, clock edges of 0.39 ns (fast) and 0.46 ns (slow) into kit-cell loads, and rings of 512 and 29 kHz. The startup bench at tt, 27 C completes in 0.81 ms with code 1. doc/whole_tt.png shows vref through the pin-chosen steps and the first 200 us of both clocks from run A. The sensor counts at 27 C, which set the thresholds of rtl/thresholds.svh, are 163 (ss, 1.0 V), 270 (tt, 1.2 V) and 376 (ff, 1.8 V).

## Use

Two commands do all the work on a fresh machine with the tools listed below:

    make          # the whole circuit at typical (whole bench, tt), then build/plots/whole_tt.png of vref and both clocks
    make test     # leaf netlists, d_cosim library, pytest, then signoff run signoff/cumcornerref.toml

`.ci/run` installs the Python packages of requirements.txt and Debian's make, git and patch, checks that the tools below are present, calls `make test` and prints signoff/pending.

The project needs these tools, which the machine image carries: ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT` (sky130A) and `signoff`. signoff is the project's sign-off tool. It runs the benches at the corners of signoff/cumcornerref.limits.toml (a copy of the locked limits) and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which is the list of what is not met or not built yet.

Raw files are read with spicelib's RawRead (cornerref/rawfile.py), which raises on a truncated or garbled file.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols. The sensor leaves are typed out by xschem/mksch.py; the ref_core leaves are hand-written. |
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
