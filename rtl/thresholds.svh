// set from the sensor bench at 1.2 V, 27 C at the geometric mean of adjacent corners' counts:
// ss 64, tt 80, ff 100 (schematic, signoff sim signoff/cumcornerref.toml sensor --corner ss,tt,ff
// --samples 0 --at vdd=1.0,1.2,1.8 --at temp=27), so each corner sits 0.11 in ln(count) from
// its thresholds; over 1.0 to 1.8 V the counts were 62 to 64, 79 to 80 and 99 to 100
localparam int COUNT_LOW = 72;
localparam int COUNT_HIGH = 90;
localparam int FF_COUNTS_HIGHER = 1;
