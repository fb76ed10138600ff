whole: replica chosen on pins, stepped ss, tt, ff and merged, with the sensor enabled and disabled
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

vsource source 0 {vdd}
xfeed source vdd supply_feed

* sensor on from 50 us to 1.05 ms
vosc_en osc_en_in 0 pwl(0 0 50u 0 50.001u {vdd} 1.05m {vdd} 1.050001m 0)

* every replica stays enabled, so each out node holds its own level, and each switch
* closes 10 us before the previous one opens; the merge adds the nearest level first, and at
* 13 ms the tt replica is left alone
ven_ss en_ss_in 0 pwl(0 {vdd} 13.02m {vdd} 13.020001m 0)
ven_tt en_tt_in 0 {vdd}
ven_ff en_ff_in 0 pwl(0 {vdd} 13.02m {vdd} 13.020001m 0)
vsel_ss sel_ss_in 0 pwl(0 {vdd} 4.01m {vdd} 4.010001m 0 10.5m 0 10.500001m {vdd} 13m {vdd} 13.000001m 0)
vsel_tt sel_tt_in 0 pwl(0 {vdd} 1.6m {vdd} 1.600001m 0 4m 0 4.000001m {vdd} 7.01m {vdd} 7.010001m 0 10m 0 10.000001m {vdd})
vsel_ff sel_ff_in 0 pwl(0 {vdd} 1.6m {vdd} 1.600001m 0 7m 0 7.000001m {vdd} 13m {vdd} 13.000001m 0)
xd_osc_en osc_en_in osc_en vdd 0 pin_driver
xd_en_ss en_ss_in en_ss vdd 0 pin_driver
xd_en_tt en_tt_in en_tt vdd 0 pin_driver
xd_en_ff en_ff_in en_ff vdd 0 pin_driver
xd_sel_ss sel_ss_in sel_ss vdd 0 pin_driver
xd_sel_tt sel_tt_in sel_tt vdd 0 pin_driver
xd_sel_ff sel_ff_in sel_ff vdd 0 pin_driver

xdut vdd 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load
xclk_fast clk_fast div_fast vdd 0 clock_load_fast
xclk_slow clk_slow div_slow vdd 0 clock_load_slow

.control
save v(vref) v(clk_fast) v(clk_slow) v(osc_en)
tran 1n 16m 0 2u
write whole.raw v(vref) v(clk_fast) v(clk_slow) v(osc_en)
.endc
.end
