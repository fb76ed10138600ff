vref: operating point of the corner's replica and of the tt-sized replica at 1.2 v
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

vsource source 0 {vdd}
xfeed source vdd supply_feed

xpins vdd 0 en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en corner_pins
xoff vdd 0 osc_en clk_fast clk_slow sensor_off
xdut vdd 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load

xfix_pins vdd 0 fix_en_ss fix_en_tt fix_en_ff fix_sel_ss fix_sel_tt fix_sel_ff fix_pre_en tt_pins
xfix_off vdd 0 fix_osc_en fix_clk_fast fix_clk_slow sensor_off
xfixed vdd 0 vref_fixed fix_en_ss fix_en_tt fix_en_ff fix_sel_ss fix_sel_tt fix_sel_ff fix_pre_en fix_osc_en fix_clk_fast fix_clk_slow cumcornerref_analog
xfix_load vref_fixed 0 vref_load

* the rail filter's res_xhigh_po string can find a false operating point far above the rail
.nodeset v(xdut.xcore.vddf)={vdd} v(xfixed.xcore.vddf)={vdd}
* the sensor's bias is off: its start-up latch and resistor string start from their off levels
.nodeset v(xdut.xsensor.xbias.ns)=0 v(xdut.xsensor.xbias.nb)={vdd} v(xdut.xsensor.xbias.st)={vdd} v(xdut.xsensor.xbias.stb)=0 v(xdut.xsensor.xbias.vbc)=0 v(xfixed.xsensor.xbias.ns)=0 v(xfixed.xsensor.xbias.nb)={vdd} v(xfixed.xsensor.xbias.st)={vdd} v(xfixed.xsensor.xbias.stb)=0 v(xfixed.xsensor.xbias.vbc)=0

.control
op
let vref_mv = v(vref) * 1000
let vref_fixed_mv = v(vref_fixed) * 1000
echo "vref_mv = $&vref_mv"
echo "vref_fixed_mv = $&vref_fixed_mv"
.endc
.end
