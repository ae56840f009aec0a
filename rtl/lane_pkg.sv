// Constants and the PRBS7 step shared by the training blocks.
package lane_pkg;

  // FAIL CAUSES
  localparam logic [3:0] CAUSE_NONE       = 4'd0;
  localparam logic [3:0] CAUSE_TIMEOUT    = 4'd1;
  localparam logic [3:0] CAUSE_RANGE      = 4'd2;   // a conversion ended at 0 or 511
  localparam logic [3:0] CAUSE_TRIM_LIMIT = 4'd3;
  localparam logic [3:0] CAUSE_A4         = 4'd4;
  localparam logic [3:0] CAUSE_PASSES     = 4'd5;
  localparam logic [3:0] CAUSE_NO_PASS    = 4'd6;
  localparam logic [3:0] CAUSE_NO_FAIL    = 4'd7;
  localparam logic [3:0] CAUSE_CHECK      = 4'd8;
  localparam logic [3:0] CAUSE_ZQ_END     = 4'd9;   // a ZQ search kept or refused every trial
  localparam logic [3:0] CAUSE_TOTAL      = 4'd10;  // the whole training past 40 us
  localparam logic [3:0] CAUSE_UI         = 4'd11;  // the sweep's UI is missing or off UI_CODES

  // FRAME INDICES
  localparam logic [3:0] FRAME_ZERO    = 4'd0;
  localparam logic [3:0] FRAME_A4_HIGH = 4'd1;    // 11111100
  localparam logic [3:0] FRAME_A4_LOW  = 4'd2;    // 00001100
  localparam logic [3:0] FRAME_PAIR    = 4'd3;    // 11001100 rotated by 0..3 at 3..6
  localparam logic [3:0] FRAME_SINGLE  = 4'd7;    // 01000100 rotated by 0..3 at 7..10
  localparam logic [3:0] FRAME_EVEN    = 4'd11;   // 11110000, 00111100
  localparam logic [3:0] FRAME_ODD     = 4'd13;   // 01111000, 00011110

  // Cycles for a new data source to replace the bits in flight between the 32:8 stage and rx_word
  localparam logic [5:0] PRBS_FILL = 6'd63;

  // MONITOR INPUTS
  localparam logic [2:0] MON_OFF      = 3'd0;
  localparam logic [2:0] MON_PAD      = 3'd1;
  localparam logic [2:0] MON_PULLUP   = 3'd2;
  localparam logic [2:0] MON_PULLDOWN = 3'd3;
  localparam logic [2:0] MON_DIVIDER  = 3'd4;

  // Next 32 bits of x^7 + x^6 + 1 in bits 31..0 (bit 0 first) and the state after them in
  // bits 38..32. The state holds the last seven bits, the oldest in bit 6.
  function automatic logic [38:0] prbs7_word(input logic [6:0] state);
    logic [6:0]  next;
    logic [31:0] bits;
    next = state;
    for (int i = 0; i < 32; i++) begin
      bits[i] = next[6] ^ next[5];
      next    = {next[5:0], bits[i]};
    end
    prbs7_word = {next, bits};
  endfunction

endpackage
