// Strobe placement: sweeps DCDL4 with the PRBS checker and centres the strobe in the eye.
module strobe_placement (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,          // back to the reset code
  input  logic        run,
  input  logic [3:0]  sweep_wait,     // cycles for data in flight after a code change
  input  logic [6:0]  ui_codes,       // one UI in codes, expected
  input  logic [15:0] errors,         // from the checker
  output logic        realign,
  output logic [6:0]  dcdl4,
  output logic [7:0]  sweep_ui,       // measured UI in codes, 0 when not measured
  output logic [7:0]  passing_codes,  // codes in passing runs that count
  output logic        done,
  output logic        fail,
  output logic [3:0]  cause
);

  import lane_pkg::*;

  localparam logic [6:0] CODE_RESET = 7'd64;
  localparam logic [4:0] WORDS      = 5'd16;    // compared words a code, four PRBS7 periods
  localparam logic [7:0] SHORTEST   = 8'd4;     // a shorter passing run counts as failing
  localparam logic [7:0] TOP        = 8'd254;   // code 127 in half codes
  localparam logic [7:0] END_CODE   = 8'd128;   // one past the last code

  localparam logic [3:0] IDLE = 4'd0, SETTLE = 4'd1, COUNT = 4'd2, JUDGE = 4'd3, HELD = 4'd4,
                         CLOSE_PASS = 4'd5, CLOSE_FAIL = 4'd6, PLACE = 4'd7, RECHECK = 4'd8,
                         FINISHED = 4'd9, FAILED = 4'd10;

  localparam logic [1:0] SWEEP = 2'd0, FILL = 2'd1, CHECK = 2'd2;

  logic [3:0] state;
  logic [1:0] phase;
  logic [5:0] wait_count;
  logic [4:0] words_left;
  logic       judged_pass;
  logic       last_even;         // result of the last even code swept
  logic       held_pass;         // result of the even code that sent the sweep back a code

  // RUNS
  // The sweep steps every second code and goes back one code wherever two neighbouring even codes
  // differ, so every run edge is found to the code. Centres are kept in half codes (start + end).
  logic       in_pass;
  logic [7:0] fail_start;        // END_CODE once the last failing run is recorded
  logic [6:0] pass_start;
  logic [1:0] inner_fails;       // failing runs clear of both ends, up to two
  logic [6:0] first_start;
  logic [6:0] first_end;
  logic [7:0] second_centre;
  logic       pass_found;        // a passing run with failing codes on both sides
  logic [7:0] pass_length;
  logic [7:0] pass_centre;

  // FEEDING ONE CODE
  logic       feeding;
  logic [7:0] feed_code;
  logic       feed_pass;
  logic [7:0] closing_length;
  logic       closing_counts;
  logic       record_fail;
  logic [7:0] fail_first;
  logic [6:0] fail_last;
  logic       fail_inner;
  logic       record_pass;

  always_comb begin
    feeding   = 1'b0;
    feed_code = {1'b0, dcdl4};
    feed_pass = judged_pass;
    case (state)
      JUDGE:      feeding = (phase == FILL) || (phase == SWEEP && (dcdl4[0] || dcdl4 == 7'd0
                                                                  || judged_pass == last_even));
      HELD:       begin feeding = 1'b1; feed_code = {1'b0, dcdl4 + 7'd1}; feed_pass = held_pass; end
      CLOSE_PASS: begin feeding = 1'b1; feed_code = END_CODE;           feed_pass = 1'b0;      end
      default: ;
    endcase
  end

  assign closing_length = feed_code - {1'b0, pass_start};
  assign closing_counts = feeding && in_pass && !feed_pass && closing_length >= SHORTEST;
  assign record_pass    = closing_counts;

  // A failing run is recorded once the passing run after it counts, or at the end of the sweep.
  always_comb begin
    record_fail = 1'b0;
    fail_first  = fail_start;
    fail_last   = pass_start - 7'd1;
    if (closing_counts && {1'b0, pass_start} != fail_start) record_fail = 1'b1;
    if (state == CLOSE_FAIL && fail_start != END_CODE) begin
      record_fail = 1'b1;
      fail_last   = 7'd127;
    end
  end

  assign fail_inner = (fail_first != 8'd0) && (fail_last != 7'd127);

  // PLACEMENT
  logic [7:0] first_centre;
  logic [8:0] ui_measured;       // in half codes
  logic       ui_wrong;
  logic [7:0] below;             // half a UI either side of the first failing run, in half codes
  logic [8:0] above;
  logic       below_fits;
  logic       above_fits;
  logic       take_above;
  logic [6:0] placed;
  logic [5:0] reach;             // re-checked codes either side of the placed code
  logic [1:0] check_index;
  logic [6:0] check_low;
  logic [6:0] check_high;

  assign judged_pass  = (errors == 16'd0);
  assign first_centre = {1'b0, first_start} + {1'b0, first_end};
  assign ui_measured  = {1'b0, second_centre} - {1'b0, first_centre};

  // A UI more than 25 % off UI_CODES: twice the UI in half codes above 5 or below 3 times UI_CODES.
  assign ui_wrong = ({ui_measured, 1'b0} > 10'd5 * {3'd0, ui_codes})
                 || ({ui_measured, 1'b0} < 10'd3 * {3'd0, ui_codes});

  function automatic logic [7:0] from_ends(input logic [7:0] half_code);
    from_ends = (half_code < TOP - half_code) ? half_code : TOP - half_code;
  endfunction

  function automatic logic [6:0] nearest_code(input logic [7:0] half_code);
    nearest_code = half_code[7:1] + {6'd0, half_code[0]};
  endfunction

  function automatic logic [5:0] reach_of(input logic [7:0] length);
    reach_of = (length < 8'd8) ? 6'd2 : length[7:2];
  endfunction

  // Code 127 is never joined to code 0, because that jump is the whole range and not one UI.
  assign below      = first_centre - {1'b0, ui_codes};
  assign above      = {1'b0, first_centre} + {2'd0, ui_codes};
  assign below_fits = first_centre >= {1'b0, ui_codes};
  assign above_fits = above <= {1'b0, TOP};
  assign take_above = above_fits && (!below_fits || from_ends(above[7:0]) >= from_ends(below));

  assign check_low  = (placed >= {1'b0, reach}) ? placed - {1'b0, reach} : 7'd0;
  assign check_high = ({1'b0, placed} + {2'd0, reach} <= 8'd127) ? placed + {1'b0, reach} : 7'd127;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      phase         <= SWEEP;
      wait_count    <= 6'd0;
      words_left    <= 5'd0;
      last_even     <= 1'b0;
      held_pass     <= 1'b0;
      in_pass       <= 1'b0;
      fail_start    <= 8'd0;
      pass_start    <= 7'd0;
      inner_fails   <= 2'd0;
      first_start   <= 7'd0;
      first_end     <= 7'd0;
      second_centre <= 8'd0;
      pass_found    <= 1'b0;
      pass_length   <= 8'd0;
      pass_centre   <= 8'd0;
      placed        <= CODE_RESET;
      reach         <= 6'd2;
      check_index   <= 2'd0;
      realign       <= 1'b0;
      dcdl4         <= CODE_RESET;
      sweep_ui      <= 8'd0;
      passing_codes <= 8'd0;
      cause         <= CAUSE_NONE;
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

      // RUN BOOKKEEPING
      if (feeding && feed_pass != in_pass) begin
        in_pass <= feed_pass;
        if (feed_pass) pass_start <= feed_code[6:0];
        if (closing_counts) fail_start <= feed_code;
      end
      if (record_pass) begin
        passing_codes <= passing_codes + closing_length;
        if (pass_start != 7'd0 && feed_code != END_CODE && closing_length > pass_length) begin
          pass_found  <= 1'b1;
          pass_length <= closing_length;
          pass_centre <= {1'b0, pass_start} + feed_code - 8'd1;
        end
      end
      if (record_fail && fail_inner) begin
        if (inner_fails == 2'd0) begin
          first_start <= fail_first[6:0];
          first_end   <= fail_last;
        end
        if (inner_fails == 2'd1) second_centre <= fail_first + {1'b0, fail_last};
        if (inner_fails != 2'd2) inner_fails <= inner_fails + 2'd1;
      end

      case (state)
        IDLE: begin
          phase         <= SWEEP;
          in_pass       <= 1'b0;
          fail_start    <= 8'd0;
          pass_start    <= 7'd0;
          inner_fails   <= 2'd0;
          pass_found    <= 1'b0;
          pass_length   <= 8'd0;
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
          if (words_left == 5'd0) state <= JUDGE;
          else                    words_left <= words_left - 5'd1;

        JUDGE: begin
          wait_count <= {2'd0, sweep_wait};
          state      <= SETTLE;
          case (phase)
            SWEEP:
              if (dcdl4 == 7'd127) begin
                state <= CLOSE_PASS;
              end else if (dcdl4 != 7'd0 && judged_pass != last_even) begin
                held_pass <= judged_pass;
                phase     <= FILL;
                dcdl4     <= dcdl4 - 7'd1;
              end else begin
                last_even <= judged_pass;
                dcdl4     <= (dcdl4 == 7'd126) ? 7'd127 : dcdl4 + 7'd2;
              end
            FILL:
              state <= HELD;
            default:
              if (!judged_pass) begin
                cause <= CAUSE_CHECK;
                state <= FAILED;
              end else if (check_index == 2'd2) begin
                state <= FINISHED;
              end else begin
                check_index <= check_index + 2'd1;
                dcdl4       <= (check_index == 2'd0) ? check_high : placed;
              end
          endcase
        end

        HELD: begin
          last_even  <= held_pass;
          phase      <= SWEEP;
          dcdl4      <= (dcdl4 == 7'd125) ? 7'd127 : dcdl4 + 7'd3;
          wait_count <= {2'd0, sweep_wait};
          state      <= SETTLE;
        end

        // END OF THE SWEEP
        // Code 128 is fed as failing to close a passing run at code 127, then the last failing run
        // is recorded.
        CLOSE_PASS: state <= CLOSE_FAIL;
        CLOSE_FAIL: state <= PLACE;

        // PLACEMENT
        // The eye centre is the widest passing run with failing codes on both sides. Without one,
        // it lies half a UI (UI_CODES) either side of the failing run, on the side farther from
        // both ends.
        PLACE:
          if (passing_codes == 8'd0) begin
            cause <= CAUSE_NO_PASS;
            state <= FAILED;
          end else if (passing_codes == END_CODE) begin
            cause <= CAUSE_NO_FAIL;
            state <= FAILED;
          end else if (inner_fails == 2'd2 && ui_wrong) begin
            sweep_ui <= ui_measured[8:1];
            cause    <= CAUSE_UI;
            state    <= FAILED;
          end else if (pass_found) begin
            if (inner_fails == 2'd2) sweep_ui <= ui_measured[8:1];
            placed <= nearest_code(pass_centre);
            reach  <= reach_of(pass_length);
            state  <= RECHECK;
          end else if (inner_fails != 2'd0 && (below_fits || above_fits)) begin
            placed <= nearest_code(take_above ? above[7:0] : below);
            reach  <= take_above ? reach_of({1'b0, 7'd127 - first_end}) : reach_of({1'b0, first_start});
            state  <= RECHECK;
          end else begin
            cause <= CAUSE_UI;
            state <= FAILED;
          end

        // The codes a quarter run either side and the placed code itself must pass once more.
        RECHECK: begin
          phase       <= CHECK;
          check_index <= 2'd0;
          dcdl4       <= check_low;
          wait_count  <= {2'd0, sweep_wait};
          state       <= SETTLE;
        end

        default: ;
      endcase
    end

  assign done = (state == FINISHED);
  assign fail = (state == FAILED);

endmodule
