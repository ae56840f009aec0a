// Divides ck2g by four into the 500 MHz clock of the training logic.
module clock_divider (
  input  logic ck2g,
  input  logic rst_n,     // ck2g domain
  output logic clk_500,   // high while count is 2 or 3
  output logic load       // high while count is 3, the cycle that ends on the fall of clk_500
);

  logic [1:0] count;

  // load is a flip-flop of its own because it selects all 32 bits of the 32:8 stage at 2 GHz.
  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) begin
      count <= 2'd0;
      load  <= 1'b0;
    end else begin
      count <= count + 2'd1;
      load  <= (count == 2'd2);
    end

  // The 500 MHz registers change after the rise of clk_500, so its fall, where the 32:8 stage
  // loads, is two ck2g cycles clear of them on both sides.
  assign clk_500 = count[1];

endmodule
