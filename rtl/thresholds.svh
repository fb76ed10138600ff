// set from the sensor bench at 27 C at the geometric mean of adjacent corners' counts
localparam int COUNT_LOW = 240;
localparam int COUNT_HIGH = 400;
localparam int FF_COUNTS_HIGHER = 1;
