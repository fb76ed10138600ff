restart: the startup run with a second rst_n pulse after done, then the search once more
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

vsource source 0 pwl(0 0 10u {vdd})
xfeed source vdd supply_feed
vmeter vdd vdd_ip 0

* host power-on reset, then rst_n asserted again for 10 us at 4 ms, once vref has settled
vrst rst_n 0 pwl(0 0 30u 0 30.002u {vdd} 4m {vdd} 4.000002m 0 4.01m 0 4.010002m {vdd})
vpor por_n 0 pwl(0 0 30u 0 30.002u {vdd})

* calibration logic
.model calibration d_cosim simulation="$ROOT/build/cosim/calibration_cosim.so" delay=1n
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.2n fall_delay=0.2n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=1n t_fall=1n
xlogic por_n rst_n clk_slow clk_fast osc_en en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en code1 code0 done vdd 0 search_logic

xdut vdd_ip 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load
* the search's clock pins as the clocks see them; the divider flops of the other
* benches are left out, because nothing here reads them and they cost a fifth of the run
xclk_fast clk_fast vdd 0 clock_pins count=12
xclk_slow clk_slow vdd 0 clock_pins count=20

* the ring edges hold the step while the searches run; at a relative tolerance of 2e-3
* the count moves by 0.1% against 1e-3, with two thirds of the time points
.option reltol=2e-3

.control
save v(vref) v(clk_fast) v(clk_slow) v(osc_en) v(done) v(code1) v(code0) i(vmeter)
tran 1n 6m 0 2u
write restart.raw v(vref) v(clk_fast) v(clk_slow) v(osc_en) v(done) v(code1) v(code0) i(vmeter)
.endc
.end
