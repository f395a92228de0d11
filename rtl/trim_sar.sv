// Successive-approximation trim of the PA bias. The code sits at 6 while
// trim_start or the synchronised ready flag is low, and for 16 clocks after
// ready rises. Then one search runs from the MSB, three clocks a bit: set the
// trial bit, let the bias settle, sample cmp and clear the bit if the replica
// runs high. done rises after the LSB and the code holds until a reset.
module trim_sar (
  input  logic       clk,
  input  logic       trim_start,
  input  logic       ready,
  input  logic       cmp,
  output logic [3:0] code,
  output logic       done
);

  localparam logic [3:0] NominalCode = 4'd6;

  typedef enum logic [1:0] {Hold, Search, Finished} state_t;

  // Input synchronisers
  logic [1:0] ready_sync;
  logic [1:0] start_sync;

  always_ff @(posedge clk) begin
    ready_sync <= {ready_sync[0], ready};
    start_sync <= {start_sync[0], trim_start};
  end

  logic reset;
  assign reset = !(ready_sync[1] && start_sync[1]);

  // Search state
  state_t     state;
  logic [3:0] wait_count;
  logic [1:0] bit_index;
  logic [1:0] phase;

  always_ff @(posedge clk) begin
    if (reset) begin
      state      <= Hold;
      wait_count <= '0;
      bit_index  <= 2'd3;
      phase      <= '0;
      code       <= NominalCode;
      done       <= 1'b0;
    end else begin
      unique case (state)
        Hold: begin
          wait_count <= wait_count + 4'd1;
          if (wait_count == 4'd15) begin
            state     <= Search;
            bit_index <= 2'd3;
            phase     <= '0;
            code      <= '0;
          end
        end

        Search: begin
          unique case (phase)
            2'd0: begin
              code[bit_index] <= 1'b1;
              phase <= 2'd1;
            end
            2'd1: phase <= 2'd2;
            default: begin
              if (cmp) code[bit_index] <= 1'b0;
              phase <= 2'd0;
              if (bit_index == 2'd0) begin
                state <= Finished;
                done  <= 1'b1;
              end else begin
                bit_index <= bit_index - 2'd1;
              end
            end
          endcase
        end

        default: begin
          state <= Finished;
          done  <= 1'b1;
        end
      endcase
    end
  end

endmodule
