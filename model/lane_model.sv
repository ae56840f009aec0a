// Real-number model of the DQ lane, the rest of its byte, the channel and the DRAM slicers.
module lane_model
  import model_params::*;
  import dq_transmitter_pkg::*;
  import pad_monitor_pkg::*;
  import byte_channel_pkg::*;
  import dram_slicers_pkg::*;
(
  input  logic        ck2g,
  input  logic [7:0]  ser_data,
  input  logic [30:0] dcdl_code,
  input  logic [3:0]  dcc_code,
  input  logic [5:0]  zq_pu,
  input  logic [5:0]  zq_pd,
  input  logic [5:0]  main_pu,
  input  logic [5:0]  main_pd,
  input  logic [3:0]  ffe_p,
  input  logic [2:0]  mon_sel,
  input  logic [8:0]  dac_code,
  input  logic        cmp_clk,
  input  logic        train_done,   // the eye figures cover mission mode
  output logic        cmp_out,
  output logic [31:0] rx_word
);

  dq_transmitter transmitter;
  pad_monitor    monitor;
  byte_channel   channel;
  dram_slicers   slicers;

  // The eye is taken once every aggressor echoes mission data: 127 slots and the logic's latency
  // after train_done.
  localparam longint ECHO_FRAMES = 32;

  longint frame;               // ck2g cycles since the start
  longint mission_frames;      // ck2g cycles since train_done rose
  bit     bit_before;          // last bit sent; the lane idles high
  real    share_before;
  real    level_before;
  bit     out_of_range_before;

  initial begin
    load();
    transmitter = new();
    monitor = new();
    channel = new();
    slicers = new(channel);
    frame = 0;
    mission_frames = 0;
    bit_before = 1;
    share_before = 1.0;
    level_before = transmitter.vddq;
    out_of_range_before = 0;
    cmp_out = 0;
    rx_word = '0;
  end

  // ONE FRAME A CK2G CYCLE
  always @(posedge ck2g) begin
    real levels[9];
    real edges[8];

    transmitter.set_codes(dcdl_code, dcc_code, main_pu, main_pd, ffe_p);
    assert (mon_sel <= 3'd4) else $fatal(1, "mon_sel %0d selects no monitor input", mon_sel);

    levels[0] = level_before;
    for (int n = 0; n < 8; n++) begin
      automatic longint slot = 8 * frame + longint'(n);
      automatic bit     data = ser_data[n];
      automatic real    share = transmitter.up_share(data, bit_before);
      levels[n + 1] = transmitter.pad_level(data, bit_before);
      edges[n] = transmitter.edge_time(slot, share < share_before);
      channel.send(slot, data, share, edges[n], transmitter.grid_time(slot),
                   transmitter.strobe_edge_time(slot));
      slicers.strobe(slot, transmitter.edge_time(slot, 0), transmitter.strobe_shift);
      bit_before = data;
      share_before = share;
    end
    level_before = levels[8];

    // The frame is averaged from mid-bit to mid-bit, so each edge falls in exactly one frame.
    case (mon_sel)
      3'd1: monitor.take_frame(levels, edges, (8.0 * frame - 0.5) * transmitter.ui,
                               transmitter.low_level());
      3'd2, 3'd3, 3'd4: monitor.take_node(monitor.node(mon_sel, zq_pu, zq_pd));
      default: ;
    endcase
    if (frame % 4 == 3) monitor.clock();

    mission_frames = train_done ? mission_frames + 1 : 0;
    slicers.decide(mission_frames > ECHO_FRAMES);
    frame++;
  end

  // COMPARATOR
  // A conversion out of the R-2R range ends at code 0 or 511, which the logic flags, so the
  // model warns once for each run of such strobes and goes on.
  always @(posedge cmp_clk) begin
    automatic bit out_of_range = mon_sel != 3'd0 && !monitor.in_range();
    if (!out_of_range_before)
      assert (!out_of_range)
        else $warning("monitor input %0d at %.4f V is outside the R-2R range", mon_sel, monitor.y2);
    out_of_range_before = out_of_range;
    cmp_out <= monitor.decide(dac_code);
  end

  // RECEIVED WORDS
  // Words change on a fall of ck2g, half a cycle from any rise of the logic's 500 MHz clock.
  always @(negedge ck2g)
    if (frame % 4 == 0 && slicers.word_ready()) rx_word <= slicers.next_word();

  task automatic report();
    transmitter.report();
    slicers.report();
  endtask

  // FRAME AVERAGES AT THE PRESENT CODES
  // Each check frame is its pattern repeated, so the level before bit 0 and the edge of bit 0
  // follow the pattern's own last two bits, as in the transistor pattern runs.
  task automatic frame_report();
    string patterns[6] = '{"00000000", "11111111", "11001100", "01100110", "00110011", "10011001"};
    transmitter.set_codes(dcdl_code, dcc_code, main_pu, main_pd, ffe_p);
    foreach (patterns[p]) begin
      bit  bits[8];
      real levels[9];
      real edges[8];
      real share_last;
      foreach (bits[n]) bits[n] = patterns[p][n] == "1";

      levels[0] = transmitter.pad_level(bits[7], bits[6]);
      share_last = transmitter.up_share(bits[7], bits[6]);
      for (int n = 0; n < 8; n++) begin
        automatic bit  previous = bits[n == 0 ? 7 : n - 1];
        automatic real share = transmitter.up_share(bits[n], previous);
        levels[n + 1] = transmitter.pad_level(bits[n], previous);
        edges[n] = transmitter.edge_time(longint'(n), share < share_last);
        share_last = share;
      end

      $display("model_frame_v_%s = %.6f", patterns[p],
               monitor.frame_mean(levels, edges, -0.5 * transmitter.ui));
      $display("model_frame_lsb_%s = %.4f", patterns[p],
               monitor.reading(monitor.frame_input(levels, edges, -0.5 * transmitter.ui,
                                                   transmitter.low_level())));
    end
  endtask

endmodule
