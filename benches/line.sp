line: vref of the corner's replica over the 1.0 to 1.8 v supply
.include benches/fixture.spice
.include spice/cumcornerref_analog.spice

vsource source 0 {vdd}
xfeed source vdd supply_feed
xpins vdd 0 en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en corner_pins
xoff vdd 0 osc_en clk_fast clk_slow sensor_off
xdut vdd 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load

* res_xhigh_po can solve to hundreds of volts from a cold start, so vddf
* starts the sweep from the corner's supply
* a supply sweep that starts each point from the last: with the precharge's parked
* stacks, separate operating points fell back to ngspice's 10 us transient op at some
* supplies and gave vref up to 87 mV off at ss (doc/notes_dc_sweep.rst); 1000
* iterations a point let each point converge from its neighbour
* the sensor's bias is off: its start-up latch and resistor string start from their off levels
.nodeset v(xdut.xcore.vddf)={vdd} v(xdut.xsensor.xbias.ns)=0 v(xdut.xsensor.xbias.nb)={vdd} v(xdut.xsensor.xbias.st)={vdd} v(xdut.xsensor.xbias.stb)=0 v(xdut.xsensor.xbias.vbc)=0

.control
option itl1=1000 itl2=1000
dc vsource 1.0 1.8 0.05
set wr_singlescale
let supply = 1.0 + 0.05 * vector(17)
wrdata line.txt supply v(vref)
.endc
.end
