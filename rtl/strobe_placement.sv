// Strobe placement: sweeps DCDL4 with the PRBS checker and centres the strobe in the eye.
module strobe_placement (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,          // back to the reset code
  input  logic        run,
  input  logic [3:0]  sweep_wait,     // cycles for data in flight after a code change
  input  logic [6:0]  ui_codes,       // one UI in codes when the sweep cannot tell
  input  logic [15:0] errors,         // from the checker
  output logic        realign,
  output logic [6:0]  dcdl4,
  output logic [7:0]  sweep_ui,       // measured UI in codes, 0 when not measured
  output logic [7:0]  passing_codes,
  output logic        done,
  output logic        fail,
  output logic [3:0]  cause
);

  import lane_pkg::*;

  localparam logic [6:0] CODE_RESET = 7'd64;
  localparam logic [3:0] WORDS      = 4'd8;     // compared words a code
  localparam logic [7:0] TOP        = 8'd254;   // code 127 in half codes

  localparam logic [3:0] IDLE = 4'd0, SETTLE = 4'd1, COUNT = 4'd2, JUDGE = 4'd3,
                         CLOSE_LAST = 4'd4, PLACE = 4'd5, CENTRE = 4'd6, REDUCE = 4'd7,
                         SCAN = 4'd8, CHECK = 4'd9, FINISHED = 4'd10, FAILED = 4'd11;

  logic [3:0] state;
  logic       checking;          // measuring the placed code, not sweeping
  logic [5:0] wait_count;
  logic [3:0] words_left;

  // RUNS
  // Centres are kept in half codes (start + end) so that no half is lost.
  logic       run_value;
  logic [6:0] run_start;
  logic       pass_found;        // a passing run with failing codes on both sides
  logic [7:0] pass_length;
  logic [7:0] pass_centre;
  logic [1:0] inner_fails;       // failing runs clear of both ends, up to two
  logic [7:0] fail_centre_first;
  logic [7:0] fail_centre_second;
  logic [7:0] fail_length;       // longest failing run, ends included
  logic [7:0] fail_centre_longest;

  // PLACEMENT
  logic [8:0] ui_half_codes;     // one UI in half codes
  logic [9:0] candidate;
  logic [7:0] best;

  // CLOSING A RUN
  logic [6:0] close_end;
  logic       close_inner;
  logic [7:0] close_length;
  logic [7:0] close_centre;
  logic       judged_pass;
  logic [9:0] next_candidate;
  logic [7:0] ui_measured;       // in half codes

  assign judged_pass  = (errors == 16'd0);
  assign close_end    = (state == CLOSE_LAST) ? 7'd127 : dcdl4 - 7'd1;
  assign close_inner  = (run_start != 7'd0) && (close_end != 7'd127);
  assign close_length = {1'b0, close_end} - {1'b0, run_start} + 8'd1;
  assign close_centre = {1'b0, close_end} + {1'b0, run_start};

  function automatic logic [7:0] from_ends(input logic [7:0] half_code);
    from_ends = (half_code < TOP - half_code) ? half_code : TOP - half_code;
  endfunction

  assign next_candidate = candidate + {1'b0, ui_half_codes};
  assign ui_measured    = fail_centre_second - fail_centre_first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state               <= IDLE;
      checking            <= 1'b0;
      wait_count          <= 6'd0;
      words_left          <= 4'd0;
      run_value           <= 1'b0;
      run_start           <= 7'd0;
      pass_found          <= 1'b0;
      pass_length         <= 8'd0;
      pass_centre         <= 8'd0;
      inner_fails         <= 2'd0;
      fail_centre_first   <= 8'd0;
      fail_centre_second  <= 8'd0;
      fail_length         <= 8'd0;
      fail_centre_longest <= 8'd0;
      ui_half_codes       <= 9'd0;
      candidate           <= 10'd0;
      best                <= 8'd0;
      realign             <= 1'b0;
      dcdl4               <= CODE_RESET;
      sweep_ui            <= 8'd0;
      passing_codes       <= 8'd0;
      cause               <= CAUSE_NONE;
    end else if (clear) begin
      state         <= IDLE;
      realign       <= 1'b0;
      dcdl4         <= CODE_RESET;
      sweep_ui      <= 8'd0;
      passing_codes <= 8'd0;
      cause         <= CAUSE_NONE;
    end else if (!run) begin
      state   <= IDLE;
      realign <= 1'b0;
    end else begin
      realign <= 1'b0;
      case (state)
        IDLE: begin
          checking      <= 1'b0;
          pass_found    <= 1'b0;
          pass_length   <= 8'd0;
          inner_fails   <= 2'd0;
          fail_length   <= 8'd0;
          passing_codes <= 8'd0;
          sweep_ui      <= 8'd0;
          cause         <= CAUSE_NONE;
          dcdl4         <= 7'd0;
          wait_count    <= PRBS_FILL;
          state         <= SETTLE;
        end

        // MEASURING ONE CODE
        SETTLE:
          if (wait_count == 6'd0) begin
            realign    <= 1'b1;
            words_left <= WORDS;
            state      <= COUNT;
          end else begin
            wait_count <= wait_count - 6'd1;
          end

        // The checker seeds on the edge after realign and compares the next WORDS words.
        COUNT:
          if (words_left == 4'd0) state <= JUDGE;
          else                    words_left <= words_left - 4'd1;

        JUDGE:
          if (checking) begin
            cause <= judged_pass ? CAUSE_NONE : CAUSE_CHECK;
            state <= judged_pass ? FINISHED : FAILED;
          end else begin
            passing_codes <= passing_codes + {7'd0, judged_pass};
            if (dcdl4 == 7'd0 || judged_pass != run_value) begin
              run_value <= judged_pass;
              run_start <= dcdl4;
            end
            if (dcdl4 != 7'd0 && judged_pass != run_value) begin
              if (run_value) begin
                if (close_inner && close_length > pass_length) begin
                  pass_found  <= 1'b1;
                  pass_length <= close_length;
                  pass_centre <= close_centre;
                end
              end else begin
                if (close_inner && inner_fails == 2'd0) fail_centre_first  <= close_centre;
                if (close_inner && inner_fails == 2'd1) fail_centre_second <= close_centre;
                if (close_inner && inner_fails != 2'd2) inner_fails <= inner_fails + 2'd1;
                if (close_length > fail_length) begin
                  fail_length         <= close_length;
                  fail_centre_longest <= close_centre;
                end
              end
            end
            if (dcdl4 == 7'd127) begin
              state <= CLOSE_LAST;
            end else begin
              dcdl4      <= dcdl4 + 7'd1;
              wait_count <= {2'd0, sweep_wait};
              state      <= SETTLE;
            end
          end

        // The last run touches code 127, so only its length counts.
        CLOSE_LAST: begin
          if (!run_value && close_length > fail_length) begin
            fail_length         <= close_length;
            fail_centre_longest <= close_centre;
          end
          state <= PLACE;
        end

        // PLACEMENT
        // One UI is the distance between two failing runs clear of the ends, else UI_CODES.
        PLACE:
          if (passing_codes == 8'd0) begin
            cause <= CAUSE_NO_PASS;
            state <= FAILED;
          end else if (passing_codes == 8'd128) begin
            cause <= CAUSE_NO_FAIL;
            state <= FAILED;
          end else begin
            if (inner_fails == 2'd2) begin
              ui_half_codes <= {1'b0, ui_measured};
              sweep_ui      <= {1'b0, ui_measured[7:1]};
            end else begin
              ui_half_codes <= {1'b0, ui_codes, 1'b0};
            end
            state <= CENTRE;
          end

        // The eye centre is the widest passing run with failing codes on both sides, else a
        // failing run's centre plus half a UI.
        CENTRE: begin
          if (pass_found)
            candidate <= {2'd0, pass_centre};
          else if (inner_fails != 2'd0)
            candidate <= {2'd0, fail_centre_first} + {2'd0, ui_half_codes[8:1]};
          else
            candidate <= {2'd0, fail_centre_longest} + {2'd0, ui_half_codes[8:1]};
          state <= REDUCE;
        end

        // Whole UIs move the centre to the lowest place in range, then the scan keeps the place
        // farthest from both ends. Code 127 is never joined to code 0, because that jump is the
        // whole range and not one UI.
        REDUCE:
          if (ui_half_codes != 9'd0 && candidate >= {1'b0, ui_half_codes}) begin
            candidate <= candidate - {1'b0, ui_half_codes};
          end else begin
            best  <= (candidate > {2'd0, TOP}) ? TOP : candidate[7:0];
            state <= (ui_half_codes == 9'd0 || candidate > {2'd0, TOP}) ? CHECK : SCAN;
          end

        SCAN:
          if (next_candidate <= {2'd0, TOP}) begin
            candidate <= next_candidate;
            if (from_ends(next_candidate[7:0]) > from_ends(best)) best <= next_candidate[7:0];
          end else begin
            state <= CHECK;
          end

        // The placed code is measured once more and must pass.
        CHECK: begin
          checking   <= 1'b1;
          dcdl4      <= best[7:1];
          wait_count <= {2'd0, sweep_wait};
          state      <= SETTLE;
        end

        default: ;
      endcase
    end

  assign done = (state == FINISHED);
  assign fail = (state == FAILED);

endmodule
