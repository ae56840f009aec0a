// DQ driver codes: FFE moves its post-cursor units out of the main legs that ZQ enables.
module driver_codes (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] zq_pu,
  input  logic [5:0] zq_pd,
  input  logic [3:0] ffe_setting,
  input  logic       ffe_on,
  output logic [5:0] main_pu,
  output logic [5:0] main_pd,
  output logic [3:0] ffe_p
);

  logic [3:0] post;

  assign post = ffe_on ? ffe_setting : 4'd0;

  // A post-cursor setting above the enabled units leaves no main leg rather than wrapping round.
  function automatic logic [5:0] main_units(logic [5:0] units, logic [3:0] post_units);
    return units > 6'(post_units) ? units - 6'(post_units) : 6'd0;
  endfunction

  // The main and post-cursor codes change in the same cycle, so no unit is ever counted in both.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      main_pu <= 6'd0;
      main_pd <= 6'd0;
      ffe_p   <= 4'd0;
    end else begin
      main_pu <= main_units(zq_pu, post);
      main_pd <= main_units(zq_pd, post);
      ffe_p   <= post;
    end

endmodule
