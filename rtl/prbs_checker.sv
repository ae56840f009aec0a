// PRBS7 checker that aligns itself to the received bits and counts errors.
module prbs_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] rx_word,
  input  logic        realign,   // seed from this word, compare from the next
  input  logic        count,
  output logic [15:0] errors     // saturating
);

  import lane_pkg::*;

  logic [6:0]  state;
  logic [38:0] expected;
  logic [5:0]  word_errors;
  logic [16:0] sum;

  assign expected = prbs7_word(state);

  // Seven zeros never occur in PRBS7, so a seed of zeros (a dead link) counts every bit as wrong
  // instead of locking the reference at zero.
  always_comb begin
    word_errors = 6'd0;
    for (int i = 0; i < 32; i++)
      word_errors = word_errors + {5'd0, rx_word[i] ^ expected[i]};
    if (state == 7'd0) word_errors = 6'd32;
  end

  assign sum = {1'b0, errors} + {11'd0, word_errors};

  // The reference runs on from the seed rather than from the received bits, so a bit error is
  // counted once and does not spread through the taps.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= 7'd0;
      errors <= 16'd0;
    end else if (realign) begin
      state  <= {rx_word[25], rx_word[26], rx_word[27], rx_word[28],
                 rx_word[29], rx_word[30], rx_word[31]};
      errors <= 16'd0;
    end else begin
      state <= expected[38:32];
      if (count) errors <= sum[16] ? 16'hffff : sum[15:0];
    end

endmodule
