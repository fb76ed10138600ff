// set from the sensor bench at 1.2 V, 27 C at the geometric mean of adjacent corners' counts:
// ss 48, tt 60, ff 75 (schematic, signoff sim signoff/cumcornerref.toml sensor --corner ss,tt,ff
// --samples 0 --at vdd=1.0,1.2,1.8 --at temp=27), so each corner sits 0.111 to 0.112 in
// ln(count) from its thresholds; over 1.0 to 1.8 V the counts were 47 to 48, 59 to 60 and 75 to 76
localparam int COUNT_LOW = 54;
localparam int COUNT_HIGH = 68;
localparam int FF_COUNTS_HIGHER = 1;
