// set from the sensor bench at 1.2 V, 27 C at the geometric mean of adjacent corners' counts:
// ss 78, tt 86, ff 94 (schematic; ss from signoff sim signoff/cumcornerref.toml sensor --corner ss
// --samples 0 --at vdd=1.2 --at temp=27 with divider flops on the clocks, tt and ff from copies of
// that deck at their corners with the clock pins alone, as the sensor bench now has them)
localparam int COUNT_LOW = 82;
localparam int COUNT_HIGH = 90;
localparam int FF_COUNTS_HIGHER = 1;
