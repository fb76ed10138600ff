* process sensor: shared bias and the two starved rings

.subckt sensor vdd vss osc_en clk_fast clk_slow
xbias vdd vss osc_en vb vc en_b osc_bias
xfast vdd vss vb vc osc_en en_b clk_fast osc_fast
xslow vdd vss vb vc osc_en en_b clk_slow osc_slow

* wire estimates: vb and vc run to both rings, the clocks to the logic
cw_vb vb vss 20f
cw_vc vc vss 20f
cw_fast clk_fast vss 5f
cw_slow clk_slow vss 5f
.ends
