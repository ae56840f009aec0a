// 32:8 stage: sends the 500 MHz word as four bytes on ck2g, lowest byte first.
module serializer (
  input  logic        ck2g,
  input  logic        rst_n,     // ck2g domain
  input  logic        load,
  input  logic [31:0] word,      // 500 MHz domain, stable at every load edge
  output logic [7:0]  ser_data
);

  logic [23:0] rest;

  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) begin
      ser_data <= 8'd0;
      rest     <= 24'd0;
    end else if (load) begin
      ser_data <= word[7:0];
      rest     <= word[31:8];
    end else begin
      ser_data <= rest[7:0];
      rest     <= {8'd0, rest[23:8]};
    end

endmodule
