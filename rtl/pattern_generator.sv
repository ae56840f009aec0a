// Calibration frames, one 8-bit frame repeated four times in the word.
module pattern_generator (
  input  logic [3:0]  frame,
  output logic [31:0] word
);

  import lane_pkg::*;

  // Bit i of a frame is UI i. Rotating by one moves every bit one UI later.
  function automatic logic [7:0] rotate(input logic [7:0] bits, input logic [1:0] by);
    case (by)
      2'd0:    rotate = bits;
      2'd1:    rotate = {bits[6:0], bits[7]};
      2'd2:    rotate = {bits[5:0], bits[7:6]};
      default: rotate = {bits[4:0], bits[7:5]};
    endcase
  endfunction

  // The literals are written bit 7 first, the reverse of UI order (11111100 is 8'b0011_1111).
  function automatic logic [7:0] frame_bits(input logic [3:0] index);
    case (index)
      FRAME_A4_HIGH:     frame_bits = 8'b0011_1111;
      FRAME_A4_LOW:      frame_bits = 8'b0011_0000;
      FRAME_PAIR, FRAME_PAIR + 4'd1, FRAME_PAIR + 4'd2, FRAME_PAIR + 4'd3:
                         frame_bits = rotate(8'b0011_0011, index[1:0] - FRAME_PAIR[1:0]);
      FRAME_SINGLE, FRAME_SINGLE + 4'd1, FRAME_SINGLE + 4'd2, FRAME_SINGLE + 4'd3:
                         frame_bits = rotate(8'b0010_0010, index[1:0] - FRAME_SINGLE[1:0]);
      FRAME_EVEN:        frame_bits = 8'b0000_1111;
      FRAME_EVEN + 4'd1: frame_bits = 8'b0011_1100;
      FRAME_ODD:         frame_bits = 8'b0001_1110;
      FRAME_ODD + 4'd1:  frame_bits = 8'b0111_1000;
      default:           frame_bits = 8'b0000_0000;
    endcase
  endfunction

  assign word = {4{frame_bits(frame)}};

endmodule
