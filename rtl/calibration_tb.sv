`timescale 1ns / 1ps

module calibration_tb;

  `include "thresholds.svh"

  localparam real SLOW_HALF_NS = 16666.667;
  localparam int SEARCH_EDGES = 23;
  localparam int EDGE_LIMIT = 40;
  localparam int COUNT_TOLERANCE = 2;
  localparam int COUNT_FULL = 1023;
  localparam real SETTLE_NS = 10.0;

  logic       clk_fast;
  logic       clk_slow;
  logic       rst_n;
  logic       osc_en;
  logic       en_ss, en_tt, en_ff;
  logic       sel_ss, sel_tt, sel_ff;
  logic [1:0] code;
  logic       done;

  calibration dut (
    .clk_fast (clk_fast),
    .clk_slow (clk_slow),
    .rst_n    (rst_n),
    .osc_en   (osc_en),
    .en_ss    (en_ss),
    .en_tt    (en_tt),
    .en_ff    (en_ff),
    .sel_ss   (sel_ss),
    .sel_tt   (sel_tt),
    .sel_ff   (sel_ff),
    .code     (code),
    .done     (done)
  );

  real fast_half_ns = 833.333;
  int  failures = 0;
  int  unknown_outputs = 0;
  int  fast_edges = 0;
  int  slow_edges = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  function automatic logic [1:0] expected_code(input int count);
    if (count < COUNT_LOW)
      return (FF_COUNTS_HIGHER != 0) ? 2'd0 : 2'd2;
    else if (count < COUNT_HIGH)
      return 2'd1;
    else
      return (FF_COUNTS_HIGHER != 0) ? 2'd2 : 2'd0;
  endfunction

  function automatic logic [2:0] replica(input logic [1:0] choice);
    case (choice)
      2'd0: return 3'b100;
      2'd1: return 3'b010;
      2'd2: return 3'b001;
      default: return 3'b000;
    endcase
  endfunction

  // ring models, clamped low while osc_en is low
  always begin
    wait (osc_en === 1'b1);
    #(SLOW_HALF_NS);
    clk_slow = osc_en ? ~clk_slow : 1'b0;
  end

  always begin
    wait (osc_en === 1'b1);
    #(fast_half_ns);
    clk_fast = osc_en ? ~clk_fast : 1'b0;
  end

  always @(negedge osc_en) begin
    clk_slow = 1'b0;
    clk_fast = 1'b0;
  end

  always @(posedge clk_fast) fast_edges++;
  always @(posedge clk_slow) slow_edges++;

  // output rules, sampled
  logic [9:0] sampled;

  // Icarus can misreport $isunknown of a concatenation, so the outputs are
  // gathered into one vector first.
  always begin
    #97;
    sampled = {osc_en, en_ss, en_tt, en_ff, sel_ss, sel_tt, sel_ff, code, done};
    if ($isunknown(sampled)) begin
      unknown_outputs++;
      fail("unknown output");
    end else begin
      if (osc_en !== (rst_n & ~done))
        fail("osc_en is not rst_n and not done");
      if (code == 2'd3)
        fail("code 3");
      if (!done && {en_ss, en_tt, en_ff} != 3'b111)
        fail("a replica is off before done");
      if (done && ({en_ss, en_tt, en_ff} != replica(code) || {sel_ss, sel_tt, sel_ff} != replica(code)))
        fail("enables or selects do not match the code after done");
      if (!rst_n && (done || {en_ss, en_tt, en_ff, sel_ss, sel_tt, sel_ff} != 6'b111111))
        fail("outputs not at their reset values while rst_n is low");
    end
  end

  // the chosen switch closes a slow cycle before the other replicas go off
  logic [2:0] selects_before;
  logic [2:0] enables_before;

  always @(posedge clk_slow) begin
    selects_before = {sel_ss, sel_tt, sel_ff};
    enables_before = {en_ss, en_tt, en_ff};
  end

  always @(posedge done) begin
    #(SETTLE_NS);
    if (selects_before != replica(code) || enables_before != 3'b111)
      fail($sformatf("last cycle before done had selects %b and enables %b", selects_before, enables_before));
  end

  task automatic check_reset_values(input string where);
    if (done !== 1'b0 || osc_en !== 1'b0)
      fail($sformatf("%s: done or osc_en not cleared by rst_n", where));
    if ({en_ss, en_tt, en_ff, sel_ss, sel_tt, sel_ff} !== 6'b111111)
      fail($sformatf("%s: replicas not all on and merged in reset", where));
    if (dut.count !== '0)
      fail($sformatf("%s: fast count not cleared", where));
  endtask

  task automatic release_and_count(input int limit, output int edges);
    edges = 0;
    rst_n = 1'b1;
    while (edges < limit && !done) begin
      fork
        @(posedge clk_slow);
        #(8 * SLOW_HALF_NS);
      join_any
      disable fork;
      #(SETTLE_NS);
      edges++;
      if (!osc_en)
        break;
    end
  endtask

  task automatic run_search(input real ratio, input string label);
    int         edges;
    int         count;
    int         fast_before;
    int         slow_before;
    logic [9:0] held;
    logic [2:0] held_enables;
    logic [2:0] held_selects;

    fast_half_ns = SLOW_HALF_NS / ratio;
    release_and_count(EDGE_LIMIT, edges);
    count = int'(dut.count);

    if (!done) begin
      fail($sformatf("%s: no done after %0d slow edges", label, edges));
      return;
    end
    if (edges != SEARCH_EDGES)
      fail($sformatf("%s: done after %0d slow edges, %0d expected", label, edges, SEARCH_EDGES));
    if (code !== expected_code(count))
      fail($sformatf("%s: count %0d gave code %0d, %0d expected", label, count, code, expected_code(count)));
    if (16.0 * ratio < COUNT_FULL - COUNT_TOLERANCE) begin
      if (count < int'(16.0 * ratio) - COUNT_TOLERANCE || count > int'(16.0 * ratio) + COUNT_TOLERANCE)
        fail($sformatf("%s: count %0d for a ratio of %0.3f", label, count, ratio));
    end else if (count != COUNT_FULL)
      fail($sformatf("%s: count %0d did not saturate", label, count));
    $display("%s: ratio %0.3f count %0d code %0d after %0d slow edges", label, ratio, count, code, edges);

    // quiet after done, and deaf to late edges from a dying ring
    held = {en_ss, en_tt, en_ff, sel_ss, sel_tt, sel_ff, code, done, osc_en};
    held_enables = {en_ss, en_tt, en_ff};
    held_selects = {sel_ss, sel_tt, sel_ff};
    fast_before = fast_edges;
    slow_before = slow_edges;
    #(6 * SLOW_HALF_NS);
    if (fast_edges != fast_before || slow_edges != slow_before)
      fail($sformatf("%s: ring edges after done", label));
    for (int i = 0; i < 3; i++) begin
      #3 clk_slow = 1'b1;
      #1 clk_fast = 1'b1;
      #1 clk_slow = 1'b0;
      #1 clk_fast = 1'b0;
    end
    #10;
    if ({en_ss, en_tt, en_ff, sel_ss, sel_tt, sel_ff, code, done, osc_en} != held)
      fail($sformatf("%s: late clock edges changed the outputs", label));
    if (held_enables != held_selects)
      fail($sformatf("%s: enables and selects differ after done", label));
  endtask

  task automatic assert_reset(input real width_ns, input string where);
    rst_n = 1'b0;
    #(SETTLE_NS);
    check_reset_values(where);
    #(width_ns);
    check_reset_values(where);
  endtask

  real low_ratio, mid_ratio, high_ratio, full_ratio;
  int  aborted_edges;

  // Driven from an initial block, not a declaration, so that the step from
  // the unknown start value is a reset edge.
  initial begin
    rst_n = 1'b0;
    clk_fast = 1'b0;
    clk_slow = 1'b0;
  end

  initial begin
    low_ratio = (COUNT_LOW / 2.0) / 16.0;
    mid_ratio = ((COUNT_LOW + COUNT_HIGH) / 2.0) / 16.0;
    high_ratio = ((COUNT_HIGH + COUNT_FULL) / 2.0) / 16.0;
    full_ratio = 1.25 * COUNT_FULL / 16.0;

    // power-up reset with no clock
    // --x-initial-edge also fires the counters' posedge once at time zero, so
    // they are cleared before the rings are checked for silence.
    #1;
    fast_edges = 0;
    slow_edges = 0;
    #1000;
    check_reset_values("power-up");
    if (fast_edges != 0 || slow_edges != 0)
      fail($sformatf("rings ran while rst_n was low (%0d fast, %0d slow edges)", fast_edges, slow_edges));

    // one search for each code
    run_search(low_ratio, "low band");
    assert_reset(10000, "after done");
    run_search(mid_ratio, "middle band");
    assert_reset(10000, "after done");
    run_search(high_ratio, "high band");
    assert_reset(10000, "after done");
    run_search(full_ratio, "saturated");

    // threshold edges
    for (int step = -2; step <= 2; step++) begin
      assert_reset(10000, "after done");
      run_search((COUNT_LOW + step + 0.5) / 16.0, $sformatf("low threshold %0d", step));
    end
    for (int step = -2; step <= 2; step++) begin
      assert_reset(10000, "after done");
      run_search((COUNT_HIGH + step + 0.5) / 16.0, $sformatf("high threshold %0d", step));
    end

    // reset during COUNT, then a full search
    assert_reset(10000, "after done");
    fast_half_ns = SLOW_HALF_NS / mid_ratio;
    release_and_count(12, aborted_edges);
    if (dut.count == '0)
      fail("not counting before the abort");
    #(SLOW_HALF_NS / 3.0);
    assert_reset(50000, "during COUNT");
    run_search(mid_ratio, "after abort in COUNT");

    // reset at every slow edge of a search
    for (int edge_index = 1; edge_index < SEARCH_EDGES; edge_index++) begin
      assert_reset(10000, "after done");
      fast_half_ns = SLOW_HALF_NS / high_ratio;
      release_and_count(edge_index, aborted_edges);
      if (done)
        fail($sformatf("done before slow edge %0d", SEARCH_EDGES));
      #(SLOW_HALF_NS / 2.0);
      assert_reset(20, $sformatf("abort after slow edge %0d", edge_index));
    end
    run_search(low_ratio, "after the last abort");

    $finish;
  end

  // verdict last, after the simulator's own $finish line
  final begin
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL");
  end

endmodule
