sensor: both rings from a 10 us supply ramp, enabled 20 us after it, counted as the search counts
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

vsource source 0 pwl(0 0 10u {vdd})
xfeed source vdd supply_feed

* replicas merged, as during a search
xd_en_ss vdd en_ss vdd 0 pin_driver
xd_en_tt vdd en_tt vdd 0 pin_driver
xd_en_ff vdd en_ff vdd 0 pin_driver
xd_sel_ss vdd sel_ss vdd 0 pin_driver
xd_sel_tt vdd sel_tt vdd 0 pin_driver
xd_sel_ff vdd sel_ff vdd 0 pin_driver
xd_pre_en vdd pre_en vdd 0 pin_driver
vosc_en osc_en_in 0 pwl(0 0 30u 0 30.001u {vdd})
xd_osc_en osc_en_in osc_en vdd 0 pin_driver

xdut vdd 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load
* the search's clock pins as the clocks see them, with no divider flop: nothing here
* reads one, and at tt a run with them stopped on a collapsed time step
xclk_fast clk_fast vdd 0 clock_pins count=12
xclk_slow clk_slow vdd 0 clock_pins count=20

* counts, not edges, are read here: 2e-3 moves the count by 0.1% against 1e-3 and
* takes two thirds of the time points
.option reltol=2e-3

* 23 slow cycles after osc_en at 27 C: the slow ring is slowest at ss, 1.0 V
.param stop = {replica == 0 ? 0.65m : replica == 1 ? 0.5m : 0.35m}
.tran 1n {stop} 0 2u

.control
save v(clk_fast) v(clk_slow) v(xdut.xsensor.vb) v(xdut.xsensor.vc) v(xdut.xsensor.xfast.a1) v(xdut.xsensor.xslow.a1)
+ v(xdut.xsensor.xbias.nb) v(xdut.xsensor.xbias.vbc)
run
write sensor.raw v(clk_fast) v(clk_slow) v(xdut.xsensor.vb) v(xdut.xsensor.vc) v(xdut.xsensor.xfast.a1) v(xdut.xsensor.xslow.a1)
+ v(xdut.xsensor.xbias.nb) v(xdut.xsensor.xbias.vbc)
.endc
.end
