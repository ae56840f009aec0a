// Byte channel: eight DQ lanes and the strobe on shared rails, up to the DRAM pads.
package byte_channel_pkg;

  import model_params::*;
  import step_response_pkg::*;

  localparam int     LANES = 8;
  localparam int     VICTIM = 1;
  localparam int     HISTORY = 2048;          // slots held, a power of two
  localparam longint MASK = longint'(HISTORY) - 1;
  localparam int     RECEIVER_SLOTS = 512;    // slots the slicers may lag the newest slot
  localparam longint PRBS_PERIOD = 127;

  class byte_channel;
    // Lanes in their order across the byte, the victim between the aggressors of shifts 17 and 34
    int prbs_shift[LANES] = '{17, 0, 34, 51, 68, 85, 102, 119};

    real ui;
    real vddq;
    step_response dq;
    step_response xtalk;
    step_response rail;        // V
    real step_lead;            // start of a step response before its edge's middle
    real lead;                 // how far before its place a slot's earliest step can start
    real dq_delay;             // pad edge to the DRAM pad's half-swing crossing
    longint dq_span;           // slots after which a step has settled
    longint xtalk_span;
    longint rail_span;

    // SLOT HISTORY
    // Slot u is UI u of the model's time, which starts with its first frame. Before it every DQ
    // was high and the strobe low. Aggressor edges sit on the ideal UI grid.
    longint newest;
    real    share[LANES][HISTORY];     // Thevenin level of each lane's driver, in VDDQ
    real    change[LANES][HISTORY];    // share less that of the slot before
    real    edge_middle[LANES][HISTORY];  // middle of the slot's edge
    bit     victim_bit[HISTORY];
    real    strobe_edge[HISTORY];
    real    grid_edge[HISTORY];           // the aggressors' edge middles
    real    aggressor_turn_ons[HISTORY];  // aggressor pull-downs turning on less those turning off
    real    pull_downs[HISTORY];          // drivers with the pull-down on, strobe included

    function new();
      real samples[];
      real strobe_delay[];
      real strobe_latest;
      real strobe_pad_delay = value("strobe_pad_delay_ps");
      longint span;

      ui = positive("ui_ps");
      vddq = positive("vddq_v");
      step_table("dq_step_t", samples);
      dq = new(samples, ui / 16.0);
      step_table("xtalk_step_t", samples);
      xtalk = new(samples, ui / 16.0);
      step_table("rail_step_mv_t", samples);
      foreach (samples[i]) samples[i] /= 1000.0;
      rail = new(samples, ui / 16.0);
      assert (dq.final_value > 0.0 && dq.final_value <= 1.0)
        else $fatal(1, "dq_step settles at %g of VDDQ, outside 0 to 1", dq.final_value);

      // The step responses were taken with the mean of the driver's two edges.
      step_lead = (positive("edge_rise_ps") + positive("edge_fall_ps")) / 2.0 / 0.6 / 2.0;
      dq_delay = dq.half_time() - step_lead;

      // Strobe edges follow their boundary by the pad delay and up to the whole DCDL4 range.
      code_table("dcdl4_delay_ps_c", strobe_delay);
      strobe_latest = strobe_pad_delay;
      foreach (strobe_delay[code])
        if (strobe_pad_delay + strobe_delay[code] - strobe_delay[0] > strobe_latest)
          strobe_latest = strobe_pad_delay + strobe_delay[code] - strobe_delay[0];
      lead = ui / 2.0 + step_lead + (strobe_pad_delay < 0.0 ? -strobe_pad_delay : 0.0);
      dq_span = settle_slots(dq.duration(), 0.0);
      xtalk_span = settle_slots(xtalk.duration(), 0.0);
      rail_span = settle_slots(rail.duration(), strobe_latest > 0.0 ? strobe_latest : 0.0);

      span = dq_span > xtalk_span ? dq_span : xtalk_span;
      span = span > rail_span ? span : rail_span;
      assert (span + longint'($ceil(dq_delay / ui)) + longint'(RECEIVER_SLOTS) <= longint'(HISTORY))
        else $fatal(1, "step responses of %0d slots do not fit the channel's history", span);

      newest = -1;
    endfunction

    // A slot whose edges are older than this many slots adds only its settled value. The bound
    // allows for an edge half a UI late, a slicer aperture up to one UI and the given extra delay.
    function longint settle_slots(real duration, real extra);
      return longint'($ceil((duration + lead + extra + 1.5 * ui) / ui)) + 1;
    endfunction

    // SLOTS
    function real share_of(int lane, longint slot);
      return slot < 0 ? 1.0 : share[lane][int'(slot & MASK)];
    endfunction

    function real pull_downs_at(longint slot);
      return slot < 0 ? 1.0 : pull_downs[int'(slot & MASK)];
    endfunction

    function bit bit_of(int lane, longint slot);
      return lane == VICTIM ? victim_bit[int'(slot & MASK)] : share[lane][int'(slot & MASK)] > 0.5;
    endfunction

    // the last slot whose steps can have started by t
    function longint latest_slot(real t);
      return longint'($floor((t + lead) / ui));
    endfunction

    function bit ready(real t);
      return latest_slot(t) <= newest;
    endfunction

    // the slot whose bit the DRAM pad shows at t
    function longint far_slot(real t);
      return longint'($floor((t - dq_delay) / ui));
    endfunction

    // SENDING
    // An aggressor of shift s sends the victim's bit of 127 - s slots before, which in PRBS7 is the
    // victim's bit s slots ahead, as in the transistor lane. Its edges lie on the grid of the
    // victim's boundary-0 rising edges, where the lane bench centres the aggressors' ramps.
    function void send(longint slot, bit data, real data_share, real data_edge, real grid_time,
                       real strobe_time);
      int  place = int'(slot & MASK);
      real turn_ons = 0.0;
      real drivers_low = (1.0 - data_share) + (slot % 2 == 1 ? 1.0 : 0.0);
      assert (slot == newest + 1) else $fatal(1, "slot %0d sent after slot %0d", slot, newest);

      for (int lane = 0; lane < LANES; lane++) begin
        real level = data_share;
        if (lane != VICTIM) begin
          longint source = slot - PRBS_PERIOD + longint'(prbs_shift[lane]);
          level = source < 0 ? 1.0 : real'(victim_bit[int'(source & MASK)]);
          turn_ons += share_of(lane, slot - 1) - level;
          drivers_low += 1.0 - level;
        end
        change[lane][place] = level - share_of(lane, slot - 1);
        share[lane][place] = level;
        edge_middle[lane][place] = lane == VICTIM ? data_edge : grid_time;
      end

      newest = slot;
      victim_bit[place] = data;
      strobe_edge[place] = strobe_time;
      grid_edge[place] = grid_time;
      aggressor_turn_ons[place] = turn_ons;
      pull_downs[place] = drivers_low;
    endfunction

    // DRAM PAD VOLTAGES
    // a lane's steps through one response, as a share of VDDQ against its idle high
    function real steps(int lane, step_response response, longint span, real t, real aperture);
      longint last = latest_slot(t + aperture / 2.0);
      longint first = last - span + 1 > 0 ? last - span + 1 : 0;
      real    sum = response.final_value * (share_of(lane, first - 1) - 1.0);
      for (longint slot = first; slot <= last; slot++) begin
        int place = int'(slot & MASK);
        if (change[lane][place] != 0.0)
          sum += change[lane][place] * response.mean(t - edge_middle[lane][place] + step_lead, aperture);
      end
      return sum;
    endfunction

    // the die's VSS against the board's, from every pull-down turning on or off
    function real vss(real t);
      longint last = latest_slot(t);
      longint first = last - rail_span + 1 > 0 ? last - rail_span + 1 : 0;
      real    sum = rail.final_value * pull_downs_at(first - 1);
      for (longint slot = first; slot <= last; slot++) begin
        int place = int'(slot & MASK);
        if (aggressor_turn_ons[place] != 0.0)
          sum += aggressor_turn_ons[place] * rail.at(t - grid_edge[place] + step_lead);
        if (change[VICTIM][place] != 0.0)
          sum -= change[VICTIM][place] * rail.at(t - edge_middle[VICTIM][place] + step_lead);
        sum += (slot % 2 == 1 ? 1.0 : -1.0) * rail.at(t - strobe_edge[place] + step_lead);
      end
      return sum;
    endfunction

    // Mean over the aperture around t. The channel's return is the die's VSS over its whole length
    // and the on-die decoupling holds VDDQ to VSS, so the bounce reaches every DRAM pad at once,
    // high or low, divided as the DC swing is.
    function real dram_mean(int lane, real t, real aperture);
      real level;
      assert (ready(t + aperture / 2.0) && latest_slot(t) - rail_span > newest - longint'(HISTORY))
        else $fatal(1, "the channel holds slots %0d to %0d, not those for %.1f ps", newest - longint'(HISTORY) + 1,
                    newest, t);
      level = 1.0 + steps(lane, dq, dq_span, t, aperture);
      if (lane > 0) level += steps(lane - 1, xtalk, xtalk_span, t, aperture);
      if (lane < LANES - 1) level += steps(lane + 1, xtalk, xtalk_span, t, aperture);
      return vddq * level + dq.final_value * vss(t);
    endfunction

  endclass

endpackage
