// DQ transmitter: trimmed UI boundaries, pad edges and driver levels at the present codes.
package dq_transmitter_pkg;

  import model_params::*;

  class dq_transmitter;
    real ui;
    real vddq;
    real term_ohm;
    real clock_skew[];
    real rise_offset[];
    real delta_at_mid[];       // at DCC code 8
    real rise_ramp;            // 0 to 100 %
    real fall_ramp;
    real strobe_pad_delay;
    real dcdl_delay[];
    real dcdl4_delay[];
    real dcc_skew[];
    real pull_up_ohm[];
    real pull_down_ohm[];

    // AT THE PRESENT CODES
    real rise[4];              // rising pad edge of boundary k from the start of its period
    real delta[4];             // falling less rising edge
    real strobe_shift;         // DCDL4 delay less its delay at code 0
    int  up_units;
    int  down_units;
    int  post_units;

    function new();
      real duty[];
      ui = positive("ui_ps");
      vddq = positive("vddq_v");
      term_ohm = positive("term_ohm");
      rise_ramp = positive("edge_rise_ps") / 0.6;
      fall_ramp = positive("edge_fall_ps") / 0.6;
      strobe_pad_delay = value("strobe_pad_delay_ps");
      code_table("clock_skew_ps_", clock_skew);
      code_table("tx_rise_offset_ps_b", rise_offset);
      code_table("tx_delta_ps_b", delta_at_mid);
      code_table("dcdl_delay_ps_c", dcdl_delay);
      code_table("dcdl4_delay_ps_c", dcdl4_delay);
      code_table("dcc_skew_ps_c", dcc_skew);
      resistance_table("drv_pu_ohm_c", pull_up_ohm);
      resistance_table("drv_pd_ohm_c", pull_down_ohm);

      // A 4:1 branch is open while CKk is high and CK(k+1) low, so only rising clock edges set a
      // boundary as long as every duty stays between 25 and 75 %.
      code_table("clock_duty_pct_", duty);
      foreach (duty[k])
        assert (duty[k] > 25.0 && duty[k] < 75.0)
          else $fatal(1, "clock_duty_pct_%0d = %g moves data edges, it must lie between 25 and 75", k,
                      duty[k]);

      set_codes({7'd0, {4{6'd32}}}, 4'd8, 6'd0, 6'd0, 4'd0);
    endfunction

    // CODES
    // The DQ driver's pins: main_pu and main_pd units on the data, ffe_p units on the inverted
    // previous bit, both sides.
    function void set_codes(logic [30:0] dcdl_code, logic [3:0] dcc_code, logic [5:0] main_pu,
                            logic [5:0] main_pd, logic [3:0] ffe_p);
      for (int k = 0; k < 4; k++) begin
        rise[k] = k * ui + clock_skew[k] + rise_offset[k] + dcdl_delay[dcdl_code[6 * k +: 6]]
                  - dcdl_delay[32];
        delta[k] = delta_at_mid[k] - dcc_skew[dcc_code];
      end
      strobe_shift = dcdl4_delay[dcdl_code[30:24]] - dcdl4_delay[0];
      post_units = int'(ffe_p);
      up_units = int'(main_pu) + post_units;
      down_units = int'(main_pd) + post_units;

      assert (up_units < pull_up_ohm.size() && down_units < pull_down_ohm.size())
        else $fatal(1, "main_pu %0d, main_pd %0d and ffe_p %0d enable more units than the tables hold",
                    main_pu, main_pd, ffe_p);
      if (post_units != 0)
        assert (post_units < int'(main_pu) && post_units < int'(main_pd))
          else $fatal(1, "ffe_p %0d needs more main units than post-cursor ones (main_pu %0d, main_pd %0d)",
                      post_units, main_pu, main_pd);
      check_timing();
    endfunction

    // EDGE TIMING
    // A frame and a slot of the DRAM side hold the edges whose middles lie in their UIs.
    function void check_timing();
      for (int k = 0; k < 4; k++) begin
        real rise_from_place = rise[k] - k * ui;
        real fall_from_place = rise_from_place + delta[k];
        real next_rise = rise[(k + 2) % 4] + (k >= 2 ? 4.0 * ui : 0.0);
        real next_fall = next_rise + delta[(k + 2) % 4];
        assert (rise_from_place > -ui / 2.0 && rise_from_place < ui / 2.0
                && fall_from_place > -ui / 2.0 && fall_from_place < ui / 2.0)
          else $fatal(1, "boundary %0d: edges %.2f ps (rising) and %.2f ps (falling) from their place leave the UI",
                      k, rise_from_place, fall_from_place);
        assert (rise[k] + rise_ramp < next_rise && rise[k] + delta[k] + fall_ramp < next_fall)
          else $fatal(1, "boundary %0d: a ramp overlaps the next edge of the same sign", k);
      end
    endfunction

    function real edge_time(longint slot, bit falling);
      int k = int'(slot % 4);
      return real'(slot - longint'(k)) * ui + rise[k] + (falling ? delta[k] : 0.0);
    endfunction

    // boundary 0's rising edges continued every UI
    function real grid_time(longint slot);
      return real'(slot) * ui + rise[0];
    endfunction

    function real strobe_edge_time(longint slot);
      return edge_time(slot, 0) + strobe_pad_delay + strobe_shift;
    endfunction

    // DRIVER LEVELS
    // Of the enabled units, post_units drive the inverted previous bit.
    function real main_share(int units);
      return post_units == 0 ? 1.0 : real'(units - post_units) / units;
    endfunction

    function real up_conductance(bit now, bit previous);
      real share = main_share(up_units) * now + (1.0 - main_share(up_units)) * !previous;
      return share / pull_up_ohm[up_units];
    endfunction

    function real down_conductance(bit now, bit previous);
      real share = main_share(down_units) * !now + (1.0 - main_share(down_units)) * previous;
      return share / pull_down_ohm[down_units];
    endfunction

    // Thevenin level of the driver in VDDQ: the share of its conductance that pulls up
    function real up_share(bit now, bit previous);
      real up = up_conductance(now, previous);
      return up / (up + down_conductance(now, previous));
    endfunction

    // pad level into the termination to VDDQ
    function real pad_level(bit now, bit previous);
      real up = up_conductance(now, previous) + 1.0 / term_ohm;
      real pad = vddq * up / (up + down_conductance(now, previous));
      // a rounding unit over VDDQ where no pull-down conducts
      assert (pad >= 0.0 && pad <= vddq * (1.0 + 1e-12)) else $fatal(1, "pad level %g V outside the rails", pad);
      return pad;
    endfunction

    function real low_level();
      return vddq * pull_down_ohm[down_units] / (pull_down_ohm[down_units] + term_ohm);
    endfunction

    // FIGURES
    function void report();
      for (int k = 0; k < 4; k++) begin
        real fall = rise[(k + 2) % 4] + (k >= 2 ? 4.0 * ui : 0.0) + delta[(k + 2) % 4];
        $display("model_duty_pct = %.4f", 100.0 * (fall - rise[k]) / (4.0 * ui));
      end
      for (int k = 0; k < 4; k++) begin
        real error = rise[(k + 1) % 4] + (k == 3 ? 4.0 * ui : 0.0) - rise[k] - ui;
        $display("model_quad_error_ps = %.4f", error < 0.0 ? -error : error);
      end
      $display("model_even_odd_ps = %.4f", delta[0] + delta[2] - delta[1] - delta[3]);
      $display("model_zq_pullup_ohm = %.4f", pull_up_ohm[up_units]);
      $display("model_zq_pulldown_ohm = %.4f", pull_down_ohm[down_units]);
    endfunction

  endclass

endpackage
