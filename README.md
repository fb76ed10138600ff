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

RESULTS_TABLE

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
