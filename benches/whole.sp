whole: replica chosen on pins, from the precharge to the corner's replica, the other two, merged and alone, with the sensor enabled and disabled
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

* windows of each corner; the ring window holds 20 slow-ring cycles after osc_en rises
* at 50 us, with every fast-ring cycle in it costing seconds of CPU, and each replica
* window holds at least five time constants of the corner's replicas
* ss, 1.0 V, 0 C: slow ring at 28.2 kHz, 20 cycles in 0.71 ms; tau 4.5 ms, 5.4 ms budgeted
.param ring_ss = 0.85m window_ss = 30m
* tt, 1.2 V, 27 C: slow ring at 48 kHz, 20 cycles in 0.42 ms; tau 0.35 ms
.param ring_tt = 0.55m window_tt = 3m
* ff, 1.8 V, 70 C: slow ring at 100.7 kHz, 20 cycles in 0.2 ms; tau 36 us, and the
* long window costs little once the rings are off
.param ring_ff = 0.32m window_ff = 8m
.param ring_stop = {replica == 0 ? ring_ss : replica == 1 ? ring_tt : ring_ff}
.param window = {replica == 0 ? window_ss : replica == 1 ? window_tt : window_ff}

.param w1 = {ring_stop + 50u}
.param w2 = {w1 + window}
.param w3 = {w1 + 2 * window}
.param w4 = {w1 + 3 * window}
.param w5 = {w1 + 4 * window}
.param stop = {w1 + 5 * window}
.param overlap = 10u
.param edge = 1n

vsource source 0 {vdd}
xfeed source vdd supply_feed

vosc_en osc_en_in 0 pwl(0 0 50u 0 {50u + edge} {vdd} {ring_stop} {vdd} {ring_stop + edge} 0)

* replica roles: own is the corner's replica, second and third the other two in the order
* ss, tt, ff. Every replica is selected while the rings run, so the precharge holds vref.
* The corner's replica is then selected alone, as the search does, and each further switch
* closes 10 us before the previous one opens. The merge closes the precharge again, and the
* last window leaves the corner's replica alone with the others disabled.
.param own = {replica}
.param second = {replica == 0 ? 1 : 0}
.param third = {replica == 2 ? 1 : 2}
vown_sel own_sel 0 pwl(0 {vdd} {w2 + overlap} {vdd} {w2 + overlap + edge} 0 {w4} 0 {w4 + edge} {vdd})
vsecond_sel second_sel 0 pwl(0 {vdd} {w1} {vdd} {w1 + edge} 0 {w2} 0 {w2 + edge} {vdd}
+ {w3 + overlap} {vdd} {w3 + overlap + edge} 0 {w4} 0 {w4 + edge} {vdd} {w5} {vdd} {w5 + edge} 0)
vthird_sel third_sel 0 pwl(0 {vdd} {w1} {vdd} {w1 + edge} 0 {w3} 0 {w3 + edge} {vdd} {w5} {vdd} {w5 + edge} 0)
vother_en other_en 0 pwl(0 {vdd} {w5 + 2 * overlap} {vdd} {w5 + 2 * overlap + edge} 0)

* each pin input follows its replica's role; the braces are pasted into the expression
* as text, so each coefficient stands in its own parentheses
ben_ss en_ss_in 0 v = ({own == 0 ? vdd : 0}) + ({own == 0 ? 0 : 1}) * v(other_en)
ben_tt en_tt_in 0 v = ({own == 1 ? vdd : 0}) + ({own == 1 ? 0 : 1}) * v(other_en)
ben_ff en_ff_in 0 v = ({own == 2 ? vdd : 0}) + ({own == 2 ? 0 : 1}) * v(other_en)
bsel_ss sel_ss_in 0 v = ({own == 0 ? 1 : 0}) * v(own_sel) + ({second == 0 ? 1 : 0}) * v(second_sel) + ({third == 0 ? 1 : 0}) * v(third_sel)
bsel_tt sel_tt_in 0 v = ({own == 1 ? 1 : 0}) * v(own_sel) + ({second == 1 ? 1 : 0}) * v(second_sel) + ({third == 1 ? 1 : 0}) * v(third_sel)
bsel_ff sel_ff_in 0 v = ({own == 2 ? 1 : 0}) * v(own_sel) + ({second == 2 ? 1 : 0}) * v(second_sel) + ({third == 2 ? 1 : 0}) * v(third_sel)
* the precharge runs with the rings, as in a search from power-up, and stops at the first step
vpre_en pre_en_in 0 pwl(0 {vdd} {w1} {vdd} {w1 + edge} 0)
xd_osc_en osc_en_in osc_en vdd 0 pin_driver
xd_en_ss en_ss_in en_ss vdd 0 pin_driver
xd_en_tt en_tt_in en_tt vdd 0 pin_driver
xd_en_ff en_ff_in en_ff vdd 0 pin_driver
xd_sel_ss sel_ss_in sel_ss vdd 0 pin_driver
xd_sel_tt sel_tt_in sel_tt vdd 0 pin_driver
xd_sel_ff sel_ff_in sel_ff vdd 0 pin_driver
xd_pre_en pre_en_in pre_en vdd 0 pin_driver

xdut vdd 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load
xclk_fast clk_fast div_fast vdd 0 clock_load_fast
xclk_slow clk_slow div_slow vdd 0 clock_load_slow

* the ring edges hold the step far below 50 us while osc_en is high, so the step limit only
* acts on the replica windows; the dividers show whether the idle flops stay quiet there
* the run starts at full supply: the rail filter and the off bias start from their own levels,
* or the operating point can land on a false solution of the resistor string
.nodeset v(xdut.xcore.vddf)={vdd} v(xdut.xsensor.xbias.ns)=0 v(xdut.xsensor.xbias.nb)={vdd} v(xdut.xsensor.xbias.st)={vdd} v(xdut.xsensor.xbias.stb)=0 v(xdut.xsensor.xbias.vbc)=0

.tran 1n {stop} 0 50u

.control
* a kit flop's internal nodes hold a few fC, so at the default chgtol of 1e-14 the step
* ignores them and the dividers toggle off their clock edges; gear at 1e-16, with the
* kit cells' extracted capacitance, leaves them quiet at tt and ss, while at ff, 1.8 V,
* 70 C the solver still flips them between edges (doc/notes_whole_ff.rst)
option reltol=1e-3 chgtol=1e-16 method=gear
save v(vref) v(clk_fast) v(clk_slow) v(osc_en) v(div_fast) v(div_slow) v(en_ss) v(en_tt) v(en_ff) v(sel_ss) v(sel_tt) v(sel_ff) v(pre_en)
run
write whole.raw v(vref) v(clk_fast) v(clk_slow) v(osc_en) v(div_fast) v(div_slow) v(en_ss) v(en_tt) v(en_ff) v(sel_ss) v(sel_tt) v(sel_ff) v(pre_en)
.endc
.end
