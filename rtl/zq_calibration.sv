// ZQ calibration: pull-up and pull-down unit searches against the VDDQ/2 divider.
module zq_calibration (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,           // back to the reset codes
  input  logic       run,
  input  logic       conv_done,
  input  logic [8:0] conv_result,
  input  logic       conv_out_of_range,
  output logic       conv_start,
  output logic [2:0] mon_sel,
  output logic [5:0] zq_pu,
  output logic [5:0] zq_pd,
  output logic       done,
  output logic       fail,
  output logic [3:0] cause
);

  import lane_pkg::*;

  localparam logic [5:0] CODE_RESET = 6'd32;

  localparam logic [2:0] IDLE = 3'd0, REFERENCE = 3'd1, SEARCH = 3'd2, PICK = 3'd3,
                         FINISHED = 3'd4, FAILED = 3'd5;

  logic [2:0] state;
  logic       pull_down;       // searching zq_pd
  logic [8:0] reference;
  logic [5:0] code;            // last accepted trial, or 0
  logic [5:0] mask;            // bit under trial
  logic [8:0] accepted;        // conversion of code
  logic [8:0] rejected;        // conversion of code + 1
  logic       accepted_seen;
  logic       rejected_seen;

  logic       accept;
  logic [5:0] kept;
  logic [5:0] next_trial;
  logic [9:0] accepted_distance;
  logic [9:0] rejected_distance;
  logic [5:0] picked;

  // More pull-up units raise the pull-up node and more pull-down units lower the pull-down node.
  assign accept     = pull_down ? (conv_result >= reference) : (conv_result <= reference);
  assign kept       = accept ? (code | mask) : code;
  assign next_trial = kept | (mask >> 1);

  function automatic logic [9:0] distance(input logic [8:0] a, input logic [8:0] b);
    distance = (a > b) ? {1'b0, a - b} : {1'b0, b - a};
  endfunction

  assign accepted_distance = distance(accepted, reference);
  assign rejected_distance = distance(rejected, reference);
  assign picked = (rejected_distance < accepted_distance) ? code + 6'd1 : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      pull_down      <= 1'b0;
      reference     <= 9'd0;
      code          <= 6'd0;
      mask          <= 6'd0;
      accepted      <= 9'd0;
      rejected      <= 9'd0;
      accepted_seen <= 1'b0;
      rejected_seen <= 1'b0;
      conv_start    <= 1'b0;
      mon_sel       <= MON_OFF;
      zq_pu         <= CODE_RESET;
      zq_pd         <= CODE_RESET;
      cause         <= CAUSE_NONE;
    end else if (clear) begin
      state      <= IDLE;
      conv_start <= 1'b0;
      mon_sel    <= MON_OFF;
      zq_pu      <= CODE_RESET;
      zq_pd      <= CODE_RESET;
      cause      <= CAUSE_NONE;
    end else if (!run) begin
      state      <= IDLE;
      conv_start <= 1'b0;
      mon_sel    <= MON_OFF;
    end else begin
      conv_start <= 1'b0;
      case (state)
        IDLE: begin
          mon_sel    <= MON_DIVIDER;
          conv_start <= 1'b1;
          state      <= REFERENCE;
        end

        REFERENCE:
          if (conv_done) begin
            if (conv_out_of_range) begin
              cause <= CAUSE_RANGE;
              state <= FAILED;
            end else begin
              reference <= conv_result;
              pull_down <= 1'b0;
              state     <= PICK;
            end
          end

        // Trial conversions may end at 0 or 511: the replica node leaves the monitor's range
        // at low unit counts, and the clipped value still orders it against the reference.
        SEARCH:
          if (conv_done) begin
            if (accept) begin
              code          <= kept;
              accepted      <= conv_result;
              accepted_seen <= 1'b1;
            end else begin
              rejected      <= conv_result;
              rejected_seen <= 1'b1;
            end
            if (mask[0]) begin
              state <= PICK;
            end else begin
              mask       <= mask >> 1;
              conv_start <= 1'b1;
              if (pull_down) zq_pd <= next_trial;
              else           zq_pu <= next_trial;
            end
          end

        // Closes the search that ran (none before the first) and opens the next one. A search that
        // kept every trial or none has its answer beyond the array, so the step fails there rather
        // than leave the driver at code 63 or 1.
        PICK:
          if (mon_sel != MON_DIVIDER && !(accepted_seen && rejected_seen)) begin
            mon_sel <= MON_OFF;
            cause   <= CAUSE_ZQ_END;
            state   <= FAILED;
          end else begin
            if (mon_sel == MON_PULLUP)   zq_pu <= picked;
            if (mon_sel == MON_PULLDOWN) zq_pd <= picked;
            code          <= 6'd0;
            mask          <= 6'h20;
            accepted_seen <= 1'b0;
            rejected_seen <= 1'b0;
            conv_start    <= 1'b1;
            state         <= SEARCH;
            if (mon_sel == MON_DIVIDER) begin
              mon_sel <= MON_PULLUP;
              zq_pu   <= 6'h20;
            end else if (mon_sel == MON_PULLUP) begin
              mon_sel   <= MON_PULLDOWN;
              pull_down <= 1'b1;
              zq_pd     <= 6'h20;
            end else begin
              mon_sel    <= MON_OFF;
              conv_start <= 1'b0;
              state      <= FINISHED;
            end
          end
        default: ;
      endcase
    end

  assign done = (state == FINISHED);
  assign fail = (state == FAILED);

endmodule
