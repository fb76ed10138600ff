tc: vref of the corner's replica from 0 to 70 c
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

vsource source 0 {vdd}
xfeed source vdd supply_feed
xpins vdd 0 en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en corner_pins
xoff vdd 0 osc_en clk_fast clk_slow sensor_off
xdut vdd 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load

* one operating point a temperature: a dc sweep carried a false solution from one step to the next
* res_xhigh_po can solve to hundreds of volts from a cold start, so vddf
* starts each operating point from the corner's supply
* the sensor's bias is off: its start-up latch and resistor string start from their off levels
.nodeset v(xdut.xcore.vddf)={vdd} v(xdut.xsensor.xbias.ns)=0 v(xdut.xsensor.xbias.nb)={vdd} v(xdut.xsensor.xbias.st)={vdd} v(xdut.xsensor.xbias.stb)=0 v(xdut.xsensor.xbias.vbc)=0

.control
set appendwrite
set wr_singlescale
foreach point 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  option temp=$point
  op
  let temperature = $point
  wrdata tc.txt temperature v(vref)
end
.endc
.end
