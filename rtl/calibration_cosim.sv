// vlnggen lists top-level ports in its own order, so every pin travels in one
// of two vectors. Element 0 of a d_cosim port list is the vector's msb.
module calibration_cosim (
  input  logic [3:0]  pins_in,
  output logic [10:0] pins_out
);

  calibration core (
    .por_n    (pins_in[3]),
    .rst_n    (pins_in[2]),
    .clk_slow (pins_in[1]),
    .clk_fast (pins_in[0]),
    .osc_en   (pins_out[10]),
    .en_ss    (pins_out[9]),
    .en_tt    (pins_out[8]),
    .en_ff    (pins_out[7]),
    .sel_ss   (pins_out[6]),
    .sel_tt   (pins_out[5]),
    .sel_ff   (pins_out[4]),
    .pre_en   (pins_out[3]),
    .code     (pins_out[2:1]),
    .done     (pins_out[0])
  );

endmodule
