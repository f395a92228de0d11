// Self-checking bench of trim_sar around the trim loop model
module logic_bench;
  timeunit 1ns;
  timeprecision 1ps;

  localparam int  SearchClocks = 22;
  localparam real HalfPeriodNs = 50.0;
  localparam real TailMa       = 26.0;

  // Pins and model controls
  logic clk          = 1'b0;
  logic por_n        = 1'b0;
  logic trim_start   = 1'b0;
  logic vcc_good     = 1'b0;
  logic range_high   = 1'b1;
  logic iref_present = 1'b1;
  logic with_offsets = 1'b0;
  real  spread_pct   = 0.0;

  logic [3:0] code;
  logic       done;
  logic       enable;
  logic       range_hold;
  logic       ready;
  logic       cmp;
  logic       cmp_nominal;
  logic       cmp_offset;
  real        tail_ma;

  trim_sar dut (
    .clk        (clk),
    .por_n      (por_n),
    .trim_start (trim_start),
    .ready      (ready),
    .cmp        (cmp),
    .range      (range_high),
    .code       (code),
    .done       (done),
    .enable     (enable),
    .range_hold (range_hold)
  );

  // The two loop models take every port from the bench's signal of the same name (.*), except
  // range and cmp, and the offset one leaves ready and tail_ma to the nominal one
  trim_loop loop (
    .*,
    .range (range_hold),
    .cmp   (cmp_nominal)
  );

  // Replica 5% above the cells and threshold 1% low. At zero spread the switch point moves
  // from 6.5 to (30 * 0.99 + 0.5) / 1.05 - 24 = 4.76, so the search must end at code 4.
  trim_loop #(
    .ReplicaOffsetPct    (5.0),
    .ComparatorOffsetPct (-1.0)
  ) loop_offset (
    .*,
    .range   (range_hold),
    .cmp     (cmp_offset),
    .ready   (),
    .tail_ma ()
  );

  assign cmp = with_offsets ? cmp_offset : cmp_nominal;

  // Clock, stopped low while clock_on is low
  logic clock_on = 1'b1;

  initial forever begin
    #(HalfPeriodNs);
    if (clock_on || clk) clk = !clk;
  end

  int edges = 0;
  int done_rises = 0;

  always @(posedge clk) edges <= edges + 1;
  always @(posedge done) done_rises <= done_rises + 1;

  // The random start state may have trim_done high, so rises are counted from the release of por_n
  int rises_at_release = 0;

  // Case bookkeeping
  int    failures = 0;
  int    cases = 0;
  string case_name = "";
  bit    case_missed = 1'b0;

  function automatic void begin_case(string name, string rule);
    case_name = name;
    case_missed = 1'b0;
    cases++;
    $display("case %s: %s", name, rule);
  endfunction

  function automatic void miss(string what);
    if (!case_missed) failures++;
    case_missed = 1'b1;
    $display("FAIL %s: %s", case_name, what);
  endfunction

  // Outputs are read 10 ns after a rising edge, and every stimulus changes there too
  task automatic next_edge();
    @(posedge clk);
    #10;
  endtask

  function automatic void expect_outputs(string when, int want_code, logic want_done, logic want_enable);
    if (code !== 4'(want_code) || done !== want_done || enable !== want_enable)
      miss($sformatf("%s: code %0d, trim_done %b, enable %b, expected %0d, %b, %b",
                     when, code, done, enable, want_code, want_done, want_enable));
  endfunction

  // Search clocks are counted from the event that starts the search (the last of trim_start,
  // ready and por_n to rise) to the edge on which trim_done rises.
  int clocks = 0;
  bit enable_missed = 1'b0;

  function automatic void start_count();
    clocks = 0;
    enable_missed = 1'b0;
  endfunction

  task automatic start_search(real switch_point);
    spread_pct = spread_for(switch_point);
    trim_start = 1'b1;
    start_count();
  endtask

  task automatic restore_ready();
    vcc_good = 1'b1;
    wait (ready);
    start_count();
  endtask

  task automatic search_edge();
    next_edge();
    clocks++;
    if (!done && clocks >= 2 && !enable && !enable_missed) begin
      enable_missed = 1'b1;
      miss($sformatf("enable low at clock %0d of the search", clocks));
    end
  endtask

  task automatic search_edges(int count);
    repeat (count) begin
      search_edge();
      if (done) miss($sformatf("trim_done high at clock %0d", clocks));
    end
  endtask

  task automatic finish_search(int want_code);
    while (!done && clocks < 3 * SearchClocks) search_edge();
    if (!done) begin
      miss($sformatf("no trim_done within %0d clocks", clocks));
      return;
    end
    if (clocks != SearchClocks)
      miss($sformatf("trim_done after %0d clocks, expected %0d", clocks, SearchClocks));
    expect_outputs("at trim_done", want_code, 1'b1, 1'b0);
  endtask

  task automatic expect_hold(int want_code, int count);
    int rises;
    rises = done_rises;
    repeat (count) begin
      next_edge();
      if (code !== 4'(want_code) || done !== 1'b1 || enable !== 1'b0) begin
        expect_outputs("holding", want_code, 1'b1, 1'b0);
        return;
      end
    end
    if (done_rises != rises) miss("trim_done fell and rose again while holding");
  endtask

  task automatic go_idle();
    trim_start = 1'b0;
    repeat (4) next_edge();
    expect_outputs("idle", 6, 1'b0, 1'b0);
  endtask

  // Switch point
  // With the threshold half an LSB up, cmp is high when code > 30 / (1 + spread) - 23.5.
  // The search keeps the largest code whose cmp is low, so it must end at the switch point
  // rounded down, 0 below the range and 15 above it. A switch point on a code ends there.
  function automatic real spread_for(real switch_point);
    return 100.0 * (30.0 / (switch_point + 23.5) - 1.0);
  endfunction

  function automatic int code_for(real switch_point);
    if (switch_point < 0.0) return 0;
    if (switch_point >= 15.0) return 15;
    return int'($floor(switch_point));
  endfunction

  function automatic void expect_tail(real target_ma);
    real core;
    real error;
    core  = 1.0 + spread_pct / 100.0;
    error = tail_ma / target_ma - 1.0;
    if (error > 0.5 * core / 30.0 + 1.0e-9 || error < -0.5 * core / 30.0 - 1.0e-9)
      miss($sformatf("tail %.3f mA is %.2f%% off its %.3f mA target, over half an LSB",
                     tail_ma, 100.0 * error, target_ma));
  endfunction

  // Cases from one reset

  task automatic case_start_tied_high();
    begin_case("start_tied_high", "trim_start high from time zero: code 9 after 22 clocks from ready, then held 200 clocks with one trim_done rise");
    spread_pct = spread_for(9.25);
    repeat (3) next_edge();
    expect_outputs("por_n low", 6, 1'b0, 1'b0);
    por_n = 1'b1;
    rises_at_release = done_rises;
    repeat (4) next_edge();
    expect_outputs("ready low", 6, 1'b0, 1'b1);
    restore_ready();
    finish_search(9);
    expect_hold(9, 200);
    if (done_rises - rises_at_release != 1)
      miss($sformatf("trim_done rose %0d times", done_rises - rises_at_release));
    go_idle();
  endtask

  task automatic case_switch_point(real switch_point);
    int want;
    want = code_for(switch_point);
    begin_case($sformatf("switch_point_%.2f", switch_point),
               $sformatf("code %0d after 22 clocks, tail within half an LSB inside the range", want));
    start_search(switch_point);
    finish_search(want);
    if (switch_point >= 0.0 && switch_point < 15.0) expect_tail(TailMa);
    expect_hold(want, 4);
    go_idle();
  endtask

  task automatic case_start_dropped();
    begin_case("start_dropped", "trim_start low at clock 12: enable low at clock 2 and code 6 with trim_done low at clock 3 after, then code 9 after 22 clocks");
    start_search(9.25);
    search_edges(12);
    trim_start = 1'b0;
    repeat (2) next_edge();
    if (enable !== 1'b0) miss("enable high two clocks after trim_start fell");
    next_edge();
    expect_outputs("three clocks after trim_start fell", 6, 1'b0, 1'b0);
    repeat (4) next_edge();
    expect_outputs("trim_start low", 6, 1'b0, 1'b0);
    trim_start = 1'b1;
    start_count();
    finish_search(9);
    go_idle();
  endtask

  task automatic case_range_toggled();
    begin_case("range_toggled", "range low at clock 7, high at 13, low at 17: code 9 after 22 clocks, low-range tail within half an LSB");
    start_search(9.25);
    search_edges(7);
    range_high = 1'b0;
    search_edges(6);
    range_high = 1'b1;
    search_edges(4);
    range_high = 1'b0;
    finish_search(9);
    expect_tail(TailMa * 0.5);
    range_high = 1'b1;
    go_idle();
  endtask

  task automatic case_clock_stopped();
    logic [3:0] code_at_stop;
    int         edges_at_stop;
    begin_case("clock_stopped", "clock stopped 5 us after clock 11: code frozen while stopped, then code 3 after 22 clocks");
    start_search(3.5);
    search_edges(11);
    clock_on = 1'b0;
    code_at_stop = code;
    edges_at_stop = edges;
    #5000;
    if (code !== code_at_stop || edges != edges_at_stop || done !== 1'b0)
      miss("code, trim_done or the clock moved while the clock was stopped");
    clock_on = 1'b1;
    finish_search(3);
    go_idle();
  endtask

  // ready low for low_clocks: code 6, trim_done low and enable high three clocks after the
  // fall, and again at the end if that is later; then ready back
  task automatic drop_ready(int low_clocks);
    vcc_good = 1'b0;
    repeat (3) next_edge();
    expect_outputs("three clocks after ready fell", 6, 1'b0, 1'b1);
    if (low_clocks > 3) begin
      repeat (low_clocks - 3) next_edge();
      expect_outputs("ready low", 6, 1'b0, 1'b1);
    end
    restore_ready();
  endtask

  task automatic case_ready_dropped();
    begin_case("ready_dropped", "ready low at clock 14: code 6, trim_done low, enable high at clock 3 after, then code 12 after 22 clocks from ready");
    start_search(12.5);
    search_edges(14);
    drop_ready(8);
    finish_search(12);
    go_idle();
  endtask

  task automatic case_ready_dropped_after_done();
    begin_case("ready_dropped_after_done", "code 1, then ready low: code 6, trim_done low, enable high at clock 3 after, then code 1 again after 22 clocks from ready");
    start_search(1.75);
    finish_search(1);
    expect_hold(1, 4);
    drop_ready(3);
    finish_search(1);
    go_idle();
  endtask

  // A search with no spread, with iref present or not and with the offset loop's cmp or the
  // nominal one, then the code held for hold_clocks (none for a count of 0)
  task automatic case_no_spread(string name, string rule, logic iref, logic offsets, int want, int hold_clocks);
    begin_case(name, rule);
    spread_pct = 0.0;
    iref_present = iref;
    with_offsets = offsets;
    trim_start = 1'b1;
    start_count();
    finish_search(want);
    expect_hold(want, hold_clocks);
    go_idle();
    iref_present = 1'b1;
    with_offsets = 1'b0;
  endtask

  // Range edges
  // The pin starts at one level, which the open latch must pass, and moves to the other during
  // or after a search. Every bit of this search is cleared, so a cmp pulled low by a return to
  // the high range at any sample keeps its bit and moves the code.
  localparam real RangeSwitchPoint = 0.5;

  int hold_moves = 0;

  always @(range_hold) if (enable === 1'b1) hold_moves++;

  function automatic void expect_range(string when);
    if (range_hold !== range_high) miss($sformatf("%s: range_hold %b with the pin at %b", when, range_hold, range_high));
  endfunction

  task automatic begin_range_case(string name, string rule, logic level);
    begin_case(name, rule);
    range_high = !level;
    next_edge();
    expect_range("before the search");
  endtask

  task automatic finish_range_case(int moves);
    finish_search(code_for(RangeSwitchPoint));
    expect_hold(code_for(RangeSwitchPoint), 1);
    expect_range("one clock after trim_done");
    if (hold_moves != moves) miss("range_hold moved while enable was high");
    go_idle();
  endtask

  task automatic case_range_edge(int edge_clock, logic level);
    int moves;
    begin_range_case($sformatf("range_%s_at_clock_%0d", level ? "rise" : "fall", edge_clock),
                     $sformatf("range to %b at clock %0d: range_hold held while enable is high, code 0 after 22 clocks, then range_hold at the pin", level, edge_clock),
                     level);
    moves = hold_moves;
    start_search(RangeSwitchPoint);
    while (clocks < edge_clock && !done) search_edge();
    range_high = level;
    finish_range_case(moves);
  endtask

  task automatic case_range_before_ready(logic level);
    int moves;
    begin_range_case($sformatf("range_%s_before_ready", level ? "rise" : "fall"),
                     $sformatf("range to %b while enable is high and ready low: range_hold held, code 0 after 22 clocks from ready, then range_hold at the pin", level),
                     level);
    vcc_good = 1'b0;
    moves = hold_moves;
    start_search(RangeSwitchPoint);
    repeat (4) next_edge();
    expect_outputs("ready low", 6, 1'b0, 1'b1);
    range_high = level;
    next_edge();
    if (range_hold !== !level) miss("range_hold followed the pin while ready was low");
    restore_ready();
    finish_range_case(moves);
  endtask

  task automatic case_range_after_done(bit clock_stopped);
    int want;
    int edges_at_done;
    want = code_for(RangeSwitchPoint);
    begin_range_case(clock_stopped ? "range_after_done_clock_stopped" : "range_after_done",
                     "range toggled four times after trim_done: range_hold at the pin 30 ns after each change, code and trim_done held",
                     1'b1);
    start_search(RangeSwitchPoint);
    finish_search(want);
    clock_on = !clock_stopped;
    edges_at_done = edges;
    repeat (4) begin
      #30 range_high = !range_high;
      #30 expect_range("30 ns after a change of the pin");
      expect_outputs("after trim_done", want, 1'b1, 1'b0);
    end
    if (clock_stopped && edges != edges_at_done) miss("the clock ran while it was stopped");
    clock_on = 1'b1;
    expect_hold(want, 2);
    go_idle();
  endtask

  task automatic run_main();
    trim_start = 1'b1;
    case_start_tied_high();
    for (int step = -4; step <= 64; step++) case_switch_point(real'(step) / 4.0);
    case_start_dropped();
    case_range_toggled();
    case_clock_stopped();
    case_ready_dropped();
    case_ready_dropped_after_done();
    case_no_spread("iref_missing", "no iref, so the threshold is the half-LSB leg alone and cmp stays high: code 0 after 22 clocks",
                   1'b0, 1'b0, 0, 4);
    case_no_spread("replica_and_comparator_offset", "replica +5%, threshold -1%, no spread: code 4 after 22 clocks",
                   1'b1, 1'b1, 4, 0);
    case_range_before_ready(1'b1);
    case_range_before_ready(1'b0);
    for (int clock = 1; clock <= SearchClocks; clock++) begin
      case_range_edge(clock, 1'b1);
      case_range_edge(clock, 1'b0);
    end
    case_range_after_done(1'b0);
    case_range_after_done(1'b1);
  endtask

  // Power-up from random register states, trim_start tied high. With vdig first, por_n is
  // released 0.5 us before ready rises and the search starts on ready. With vcc first, ready
  // is high 0.9 us before por_n is released and the search starts on por_n.
  task automatic run_powerup(string order);
    bit vdig_first;
    int want;
    vdig_first = order == "vdig_first";
    want = vdig_first ? 12 : 2;
    begin_case($sformatf("powerup_%s", order),
               $sformatf("code 6, trim_done and enable low before the first clock and under por_n, enable high once por_n is released, code %0d after 22 clocks, one trim_done rise", want));
    trim_start = 1'b1;
    spread_pct = vdig_first ? -17.6 : 17.0;
    vcc_good = !vdig_first;
    #40;
    expect_outputs("before the first clock", 6, 1'b0, 1'b0);
    repeat (vdig_first ? 5 : 10) begin
      next_edge();
      expect_outputs("por_n low", 6, 1'b0, 1'b0);
    end
    por_n = 1'b1;
    rises_at_release = done_rises;
    start_count();
    if (vdig_first) begin
      repeat (10) next_edge();
      expect_outputs("ready low", 6, 1'b0, 1'b1);
      restore_ready();
    end
    finish_search(want);
    expect_hold(want, 20);
    if (done_rises - rises_at_release != 1)
      miss($sformatf("trim_done rose %0d times", done_rises - rises_at_release));
  endtask

  // Register state before reset, to show that the seed moves it
  initial $display("initial registers %b %b %b %b %b %b %b %b %b", dut.start_sync, dut.ready_sync,
                   dut.cmp_sync, dut.state, dut.count, dut.code, dut.done, dut.enable, dut.range_hold);

  // +group=main runs the cases from one reset. +group=powerup with +order=vdig_first or
  // vcc_first runs one power-up, so each seed gives its own random start state.
  initial begin
    string group;
    string order;
    if (!$value$plusargs("group=%s", group)) group = "main";
    if (group == "powerup") begin
      if (!$value$plusargs("order=%s", order) || (order != "vdig_first" && order != "vcc_first")) begin
        $display("FAIL powerup: +order=vdig_first or +order=vcc_first is needed");
        $fatal(1);
      end
      run_powerup(order);
    end else if (group == "main") begin
      run_main();
    end else begin
      $display("FAIL unknown group %s", group);
      $fatal(1);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
