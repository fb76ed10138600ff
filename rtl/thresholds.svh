// set from the sensor bench at 27 C at the geometric mean of adjacent corners' counts:
// ss 1.0 V 163, tt 1.2 V 270, ff 1.8 V 376 (signoff sim signoff/cumcornerref.toml sensor --at temp=27, schematic)
localparam int COUNT_LOW = 210;
localparam int COUNT_HIGH = 319;
localparam int FF_COUNTS_HIGHER = 1;
