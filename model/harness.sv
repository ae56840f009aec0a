// Testbench that trains the lane logic on the lane model and prints its codes and figures.
`timescale 1ps / 1ps
module harness;

  localparam int         HALF_CYCLE_PS = 250;   // ck2g at 2 GHz
  localparam int         HOLD_CYCLES = 4;       // a 500 MHz input held this long meets one rise
  localparam int         RESET_CYCLES = 16;
  localparam logic [3:0] FFE_P_ADDRESS = 4'd0;

  logic        ck2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] word = '0;
  logic        train_start = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;

  logic [7:0]  ser_data;
  logic [30:0] dcdl_code;
  logic [3:0]  dcc_code;
  logic [5:0]  zq_pu;
  logic [5:0]  zq_pd;
  logic [5:0]  main_pu;
  logic [5:0]  main_pd;
  logic [3:0]  ffe_p;
  logic [2:0]  mon_sel;
  logic [8:0]  dac_code;
  logic        cmp_clk;
  logic        cmp_out;
  logic        cmp_to_logic;
  logic [31:0] rx_word;
  logic        train_done;
  logic        train_fail;
  logic [2:0]  train_step;
  logic [15:0] reg_rdata;

  // SETTINGS
  int     ffe = 0;
  int     cmp_stuck = -1;        // -1 leaves the comparator to the model
  real    restart_us = -1.0;
  real    reset_us = -1.0;
  longint max_cycles = 200000;   // ck2g cycles, 100 us
  longint mission_cycles = 1024; // ck2g cycles of mission mode for the eye figures
  int     stop_after = 0;         // a step whose end stops the run (0: run on to mission mode)
  int     best_radius = -1;       // DCDL0..3 codes searched either side of the trained ones

  always #HALF_CYCLE_PS ck2g = ~ck2g;

  assign cmp_to_logic = cmp_stuck < 0 ? cmp_out : cmp_stuck[0];

  lane_logic training (
    .ck2g(ck2g), .rst_n(rst_n), .word(word), .train_start(train_start),
    .ser_data(ser_data), .dcdl_code(dcdl_code), .dcc_code(dcc_code), .zq_pu(zq_pu), .zq_pd(zq_pd),
    .main_pu(main_pu), .main_pd(main_pd), .ffe_p(ffe_p), .mon_sel(mon_sel), .dac_code(dac_code),
    .cmp_clk(cmp_clk), .cmp_out(cmp_to_logic), .rx_word(rx_word),
    .train_done(train_done), .train_fail(train_fail), .train_step(train_step),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata)
  );

  lane_model model (
    .ck2g(ck2g), .ser_data(ser_data), .dcdl_code(dcdl_code), .dcc_code(dcc_code),
    .zq_pu(zq_pu), .zq_pd(zq_pd), .main_pu(main_pu), .main_pd(main_pd), .ffe_p(ffe_p),
    .mon_sel(mon_sel), .dac_code(dac_code), .cmp_clk(cmp_clk), .train_done(train_done),
    .cmp_out(cmp_out), .rx_word(rx_word)
  );

  // MISSION DATA
  longint     cycles = 0;
  logic [6:0] prbs = 7'h7f;

  always @(negedge ck2g) begin
    cycles++;
    if (cycles % longint'(HOLD_CYCLES) == 0)
      for (int i = 0; i < 32; i++) begin
        word[i] = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], word[i]};
      end
  end

  // REGISTER PORT AND CONTROLS
  task automatic write_register(logic [3:0] address, logic [15:0] data);
    @(negedge ck2g);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    repeat (HOLD_CYCLES) @(negedge ck2g);
    reg_write = 1'b0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [15:0] data);
    reg_addr = address;
    @(negedge ck2g);
    data = reg_rdata;
  endtask

  task automatic reset_lane();
    @(negedge ck2g);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(negedge ck2g);
    rst_n = 1'b1;
    repeat (RESET_CYCLES) @(negedge ck2g);
    write_register(FFE_P_ADDRESS, 16'(ffe));
    for (int address = 0; address < 16; address++) begin
      int setting;
      if ($value$plusargs($sformatf("reg%0d=%%d", address), setting))
        write_register(4'(address), 16'(setting));
    end
  endtask

  // BEST CODES
  // The model's own figures at codes near the trained ones: the DCC code with the delta sum
  // nearest zero over the whole range, and the DCDL0..3 codes within best_radius of the trained
  // ones whose worst spacing error is the least. Figures within TIE_PS of each other are a tie,
  // which goes to the codes nearest the trained ones, because a shift of all four DCDLs leaves the
  // spacings equal up to rounding.
  localparam real TIE_PS = 1e-6;

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real delta_sum_ps(int dcc);
    real sum = 0.0;
    for (int k = 0; k < 4; k++) sum += model.transmitter.delta_at_mid[k] - model.transmitter.dcc_skew[dcc];
    return sum;
  endfunction

  function automatic real worst_spacing_error_ps(int codes[4]);
    real rise[4];
    real worst = 0.0;
    for (int k = 0; k < 4; k++)
      rise[k] = k * model.transmitter.ui + model.transmitter.clock_skew[k]
                + model.transmitter.rise_offset[k] + model.transmitter.dcdl_delay[codes[k]];
    for (int k = 0; k < 4; k++) begin
      real error = rise[(k + 1) % 4] + (k == 3 ? 4.0 * model.transmitter.ui : 0.0) - rise[k]
                   - model.transmitter.ui;
      if (magnitude(error) > worst) worst = magnitude(error);
    end
    return worst;
  endfunction

  task automatic report_best_codes(int radius);
    int  trained[4];
    int  codes[4];
    int  best[4];
    int  best_distance = 0;
    real best_error;
    int  best_dcc = int'(dcc_code);
    int  sides = 2 * radius + 1;

    for (int dcc = 0; dcc < 16; dcc++) begin
      real sum = magnitude(delta_sum_ps(dcc));
      real best_sum = magnitude(delta_sum_ps(best_dcc));
      bit  nearer = magnitude(real'(dcc) - dcc_code) < magnitude(real'(best_dcc) - dcc_code);
      if (sum < best_sum - TIE_PS || (sum < best_sum + TIE_PS && nearer)) best_dcc = dcc;
    end

    for (int k = 0; k < 4; k++) begin
      trained[k] = int'(dcdl_code[6 * k +: 6]);
      best[k] = trained[k];
    end
    best_error = worst_spacing_error_ps(best);
    for (int index = 0; index < sides ** 4; index++) begin
      int  distance = 0;
      bit  in_range = 1;
      real error;
      for (int k = 0; k < 4; k++) begin
        codes[k] = trained[k] + (index / sides ** k) % sides - radius;
        in_range &= codes[k] >= 0 && codes[k] <= 63;
        distance += codes[k] > trained[k] ? codes[k] - trained[k] : trained[k] - codes[k];
      end
      if (!in_range) continue;
      error = worst_spacing_error_ps(codes);
      if (error < best_error - TIE_PS || (error < best_error + TIE_PS && distance < best_distance)) begin
        best = codes;
        best_error = error;
        best_distance = distance;
      end
    end

    $display("best_dcc = %0d", best_dcc);
    $display("model_delta_sum_ps = %.4f", delta_sum_ps(int'(dcc_code)));
    $display("model_best_delta_sum_ps = %.4f", delta_sum_ps(best_dcc));
    for (int k = 0; k < 4; k++) $display("best_dcdl%0d = %0d", k, best[k]);
    $display("model_worst_spacing_error_ps = %.4f", worst_spacing_error_ps(trained));
    $display("model_best_spacing_error_ps = %.4f", best_error);
  endtask

  task automatic start_training(output realtime started);
    @(negedge ck2g);
    train_start = 1'b1;
    started = $realtime;
    repeat (HOLD_CYCLES) @(negedge ck2g);
    train_start = 1'b0;
  endtask

  // DQ DRIVER CODES WHILE CALIBRATING
  // The last codes of the QEC and DCC step, FFE off, as ZQ calibration leaves the driver.
  localparam logic [2:0] STEP_QEC = 3'd2;

  int calibration_main_pu = -1;
  int calibration_main_pd = -1;
  int calibration_ffe_p = -1;

  always @(negedge ck2g)
    if (train_step == STEP_QEC) begin
      calibration_main_pu = int'(main_pu);
      calibration_main_pd = int'(main_pd);
      calibration_ffe_p = int'(ffe_p);
    end

  // RUN
  initial begin
    realtime     started;
    realtime     ended;
    longint      done_cycle;
    bit          pending;
    bit          finished;
    logic [15:0] value;

    void'($value$plusargs("ffe=%d", ffe));
    void'($value$plusargs("cmp_stuck=%d", cmp_stuck));
    void'($value$plusargs("restart_us=%f", restart_us));
    void'($value$plusargs("reset_us=%f", reset_us));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("mission_cycles=%d", mission_cycles));
    void'($value$plusargs("stop_after=%d", stop_after));
    void'($value$plusargs("best_radius=%d", best_radius));

    reset_lane();
    start_training(started);
    ended = started;
    done_cycle = -1;
    finished = 0;

    while (!finished) begin
      @(negedge ck2g);
      if (restart_us >= 0.0 && $realtime >= restart_us * 1.0e6) begin
        restart_us = -1.0;
        start_training(started);
        done_cycle = -1;
      end
      if (reset_us >= 0.0 && $realtime >= reset_us * 1.0e6) begin
        reset_us = -1.0;
        reset_lane();
        start_training(started);
        done_cycle = -1;
      end
      pending = restart_us >= 0.0 || reset_us >= 0.0;

      if (train_done && done_cycle < 0) begin
        done_cycle = cycles;
        ended = $realtime;
      end
      if (!pending && train_fail) begin
        ended = $realtime;
        finished = 1;
      end
      if (!pending && done_cycle >= 0 && cycles - done_cycle >= mission_cycles) finished = 1;
      if (!pending && stop_after > 0 && int'(train_step) > stop_after && !train_fail) begin
        ended = $realtime;
        finished = 1;
      end
      if (cycles >= max_cycles) begin
        if (done_cycle < 0 && !train_fail) ended = $realtime;
        finished = 1;
      end
    end

    $display("zq_pu = %0d", zq_pu);
    $display("zq_pd = %0d", zq_pd);
    for (int k = 0; k < 4; k++) $display("dcdl%0d = %0d", k, dcdl_code[6 * k +: 6]);
    $display("dcdl4 = %0d", dcdl_code[30:24]);
    $display("dcc = %0d", dcc_code);
    $display("ffe_p = %0d", ffe_p);
    $display("main_pu = %0d", main_pu);
    $display("main_pd = %0d", main_pd);
    $display("calibration_main_pu = %0d", calibration_main_pu);
    $display("calibration_main_pd = %0d", calibration_main_pd);
    $display("calibration_ffe_p = %0d", calibration_ffe_p);
    $display("training_us = %.3f", (ended - started) / 1.0e6);
    $display("train_done = %0d", train_done);
    $display("train_fail = %0d", train_fail);
    $display("fail_step = %0d", train_fail ? train_step : 3'd0);
    $display("train_step = %0d", train_step);

    // The checker counts from its alignment at the start of mission mode.
    read_register(4'd11, value);
    $display("mission_prbs_errors = %0d", train_done ? value : 16'hffff);
    read_register(4'd9, value);
    $display("even_odd_lsb = %0d", $signed(value));
    read_register(4'd10, value);
    $display("a4_lsb = %0d", $signed(value));
    read_register(4'd8, value);
    $display("status = %0d", value);
    read_register(4'd14, value);
    $display("qec_passes = %0d", value[10:8]);
    model.report();
    if (best_radius >= 0) report_best_codes(best_radius);
    if ($test$plusargs("frame_report")) model.frame_report();
    $finish;
  end

endmodule
