// DRAM slicers on the strobe's two edges, the received stream and the eye at the DRAM pad.
package dram_slicers_pkg;

  import model_params::*;
  import byte_channel_pkg::*;

  localparam real PI = 3.14159265358979;
  localparam int WORD_BITS = 32;
  localparam int STREAM_MARGIN = 16;      // decisions held beyond one word before words go out
  localparam real WAVE_STEP_PS = 0.5;

  class dram_slicers;
    real ui;
    real vddq;
    real vref;
    real strobe_delay;         // DQ pad edge to the rise slicer's instant, DCDL4 at code 0
    real strobe_delta;         // fall slicer's instant less its place one UI after the rise slicer's
    real offset_rise;          // V
    real offset_fall;
    real aperture;
    byte_channel channel;

    // NOISE AND JITTER IN MISSION MODE
    real    noise;             // V rms at each slicer input
    real    jitter;            // ps rms on the sampling instants
    int     seed;
    longint unsigned random_state;
    bit     spare_held;
    real    spare;
    bit     counting;          // decisions of every lane checked against their bits
    longint counted_bits;
    longint lane_errors[LANES];

    real    instant[HISTORY];  // sampling instant of each slot
    longint next_slot;
    bit     stream[$];         // decisions not yet sent in rx_word
    bit     sending;

    // EYE OVER THE MEASURED RUN
    int  eye_bits;
    real ones_low[LANES];
    real zeros_high[LANES];
    bit  ones_seen[LANES];
    bit  zeros_seen[LANES];
    bit  closed;               // a decision was wrong at its own instant
    real open_left;            // offsets from the instants that every decision leaves open
    real open_right;
    real crossing_cos;
    real crossing_sin;
    real instant_cos;
    real instant_sin;
    int  crossings;
    int  dump;                 // +eye_dump file of the measured samples, or 0

    // EACH INSTANT FROM ITS OWN EYE CENTRE
    // Sums of the crossings either side of the instants of boundary k (slot modulo 4)
    real edge_left[4];
    real edge_right[4];
    int  lefts[4];
    int  rights[4];
    int  sampled_ui[4];        // UI (slot modulo 4) that those instants decide

    // DRAM PAD WAVEFORM
    int  wave;                 // +eye_wave file of the victim's DRAM pad, or 0
    int  wave_bits;            // measured slots that the file covers
    real wave_time;            // next time written

    function new(byte_channel lanes);
      string dump_path;
      channel = lanes;
      ui = positive("ui_ps");
      vddq = positive("vddq_v");
      vref = value("vref_v");
      strobe_delay = value("strobe_delay_ps");
      strobe_delta = value("strobe_delta_ps");
      offset_rise = value("slicer_offset_mv_rise") / 1000.0;
      offset_fall = value("slicer_offset_mv_fall") / 1000.0;
      aperture = value("slicer_aperture_ps");
      assert (aperture >= 0.0 && aperture <= ui)
        else $fatal(1, "slicer_aperture_ps = %g must lie between 0 and one UI", aperture);
      assert (vref > 0.0 && vref < vddq) else $fatal(1, "vref_v = %g lies outside the rails", vref);

      // Noise and jitter stay off unless asked for, so the model is otherwise unchanged.
      noise = 0.0;
      jitter = 0.0;
      seed = 1;
      void'($value$plusargs("noise_mv=%f", noise));
      void'($value$plusargs("rj_ps=%f", jitter));
      void'($value$plusargs("noise_seed=%d", seed));
      noise /= 1000.0;
      assert (noise >= 0.0 && noise < vddq / 4.0) else $fatal(1, "+noise_mv must lie between 0 and VDDQ/4");
      // Eight sigmas of jitter stay within the half UI that the channel holds beyond an instant.
      assert (jitter >= 0.0 && jitter <= ui / 16.0)
        else $fatal(1, "+rj_ps = %g must lie between 0 and UI/16", jitter);
      random_state = 64'h9E3779B97F4A7C15 * (64'(seed) + 64'd1);
      spare_held = 0;
      counting = noise > 0.0 || jitter > 0.0;
      counted_bits = 0;
      foreach (lane_errors[lane]) lane_errors[lane] = 0;

      next_slot = 0;
      sending = 0;
      eye_bits = 0;
      closed = 0;
      open_left = -ui;
      open_right = ui;
      crossings = 0;
      crossing_cos = 0.0;
      crossing_sin = 0.0;
      instant_cos = 0.0;
      instant_sin = 0.0;
      foreach (ones_seen[lane]) begin
        ones_seen[lane] = 0;
        zeros_seen[lane] = 0;
      end
      foreach (lefts[k]) begin
        edge_left[k] = 0.0;
        edge_right[k] = 0.0;
        lefts[k] = 0;
        rights[k] = 0;
        sampled_ui[k] = -1;
      end
      dump = 0;
      if ($value$plusargs("eye_dump=%s", dump_path)) begin
        dump = $fopen(dump_path, "w");
        if (dump == 0) $fatal(1, "cannot write the eye dump %s", dump_path);
        $fdisplay(dump, "# slot instant_ps victim_v vss_v lane_bits");
      end
      open_wave();
    endfunction

    // RANDOM NUMBERS
    // xorshift64* for uniform draws and Box-Muller pairs for Gaussian ones, seeded by +noise_seed
    function real uniform();
      random_state ^= random_state >> 12;
      random_state ^= random_state << 25;
      random_state ^= random_state >> 27;
      return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function real gaussian();
      real radius;
      real angle;
      if (spare_held) begin
        spare_held = 0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * PI * uniform();
      spare = radius * $sin(angle);
      spare_held = 1;
      return radius * $cos(angle);
    endfunction

    // STROBE
    // Even boundaries raise the strobe and clock the rise slicer; odd ones clock the fall slicer.
    function void strobe(longint slot, real boundary, real strobe_shift);
      instant[int'(slot & MASK)] = boundary + strobe_delay + strobe_shift
                                     + (slot % 2 == 1 ? strobe_delta : 0.0);
    endfunction

    // DECISIONS
    // A slot is decided once the channel holds every edge within a UI after its instant. Noise
    // and jitter apply in mission mode only, so that training finds the same codes with or without.
    function void decide(bit measuring);
      while (next_slot <= channel.newest && channel.ready(instant[int'(next_slot & MASK)] + ui)) begin
        real t = instant[int'(next_slot & MASK)];
        bit  noisy = measuring && counting;
        real sample = noisy ? t + jitter * gaussian() : t;
        real level = channel.dram_mean(VICTIM, sample, aperture);
        real offset = next_slot % 2 == 1 ? offset_fall : offset_rise;
        // Crosstalk and bounce take the pad a little past the rails, so a tenth of VDDQ is allowed.
        assert (level > -0.1 * vddq && level < 1.1 * vddq)
          else $fatal(1, "DRAM pad at %g V at %.1f ps, outside the rails", level, sample);
        if (noisy) level += noise * gaussian();
        stream.push_back(level > vref + offset);
        if (noisy) count_errors(t, sample, level, vref + offset);
        if (measuring) measure(t);
        next_slot++;
      end
    endfunction

    // Each lane is decided at the victim's jittered instant with its own noise, and checked
    // against the bit its DRAM pad shows at the nominal instant.
    function void count_errors(real t, real sample, real victim_level, real threshold);
      longint shown = channel.far_slot(t);
      for (int lane = 0; lane < LANES; lane++) begin
        real level = lane == VICTIM ? victim_level
                                    : channel.dram_mean(lane, sample, aperture) + noise * gaussian();
        if ((level > threshold) != channel.bit_of(lane, shown)) lane_errors[lane]++;
      end
      counted_bits++;
    endfunction

    function bit word_ready();
      if (!sending && stream.size() >= WORD_BITS + STREAM_MARGIN) sending = 1;
      if (sending)
        assert (stream.size() >= WORD_BITS)
          else $fatal(1, "the received stream holds %0d decisions for a word", stream.size());
      return sending;
    endfunction

    function logic [31:0] next_word();
      logic [31:0] word;
      for (int i = 0; i < WORD_BITS; i++) word[i] = stream.pop_front();
      return word;
    endfunction

    // EYE
    function bit wrong(real t, bit one);
      real level = channel.dram_mean(VICTIM, t, 0.0);
      return one ? level <= vref : level >= vref;
    endfunction

    // nearest offset in one direction at which the decision would be wrong, within a UI
    function real closing(real t, bit one, real direction);
      real open_end = 0.0;
      real shut_end;
      real crossing;
      for (int step = 1; step <= 16; step++) begin
        shut_end = direction * step * ui / 16.0;
        if (wrong(t + shut_end, one)) begin
          repeat (6) begin
            real middle = (open_end + shut_end) / 2.0;
            if (wrong(t + middle, one)) shut_end = middle;
            else open_end = middle;
          end
          crossing = (open_end + shut_end) / 2.0;
          crossing_cos += $cos(2.0 * PI * (t + crossing) / ui);
          crossing_sin += $sin(2.0 * PI * (t + crossing) / ui);
          crossings++;
          return crossing;
        end
        open_end = shut_end;
      end
      return direction * ui;
    endfunction

    function void measure(real t);
      longint shown = channel.far_slot(t);
      bit     one = channel.bit_of(VICTIM, shown);
      string  bits = "";

      for (int lane = 0; lane < LANES; lane++) begin
        real level = channel.dram_mean(lane, t, 0.0);
        bits = {bits, channel.bit_of(lane, shown) ? "1" : "0"};
        if (channel.bit_of(lane, shown)) begin
          if (!ones_seen[lane] || level < ones_low[lane]) ones_low[lane] = level;
          ones_seen[lane] = 1;
        end else begin
          if (!zeros_seen[lane] || level > zeros_high[lane]) zeros_high[lane] = level;
          zeros_seen[lane] = 1;
        end
      end

      if (wrong(t, one)) begin
        closed = 1;
      end else begin
        real left = closing(t, one, -1.0);
        real right = closing(t, one, 1.0);
        if (left > open_left) open_left = left;
        if (right < open_right) open_right = right;
        take_edges(left, right, shown);
      end
      instant_cos += $cos(2.0 * PI * t / ui);
      instant_sin += $sin(2.0 * PI * t / ui);
      if (wave != 0) wave_segment(t);
      eye_bits++;
      if (dump != 0)
        $fdisplay(dump, "%0d %.4f %.6f %.6f %s", shown, t, channel.dram_mean(VICTIM, t, 0.0), channel.vss(t), bits);
    endfunction

    // A side without a crossing within a UI (a run of equal bits) is left out.
    function void take_edges(real left, real right, longint shown);
      int k = int'(next_slot % 4);
      if (sampled_ui[k] < 0) sampled_ui[k] = int'(shown % 4);
      assert (sampled_ui[k] == int'(shown % 4))
        else $fatal(1, "the instants of boundary %0d decide UIs %0d and %0d", k, sampled_ui[k], shown % 4);
      if (left > -ui) begin
        edge_left[k] += left;
        lefts[k]++;
      end
      if (right < ui) begin
        edge_right[k] += right;
        rights[k]++;
      end
    endfunction

    function void report_instants();
      foreach (lefts[k])
        if (lefts[k] == 0 || rights[k] == 0) return;
      for (int k = 0; k < 4; k++)
        $display("model_sampling_offset_ps = %.3f",
                 -(edge_left[k] / lefts[k] + edge_right[k] / rights[k]) / 2.0);
      for (int k = 0; k < 4; k++) $display("model_sampled_ui = %0d", sampled_ui[k]);
    endfunction

    // DRAM PAD WAVEFORM
    // The victim's DRAM pad on a fixed grid, time and level a line, from half a UI before the first
    // measured instant to half a UI after the last one that the file covers.
    function void open_wave();
      string wave_path;
      wave = 0;
      wave_bits = 512;
      void'($value$plusargs("eye_wave_bits=%d", wave_bits));
      assert (wave_bits > 0) else $fatal(1, "+eye_wave_bits = %0d covers no slot", wave_bits);
      if ($value$plusargs("eye_wave=%s", wave_path)) begin
        wave = $fopen(wave_path, "w");
        if (wave == 0) $fatal(1, "cannot write the eye waveform %s", wave_path);
      end
    endfunction

    function void wave_segment(real t);
      if (eye_bits >= wave_bits) return;
      if (eye_bits == 0) wave_time = t - ui / 2.0;
      while (wave_time <= t + ui / 2.0) begin
        $fdisplay(wave, "%.4f %.6f", wave_time, channel.dram_mean(VICTIM, wave_time, 0.0));
        wave_time += WAVE_STEP_PS;
      end
    endfunction

    // FIGURES
    function void report();
      real byte_height;
      real centre;
      real offset;
      $display("model_eye_bits = %0d", eye_bits);
      if (dump != 0) $fclose(dump);
      if (wave != 0) $fclose(wave);
      if (counting) begin
        $display("model_noise_mv = %.3f", 1000.0 * noise);
        $display("model_rj_ps = %.3f", jitter);
        $display("model_noise_seed = %0d", seed);
        $display("model_error_bits = %0d", counted_bits);
        foreach (lane_errors[lane]) $display("model_errors = %0d", lane_errors[lane]);
      end
      if (!ones_seen[VICTIM] || !zeros_seen[VICTIM]) return;
      // The eye figures need every pattern of PRBS7, so a shorter mission prints none.
      if (longint'(eye_bits) < PRBS_PERIOD) begin
        $warning("%0d decisions in mission mode, fewer than one PRBS7 period, give no eye figures", eye_bits);
        return;
      end

      $display("model_eye_height_mv = %.3f", 1000.0 * (ones_low[VICTIM] - zeros_high[VICTIM]));
      byte_height = ones_low[VICTIM] - zeros_high[VICTIM];
      for (int lane = 0; lane < LANES; lane++)
        if (ones_seen[lane] && zeros_seen[lane] && ones_low[lane] - zeros_high[lane] < byte_height)
          byte_height = ones_low[lane] - zeros_high[lane];
      $display("model_byte_eye_height_mv = %.3f", 1000.0 * byte_height);
      $display("model_eye_width_ui = %.4f", closed ? 0.0 : (open_right - open_left) / ui);

      // the eye's centre is half a UI from the mean crossing, both taken modulo one UI
      if (crossings == 0) return;
      centre = $atan2(crossing_sin, crossing_cos) / (2.0 * PI) * ui + ui / 2.0;
      offset = $atan2(instant_sin, instant_cos) / (2.0 * PI) * ui - centre;
      offset -= ui * $floor(offset / ui + 0.5);
      $display("model_strobe_offset_ps = %.3f", offset);
      report_instants();
    endfunction

  endclass

endpackage
