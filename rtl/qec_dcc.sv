// QEC and DCC: trims DCDL0..3 and the predriver skew from the pre-coded frames.
module qec_dcc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,           // back to the reset codes
  input  logic        run,
  input  logic [7:0]  qec_gain,        // DCDL codes per LSB of edge move, in 1/16
  input  logic [7:0]  dcc_gain,        // DCC codes per LSB of delta sum, in 1/16
  input  logic        conv_done,
  input  logic [8:0]  conv_result,
  input  logic        conv_out_of_range,
  output logic        conv_start,
  output logic [2:0]  mon_sel,
  output logic [3:0]  frame,
  output logic [23:0] dcdl_code,       // DCDL0..3, 6 bits each
  output logic [3:0]  dcc_code,
  output logic [15:0] a4,
  output logic [15:0] even_odd,
  output logic [15:0] delta_sum,
  output logic [2:0]  passes,
  output logic        dcc_end,         // DCC stopped at code 0 or 15 with the sum above one LSB
  output logic        done,
  output logic        fail,
  output logic [3:0]  cause
);

  import lane_pkg::*;

  localparam logic [5:0]        DCDL_RESET    = 6'd32;
  localparam logic [3:0]        DCC_RESET     = 4'd8;
  localparam logic signed [9:0] A4_MIN        = 10'sd32;   // LSB; a working lane gives about 200
  localparam logic [2:0]        PASS_LIMIT    = 3'd6;
  localparam logic [1:0]        SHIFT_LIMIT   = 2'd3;      // step factor down to 1/8
  localparam logic [12:0]       SPACING_LIMIT = 13'd4;     // one LSB of spacing error
  localparam logic [12:0]       DSUM_LIMIT    = 13'd1;
  // At an end of its range DCC may stop with 3 LSB of sum left, about 0.85 ps on each boundary
  // or 0.35 % of 1100 duty, rather than fail a lane whose duty is well inside its limit.
  localparam logic [12:0]       DSUM_END      = 13'd3;

  localparam logic [2:0] IDLE = 3'd0, A4_HIGH = 3'd1, A4_LOW = 3'd2, PASS_START = 3'd3,
                         MEASURE = 3'd4, CALC = 3'd5, FINISHED = 3'd6, FAILED = 3'd7;

  localparam logic [3:0] CALC_DECIDE = 4'd8;

  logic [2:0] state;
  logic [3:0] index;            // conversion in the pass, 0..11
  logic [3:0] calc_step;
  logic [8:0] a4_high;
  logic signed [9:0]  a4_now;
  logic signed [12:0] conversion;
  logic [1:0]         rotation;

  // PASS ACCUMULATORS
  logic [3:0][12:0]   spacing;   // D_k = c(PAIR rot k) - c(SINGLE rot k)
  logic signed [12:0] delta_even;
  logic signed [12:0] delta_odd;

  // QEC ARITHMETIC
  logic signed [12:0] spacing_sum;
  logic signed [12:0] dsum;
  logic [3:0][12:0]   spacing_error;   // 4 D_k - sum D, four times the spacing error
  logic signed [15:0] error0, error1, error2;
  logic [3:0][15:0]   move;            // 16 times the edge move less the mean, in LSB
  logic               spacing_ok;
  logic [3:0]         error_above, error_below;   // sign of each E_k in the last pass
  logic               sign_change;
  logic [1:0]         step_shift;      // the four DCDL steps are scaled by 2^-step_shift
  logic [3:0][7:0]    carry;           // part of each step that rounding left, in 1/256 code
  logic signed [24:0] carried;
  logic [1:0]         scale_index;     // move being multiplied
  logic [1:0]         code_index;      // DCDL taking the last product
  logic [15:0]        multiplicand;
  logic [7:0]         multiplier;
  logic signed [23:0] product;
  logic signed [23:0] product_next;
  logic signed [15:0] code_step;
  logic signed [16:0] proposed;
  logic [23:0]        next_dcdl;
  logic               dcdl_limit;

  // DCC SEARCH
  // The sum falls as the code rises. "Below" is the last code whose sum asked for a higher code,
  // "above" the last that asked for a lower one, so the answer lies between them.
  logic               dcc_settled;
  logic               below_valid, above_valid;
  logic [3:0]         below_code, above_code;
  logic signed [12:0] below_dsum, above_dsum;
  logic               dcc_small;
  logic               dcc_higher;          // this pass asks for a higher code
  logic               below_valid_now, above_valid_now;
  logic [3:0]         below_code_now, above_code_now;
  logic signed [12:0] below_dsum_now, above_dsum_now;
  logic               dcc_closed;          // no code left between below and above
  logic               dcc_pick_below;
  logic signed [16:0] dcc_rounded;
  logic signed [16:0] dcc_step;
  logic signed [17:0] dcc_proposed;
  logic signed [17:0] dcc_lowest, dcc_highest;
  logic [3:0]         dcc_next;
  logic               dcc_stops;
  logic               dcc_limit;
  logic               dcc_at_end;          // this pass asks to move past code 0 or 15
  logic               dcc_end_ok;

  function automatic logic [12:0] magnitude(input logic signed [12:0] value);
    magnitude = value[12] ? -value : value;
  endfunction

  // CONVERSION ORDER
  // 0..7 are PAIR and SINGLE rotated by index/2, 8 and 9 the even delta frames, 10 and 11 the odd.
  function automatic logic [3:0] frame_of(input logic [3:0] position);
    if (position < 4'd8) frame_of = (position[0] ? FRAME_SINGLE : FRAME_PAIR) + {2'd0, position[2:1]};
    else                 frame_of = position + 4'd3;
  endfunction

  assign a4_now     = $signed({1'b0, a4_high}) - $signed({1'b0, conv_result});
  assign conversion = $signed({4'b0, conv_result});
  assign rotation   = index[2:1];
  assign error0     = 16'($signed(spacing_error[0]));
  assign error1     = 16'($signed(spacing_error[1]));
  assign error2     = 16'($signed(spacing_error[2]));

  // SHARED MULTIPLIER
  // Calc steps 3..6 scale the four DCDL moves and step 7 the DCC step. The product is
  // registered, so each is used one step later, which keeps the multiplier and the decision in
  // separate 500 MHz cycles.
  assign scale_index  = calc_step[1:0] - 2'd3;
  assign code_index   = calc_step[1:0];
  assign multiplicand = (calc_step == CALC_DECIDE - 4'd1) ? 16'(dsum) : move[scale_index];
  assign multiplier   = (calc_step == CALC_DECIDE - 4'd1) ? dcc_gain : qec_gain;
  assign product_next = $signed(multiplicand) * $signed({1'b0, multiplier});

  // STEP FACTOR
  // Spacing k depends on DCDLs k and k+1, so the four loops are coupled, and a delay table that
  // steps backwards at one code can keep them circling. One factor scales all four DCDL steps and
  // is halved whenever a spacing changes sign. Each DCDL carries the part of its step that
  // rounding dropped into the next pass, so a small step still adds up to a code and no DCDL
  // stops while a spacing is out.
  always_comb begin
    sign_change = 1'b0;
    for (int k = 0; k < 4; k++)
      if ((error_above[k] && $signed(spacing_error[k]) < 0)
          || (error_below[k] && $signed(spacing_error[k]) > 0))
        sign_change = 1'b1;
  end

  always_comb begin
    carried   = 25'($signed(product) >>> step_shift) + 25'($signed(carry[code_index]));
    code_step = 16'((carried + 25'sd128) >>> 8);
  end

  assign proposed     = $signed({11'd0, dcdl_code[6 * code_index +: 6]}) + 17'(code_step);

  // DCC DECISION
  // A higher code shortens every high pulse. DCC is coarser than one LSB of the sum, so the
  // search keeps the codes on either side of zero and stops at the better of two neighbours.
  // A proportional step of at least one code is held inside that bracket, which a step too
  // large for the corner would otherwise jump back and forth across.
  assign dcc_small       = magnitude(dsum) <= DSUM_LIMIT;
  assign dcc_higher      = !dsum[12];
  assign below_valid_now = below_valid || dcc_higher;
  assign below_code_now  = dcc_higher ? dcc_code : below_code;
  assign below_dsum_now  = dcc_higher ? dsum : below_dsum;
  assign above_valid_now = above_valid || !dcc_higher;
  assign above_code_now  = dcc_higher ? above_code : dcc_code;
  assign above_dsum_now  = dcc_higher ? above_dsum : dsum;
  assign dcc_closed      = below_valid_now && above_valid_now
                           && {1'b0, above_code_now} <= {1'b0, below_code_now} + 5'd1;
  assign dcc_pick_below  = magnitude(below_dsum_now) < magnitude(above_dsum_now);
  assign dcc_at_end      = dcc_higher ? dcc_code == 4'd15 : dcc_code == 4'd0;
  assign dcc_end_ok      = dcc_at_end && magnitude(dsum) <= DSUM_END;
  assign dcc_stops       = dcc_settled || dcc_small || dcc_closed || dcc_end_ok;
  assign dcc_limit       = !dcc_stops && dcc_at_end;

  assign dcc_rounded  = product[20:4] + {16'd0, product[3]};
  assign dcc_step     = (dcc_rounded != 17'sd0) ? dcc_rounded : (dcc_higher ? 17'sd1 : -17'sd1);
  assign dcc_proposed = $signed({14'd0, dcc_code}) + 18'(dcc_step);
  assign dcc_lowest   = below_valid_now ? $signed({14'd0, below_code_now}) + 18'sd1 : 18'sd0;
  assign dcc_highest  = above_valid_now ? $signed({14'd0, above_code_now}) - 18'sd1 : 18'sd15;
  assign dcc_next     = (dcc_proposed < dcc_lowest)  ? dcc_lowest[3:0]
                      : (dcc_proposed > dcc_highest) ? dcc_highest[3:0] : dcc_proposed[3:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= IDLE;
      index              <= 4'd0;
      calc_step          <= 4'd0;
      product            <= 24'sd0;
      a4_high            <= 9'd0;
      spacing            <= '0;
      delta_even         <= 13'sd0;
      delta_odd          <= 13'sd0;
      spacing_sum        <= 13'sd0;
      dsum               <= 13'sd0;
      spacing_error      <= '0;
      move               <= '0;
      spacing_ok         <= 1'b0;
      error_above        <= 4'd0;
      error_below        <= 4'd0;
      step_shift         <= 2'd0;
      carry              <= '0;
      next_dcdl          <= 24'd0;
      dcdl_limit         <= 1'b0;
      dcc_settled        <= 1'b0;
      below_valid        <= 1'b0;
      above_valid        <= 1'b0;
      below_code         <= 4'd0;
      above_code         <= 4'd0;
      below_dsum         <= 13'sd0;
      above_dsum         <= 13'sd0;
      conv_start         <= 1'b0;
      mon_sel            <= MON_OFF;
      frame              <= FRAME_ZERO;
      dcdl_code          <= {4{DCDL_RESET}};
      dcc_code           <= DCC_RESET;
      a4                 <= 16'd0;
      even_odd           <= 16'd0;
      delta_sum          <= 16'd0;
      passes             <= 3'd0;
      dcc_end            <= 1'b0;
      cause              <= CAUSE_NONE;
    end else if (clear) begin
      state      <= IDLE;
      conv_start <= 1'b0;
      mon_sel    <= MON_OFF;
      frame      <= FRAME_ZERO;
      dcdl_code  <= {4{DCDL_RESET}};
      dcc_code   <= DCC_RESET;
      a4         <= 16'd0;
      even_odd   <= 16'd0;
      delta_sum  <= 16'd0;
      passes     <= 3'd0;
      dcc_end    <= 1'b0;
      cause      <= CAUSE_NONE;
    end else if (!run) begin
      state      <= IDLE;
      conv_start <= 1'b0;
      mon_sel    <= MON_OFF;
      frame      <= FRAME_ZERO;
    end else begin
      conv_start <= 1'b0;
      case (state)
        IDLE: begin
          mon_sel     <= MON_PAD;
          frame       <= FRAME_A4_HIGH;
          conv_start  <= 1'b1;
          passes      <= 3'd0;
          dcc_end     <= 1'b0;
          cause       <= CAUSE_NONE;
          dcc_settled <= 1'b0;
          error_above <= 4'd0;
          error_below <= 4'd0;
          step_shift  <= 2'd0;
          carry       <= '0;
          below_valid <= 1'b0;
          above_valid <= 1'b0;
          state       <= A4_HIGH;
        end

        A4_HIGH:
          if (conv_done) begin
            a4_high    <= conv_result;
            frame      <= FRAME_A4_LOW;
            conv_start <= !conv_out_of_range;
            cause      <= conv_out_of_range ? CAUSE_RANGE : CAUSE_NONE;
            state      <= conv_out_of_range ? FAILED : A4_LOW;
          end

        A4_LOW:
          if (conv_done) begin
            a4 <= 16'(a4_now);
            if (conv_out_of_range) begin
              cause <= CAUSE_RANGE;
              state <= FAILED;
            end else if (a4_now < A4_MIN) begin
              cause <= CAUSE_A4;
              state <= FAILED;
            end else begin
              state <= PASS_START;
            end
          end

        PASS_START: begin
          index      <= 4'd0;
          frame      <= frame_of(4'd0);
          conv_start <= 1'b1;
          spacing    <= '0;
          delta_even <= 13'sd0;
          delta_odd  <= 13'sd0;
          state      <= MEASURE;
        end

        MEASURE:
          if (conv_done) begin
            if (index < 4'd8) begin
              if (index[0]) spacing[rotation] <= $signed(spacing[rotation]) - conversion;
              else          spacing[rotation] <= $signed(spacing[rotation]) + conversion;
              if (!index[0] && !rotation[0]) delta_even <= delta_even + conversion;
              if (!index[0] &&  rotation[0]) delta_odd  <= delta_odd  + conversion;
            end else if (index < 4'd10) begin
              delta_even <= delta_even - conversion;
            end else begin
              delta_odd  <= delta_odd  - conversion;
            end

            if (conv_out_of_range) begin
              cause <= CAUSE_RANGE;
              state <= FAILED;
            end else if (index == 4'd11) begin
              passes    <= passes + 3'd1;
              calc_step <= 4'd0;
              state     <= CALC;
            end else begin
              index      <= index + 4'd1;
              frame      <= frame_of(index + 4'd1);
              conv_start <= 1'b1;
            end
          end

        CALC: begin
          calc_step <= calc_step + 4'd1;
          case (calc_step)
            4'd0: begin
              spacing_sum <= $signed(spacing[0]) + $signed(spacing[1]) + $signed(spacing[2])
                             + $signed(spacing[3]);
              dsum        <= delta_even + delta_odd;
              even_odd    <= 16'(delta_even - delta_odd);
            end

            4'd1: begin
              for (int k = 0; k < 4; k++)
                spacing_error[k] <= 13'(4 * $signed(spacing[k]) - spacing_sum);
              dcdl_limit <= 1'b0;
            end

            // Edge k moves by x_k, with x_0 = 0 and x_(k+1) = x_k - e_k, less the mean of x.
            // Written out in e_0..e_2 (e_3 = -e_0 - e_1 - e_2), 16 (x_k - mean) is the sum below.
            4'd2: begin
              if (sign_change && step_shift != SHIFT_LIMIT) step_shift <= step_shift + 2'd1;
              for (int k = 0; k < 4; k++) begin
                error_above[k] <= $signed(spacing_error[k]) > 0;
                error_below[k] <= $signed(spacing_error[k]) < 0;
              end
              spacing_ok <= 1'b1;
              for (int k = 0; k < 4; k++)
                if (magnitude(spacing_error[k]) > SPACING_LIMIT) spacing_ok <= 1'b0;
              move[0] <= 16'( 3 * error0 + 2 * error1 +     error2);
              move[1] <= 16'(-1 * error0 + 2 * error1 +     error2);
              move[2] <= 16'(-1 * error0 - 2 * error1 +     error2);
              move[3] <= 16'(-1 * error0 - 2 * error1 - 3 * error2);
            end

            4'd3: product <= product_next;

            // A move past either end stops at the end, and the step fails only when a code
            // already at an end must move past it.
            4'd4, 4'd5, 4'd6, 4'd7: begin
              product <= product_next;
              if (proposed[16]) begin
                next_dcdl[6 * code_index +: 6] <= 6'd0;
                if (dcdl_code[6 * code_index +: 6] == 6'd0) dcdl_limit <= 1'b1;
              end else if (proposed[15:6] != 10'd0) begin
                next_dcdl[6 * code_index +: 6] <= 6'd63;
                if (dcdl_code[6 * code_index +: 6] == 6'd63) dcdl_limit <= 1'b1;
              end else begin
                next_dcdl[6 * code_index +: 6] <= proposed[5:0];
              end
              if (!spacing_ok) carry[code_index] <= 8'(carried - (25'(code_step) <<< 8));
            end

            default: begin
              delta_sum <= 16'(dsum);
              if (!dcc_settled && !dcc_small && dcc_closed) begin
                dcc_code  <= dcc_pick_below ? below_code_now : above_code_now;
                delta_sum <= dcc_pick_below ? 16'(below_dsum_now) : 16'(above_dsum_now);
              end else if (!dcc_settled && !dcc_small && dcc_end_ok) begin
                dcc_end <= 1'b1;
              end

              if (spacing_ok && dcc_stops) begin
                state <= FINISHED;
              end else if ((!spacing_ok && dcdl_limit) || dcc_limit) begin
                cause <= CAUSE_TRIM_LIMIT;
                state <= FAILED;
              end else if (passes == PASS_LIMIT) begin
                cause <= CAUSE_PASSES;
                state <= FAILED;
              end else begin
                if (!spacing_ok) dcdl_code <= next_dcdl;
                if (!dcc_stops) begin
                  below_valid <= below_valid_now;
                  below_code  <= below_code_now;
                  below_dsum  <= below_dsum_now;
                  above_valid <= above_valid_now;
                  above_code  <= above_code_now;
                  above_dsum  <= above_dsum_now;
                  dcc_code    <= dcc_next;
                end
                state <= PASS_START;
              end
              dcc_settled <= dcc_stops;
            end
          endcase
        end

        default: ;
      endcase
    end

  assign done = (state == FINISHED);
  assign fail = (state == FAILED);

endmodule
