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
  logic       por_n;
  logic       rst_n;
  logic       osc_en;
  logic       en_ss, en_tt, en_ff;
  logic       sel_ss, sel_tt, sel_ff;
  logic       pre_en;
  logic [1:0] code;
  logic       done;

  calibration dut (
    .clk_fast (clk_fast),
    .clk_slow (clk_slow),
    .por_n    (por_n),
    .rst_n    (rst_n),
    .osc_en   (osc_en),
    .en_ss    (en_ss),
    .en_tt    (en_tt),
    .en_ff    (en_ff),
    .sel_ss   (sel_ss),
    .sel_tt   (sel_tt),
    .sel_ff   (sel_ff),
    .pre_en   (pre_en),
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

  // latched code as the host sees it
  logic       latched = 1'b0;
  logic [1:0] latched_code = 2'd1;

  always @(negedge por_n) begin
    latched = 1'b0;
    latched_code = 2'd1;
  end

  // output rules, sampled
  logic [10:0] sampled;
  logic [2:0]  selects;

  // Icarus can misreport $isunknown of a concatenation, so the outputs are
  // gathered into one vector first.
  always begin
    #97;
    sampled = {osc_en, en_ss, en_tt, en_ff, sel_ss, sel_tt, sel_ff, pre_en, code, done};
    selects = {sel_ss, sel_tt, sel_ff};
    if ($isunknown(sampled)) begin
      unknown_outputs++;
      fail("unknown output");
    end else begin
      if (osc_en !== (por_n & rst_n & ~done))
        fail("osc_en is not por_n and rst_n and not done");
      if (code == 2'd3)
        fail("code 3");
      if (!latched && !done && {en_ss, en_tt, en_ff} != 3'b111)
        fail("a replica is off before done in a search from power-up");
      if (latched && !done && {en_ss, en_tt, en_ff} != selects)
        fail($sformatf("search after done: enables %b with selects %b", {en_ss, en_tt, en_ff}, selects));
      if (done && ({en_ss, en_tt, en_ff} != replica(code) || selects != replica(code)))
        fail("enables or selects do not match the code after done");
      if ((!rst_n || !por_n) && done)
        fail("done while reset is asserted");
      if (!por_n && (selects != 3'b111 || !pre_en))
        fail("selects not merged or precharge off while por_n is low");
      if (done && pre_en)
        fail("precharge on after done");
      if (!latched && !done && !pre_en)
        fail($sformatf("search from power-up: precharge off before done with selects %b", selects));
      if (latched && !done && pre_en)
        fail("precharge on in a search after done");
      if (latched && !done && ((selects & replica(latched_code)) == 3'b000 || $countones(selects) > 2))
        fail($sformatf("search after done: selects %b with latched code %0d", selects, latched_code));
      if (latched && !done && code !== latched_code)
        fail("code moved before done in a search after done");
    end
  end

  always @(posedge pre_en)
    if (latched)
      fail("precharge enabled in a search after done");

  // the precharge is cut off by the edge that raises done, and by no other
  always @(negedge pre_en) begin
    #(SETTLE_NS);
    if (!done)
      fail("precharge turned off without done");
  end

  int select_changes = 0;

  always @(sel_ss or sel_tt or sel_ff) select_changes++;

  // the chosen switch closes a slow cycle before the other replicas go off
  logic [2:0] selects_before;
  logic [2:0] enables_before;
  logic       precharge_before;

  always @(posedge clk_slow) begin
    selects_before = {sel_ss, sel_tt, sel_ff};
    enables_before = {en_ss, en_tt, en_ff};
    precharge_before = pre_en;
  end

  always @(posedge done) begin
    #(SETTLE_NS);
    if (!latched && enables_before != 3'b111)
      fail($sformatf("search from power-up: last cycle before done had enables %b", enables_before));
    if (latched && enables_before != (replica(latched_code) | replica(code)))
      fail($sformatf("search after done: last cycle before done had enables %b", enables_before));
    if (!latched && selects_before != replica(code))
      fail($sformatf("search from power-up: last cycle before done had selects %b", selects_before));
    if (latched && selects_before != (replica(latched_code) | replica(code)))
      fail($sformatf("search after done: last cycle before done had selects %b for codes %0d and %0d",
                     selects_before, latched_code, code));
    if (!latched && !precharge_before)
      fail("search from power-up: precharge off in the last cycle before done");
    if (latched && precharge_before)
      fail("search after done: precharge on in the last cycle before done");
    if (pre_en)
      fail("precharge still on with done");
    latched = 1'b1;
    latched_code = code;
  end

  function automatic logic one_or_all(input logic [2:0] selects);
    return selects == 3'b111 || selects == 3'b100 || selects == 3'b010 || selects == 3'b001;
  endfunction

  task automatic check_reset_values(input string where);
    if (done !== 1'b0 || osc_en !== 1'b0)
      fail($sformatf("%s: done or osc_en not cleared by reset", where));
    if (!latched && {en_ss, en_tt, en_ff} !== 3'b111)
      fail($sformatf("%s: replicas not all on in reset from power-up", where));
    if (latched && {en_ss, en_tt, en_ff} !== {sel_ss, sel_tt, sel_ff})
      fail($sformatf("%s: enables %b and selects %b differ in reset after done", where, {en_ss, en_tt, en_ff}, {sel_ss, sel_tt, sel_ff}));
    // an abort inside SELECT leaves that edge's selects until the next search moves them
    if (!latched && (pre_en !== 1'b1 || !one_or_all({sel_ss, sel_tt, sel_ff})))
      fail($sformatf("%s: selects %b with precharge %b in reset from power-up", where, {sel_ss, sel_tt, sel_ff}, pre_en));
    if (latched && (({sel_ss, sel_tt, sel_ff} & replica(latched_code)) == 3'b000 || pre_en !== 1'b0))
      fail($sformatf("%s: selects %b, precharge %b in reset after done with code %0d", where, {sel_ss, sel_tt, sel_ff}, pre_en, latched_code));
    if (dut.count !== '0)
      fail($sformatf("%s: fast count not cleared", where));
  endtask

  task automatic release_and_count(input int limit, output int edges);
    edges = 0;
    por_n = 1'b1;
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
    logic       after_done;
    logic       clean_start;
    logic [1:0] previous;
    int         changes;
    string      kind;

    after_done = latched;
    previous = latched_code;
    clean_start = {sel_ss, sel_tt, sel_ff} == (after_done ? replica(previous) : 3'b111);
    changes = select_changes;
    fast_half_ns = SLOW_HALF_NS / ratio;
    release_and_count(EDGE_LIMIT, edges);
    count = int'(dut.count);
    changes = select_changes - changes;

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
    if (after_done && clean_start && code == previous && changes != 0)
      fail($sformatf("%s: selects moved %0d times with the code kept at %0d", label, changes, code));
    if (after_done && clean_start && code != previous && changes != 2)
      fail($sformatf("%s: selects moved %0d times from code %0d to %0d, 2 expected", label, changes, previous, code));
    kind = after_done ? "after done" : "from power-up";
    $display("%s: ratio %0.3f count %0d code %0d after %0d slow edges, %s, selects moved %0d times",
             label, ratio, count, code, edges, kind, changes);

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

  task automatic power_on_reset(input real width_ns, input string where);
    por_n = 1'b0;
    rst_n = 1'b0;
    #(SETTLE_NS);
    check_reset_values(where);
    if (code !== 2'd1)
      fail($sformatf("%s: code not cleared by por_n", where));
    #(width_ns);
    check_reset_values(where);
  endtask

  real low_ratio, mid_ratio, high_ratio, full_ratio;
  int  aborted_edges;

  // Driven from an initial block, not a declaration, so that the step from
  // the unknown start value is a reset edge.
  initial begin
    por_n = 1'b0;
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

    // one search from power-up, then searches after done for each code
    run_search(low_ratio, "low band");
    assert_reset(10000, "after done");
    run_search(low_ratio, "low band again");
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

    // power-on reset after done
    power_on_reset(10000, "power-on after done");
    run_search(high_ratio, "after power-on reset");

    // reset during COUNT, then a full search
    assert_reset(10000, "after done");
    fast_half_ns = SLOW_HALF_NS / mid_ratio;
    release_and_count(12, aborted_edges);
    if (dut.count == '0)
      fail("not counting before the abort");
    #(SLOW_HALF_NS / 3.0);
    assert_reset(50000, "during COUNT");
    run_search(mid_ratio, "after abort in COUNT");

    // reset at every slow edge of a search after done, and of one from power-up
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

    for (int edge_index = 1; edge_index < SEARCH_EDGES; edge_index++) begin
      power_on_reset(10000, "power-on");
      fast_half_ns = SLOW_HALF_NS / high_ratio;
      release_and_count(edge_index, aborted_edges);
      #(SLOW_HALF_NS / 2.0);
      assert_reset(20, $sformatf("abort from power-up after slow edge %0d", edge_index));
      run_search(mid_ratio, $sformatf("from power-up after an abort at slow edge %0d", edge_index));
    end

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
