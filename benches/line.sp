line: vref of the corner's replica over the 1.0 to 1.8 v supply
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

vsource source 0 {vdd}
xfeed source vdd supply_feed
xpins vdd 0 en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en corner_pins
xoff vdd 0 osc_en clk_fast clk_slow sensor_off
xdut vdd 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load

* one operating point a supply: a dc sweep carried a false solution from one step to the next
* res_xhigh_po can solve to hundreds of volts from a cold start, so vddf
* starts each operating point from the corner's supply
* the sensor's bias is off: its start-up latch and resistor string start from their off levels
.nodeset v(xdut.xcore.vddf)={vdd} v(xdut.xsensor.xbias.ns)=0 v(xdut.xsensor.xbias.nb)={vdd} v(xdut.xsensor.xbias.st)={vdd} v(xdut.xsensor.xbias.stb)=0 v(xdut.xsensor.xbias.vbc)=0

.control
set appendwrite
set wr_singlescale
foreach point 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8
  alter vsource dc=$point
  op
  let supply = $point
  wrdata line.txt supply v(vref)
end
.endc
.end
