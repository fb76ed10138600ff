// set from the sensor bench at 1.2 V, 27 C at the geometric mean of adjacent corners' counts:
// ss 64, tt 79, ff 99 (schematic, signoff sim signoff/cumcornerref.toml sensor --corner ss,tt,ff
// --samples 0 --at vdd=1.0,1.2,1.8 --at temp=27), so each corner sits 0.105 to 0.113 in
// ln(count) from its thresholds; over 1.0 to 1.8 V the counts were 62 to 64, 78 to 79 and 97 to 99
localparam int COUNT_LOW = 72;
localparam int COUNT_HIGH = 89;
localparam int FF_COUNTS_HIGHER = 1;
