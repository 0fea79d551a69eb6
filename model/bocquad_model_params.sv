// Block parameters of the bocquad model, read from a corner file, and their tables.
`timescale 1ps / 1fs

package bocquad_model_params;

  localparam real UNSET = -1.0e300;
  localparam int BANDS = 32;
  localparam int WIDTHS = 4;
  localparam int N_LOW = 10;
  localparam int N_HIGH = 16;

  // VINT POINTS: 0 low, 1 mid, 2 high
  string corner = "";
  real   f_ref_hz = UNSET;
  real   vint_v [0:2] = '{UNSET, UNSET, UNSET};
  real   vmid_v = UNSET;
  real   ring_freq_hz [0:BANDS-1][0:2];

  // PROPORTIONAL PUMP: widths 20 50 100 200 ps, vint ends low and high
  real   prop_width_s [0:WIDTHS-1] = '{20e-12, 50e-12, 100e-12, 200e-12};
  real   prop_gain_up [0:WIDTHS-1][0:1];
  real   prop_gain_dn [0:WIDTHS-1][0:1];
  real   prop_code_measured = UNSET;
  real   prop_scale [N_LOW:N_HIGH];  // g at each N's lock point over g in the 5 GHz band

  // INTEGRAL PUMP AND BIAS
  real   int_up_a [0:2] = '{UNSET, UNSET, UNSET};
  real   int_dn_a [0:2] = '{UNSET, UNSET, UNSET};
  real   cint_f = UNSET;
  real   replica_pole_hz = UNSET;
  real   vring_pole_hz = UNSET;
  real   reset_width_s = UNSET;
  real   kvdd_per_v = UNSET;

  // LOCK DETECTOR, MONITOR, DCC
  real   lock_window_s = UNSET;
  real   vlow_threshold_v = UNSET;
  real   vhigh_threshold_v = UNSET;
  real   monitor_offset_deg = UNSET;
  real   monitor_offset_pct = UNSET;
  real   dcc_step_pct = UNSET;
  real   dcc_range_pct = UNSET;

  bit    loaded = 0;

  // KEY PARSING

  function automatic int end_index(input string name);
    if (name == "low") return 0;
    if (name == "mid") return 1;
    if (name == "high") return 2;
    return -1;
  endfunction

  function automatic int width_index(input int width_ps);
    for (int k = 0; k < WIDTHS; k++)
      if (width_ps * 1e-12 == prop_width_s[k]) return k;
    return -1;
  endfunction

  function automatic bit is_digits(input string text);
    if (text.len() == 0) return 0;
    for (int k = 0; k < text.len(); k++)
      if (text[k] < "0" || text[k] > "9") return 0;
    return 1;
  endfunction

  // Icarus stops $sscanf at a literal after %d, so "<number>_<end>" is split by hand.
  function automatic int underscore(input string text);
    for (int k = 0; k < text.len(); k++)
      if (text[k] == "_") return k;
    return -1;
  endfunction

  function automatic int suffix_number(input string text);
    string digits;
    if (underscore(text) < 1) return -1;
    digits = text.substr(0, underscore(text) - 1);
    if (!is_digits(digits)) return -1;
    return digits.atoi();
  endfunction

  function automatic string suffix_name(input string text);
    return text.substr(underscore(text) + 1, text.len() - 1);
  endfunction

  function automatic bit has_prefix(input string text, input string prefix);
    if (text.len() <= prefix.len()) return 0;
    return text.substr(0, prefix.len() - 1) == prefix;
  endfunction

  function automatic string tail(input string text, input string prefix);
    return text.substr(prefix.len(), text.len() - 1);
  endfunction

  function automatic bit set_number(input string key, input real value);
    int number, index, width;
    string name;
    if (key == "f_ref_hz") f_ref_hz = value;
    else if (key == "vint_low_v") vint_v[0] = value;
    else if (key == "vint_mid_v") vint_v[1] = value;
    else if (key == "vint_high_v") vint_v[2] = value;
    else if (key == "vmid_v") vmid_v = value;
    else if (key == "prop_code_measured") prop_code_measured = value;
    else if (key == "cint_f") cint_f = value;
    else if (key == "replica_pole_hz") replica_pole_hz = value;
    else if (key == "vring_pole_hz") vring_pole_hz = value;
    else if (key == "reset_width_s") reset_width_s = value;
    else if (key == "kvdd_per_v") kvdd_per_v = value;
    else if (key == "lock_window_s") lock_window_s = value;
    else if (key == "vlow_threshold_v") vlow_threshold_v = value;
    else if (key == "vhigh_threshold_v") vhigh_threshold_v = value;
    else if (key == "monitor_offset_deg") monitor_offset_deg = value;
    else if (key == "monitor_offset_pct") monitor_offset_pct = value;
    else if (key == "dcc_step_pct") dcc_step_pct = value;
    else if (key == "dcc_range_pct") dcc_range_pct = value;
    else if (has_prefix(key, "ring_freq_hz_")) begin
      number = suffix_number(tail(key, "ring_freq_hz_"));
      name = suffix_name(tail(key, "ring_freq_hz_"));
      index = end_index(name);
      if (number < 0 || number >= BANDS || index < 0) return 0;
      ring_freq_hz[number][index] = value;
    end else if (has_prefix(key, "prop_gain_up_") || has_prefix(key, "prop_gain_dn_")) begin
      number = suffix_number(tail(key, "prop_gain_up_"));
      name = suffix_name(tail(key, "prop_gain_up_"));
      width = number < 0 ? -1 : width_index(number);
      index = end_index(name);
      if (width < 0 || index == 1 || index < 0) return 0;
      if (has_prefix(key, "prop_gain_up_")) prop_gain_up[width][index / 2] = value;
      else prop_gain_dn[width][index / 2] = value;
    end else if (has_prefix(key, "prop_scale_")) begin
      name = tail(key, "prop_scale_");
      if (!is_digits(name)) return 0;
      number = name.atoi();
      if (number < N_LOW || number > N_HIGH) return 0;
      prop_scale[number] = value;
    end else if (has_prefix(key, "int_up_a_")) begin
      index = end_index(tail(key, "int_up_a_"));
      if (index < 0) return 0;
      int_up_a[index] = value;
    end else if (has_prefix(key, "int_dn_a_")) begin
      index = end_index(tail(key, "int_dn_a_"));
      if (index < 0) return 0;
      int_dn_a[index] = value;
    end else return 0;
    return 1;
  endfunction

  function automatic int count_unset(input real value, input string key);
    if (value != UNSET) return 0;
    $display("bocquad_model_params: key %s missing", key);
    return 1;
  endfunction

  function automatic int check_complete();
    int missing;
    missing = 0;
    if (corner == "") missing += count_unset(UNSET, "corner");
    missing += count_unset(f_ref_hz, "f_ref_hz");
    missing += count_unset(vint_v[0], "vint_low_v");
    missing += count_unset(vint_v[1], "vint_mid_v");
    missing += count_unset(vint_v[2], "vint_high_v");
    missing += count_unset(vmid_v, "vmid_v");
    for (int band = 0; band < BANDS; band++)
      for (int k = 0; k < 3; k++)
        missing += count_unset(ring_freq_hz[band][k],
                               $sformatf("ring_freq_hz_%0d_%s", band, k == 0 ? "low" : k == 1 ? "mid" : "high"));
    for (int w = 0; w < WIDTHS; w++)
      for (int k = 0; k < 2; k++) begin
        missing += count_unset(prop_gain_up[w][k], $sformatf("prop_gain_up_%0.0f_%s",
                                                             prop_width_s[w] * 1e12, k ? "high" : "low"));
        missing += count_unset(prop_gain_dn[w][k], $sformatf("prop_gain_dn_%0.0f_%s",
                                                             prop_width_s[w] * 1e12, k ? "high" : "low"));
      end
    missing += count_unset(prop_code_measured, "prop_code_measured");
    for (int n = N_LOW; n <= N_HIGH; n++)
      missing += count_unset(prop_scale[n], $sformatf("prop_scale_%0d", n));
    for (int k = 0; k < 3; k++) begin
      missing += count_unset(int_up_a[k], {"int_up_a_", k == 0 ? "low" : k == 1 ? "mid" : "high"});
      missing += count_unset(int_dn_a[k], {"int_dn_a_", k == 0 ? "low" : k == 1 ? "mid" : "high"});
    end
    missing += count_unset(cint_f, "cint_f");
    missing += count_unset(replica_pole_hz, "replica_pole_hz");
    missing += count_unset(vring_pole_hz, "vring_pole_hz");
    missing += count_unset(reset_width_s, "reset_width_s");
    missing += count_unset(kvdd_per_v, "kvdd_per_v");
    missing += count_unset(lock_window_s, "lock_window_s");
    missing += count_unset(vlow_threshold_v, "vlow_threshold_v");
    missing += count_unset(vhigh_threshold_v, "vhigh_threshold_v");
    missing += count_unset(monitor_offset_deg, "monitor_offset_deg");
    missing += count_unset(monitor_offset_pct, "monitor_offset_pct");
    missing += count_unset(dcc_step_pct, "dcc_step_pct");
    missing += count_unset(dcc_range_pct, "dcc_range_pct");
    return missing;
  endfunction

  // FILE READING
  // Returns the count of problems: unreadable file, malformed or unknown
  // lines, missing keys. Every problem is printed.

  function automatic int load(input string path);
    int handle, fields, problems, line_number;
    string line, key, text, extra;
    real value;

    for (int band = 0; band < BANDS; band++)
      for (int k = 0; k < 3; k++) ring_freq_hz[band][k] = UNSET;
    for (int w = 0; w < WIDTHS; w++)
      for (int k = 0; k < 2; k++) begin
        prop_gain_up[w][k] = UNSET;
        prop_gain_dn[w][k] = UNSET;
      end
    for (int n = N_LOW; n <= N_HIGH; n++) prop_scale[n] = UNSET;

    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("bocquad_model_params: cannot open %s", path);
      return 1;
    end
    problems = 0;
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      key = "";
      text = "";
      extra = "";
      // The fields are counted here, since $sscanf in Verilator returns -1 on a short line.
      void'($sscanf(line, "%s %s %s", key, text, extra));
      if (key.len() == 0 || key[0] == "#") continue;
      fields = 1 + (text.len() > 0) + (extra.len() > 0 && extra[0] != "#");
      if (fields != 2) begin
        $display("bocquad_model_params: %s:%0d is not 'name value'", path, line_number);
        problems++;
        continue;
      end
      if (key == "corner") begin
        corner = text;
        continue;
      end
      if ($sscanf(text, "%g", value) != 1) begin
        $display("bocquad_model_params: %s:%0d value of %s is not a number", path, line_number, key);
        problems++;
        continue;
      end
      if (!set_number(key, value)) begin
        $display("bocquad_model_params: %s:%0d unknown key %s", path, line_number, key);
        problems++;
      end
    end
    $fclose(handle);
    problems += check_complete();
    loaded = problems == 0;
    return problems;
  endfunction

  // TABLES

  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // Piecewise linear through the three vint points, extended with the end slopes.
  function automatic real across_vint(input real at_low, input real at_mid, input real at_high,
                                      input real vint);
    if (vint <= vint_v[1])
      return at_mid + (at_mid - at_low) * (vint - vint_v[1]) / (vint_v[1] - vint_v[0]);
    return at_mid + (at_high - at_mid) * (vint - vint_v[1]) / (vint_v[2] - vint_v[1]);
  endfunction

  // Extrapolation stops 0.15 V beyond the usable range, where the tail leaves saturation.
  function automatic real ring_frequency(input int band, input real vint);
    real v;
    v = clip(vint, vint_v[0] - 0.15, vint_v[2] + 0.15);
    return across_vint(ring_freq_hz[band][0], ring_freq_hz[band][1], ring_freq_hz[band][2], v);
  endfunction

  function automatic real integral_current(input bit up, input real vint);
    real v;
    v = clip(vint, vint_v[0], vint_v[2]);
    if (up) return across_vint(int_up_a[0], int_up_a[1], int_up_a[2], v);
    return across_vint(int_dn_a[0], int_dn_a[1], int_dn_a[2], v);
  endfunction

  // N outside 10 to 16 never reaches the divider, so the nearest scale stands in.
  function automatic real prop_scale_at(input int n);
    return prop_scale[n < N_LOW ? N_LOW : n > N_HIGH ? N_HIGH : n];
  endfunction

  // Fraction of the pulse width, linear in width between the table points and
  // held at the ends, then linear in vint between the two measured ends.
  function automatic real prop_gain(input bit up, input real width_s, input real vint);
    real at_end [0:1];
    real w, fraction, position;
    int k;
    w = clip(width_s, prop_width_s[0], prop_width_s[WIDTHS-1]);
    for (int e = 0; e < 2; e++) begin
      k = 0;
      while (k < WIDTHS - 2 && w > prop_width_s[k + 1]) k++;
      fraction = (w - prop_width_s[k]) / (prop_width_s[k + 1] - prop_width_s[k]);
      if (up) at_end[e] = prop_gain_up[k][e] + fraction * (prop_gain_up[k + 1][e] - prop_gain_up[k][e]);
      else at_end[e] = prop_gain_dn[k][e] + fraction * (prop_gain_dn[k + 1][e] - prop_gain_dn[k][e]);
    end
    position = clip((vint - vint_v[0]) / (vint_v[2] - vint_v[0]), 0.0, 1.0);
    return at_end[0] + position * (at_end[1] - at_end[0]);
  endfunction

endpackage
