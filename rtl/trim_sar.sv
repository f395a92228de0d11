// Successive-approximation trim of the PA bias. The controller sits at code 6 while
// por_n, trim_start or ready is low, and holds it for a few clocks after they rise so the
// replica and comparator, switched on by enable, can settle. The search then runs from the
// MSB at four clocks a bit, deciding each bit on a cmp sampled two clocks after the bit was
// set, and done holds the result until trim_start or ready falls.
module trim_sar #(
  parameter int HoldClocks = 4
) (
  input  logic       clk,
  input  logic       por_n,
  input  logic       trim_start,
  input  logic       ready,
  input  logic       cmp,
  output logic [3:0] code,
  output logic       done,
  output logic       enable
);

  localparam logic [3:0] NominalCode = 4'd6;

  typedef enum logic [1:0] {Hold, Search, Finished} state_t;

  // Input synchronisers
  logic [1:0] start_sync;
  logic [1:0] ready_sync;
  logic [1:0] cmp_sync;

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      start_sync <= '0;
      ready_sync <= '0;
      cmp_sync   <= '0;
    end else begin
      start_sync <= {start_sync[0], trim_start};
      ready_sync <= {ready_sync[0], ready};
      cmp_sync   <= {cmp_sync[0], cmp};
    end
  end

  logic run;
  assign run = start_sync[1] && ready_sync[1];

  // Search
  // count[3:2] walks the bits from the MSB and count[1:0] the four clocks of each. The bit
  // is decided when count[1:0] is 3, on the edge that sets the next trial bit. By then
  // cmp_sync[1] holds the cmp that the first stage sampled two clocks after the trial bit was set.
  state_t     state;
  logic [3:0] count;
  logic [1:0] bit_index;

  assign bit_index = 2'd3 - count[3:2];

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      state <= Hold;
      count <= '0;
      code  <= NominalCode;
      done  <= 1'b0;
    end else if (!run) begin
      state <= Hold;
      count <= '0;
      code  <= NominalCode;
      done  <= 1'b0;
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
          if (count[1:0] == 2'd3) begin
            if (cmp_sync[1]) code[bit_index] <= 1'b0;
            if (bit_index == 2'd0) begin
              state <= Finished;
              done  <= 1'b1;
            end else begin
              code[bit_index - 2'd1] <= 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // Replica and comparator power
  assign enable = start_sync[1] && !done;

endmodule
