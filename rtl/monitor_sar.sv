// Monitor SAR: waits for the filter to settle, then converts 9 bits against the R-2R.
module monitor_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,            // low holds the converter idle
  input  logic       start,
  input  logic [9:0] settle_cycles,
  input  logic       decision,       // cmp_out after the synchronizer
  output logic       done,           // one cycle, with result
  output logic [8:0] result,
  output logic       out_of_range,   // result is 0 or 511
  output logic [8:0] dac_code,
  output logic       cmp_clk
);

  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, CONVERT = 2'd2;

  logic [1:0] state;
  logic [9:0] wait_count;
  logic [8:0] code;       // bits decided so far
  logic [8:0] mask;       // bit under trial
  logic [1:0] phase;
  logic [8:0] decided;

  assign decided = decision ? (code | mask) : code;

  // BIT TIMING
  // A bit takes four cycles. dac_code changes with cmp_clk low, cmp_clk is high in the second and
  // third cycle, and the decision is read at the start of the next bit, two synchronizer flops
  // after the rise of cmp_clk.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      wait_count   <= 10'd0;
      code         <= 9'd0;
      mask         <= 9'd0;
      phase        <= 2'd0;
      done         <= 1'b0;
      result       <= 9'd0;
      out_of_range <= 1'b0;
      dac_code     <= 9'd0;
      cmp_clk      <= 1'b0;
    end else if (!run) begin
      state    <= IDLE;
      done     <= 1'b0;
      dac_code <= 9'd0;
      cmp_clk  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            wait_count <= settle_cycles;
            state      <= SETTLE;
          end

        SETTLE:
          if (wait_count == 10'd0) begin
            code     <= 9'd0;
            mask     <= 9'h100;
            phase    <= 2'd0;
            dac_code <= 9'h100;
            state    <= CONVERT;
          end else begin
            wait_count <= wait_count - 10'd1;
          end

        CONVERT: begin
          phase <= phase + 2'd1;
          case (phase)
            2'd0: cmp_clk <= 1'b1;
            2'd2: cmp_clk <= 1'b0;
            2'd3:
              if (mask[0]) begin
                result       <= decided;
                out_of_range <= (decided == 9'd0) || (decided == 9'h1ff);
                done         <= 1'b1;
                dac_code     <= 9'd0;
                state        <= IDLE;
              end else begin
                code     <= decided;
                mask     <= mask >> 1;
                dac_code <= decided | (mask >> 1);
              end
            default: ;
          endcase
        end

        default: state <= IDLE;
      endcase
    end

endmodule
