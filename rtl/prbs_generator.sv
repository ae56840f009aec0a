// PRBS7 generator, 32 bits a cycle, bit 0 first.
module prbs_generator (
  input  logic        clk,
  input  logic        rst_n,
  output logic [31:0] word
);

  import lane_pkg::*;

  logic [6:0]  state;
  logic [38:0] step;

  assign step = prbs7_word(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= 7'h7f;
      word  <= 32'd0;
    end else begin
      state <= step[38:32];
      word  <= step[31:0];
    end

endmodule
