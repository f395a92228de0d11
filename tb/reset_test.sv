// Icarus reset test of trim_sar: output bits that are x or z after por_n
module reset_test;
  timeunit 1ns;
  timeprecision 1ps;

  logic       clk = 1'b0;
  logic       por_n;
  logic       trim_start = 1'b1;
  logic       ready = 1'b1;
  logic       cmp;
  logic       range = 1'b1;
  logic [3:0] code;
  logic       done;
  logic       enable;
  logic       range_hold;

  trim_sar dut (
    .clk        (clk),
    .por_n      (por_n),
    .trim_start (trim_start),
    .ready      (ready),
    .cmp        (cmp),
    .range      (range),
    .code       (code),
    .done       (done),
    .enable     (enable),
    .range_hold (range_hold)
  );

  // Switch point between codes 9 and 10, so the search sets and clears bits
  assign cmp = code > 4'd9;

  // Output bits seen unknown, each counted once
  logic [6:0] unknown = '0;
  int         samples = 0;

  task automatic sample(string when);
    logic [6:0] outputs;
    outputs = {enable, done, code, range_hold};
    for (int index = 0; index < 7; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
    if ($isunknown(outputs)) $display("unknown outputs {enable, done, code, range_hold} %b %s", outputs, when);
    samples++;
  endtask

  // Listed in the log only. A register that no output reads before its synchronous clear
  // (every clock while the synchronised trim_start is low) cannot move the figure.
  function automatic void list_registers(string when);
    string names;
    names = "";
    if ($isunknown(dut.start_sync)) names = {names, " start_sync"};
    if ($isunknown(dut.ready_sync)) names = {names, " ready_sync"};
    if ($isunknown(dut.cmp_sync))   names = {names, " cmp_sync"};
    if ($isunknown(dut.state))      names = {names, " state"};
    if ($isunknown(dut.count))      names = {names, " count"};
    if ($isunknown(dut.code))       names = {names, " code"};
    if ($isunknown(dut.done))       names = {names, " done"};
    if ($isunknown(dut.enable))     names = {names, " enable"};
    if (names != "") $display("registers unknown %s:%s", when, names);
  endfunction

  task automatic clock(int count, string when);
    repeat (count) begin
      #50 clk = 1'b1;
      #10 sample(when);
      #40 clk = 1'b0;
    end
  endtask

  initial begin
    #20 por_n = 1'b0;
    #1 sample("with por_n asserted, before any clock");
    list_registers("with por_n asserted");
    clock(3, "under por_n");
    por_n = 1'b1;
    #1 sample("after por_n is released, before any clock");
    clock(40, "in the clocks after por_n");
    if (done !== 1'b1 || code !== 4'd9) $display("search ended at code %b with trim_done %b", code, done);
    $display("samples %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
