// Parameter files of the lane model, read once at start-up.
package model_params;

  localparam int STEP_POINTS_MIN = 256;
  localparam int STEP_POINTS_MAX = 10000;   // four digits of index

  real parameter_value[string];
  bit  scalar_known[string];
  int  table_digits[string];     // by prefix: digits of the index
  int  table_size[string];       // entries, or 0 for a step response of any length
  int  table_last[string];       // highest index given

  // NAMES
  // Every scalar but vdd_v is needed; vdd_v is accepted as a record of the corner.
  function automatic void define_table(string prefix, int digits, int size);
    table_digits[prefix] = digits;
    table_size[prefix] = size;
    table_last[prefix] = -1;
  endfunction

  function automatic void define_names();
    string scalars[] = '{
      "vdd_v", "vddq_v", "ui_ps", "edge_rise_ps", "edge_fall_ps", "rzq_ohm", "term_ohm",
      "mon_path_ohm_high", "mon_path_ohm_low", "mon_tau1_ns", "mon_tau2_ns", "cmp_offset_mv",
      "dac_low_v", "dac_lsb_mv", "strobe_pad_delay_ps", "strobe_delay_ps", "strobe_delta_ps",
      "slicer_offset_mv_rise", "slicer_offset_mv_fall", "slicer_aperture_ps", "vref_v"
    };
    // the link budget's random terms, accepted and not used by the model
    string budget_terms[] = '{
      "noise_slicer_mv", "noise_termination_mv", "noise_vref_mv", "jitter_dcdl_ps",
      "jitter_serializer_ps", "jitter_predriver_ps", "jitter_strobe_ps", "jitter_supply_ps",
      "supply_noise_rms_mv", "supply_sensitivity_ps_per_mv_dq", "supply_sensitivity_ps_per_mv_strobe"
    };
    foreach (scalars[i]) scalar_known[scalars[i]] = 1;
    foreach (budget_terms[i]) scalar_known[budget_terms[i]] = 1;
    define_table("clock_skew_ps_", 1, 4);
    define_table("clock_duty_pct_", 1, 4);
    define_table("tx_rise_offset_ps_b", 1, 4);
    define_table("tx_delta_ps_b", 1, 4);
    define_table("dcdl_delay_ps_c", 2, 64);
    define_table("dcdl4_delay_ps_c", 3, 128);
    define_table("dcc_skew_ps_c", 2, 16);
    define_table("drv_pu_ohm_c", 2, 64);
    define_table("drv_pd_ohm_c", 2, 64);
    define_table("zq_rep_pu_ohm_c", 2, 64);
    define_table("zq_rep_pd_ohm_c", 2, 64);
    define_table("dac_bit_error_lsb_b", 1, 9);
    define_table("dq_step_t", 4, 0);
    define_table("xtalk_step_t", 4, 0);
    define_table("rail_step_mv_t", 4, 0);
  endfunction

  // TEXT
  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trimmed(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    return text.substr(first, last);
  endfunction

  function automatic int position(string text, byte character);
    for (int i = 0; i < text.len(); i++)
      if (text[i] == character) return i;
    return -1;
  endfunction

  // A decimal number with an optional sign, point and exponent, and nothing else.
  function automatic bit is_number(string text);
    int i = 0;
    int mantissa_digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; mantissa_digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; mantissa_digits++; end
    end
    if (mantissa_digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic string indexed_name(string prefix, int digits, int index);
    case (digits)
      1: return $sformatf("%s%01d", prefix, index);
      2: return $sformatf("%s%02d", prefix, index);
      3: return $sformatf("%s%03d", prefix, index);
      default: return $sformatf("%s%04d", prefix, index);
    endcase
  endfunction

  // NAMES THE MODEL KNOWS
  // A table entry is its prefix followed by exactly the table's digits.
  function automatic string prefix_of(string name);
    int split = name.len();
    while (split > 0 && is_digit(name[split - 1])) split--;
    if (split == name.len() || split == 0) return "";
    return name.substr(0, split - 1);
  endfunction

  function automatic bit known(string name);
    string prefix;
    if (scalar_known.exists(name)) return 1;
    prefix = prefix_of(name);
    if (!table_digits.exists(prefix) || name.len() != prefix.len() + table_digits[prefix]) return 0;
    return table_size[prefix] == 0
           || name.substr(prefix.len(), name.len() - 1).atoi() < table_size[prefix];
  endfunction

  // READING
  function automatic void read_file(string path);
    int    file;
    int    line_number = 0;
    int    first_line[string];
    string line;
    string name;
    string text;
    int    split;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);

    while ($fgets(line, file) != 0) begin
      line_number++;
      split = position(line, "#");
      if (split >= 0) line = line.substr(0, split - 1);
      line = trimmed(line);
      if (line.len() == 0) continue;

      split = position(line, "=");
      if (split < 0) $fatal(1, "%s line %0d: no '=' in \"%s\"", path, line_number, line);
      name = trimmed(line.substr(0, split - 1));
      text = trimmed(line.substr(split + 1, line.len() - 1));

      if (!known(name))
        $fatal(1, "%s line %0d: unknown parameter %s", path, line_number, name);
      if (!is_number(text))
        $fatal(1, "%s line %0d: %s = %s is not a number", path, line_number, name, text);
      if (first_line.exists(name))
        $fatal(1, "%s line %0d: %s is given twice (first on line %0d)", path, line_number, name,
               first_line[name]);
      first_line[name] = line_number;
      parameter_value[name] = text.atoreal();
      if (table_last.exists(prefix_of(name))) begin
        int index = name.substr(prefix_of(name).len(), name.len() - 1).atoi();
        if (index > table_last[prefix_of(name)]) table_last[prefix_of(name)] = index;
      end
    end
    $fclose(file);
  endfunction

  // +params=FILE first, then +override=FILE, whose names replace those of the first.
  function automatic void load();
    string path;
    define_names();
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: give +params=FILE");
    read_file(path);
    if ($value$plusargs("override=%s", path)) read_file(path);
  endfunction

  // LOOK-UP
  function automatic real value(string name);
    if (!parameter_value.exists(name)) $fatal(1, "no parameter file gives %s", name);
    return parameter_value[name];
  endfunction

  function automatic real positive(string name);
    real result = value(name);
    if (!(result > 0.0)) $fatal(1, "%s = %g must be above zero", name, result);
    return result;
  endfunction

  function automatic void code_table(string prefix, output real entries[]);
    entries = new[table_size[prefix]];
    foreach (entries[i]) entries[i] = value(indexed_name(prefix, table_digits[prefix], i));
  endfunction

  function automatic void resistance_table(string prefix, output real entries[]);
    entries = new[table_size[prefix]];
    foreach (entries[i]) entries[i] = positive(indexed_name(prefix, table_digits[prefix], i));
  endfunction

  // Step responses run from index 0 without a gap to their last entry.
  function automatic void step_table(string prefix, output real entries[]);
    int digits = table_digits[prefix];
    int count = 0;
    while (parameter_value.exists(indexed_name(prefix, digits, count))) count++;
    if (count == 0) $fatal(1, "no parameter file gives %s", indexed_name(prefix, digits, 0));
    if (table_last[prefix] >= count)
      $fatal(1, "no parameter file gives %s, below %s", indexed_name(prefix, digits, count),
             indexed_name(prefix, digits, table_last[prefix]));
    if (count < STEP_POINTS_MIN)
      $fatal(1, "%s has %0d points, at least %0d are needed", indexed_name(prefix, digits, 0), count,
             STEP_POINTS_MIN);
    entries = new[count];
    foreach (entries[i]) entries[i] = parameter_value[indexed_name(prefix, digits, i)];
  endfunction

endpackage
