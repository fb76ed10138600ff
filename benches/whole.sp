whole: replica chosen on pins, stepped ss, tt, ff and merged, with the sensor enabled and disabled
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

vsource source 0 {vdd}
xfeed source vdd supply_feed

* pin sequence: each replica is enabled 1 ms before its switch closes (make before break)
vosc_en osc_en_in 0 pwl(0 0 100u 0 100.001u {vdd} 1.6m {vdd} 1.600001m 0)
ven_ss en_ss_in 0 pwl(0 {vdd} 6.02m {vdd} 6.020001m 0)
ven_tt en_tt_in 0 pwl(0 {vdd} 2.02m {vdd} 2.020001m 0 5m 0 5.000001m {vdd} 10.02m {vdd} 10.020001m 0 13m 0 13.000001m {vdd})
ven_ff en_ff_in 0 pwl(0 {vdd} 2.02m {vdd} 2.020001m 0 9m 0 9.000001m {vdd})
vsel_ss sel_ss_in 0 pwl(0 {vdd} 6.01m {vdd} 6.010001m 0 14m 0 14.000001m {vdd})
vsel_tt sel_tt_in 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0 6m 0 6.000001m {vdd} 10.01m {vdd} 10.010001m 0 14m 0 14.000001m {vdd})
vsel_ff sel_ff_in 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0 10m 0 10.000001m {vdd})
xd_osc_en osc_en_in osc_en vdd 0 pin_driver
xd_en_ss en_ss_in en_ss vdd 0 pin_driver
xd_en_tt en_tt_in en_tt vdd 0 pin_driver
xd_en_ff en_ff_in en_ff vdd 0 pin_driver
xd_sel_ss sel_ss_in sel_ss vdd 0 pin_driver
xd_sel_tt sel_tt_in sel_tt vdd 0 pin_driver
xd_sel_ff sel_ff_in sel_ff vdd 0 pin_driver

xdut vdd 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load
xclk_fast clk_fast vdd 0 clock_load
xclk_slow clk_slow vdd 0 clock_load

.control
save v(vref) v(clk_fast) v(clk_slow) v(osc_en)
tran 1n 18m 0 2u
write whole.raw v(vref) v(clk_fast) v(clk_slow) v(osc_en)
.endc
.end
