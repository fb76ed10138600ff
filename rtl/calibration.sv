module calibration (
  input  logic       clk_fast,
  input  logic       clk_slow,
  input  logic       por_n,
  input  logic       rst_n,
  output logic       osc_en,
  output logic       en_ss,
  output logic       en_tt,
  output logic       en_ff,
  output logic       sel_ss,
  output logic       sel_tt,
  output logic       sel_ff,
  output logic       pre_en,
  output logic [1:0] code,
  output logic       done
);

  `include "thresholds.svh"

  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] WARM   = 3'd1;
  localparam logic [2:0] COUNT  = 3'd2;
  localparam logic [2:0] SELECT = 3'd3;
  localparam logic [2:0] DONE   = 3'd4;

  localparam logic [3:0] WARM_LAST   = 4'd1;
  localparam logic [3:0] COUNT_LAST  = 4'd15;
  localparam logic [3:0] SELECT_LAST = 4'd1;

  localparam logic [1:0] CODE_SS = 2'd0;
  localparam logic [1:0] CODE_TT = 2'd1;
  localparam logic [1:0] CODE_FF = 2'd2;

  localparam logic [1:0] CODE_LOW_COUNT  = (FF_COUNTS_HIGHER != 0) ? CODE_SS : CODE_FF;
  localparam logic [1:0] CODE_HIGH_COUNT = (FF_COUNTS_HIGHER != 0) ? CODE_FF : CODE_SS;

  localparam logic [9:0] COUNT_MAX = 10'h3ff;

  // resets
  // por_n clears the latched code as well. rst_n alone restarts a search and
  // keeps the code, so that a restart switches no cold replica onto vref.
  logic reset_n;
  assign reset_n = rst_n & por_n;

  // ring gating
  assign osc_en = reset_n & ~done;

  // slow reset release
  logic [1:0] slow_sync;

  always_ff @(posedge clk_slow or negedge reset_n)
    if (!reset_n)
      slow_sync <= 2'b00;
    else
      slow_sync <= {slow_sync[0], 1'b1};

  // fast counter
  logic [1:0] fast_sync;
  logic [9:0] count;
  logic       window;

  always_ff @(posedge clk_fast or negedge reset_n)
    if (!reset_n)
      fast_sync <= 2'b00;
    else
      fast_sync <= {fast_sync[0], window};

  always_ff @(posedge clk_fast or negedge reset_n)
    if (!reset_n)
      count <= '0;
    else if (fast_sync[1] && count != COUNT_MAX)
      count <= count + 10'd1;

  // corner decision
  logic [1:0] chosen;

  always_comb
    if (count < 10'(COUNT_LOW))
      chosen = CODE_LOW_COUNT;
    else if (count < 10'(COUNT_HIGH))
      chosen = CODE_TT;
    else
      chosen = CODE_HIGH_COUNT;

  // sequencer
  logic [2:0] state;
  logic [3:0] cycles;

  always_ff @(posedge clk_slow or negedge reset_n)
    if (!reset_n) begin
      state   <= RESET;
      cycles  <= '0;
      window  <= 1'b0;
      done    <= 1'b0;
    end else begin
      case (state)
        RESET:
          if (slow_sync[1]) begin
            state  <= WARM;
            cycles <= '0;
          end

        WARM:
          if (cycles == WARM_LAST) begin
            state  <= COUNT;
            cycles <= '0;
            window <= 1'b1;
          end else
            cycles <= cycles + 4'd1;

        COUNT:
          if (cycles == COUNT_LAST) begin
            state  <= SELECT;
            cycles <= '0;
            window <= 1'b0;
          end else
            cycles <= cycles + 4'd1;

        // The count is taken on the first edge in SELECT, one slow cycle after
        // the window closed. The fast synchroniser freezes the counter within
        // three fast cycles, so the value has been still for at least that
        // slow cycle less three fast ones.
        SELECT: begin
          if (cycles == SELECT_LAST) begin
            state <= DONE;
            done  <= 1'b1;
          end else
            cycles <= cycles + 4'd1;
        end

        DONE: ;

        default:
          state <= RESET;
      endcase
    end

  // latched code
  // The pick is held from the first edge of SELECT and becomes the code at its
  // last edge, so an abort inside SELECT leaves the code of the last search.
  logic [1:0] pick;
  logic       latched;

  always_ff @(posedge clk_slow or negedge por_n)
    if (!por_n) begin
      pick    <= CODE_TT;
      code    <= CODE_TT;
      latched <= 1'b0;
    end else if (state == SELECT) begin
      if (cycles == '0)
        pick <= chosen;
      if (cycles == SELECT_LAST) begin
        code    <= pick;
        latched <= 1'b1;
      end
    end

  // replica controls
  function automatic logic [2:0] replica(input logic [1:0] choice);
    case (choice)
      CODE_SS: replica = 3'b100;
      CODE_FF: replica = 3'b001;
      default: replica = 3'b010;
    endcase
  endfunction

  // The enables, selects and precharge enable leave only por_n's reset, so a
  // restart keeps the latched replica alone on vref and turns on no cold one,
  // whose charge drawn from vddf would dip vref. In a search after done a new
  // replica is enabled and switched in a slow cycle before the old one goes.
  // In a search from power-up pre_en stays high through SELECT, so that the
  // precharge pulls vref to the level of the code on the sel pins before it is
  // cut off with done.
  always_ff @(posedge clk_slow or negedge por_n)
    if (!por_n) begin
      {en_ss, en_tt, en_ff}    <= 3'b111;
      {sel_ss, sel_tt, sel_ff} <= 3'b111;
      pre_en                   <= 1'b1;
    end else if (state == SELECT) begin
      if (cycles == '0) begin
        {en_ss, en_tt, en_ff}    <= latched ? replica(code) | replica(chosen) : 3'b111;
        {sel_ss, sel_tt, sel_ff} <= latched ? replica(code) | replica(chosen) : replica(chosen);
      end
      if (cycles == SELECT_LAST) begin
        {en_ss, en_tt, en_ff}    <= replica(pick);
        {sel_ss, sel_tt, sel_ff} <= replica(pick);
        pre_en                   <= 1'b0;
      end
    end else if (state == RESET && latched) begin
      {en_ss, en_tt, en_ff}    <= replica(code);
      {sel_ss, sel_tt, sel_ff} <= replica(code);
    end else if (state != DONE && !latched) begin
      {en_ss, en_tt, en_ff}    <= 3'b111;
      {sel_ss, sel_tt, sel_ff} <= 3'b111;
      pre_en                   <= 1'b1;
    end

endmodule
