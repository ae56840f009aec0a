`timescale 1ps/1ps

module reset_test;

  // STIMULUS
  // rst_n starts low with no edge, the case that a reset synchronizer must still clear.
  logic        ck2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] word = 32'h5a3c_96e1;
  logic        train_start = 1'b0;
  logic        cmp_out = 1'b0;
  logic [31:0] rx_word = 32'h0f0f_3355;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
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
  logic        train_done;
  logic        train_fail;
  logic [2:0]  train_step;
  logic [15:0] reg_rdata;

  always #250 ck2g = ~ck2g;

  lane_logic dut (.*);

  // UNKNOWN OUTPUT BITS
  localparam int OUTPUT_BITS = 8 + 31 + 4 + 6 + 6 + 6 + 6 + 4 + 3 + 9 + 1 + 1 + 1 + 3 + 16;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  logic                   checking = 1'b0;

  assign outputs = {ser_data, dcdl_code, dcc_code, zq_pu, zq_pd, main_pu, main_pd, ffe_p, mon_sel, dac_code, cmp_clk,
                    train_done, train_fail, train_step, reg_rdata};

  always @(ck2g)
    if (checking)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;

  // Each address is read in turn, so every register reaches reg_rdata.
  always @(negedge ck2g)
    if (checking) reg_addr <= reg_addr + 4'd1;

  // SEQUENCE
  int unknown_outputs;
  bit started;

  initial begin
    repeat (20) @(posedge ck2g);
    rst_n = 1'b1;
    repeat (16) @(posedge ck2g);
    checking = 1'b1;
    repeat (200) @(posedge ck2g);

    // Training runs into the first conversions with the comparator output toggling. A pulse of
    // four ck2g cycles holds train_start over exactly one rise of the 500 MHz clock.
    @(negedge ck2g) train_start = 1'b1;
    repeat (4) @(negedge ck2g);
    train_start = 1'b0;
    repeat (8) @(posedge ck2g);
    started = (train_step === 3'd1);
    repeat (4000) begin
      @(posedge ck2g);
      cmp_out = ~cmp_out;
    end

    if (!started && !$isunknown(train_step))
      $fatal(1, "lane_logic did not start training");
    unknown_outputs = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown_outputs += ever_unknown[i];
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
