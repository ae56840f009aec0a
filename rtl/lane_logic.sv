// Training logic of the DQ write lane.
module lane_logic (
  input  logic        ck2g,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        train_start,
  output logic [7:0]  ser_data,
  output logic [30:0] dcdl_code,
  output logic [3:0]  dcc_code,
  output logic [5:0]  zq_pu,
  output logic [5:0]  zq_pd,
  output logic [5:0]  main_pu,
  output logic [5:0]  main_pd,
  output logic [3:0]  ffe_p,
  output logic [2:0]  mon_sel,
  output logic [8:0]  dac_code,
  output logic        cmp_clk,
  input  logic        cmp_out,
  input  logic [31:0] rx_word,
  output logic        train_done,
  output logic        train_fail,
  output logic [2:0]  train_step,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata
);

  // CLOCKS AND RESETS
  logic ck2g_rst_n;
  logic clk;           // 500 MHz
  logic rst_500_n;
  logic load;

  reset_sync ck2g_reset (.clk(ck2g), .rst_n(rst_n), .sync_rst_n(ck2g_rst_n));

  clock_divider divider (.ck2g(ck2g), .rst_n(ck2g_rst_n), .clk_500(clk), .load(load));

  // The 500 MHz synchronizer is cleared from the ck2g one, which asserts with rst_n and releases
  // only once the divider runs.
  reset_sync reset_500 (.clk(clk), .rst_n(ck2g_rst_n), .sync_rst_n(rst_500_n));

  // REGISTERS
  logic [3:0]  ffe_setting;
  logic [9:0]  settle_cycles;
  logic [6:0]  ui_codes;
  logic [7:0]  qec_gain;
  logic [7:0]  dcc_gain;
  logic [3:0]  sweep_wait;
  logic [7:0]  timeout_zq;
  logic [7:0]  timeout_qec;
  logic [7:0]  timeout_ffe;
  logic [7:0]  timeout_strobe;
  logic [3:0]  fail_cause;
  logic        dcc_end;
  logic [15:0] even_odd;
  logic [15:0] a4;
  logic [15:0] prbs_errors;
  logic [7:0]  sweep_ui;
  logic [7:0]  passing_codes;
  logic [15:0] delta_sum;
  logic [7:0]  conversions;
  logic [2:0]  passes;

  register_file registers (
    .clk(clk), .rst_n(rst_500_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .ffe_p(ffe_setting), .settle_cycles(settle_cycles), .ui_codes(ui_codes),
    .qec_gain(qec_gain), .dcc_gain(dcc_gain), .sweep_wait(sweep_wait),
    .timeout_zq(timeout_zq), .timeout_qec(timeout_qec), .timeout_ffe(timeout_ffe),
    .timeout_strobe(timeout_strobe),
    .train_step(train_step), .train_done(train_done), .train_fail(train_fail),
    .fail_cause(fail_cause), .dcc_end(dcc_end), .even_odd(even_odd), .a4(a4), .prbs_errors(prbs_errors),
    .sweep_ui(sweep_ui), .passing_codes(passing_codes), .delta_sum(delta_sum),
    .conversions(conversions), .passes(passes)
  );

  // SEQUENCER
  logic run_zq, run_qec, run_strobe;
  logic zq_done, zq_fail;
  logic qec_done, qec_fail;
  logic strobe_done, strobe_fail;
  logic [3:0] zq_cause, qec_cause, strobe_cause;
  logic sending_frames, ffe_on, mission, mission_realign;
  logic conv_done;

  training_sequencer sequencer (
    .clk(clk), .rst_n(rst_500_n), .train_start(train_start),
    .timeout_zq(timeout_zq), .timeout_qec(timeout_qec), .timeout_ffe(timeout_ffe),
    .timeout_strobe(timeout_strobe),
    .zq_done(zq_done), .zq_fail(zq_fail), .zq_cause(zq_cause),
    .qec_done(qec_done), .qec_fail(qec_fail), .qec_cause(qec_cause),
    .strobe_done(strobe_done), .strobe_fail(strobe_fail), .strobe_cause(strobe_cause),
    .conv_done(conv_done),
    .run_zq(run_zq), .run_qec(run_qec), .run_strobe(run_strobe),
    .sending_frames(sending_frames), .ffe_on(ffe_on), .mission(mission),
    .mission_realign(mission_realign),
    .train_step(train_step), .train_done(train_done), .train_fail(train_fail),
    .fail_cause(fail_cause), .conversions(conversions)
  );

  // MONITOR
  logic       decision;
  logic       zq_conv_start, qec_conv_start;
  logic [8:0] conv_result;
  logic       conv_out_of_range;
  logic [2:0] zq_mon_sel, qec_mon_sel;

  bit_sync comparator_sync (.clk(clk), .rst_n(rst_500_n), .async_in(cmp_out), .sync_out(decision));

  // train_start stops a conversion in progress, so a restart never takes its result.
  monitor_sar sar (
    .clk(clk), .rst_n(rst_500_n), .run((run_zq || run_qec) && !train_start),
    .start(zq_conv_start || qec_conv_start), .settle_cycles(settle_cycles),
    .decision(decision), .done(conv_done), .result(conv_result),
    .out_of_range(conv_out_of_range), .dac_code(dac_code), .cmp_clk(cmp_clk)
  );

  // Each engine holds its mon_sel at 0 while it does not run.
  assign mon_sel = zq_mon_sel | qec_mon_sel;

  // CALIBRATION
  logic [3:0] frame;

  zq_calibration zq (
    .clk(clk), .rst_n(rst_500_n), .clear(train_start), .run(run_zq),
    .conv_done(conv_done), .conv_result(conv_result), .conv_out_of_range(conv_out_of_range),
    .conv_start(zq_conv_start), .mon_sel(zq_mon_sel), .zq_pu(zq_pu), .zq_pd(zq_pd),
    .done(zq_done), .fail(zq_fail), .cause(zq_cause)
  );

  qec_dcc qec (
    .clk(clk), .rst_n(rst_500_n), .clear(train_start), .run(run_qec),
    .qec_gain(qec_gain), .dcc_gain(dcc_gain),
    .conv_done(conv_done), .conv_result(conv_result), .conv_out_of_range(conv_out_of_range),
    .conv_start(qec_conv_start), .mon_sel(qec_mon_sel), .frame(frame),
    .dcdl_code(dcdl_code[23:0]), .dcc_code(dcc_code),
    .a4(a4), .even_odd(even_odd), .delta_sum(delta_sum), .passes(passes),
    .dcc_end(dcc_end), .done(qec_done), .fail(qec_fail), .cause(qec_cause)
  );

  // DQ DRIVER CODES
  // The ZQ replica and the strobe driver take zq_pu and zq_pd; the DQ driver takes main_pu and
  // main_pd on its main legs and ffe_p on its post-cursor legs, so it keeps the units ZQ enabled.
  driver_codes driver (
    .clk(clk), .rst_n(rst_500_n), .zq_pu(zq_pu), .zq_pd(zq_pd), .ffe_setting(ffe_setting),
    .ffe_on(ffe_on), .main_pu(main_pu), .main_pd(main_pd), .ffe_p(ffe_p)
  );

  // PRBS AND STROBE
  logic [31:0] prbs_word;
  logic        strobe_realign;

  prbs_generator generator (.clk(clk), .rst_n(rst_500_n), .word(prbs_word));

  prbs_checker error_checker (
    .clk(clk), .rst_n(rst_500_n), .rx_word(rx_word),
    .realign(strobe_realign || mission_realign), .count(run_strobe || mission),
    .errors(prbs_errors)
  );

  strobe_placement strobe (
    .clk(clk), .rst_n(rst_500_n), .clear(train_start), .run(run_strobe),
    .sweep_wait(sweep_wait), .ui_codes(ui_codes), .errors(prbs_errors),
    .realign(strobe_realign), .dcdl4(dcdl_code[30:24]),
    .sweep_ui(sweep_ui), .passing_codes(passing_codes),
    .done(strobe_done), .fail(strobe_fail), .cause(strobe_cause)
  );

  // DATA TO THE SERIALIZER
  logic [31:0] frame_word;
  logic [31:0] tx_word;

  pattern_generator patterns (.frame(frame), .word(frame_word));

  always_ff @(posedge clk or negedge rst_500_n)
    if (!rst_500_n)          tx_word <= 32'd0;
    else if (sending_frames) tx_word <= frame_word;
    else if (run_strobe)     tx_word <= prbs_word;
    else                     tx_word <= word;

  serializer serial (
    .ck2g(ck2g), .rst_n(ck2g_rst_n), .load(load), .word(tx_word), .ser_data(ser_data)
  );

endmodule
