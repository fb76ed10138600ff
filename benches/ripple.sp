ripple: 100 mv 1 mhz square ripple with 1 ns edges on the supply, through 10 ohms
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

* ripple starts once the operating point has been held for 20 us
vsource source 0 pulse({vdd} {vdd+0.1} 20u 1n 1n 499n 1u)
xfeed source vdd supply_feed
vmeter vdd vdd_ip 0
xpins vdd 0 en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en corner_pins
xoff vdd 0 osc_en clk_fast clk_slow sensor_off
xdut vdd_ip 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load

* the run starts at full supply: the rail filter and the off bias start from their own levels,
* or the operating point can land on a false solution of the resistor string
.nodeset v(xdut.xcore.vddf)={vdd} v(xdut.xsensor.xbias.ns)=0 v(xdut.xsensor.xbias.nb)={vdd} v(xdut.xsensor.xbias.st)={vdd} v(xdut.xsensor.xbias.stb)=0 v(xdut.xsensor.xbias.vbc)=0

.control
save v(vref) v(vdd) v(xdut.xcore.vddf)
tran 2n 1.02m 0 20n
write ripple.raw v(vref) v(vdd) v(xdut.xcore.vddf)
.endc
.end
