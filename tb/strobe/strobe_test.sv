`timescale 1ns/1ps

module strobe_test;

  // STIMULUS
  // +map holds 128 characters, P for a code that passes; +ui_codes is the UI_CODES register.
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        clear = 1'b0;
  logic        run = 1'b0;
  logic [6:0]  ui_codes = 7'd104;
  logic [15:0] errors;

  logic        realign;
  logic [6:0]  dcdl4;
  logic [7:0]  sweep_ui;
  logic [7:0]  passing_codes;
  logic        done;
  logic        fail;
  logic [3:0]  cause;

  logic [127:0] passes;
  string        map;
  int           value;

  always #1 clk = ~clk;

  strobe_placement placement (
    .clk(clk), .rst_n(rst_n), .clear(clear), .run(run), .sweep_wait(4'd4), .ui_codes(ui_codes),
    .errors(errors), .realign(realign), .dcdl4(dcdl4), .sweep_ui(sweep_ui),
    .passing_codes(passing_codes), .done(done), .fail(fail), .cause(cause)
  );

  assign errors = passes[dcdl4] ? 16'd0 : 16'd5;

  // JUDGED CODES (state 3 is JUDGE)
  always @(posedge clk)
    if (run && placement.state == 4'd3) $display("judged = %0d", dcdl4);

  // SEQUENCE
  int cycles;

  initial begin
    if (!$value$plusargs("map=%s", map) || map.len() != 128)
      $fatal(1, "+map must hold 128 characters");
    for (int code = 0; code < 128; code++) begin
      if (map[code] != "P" && map[code] != ".") $fatal(1, "+map holds '%c' at code %0d", map[code], code);
      passes[code] = map[code] == "P";
    end
    if ($value$plusargs("ui_codes=%d", value)) ui_codes = 7'(value);

    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    run = 1'b1;

    cycles = 0;
    while (!done && !fail && cycles < 20000) begin
      @(posedge clk);
      cycles++;
    end
    @(negedge clk);
    $display("done = %0d", done);
    $display("fail = %0d", fail);
    $display("cause = %0d", cause);
    $display("dcdl4 = %0d", dcdl4);
    $display("sweep_ui = %0d", sweep_ui);
    $display("passing_codes = %0d", passing_codes);
    $display("cycles = %0d", cycles);
    $finish(0);
  end

endmodule
