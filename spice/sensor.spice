* process sensor: shared bias and the two starved rings

.subckt sensor vdd vss osc_en clk_fast clk_slow
xbias vdd vss osc_en vb osc_bias
xfast vdd vss vb osc_en clk_fast osc_fast
xslow vdd vss vb osc_en clk_slow osc_slow

* wire estimates: vb runs to both rings, the clocks to the logic
cw_vb vb vss 20f
cw_fast clk_fast vss 5f
cw_slow clk_slow vss 5f
.ends
