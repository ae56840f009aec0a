// Register port: settings written before training and status read back.
module register_file (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  // SETTINGS
  output logic [3:0]  ffe_p,
  output logic [9:0]  settle_cycles,
  output logic [6:0]  ui_codes,
  output logic [7:0]  qec_gain,
  output logic [7:0]  dcc_gain,
  output logic [3:0]  sweep_wait,
  output logic [7:0]  timeout_zq,
  output logic [7:0]  timeout_qec,
  output logic [7:0]  timeout_ffe,
  output logic [7:0]  timeout_strobe,

  // STATUS
  input  logic [2:0]  train_step,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic [3:0]  fail_cause,
  input  logic        dcc_end,
  input  logic [15:0] even_odd,
  input  logic [15:0] a4,
  input  logic [15:0] prbs_errors,
  input  logic [7:0]  sweep_ui,
  input  logic [7:0]  passing_codes,
  input  logic [15:0] delta_sum,
  input  logic [7:0]  conversions,
  input  logic [2:0]  passes
);

  // ADDRESSES
  localparam logic [3:0] FFE_P        = 4'd0;
  localparam logic [3:0] SETTLE       = 4'd1;
  localparam logic [3:0] UI_CODES     = 4'd2;
  localparam logic [3:0] QEC_GAIN     = 4'd3;
  localparam logic [3:0] DCC_GAIN     = 4'd4;
  localparam logic [3:0] SWEEP_WAIT   = 4'd5;
  localparam logic [3:0] TIMEOUT_CAL  = 4'd6;
  localparam logic [3:0] TIMEOUT_LINK = 4'd7;
  localparam logic [3:0] STATUS       = 4'd8;
  localparam logic [3:0] EVEN_ODD     = 4'd9;
  localparam logic [3:0] A4           = 4'd10;
  localparam logic [3:0] PRBS_ERRORS  = 4'd11;
  localparam logic [3:0] SWEEP        = 4'd12;
  localparam logic [3:0] DSUM         = 4'd13;
  localparam logic [3:0] COUNTS       = 4'd14;

  // RESET VALUES
  // QEC_GAIN 27 is 1.69 DCDL codes per LSB (0.57 ps of spacing an LSB over 0.35 ps a code at
  // typical). DCC_GAIN 5 is 0.31 codes per LSB, about 3.5 LSB of the delta sum a code.
  localparam logic [9:0] SETTLE_RESET         = 10'd125;
  localparam logic [6:0] UI_CODES_RESET       = 7'd104;
  localparam logic [7:0] QEC_GAIN_RESET       = 8'd27;
  localparam logic [7:0] DCC_GAIN_RESET       = 8'd5;
  localparam logic [3:0] SWEEP_WAIT_RESET     = 4'd4;
  localparam logic [7:0] TIMEOUT_ZQ_RESET     = 8'd8;    // us
  localparam logic [7:0] TIMEOUT_QEC_RESET    = 8'd30;
  localparam logic [7:0] TIMEOUT_FFE_RESET    = 8'd1;
  localparam logic [7:0] TIMEOUT_STROBE_RESET = 8'd8;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ffe_p          <= 4'd0;
      settle_cycles  <= SETTLE_RESET;
      ui_codes       <= UI_CODES_RESET;
      qec_gain       <= QEC_GAIN_RESET;
      dcc_gain       <= DCC_GAIN_RESET;
      sweep_wait     <= SWEEP_WAIT_RESET;
      timeout_zq     <= TIMEOUT_ZQ_RESET;
      timeout_qec    <= TIMEOUT_QEC_RESET;
      timeout_ffe    <= TIMEOUT_FFE_RESET;
      timeout_strobe <= TIMEOUT_STROBE_RESET;
    end else if (reg_write) begin
      case (reg_addr)
        FFE_P:        ffe_p         <= reg_wdata[3:0];
        SETTLE:       settle_cycles <= reg_wdata[9:0];
        UI_CODES:     ui_codes      <= reg_wdata[6:0];
        QEC_GAIN:     qec_gain      <= reg_wdata[7:0];
        DCC_GAIN:     dcc_gain      <= reg_wdata[7:0];
        SWEEP_WAIT:   sweep_wait    <= reg_wdata[3:0];
        TIMEOUT_CAL:  {timeout_qec, timeout_zq}     <= reg_wdata;
        TIMEOUT_LINK: {timeout_strobe, timeout_ffe} <= reg_wdata;
        default: ;
      endcase
    end

  always_comb
    case (reg_addr)
      FFE_P:        reg_rdata = {12'd0, ffe_p};
      SETTLE:       reg_rdata = {6'd0, settle_cycles};
      UI_CODES:     reg_rdata = {9'd0, ui_codes};
      QEC_GAIN:     reg_rdata = {8'd0, qec_gain};
      DCC_GAIN:     reg_rdata = {8'd0, dcc_gain};
      SWEEP_WAIT:   reg_rdata = {12'd0, sweep_wait};
      TIMEOUT_CAL:  reg_rdata = {timeout_qec, timeout_zq};
      TIMEOUT_LINK: reg_rdata = {timeout_strobe, timeout_ffe};
      STATUS:       reg_rdata = {4'd0, fail_cause, 1'b0, dcc_end, train_fail, train_done, 1'b0, train_step};
      EVEN_ODD:     reg_rdata = even_odd;
      A4:           reg_rdata = a4;
      PRBS_ERRORS:  reg_rdata = prbs_errors;
      SWEEP:        reg_rdata = {passing_codes, sweep_ui};
      DSUM:         reg_rdata = delta_sum;
      COUNTS:       reg_rdata = {5'd0, passes, conversions};
      default:      reg_rdata = 16'd0;
    endcase

endmodule
