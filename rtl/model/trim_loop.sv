// Real-number model of the trim loop that trim_sar closes
module trim_loop #(
  parameter real ReplicaOffsetPct    = 0.0,    // replica tail against the cells' own
  parameter real ComparatorOffsetPct = 0.0,    // threshold against 65/16 of iref, offset included
  parameter real CmpDelayNs          = 150.0,  // code change to cmp, 1.5 periods of the trim clock
  parameter real SettleNs            = 300.0,  // replica and comparator after enable rises
  parameter real ReadyDelayNs        = 100.0,  // core start-up to ready
  parameter real TailMa              = 26.0,   // PA tail at the target, high range
  parameter real LowRangeRatio       = 0.5     // the range pin's fixed mirror ratio
) (
  input  real        spread_pct,     // untrimmed tail error at code 6
  input  logic [3:0] code,
  input  logic       enable,
  input  logic       range,
  input  logic       iref_present,
  input  logic       vcc_good,
  output logic       cmp,
  output logic       ready,
  output real        tail_ma         // one PA cell
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real CodeSixUnits = 30.0;

  // The comparator needs this much overdrive, relative to the target, to go high. An exact tie
  // therefore reads low, so a switch point that falls on a code is resolved the same every run.
  localparam real Resolution = 1.0e-6;

  // Tails and replica, in units of their targets
  real core;
  real dac;
  real replica;
  real threshold;

  always_comb begin
    core      = 1.0 + spread_pct / 100.0;
    dac       = (24.0 + real'(code)) / CodeSixUnits;
    replica   = core * dac * (1.0 + ReplicaOffsetPct / 100.0);
    threshold = (iref_present ? 1.0 + ComparatorOffsetPct / 100.0 : 0.0) + 0.5 * core / CodeSixUnits;
    tail_ma   = TailMa * core * dac * (range ? 1.0 : LowRangeRatio);
  end

  logic above;
  assign above = replica - threshold > Resolution;

  // Settling after enable
  // Until the replica and the comparator have settled, cmp shows the wrong decision, so a
  // controller that reads cmp too soon after enable rises ends at a wrong code.
  logic settled = 1'b0;
  int   enable_events = 0;

  always @(enable) begin
    enable_events++;
    settled = 1'b0;
    if (enable) begin
      fork
        automatic int event_number = enable_events;
        begin
          #(SettleNs);
          if (event_number == enable_events) settled = 1'b1;
        end
      join_none
    end
  end

  // Comparator output, a transport delay behind the code and enable
  logic decision;
  assign decision = enable && (settled ? above : !above);

  initial cmp = 1'b0;

  always @(decision) cmp <= #(CmpDelayNs) decision;

  // Ready
  int vcc_events = 0;

  initial ready = 1'b0;

  always @(vcc_good) begin
    vcc_events++;
    ready = 1'b0;
    if (vcc_good) begin
      fork
        automatic int event_number = vcc_events;
        begin
          #(ReadyDelayNs);
          if (event_number == vcc_events) ready = 1'b1;
        end
      join_none
    end
  end

endmodule
