whole: replica chosen on pins, stepped ss, tt, ff and merged, with the sensor enabled and disabled
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

* ring window for about 20 slow-ring cycles at the corner; every fast-ring cycle in it
* costs seconds of CPU
.param ring_stop = {replica == 0 ? 0.5m : replica == 1 ? 0.35m : 0.75m}

* replica windows of at least five time constants of the corner's replicas (5.3 ms at
* ss, 0 C; under 2.1 ms at tt and ff); whole_post.py holds the same table
.param window = {replica == 0 ? 30m : replica == 1 ? 12m : 8m}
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

* every replica stays enabled, so each out node holds its own level, and each switch
* closes 10 us before the previous one opens; the merge adds the nearest level first, and
* in the last window the tt replica is left alone
ven_ss en_ss_in 0 pwl(0 {vdd} {w5 + 2 * overlap} {vdd} {w5 + 2 * overlap + edge} 0)
ven_tt en_tt_in 0 {vdd}
ven_ff en_ff_in 0 pwl(0 {vdd} {w5 + 2 * overlap} {vdd} {w5 + 2 * overlap + edge} 0)
vsel_ss sel_ss_in 0 pwl(0 {vdd} {w2 + overlap} {vdd} {w2 + overlap + edge} 0
+ {w4 + 50 * overlap} 0 {w4 + 50 * overlap + edge} {vdd} {w5} {vdd} {w5 + edge} 0)
vsel_tt sel_tt_in 0 pwl(0 {vdd} {w1} {vdd} {w1 + edge} 0 {w2} 0 {w2 + edge} {vdd}
+ {w3 + overlap} {vdd} {w3 + overlap + edge} 0 {w4} 0 {w4 + edge} {vdd})
vsel_ff sel_ff_in 0 pwl(0 {vdd} {w1} {vdd} {w1 + edge} 0 {w3} 0 {w3 + edge} {vdd} {w5} {vdd} {w5 + edge} 0)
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
option reltol=1e-3
save v(vref) v(clk_fast) v(clk_slow) v(osc_en) v(div_fast) v(div_slow)
run
write whole.raw v(vref) v(clk_fast) v(clk_slow) v(osc_en) v(div_fast) v(div_slow)
.endc
.end
