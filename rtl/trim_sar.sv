// Successive-approximation trim of the PA bias. The controller sits at code 6 while
// por_n, trim_start or ready is low, and holds it for a few clocks after they rise so the
// replica and comparator, switched on by enable, can settle. The search then runs from the
// MSB at four clocks a bit, deciding each bit on a cmp sampled three clocks after the bit was
// set, and done holds the result until trim_start or ready falls. range reaches the bias
// through a latch that holds it while enable is high, so that a range change cannot disturb
// the replica during a search.
module trim_sar #(
  parameter int HoldClocks = 4
) (
  input  logic       clk,
  input  logic       por_n,
  input  logic       trim_start,
  input  logic       ready,
  input  logic       cmp,
  input  logic       range,
  output logic [3:0] code,
  output logic       done,
  output logic       enable,
  output logic       range_hold
);

  localparam logic [3:0] NominalCode = 4'd6;

  typedef enum logic [1:0] {Hold, Search, Finished} state_t;

  // Input synchronisers
  // cmp has one stage, which samples it three clocks after the trial bit was set. The code
  // register reads that stage a clock later, so a metastable sample has the whole clock to settle
  // that a second stage would give it, and the comparator gets 300 ns instead of 200 ns to answer
  // a code near its threshold at the lowest search supply.
  logic [1:0] start_sync;
  logic [1:0] ready_sync;
  logic       cmp_sync;

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      start_sync <= '0;
      ready_sync <= '0;
      cmp_sync   <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], trim_start};
      ready_sync <= {ready_sync[0], ready};
      cmp_sync   <= cmp;
    end
  end

  logic run;
  assign run = start_sync[1] && ready_sync[1];

  // Search
  // count[3:2] walks the bits from the MSB and count[1:0] the four clocks of each. The bit
  // is decided when count[1:0] is 3, on the edge that sets the next trial bit. By then
  // cmp_sync holds the cmp that it sampled three clocks after the trial bit was set.
  state_t     state;
  logic [3:0] count;
  logic [1:0] bit_index;
  logic       deciding;

  assign bit_index = 2'd3 - count[3:2];
  assign deciding  = state == Search && count[1:0] == 2'd3;

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      state <= Hold;
      count <= '0;
      code  <= NominalCode;
    end else if (!run) begin
      state <= Hold;
      count <= '0;
      code  <= NominalCode;
    end else begin
      unique case (state)
        Hold: begin
          count <= count + 4'd1;
          if (count == 4'(HoldClocks - 1)) begin
            state <= Search;
            count <= '0;
            code  <= 4'b1000;
          end
        end

        Search: begin
          count <= count + 4'd1;
          if (deciding) begin
            if (cmp_sync) code[bit_index] <= 1'b0;
            if (bit_index == 2'd0) state <= Finished;
            else code[bit_index - 2'd1] <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  // Done, and replica and comparator power
  // enable is start_sync[1] && !done, taken one edge early into a register of its own because
  // it also gates the range latch. A gate on start_sync[1] and done could pulse when both
  // change on one edge, which ready falling with trim_start after done can cause.
  logic done_next;
  assign done_next = run && (done || (deciding && bit_index == 2'd0));

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      done   <= 1'b0;
      enable <= 1'b0;
    end else begin
      done   <= done_next;
      enable <= start_sync[0] && !done_next;
    end
  end

  // Range latch
  // A latch and not a register, because the clock may stop after done and a range change
  // must still reach the bias then. It drives an internal signal because Verilator finds no
  // latch once range_hold is merged into a bit of the cosim top's output vector.
  logic range_held;

  always_latch begin
    if (!enable) range_held = range;
  end

  assign range_hold = range_held;

endmodule
