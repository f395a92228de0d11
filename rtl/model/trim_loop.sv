// Real-number model of the trim loop that trim_sar closes
module trim_loop #(
  parameter real ReplicaOffsetPct    = 0.0,    // replica tail against the cells' own
  parameter real ComparatorOffsetPct = 0.0,    // threshold against 65/16 of iref, offset included
  parameter real CmpDelayNs          = 250.0,  // code change to cmp, 2.5 periods of the trim clock, under the sample at three
  parameter real SettleNs            = 300.0,  // replica and comparator after enable rises
  parameter real ReadyDelayNs        = 100.0,  // core start-up to ready
  parameter real TailMa              = 26.0,   // PA tail at the target, high range
  parameter real LowRangeRatio       = 0.5,    // the range pin's fixed mirror ratio
  parameter real RangeDipNs          = 150.0,  // replica and tails at a quarter after a return to the high range
  parameter real RangeDipRatio       = 0.25
) (
  input  real        spread_pct,     // untrimmed tail error at code 6
  input  logic [3:0] code,
  input  logic       enable,
  input  logic       range,          // as the bias sees it, after the controller's latch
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

  // Timers of the range dip (RangeDipNs), the settling after enable (SettleNs) and ready
  // (ReadyDelayNs)
  // A restart sets the timer's output to now at once, and to later after the timer's delay
  // unless it has been restarted since. Restarts are numbered, and a pending change whose number
  // is no longer the last is dropped. The delays are written out, not passed in, so that the
  // simulator knows them to be constant (a delay from an argument is a ZERODLY warning).
  typedef enum logic [1:0] {Dip, Settle, Ready} timer_t;

  int   restarts [3]  = '{0, 0, 0};
  logic timer_out [3] = '{1'b0, 1'b0, 1'b0};

  task automatic restart_timer(timer_t timer, logic now, logic later);
    restarts[timer]++;
    timer_out[timer] = now;
    if (later != now) begin
      fork
        automatic int restart = restarts[timer];
        begin
          case (timer)
            Dip:     #(RangeDipNs);
            Settle:  #(SettleNs);
            default: #(ReadyDelayNs);
          endcase
          if (restart == restarts[timer]) timer_out[timer] = later;
        end
      join_none
    end
  endtask

  // Return to the high range
  // The first bias reconnected the parked half of every PMOS output to the DAC's gate line,
  // which the replica shares, and every current fell to a quarter for 150 ns. The bias now
  // steers those units and dips for a few ns, but the model keeps the old dip, so that a
  // controller that lets range through during a search fails here. The dip reaches cmp without
  // the code's lag, as in the failing case of the design review (R22).
  logic dipping;

  always @(range) if (range) restart_timer(Dip, 1'b1, 1'b0);

  assign dipping = timer_out[Dip];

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
    tail_ma   = TailMa * core * dac * (range ? 1.0 : LowRangeRatio) * (dipping ? RangeDipRatio : 1.0);
  end

  logic above;
  logic above_in_dip;
  assign above = replica - threshold > Resolution;
  assign above_in_dip = RangeDipRatio * replica - threshold > Resolution;

  // Settling after enable
  // Until the replica and the comparator have settled, cmp shows the wrong decision, so a
  // controller that reads cmp too soon after enable rises ends at a wrong code.
  logic settled;

  always @(enable) restart_timer(Settle, 1'b0, enable);

  assign settled = timer_out[Settle];

  // Comparator output, a transport delay behind the code and enable, and at once low in a dip
  logic decision;
  logic lagging = 1'b0;
  assign decision = enable && (settled ? above : !above);

  always @(decision) lagging <= #(CmpDelayNs) decision;

  assign cmp = lagging && (!dipping || above_in_dip);

  // Ready
  always @(vcc_good) restart_timer(Ready, 1'b0, vcc_good);

  assign ready = timer_out[Ready];

endmodule
