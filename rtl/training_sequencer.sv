// Training sequencer: runs the steps in order, each under its own time-out.
module training_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       train_start,
  input  logic [7:0] timeout_zq,       // us
  input  logic [7:0] timeout_qec,
  input  logic [7:0] timeout_ffe,
  input  logic [7:0] timeout_strobe,
  input  logic       zq_done,
  input  logic       zq_fail,
  input  logic [3:0] zq_cause,
  input  logic       qec_done,
  input  logic       qec_fail,
  input  logic [3:0] qec_cause,
  input  logic       strobe_done,
  input  logic       strobe_fail,
  input  logic [3:0] strobe_cause,
  input  logic       conv_done,
  output logic       run_zq,
  output logic       run_qec,
  output logic       run_strobe,
  output logic       sending_frames,   // steps 1 to 3
  output logic       ffe_on,
  output logic       mission,
  output logic       mission_realign,
  output logic [2:0] train_step,
  output logic       train_done,
  output logic       train_fail,
  output logic [3:0] fail_cause,
  output logic [7:0] conversions       // since train_start, saturating
);

  import lane_pkg::*;

  localparam logic [2:0] STEP_IDLE = 3'd0, STEP_ZQ = 3'd1, STEP_QEC = 3'd2, STEP_FFE = 3'd3,
                         STEP_STROBE = 3'd4, STEP_MISSION = 3'd5;

  localparam logic [8:0]  CYCLES_PER_US = 9'd500;
  // The step time-outs add up to 47 us at their reset values, so the whole training has its own.
  localparam logic [14:0] TOTAL_CYCLES  = 15'd20000;   // 40 us

  logic       running;
  logic [8:0] prescale;
  logic [7:0] elapsed_us;
  logic [7:0] limit_us;
  logic       step_done;
  logic       step_fail;
  logic [3:0] step_cause;
  logic [5:0] mission_wait;
  logic [14:0] total_cycles;

  assign running = (train_step >= STEP_ZQ) && (train_step <= STEP_STROBE) && !train_fail;

  assign run_zq         = running && (train_step == STEP_ZQ);
  assign run_qec        = running && (train_step == STEP_QEC);
  assign run_strobe     = running && (train_step == STEP_STROBE);
  assign sending_frames = running && (train_step <= STEP_FFE);
  assign mission        = (train_step == STEP_MISSION);

  always_comb begin
    limit_us   = timeout_zq;
    step_done  = 1'b0;
    step_fail  = 1'b0;
    step_cause = CAUSE_NONE;
    case (train_step)
      STEP_ZQ: begin
        step_done  = zq_done;
        step_fail  = zq_fail;
        step_cause = zq_cause;
      end
      STEP_QEC: begin
        limit_us   = timeout_qec;
        step_done  = qec_done;
        step_fail  = qec_fail;
        step_cause = qec_cause;
      end
      STEP_FFE: begin
        limit_us  = timeout_ffe;
        step_done = 1'b1;
      end
      STEP_STROBE: begin
        limit_us   = timeout_strobe;
        step_done  = strobe_done;
        step_fail  = strobe_fail;
        step_cause = strobe_cause;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      train_step      <= STEP_IDLE;
      train_done      <= 1'b0;
      train_fail      <= 1'b0;
      fail_cause      <= CAUSE_NONE;
      prescale        <= 9'd0;
      elapsed_us      <= 8'd0;
      ffe_on          <= 1'b0;
      mission_realign <= 1'b0;
      mission_wait    <= 6'd0;
      conversions     <= 8'd0;
      total_cycles    <= 15'd0;
    end else begin
      // The checker aligns to the mission words once the last PRBS of the sweep has passed it.
      mission_realign <= (mission_wait == 6'd1);
      if (mission_wait != 6'd0) mission_wait <= mission_wait - 6'd1;
      if (conv_done && conversions != 8'hff) conversions <= conversions + 8'd1;

      if (train_start) begin
        train_step  <= STEP_ZQ;
        train_done  <= 1'b0;
        train_fail  <= 1'b0;
        fail_cause  <= CAUSE_NONE;
        prescale    <= 9'd0;
        elapsed_us  <= 8'd0;
        ffe_on      <= 1'b0;
        conversions  <= 8'd0;
        mission_wait <= 6'd0;
        total_cycles <= 15'd0;
      end else if (running) begin
        total_cycles <= total_cycles + 15'd1;
        if (total_cycles >= TOTAL_CYCLES) begin
          train_fail <= 1'b1;
          fail_cause <= CAUSE_TOTAL;
        end else if (step_done) begin
          train_step <= train_step + 3'd1;
          prescale   <= 9'd0;
          elapsed_us <= 8'd0;
          if (train_step == STEP_QEC) ffe_on <= 1'b1;
          if (train_step == STEP_STROBE) begin
            train_done   <= 1'b1;
            mission_wait <= PRBS_FILL;
          end
        end else if (step_fail || elapsed_us >= limit_us) begin
          train_fail <= 1'b1;
          fail_cause <= step_fail ? step_cause : CAUSE_TIMEOUT;
        end else if (prescale == CYCLES_PER_US - 9'd1) begin
          prescale   <= 9'd0;
          elapsed_us <= elapsed_us + 8'd1;
        end else begin
          prescale <= prescale + 9'd1;
        end
      end
    end

endmodule
