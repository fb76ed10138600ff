line: vref of the corner's replica over the 1.0 to 1.8 v supply, as a staircase of 50 mV steps
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

* the supply rises from 0 V to 1.0 V in 10 us and is held there 30 ms while the replica
* settles from 0 V, then climbs to 1.8 V in 16 steps of 50 mV, each held 20 ms, so that
* vref at the end of each step is its level at that supply; the post checks that vref
* has stopped moving at the end of every step. The run starts from 0 V:
* operating points solved at full supply, alone or as a dc sweep, landed on false
* solutions of the rail filter's res_xhigh_po or overflowed its model at some supplies
* and corners (doc/notes_dc_sweep.rst)
vsource source 0 pwl(0m 0 0.01m 1 30m 1 30.001m 1.05 50m 1.05 50.001m 1.1
+ 70m 1.1 70.001m 1.15 90m 1.15 90.001m 1.2 110m 1.2 110.001m 1.25
+ 130m 1.25 130.001m 1.3 150m 1.3 150.001m 1.35 170m 1.35 170.001m 1.4
+ 190m 1.4 190.001m 1.45 210m 1.45 210.001m 1.5 230m 1.5 230.001m 1.55
+ 250m 1.55 250.001m 1.6 270m 1.6 270.001m 1.65 290m 1.65 290.001m 1.7
+ 310m 1.7 310.001m 1.75 330m 1.75 330.001m 1.8 350m 1.8)
xfeed source vdd supply_feed
xpins vdd 0 en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en corner_pins
xoff vdd 0 osc_en clk_fast clk_slow sensor_off
xdut vdd 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load

.tran 10u 350m 0 100u

.control
save v(vref) v(source)
run
write line.raw v(vref) v(source)
.endc
.end
