False solutions in the dc sweeps
================================

The tc and line benches first swept temperature and supply with ngspice's dc
analysis, which starts each step from the previous solution. With the sensor
in the netlist, the step to 35 C at tt landed on a false solution with vref at
3 mV, and the points after it stayed on a slightly different branch, so the box
read 86.5 mV (13,800 ppm/C). At ss the points scattered by about 0.5 mV, and the
line sweep at tt scattered by 0.1 mV (1.03 %/V against 0.90 %/V). Raising the
dc iteration limit (itl2=500) smoothed ss but not the tt step.

Each bench now runs one operating point a temperature or a supply in a loop,
each solved from the start, and writes the points with wrdata. The same
corners then give 67, 153 and 51 ppm/C and 0.90, 0.88 and 0.92 %/V at tt, ss
and ff (signoff sim of tc and line, schematic), smooth to the microvolt.
