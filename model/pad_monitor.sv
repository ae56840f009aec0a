// Pad monitor: tap, two-pole filter at the 500 MHz clock, R-2R reference and comparator.
package pad_monitor_pkg;

  import model_params::*;

  class pad_monitor;
    real ui;
    real vddq;
    real rzq;
    real path_high;            // tap switch and series resistor with the pad high
    real path_low;             // and low, also the path of the DC nodes
    real settle1;              // 1 - exp(-T/tau) of each pole for T = 2 ns
    real settle2;
    real replica_up[];
    real replica_down[];
    real dac_low;
    real dac_lsb;              // V
    real bit_error[];          // LSB
    real offset;               // V

    real y1;
    real y2;
    real charge;               // sums of V t/R and t/R over the present 2 ns
    real conductance;

    function new();
      real period;
      ui = positive("ui_ps");
      vddq = positive("vddq_v");
      rzq = positive("rzq_ohm");
      path_high = positive("mon_path_ohm_high");
      path_low = positive("mon_path_ohm_low");
      period = 32.0 * ui;
      settle1 = 1.0 - $exp(-period / (1000.0 * positive("mon_tau1_ns")));
      settle2 = 1.0 - $exp(-period / (1000.0 * positive("mon_tau2_ns")));
      resistance_table("zq_rep_pu_ohm_c", replica_up);
      resistance_table("zq_rep_pd_ohm_c", replica_down);
      dac_low = value("dac_low_v");
      dac_lsb = positive("dac_lsb_mv") / 1000.0;
      code_table("dac_bit_error_lsb_b", bit_error);
      offset = value("cmp_offset_mv") / 1000.0;
      y1 = 0.0;
      y2 = 0.0;
      charge = 0.0;
      conductance = 0.0;
    endfunction

    // TAP
    // Between the two POD levels the tap's resistance is taken linear in the pad voltage.
    function real path_ohm(real level, real low);
      if (vddq - low <= 0.0) return path_low;
      return path_low + (path_high - path_low) * (level - low) / (vddq - low);
    endfunction

    // levels[n] holds from edges[n - 1] to edges[n]; the frame runs from start for 8 UI
    function void frame_sums(real levels[9], real edges[8], real start, real low,
                             output real frame_charge, output real frame_conductance);
      real from = start;
      frame_charge = 0.0;
      frame_conductance = 0.0;
      for (int n = 0; n <= 8; n++) begin
        real to = n < 8 ? edges[n] : start + 8.0 * ui;
        real weight = (to - from) / path_ohm(levels[n], low);
        frame_charge += levels[n] * weight;
        frame_conductance += weight;
        from = to;
      end
    endfunction

    function void take_frame(real levels[9], real edges[8], real start, real low);
      real frame_charge, frame_conductance;
      frame_sums(levels, edges, start, low, frame_charge, frame_conductance);
      charge += frame_charge;
      conductance += frame_conductance;
    endfunction

    function void take_node(real level);
      real weight = 8.0 * ui / path_low;
      charge += level * weight;
      conductance += weight;
    endfunction

    function real node(logic [2:0] selection, logic [5:0] zq_pu, logic [5:0] zq_pd);
      case (selection)
        3'd2: return vddq * rzq / (rzq + replica_up[zq_pu]);
        3'd3: return vddq * replica_down[zq_pd] / (replica_up[zq_pu] + replica_down[zq_pd]);
        default: return vddq / 2.0;
      endcase
    endfunction

    // FILTER
    // A 500 MHz period with the tap open leaves the filter as it was.
    function void clock();
      if (conductance > 0.0) begin
        real x = charge / conductance;
        y1 += (x - y1) * settle1;
        y2 += (y1 - y2) * settle2;
      end
      charge = 0.0;
      conductance = 0.0;
    endfunction

    // COMPARATOR
    function real reference(logic [8:0] code);
      real level = dac_low;
      for (int n = 0; n < 9; n++)
        if (code[n]) level += (2.0 ** n + bit_error[n]) * dac_lsb;
      return level;
    endfunction

    function bit decide(logic [8:0] code);
      return y2 > reference(code) + offset;
    endfunction

    function bit in_range();
      return y2 >= reference(9'd0) && y2 <= reference(9'h1ff);
    endfunction

    // FRAME FIGURES
    // A report after training takes the same sums without adding them to the filter.
    function real frame_mean(real levels[9], real edges[8], real start);
      real from = start;
      real area = 0.0;
      for (int n = 0; n <= 8; n++) begin
        real to = n < 8 ? edges[n] : start + 8.0 * ui;
        area += levels[n] * (to - from);
        from = to;
      end
      return area / (8.0 * ui);
    endfunction

    function real frame_input(real levels[9], real edges[8], real start, real low);
      real frame_charge, frame_conductance;
      frame_sums(levels, edges, start, low, frame_charge, frame_conductance);
      return frame_charge / frame_conductance;
    endfunction

    // Reading of a settled input in LSB: the SAR's code, then the fraction of the next step.
    // Beyond either end of the R-2R the reading goes on at the mean step, so that a frame at the
    // full pad level still has a figure to compare.
    function real reading(real level);
      real        target = level - offset;
      logic [8:0] code = '0;
      real        step;
      for (int n = 8; n >= 0; n--)
        if (target > reference(code | (9'd1 << n))) code = code | (9'd1 << n);
      if (code == 9'd0 && target <= reference(9'd0)) return (target - reference(9'd0)) / dac_lsb;
      if (code == 9'h1ff) return 511.0 + (target - reference(9'h1ff)) / dac_lsb;
      step = reference(code + 9'd1) - reference(code);
      assert (step > 0.0)
        else $fatal(1, "the R-2R falls from code %0d to %0d, so a reading has no single code", code,
                    code + 9'd1);
      return real'(code) + (target - reference(code)) / step;
    endfunction

  endclass

endpackage
