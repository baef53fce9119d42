// pll_params: the model's parameter file (interfaces, section 5) and the two equations that every block shares.
//
// The file is plain text, one `key value` pair a line, SI units, `#` starts a comment. read() stops the run with
// $fatal when the file is missing, a line does not hold exactly one key and one value, a key is unknown, given
// twice or missing, a value does not parse as a number, or a value lies outside the plausible range below.
// The values live in this package, so every block reads them by name (pll_params::tref_s, ...).
`timescale 1ps/1fs
package pll_params;

  real tref_s, vdd_v, refbuf_delay_s, pfd_reset_s;
  real cp_iup_a, cp_idn_a, cp_zero_vlo_s, cp_zero_vmid_s, cp_zero_vhi_s, cp_slope_per_v, cp_leak_a;
  real cp_knee_s, cp_iup_far_a, cp_idn_far_a;
  real lpf_r_ohm, lpf_c1_f, lpf_c2_f;
  real vco_l_h, vco_c0_f, vco_ccb_lsb_f, vco_ccb_msb_f, vco_cfb_f, vco_cv1_f_per_v, vco_cv2_f_per_v2, vco_start_s;
  real vco_fb_slew_s;
  real div_first_cycles, div_latency_s;
  real cmp_vlo_v, cmp_vhi_v, lockdet_win_lead_s, lockdet_win_lag_s, bias_start_s;

  bit loaded = 0;   // set once read() has checked every key; each block waits for it

  localparam real PI = 3.14159265358979323846;
  localparam real INF = 1.0e30;   // "no event pending"

  // Every key, with the plausible range of its value (a value outside stops the run).
  localparam int NKEYS = 33;
  localparam string KEYS[NKEYS] = '{
    "tref_s", "vdd_v", "refbuf_delay_s", "pfd_reset_s",
    "cp_iup_a", "cp_idn_a", "cp_zero_vlo_s", "cp_zero_vmid_s", "cp_zero_vhi_s", "cp_slope_per_v", "cp_leak_a",
    "lpf_r_ohm", "lpf_c1_f", "lpf_c2_f",
    "vco_l_h", "vco_c0_f", "vco_ccb_lsb_f", "vco_ccb_msb_f", "vco_cfb_f", "vco_cv1_f_per_v", "vco_cv2_f_per_v2",
    "vco_start_s", "div_first_cycles", "div_latency_s", "cmp_vlo_v", "cmp_vhi_v",
    "lockdet_win_lead_s", "lockdet_win_lag_s", "bias_start_s", "vco_fb_slew_s",
    "cp_knee_s", "cp_iup_far_a", "cp_idn_far_a"};
  localparam real LO[NKEYS] = '{
    1e-9, 0.9, 0.0, 20e-12,
    50e-6, 50e-6, -100e-12, -100e-12, -100e-12, -2.0, -1e-6,
    1e3, 1e-12, 1e-14,
    0.1e-9, 0.1e-12, 0.0, 0.0, 0.0, -2e-12, -2e-12,
    0.0, 1.0, -2e-9, 0.0, 0.0,
    5e-12, 5e-12, 0.0, 0.0,
    5e-12, 50e-6, 50e-6};
  localparam real HI[NKEYS] = '{
    100e-9, 1.5, 3e-9, 1e-9,
    2e-3, 2e-3, 100e-12, 100e-12, 100e-12, 2.0, 1e-6,
    1e5, 1e-9, 1e-11,
    10e-9, 10e-12, 1e-12, 1e-11, 1e-13, 0.0, 2e-12,
    1e-6, 32.0, 3e-9, 1.5, 1.5,
    200e-12, 200e-12, 5e-6, 50e-6,
    200e-12, 2e-3, 2e-3};

  // A number: optional sign, digits with at most one point (at least one digit), optional exponent.
  function automatic bit is_number(string s);
    int i = 0, n = s.len(), digits = 0;
    if (n == 0) return 0;
    if (s[i] == "+" || s[i] == "-") i++;
    while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      int edigits = 0;
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; edigits++; end
      if (edigits == 0) return 0;
    end
    return i == n;
  endfunction

  // The whitespace-separated words of a line, comment removed.
  function automatic void words(string line, output string w[$]);
    string cur = "";
    w.delete();
    for (int i = 0; i < line.len(); i++) begin
      byte c = line[i];
      if (c == "#") break;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (cur.len() > 0) w.push_back(cur);
        cur = "";
      end else cur = {cur, string'(c)};
    end
    if (cur.len() > 0) w.push_back(cur);
  endfunction

  function automatic int key_index(string key);
    for (int k = 0; k < NKEYS; k++) if (KEYS[k] == key) return k;
    return -1;
  endfunction

  function automatic bit small_zero(real zero);
    return zero < 0.5 * pfd_reset_s && -zero < 0.5 * pfd_reset_s;
  endfunction

  task automatic read(string path);
    int fd, lineno = 0, k;
    string line, w[$];
    real value[NKEYS];
    bit seen[NKEYS];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pll_params: cannot open the parameter file '%s'", path);
    foreach (seen[i]) seen[i] = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      lineno++;
      words(line, w);
      if (w.size() == 0) continue;
      if (w.size() != 2) $fatal(1, "pll_params: %s:%0d: expected 'key value', found %0d words", path, lineno, w.size());
      k = key_index(w[0]);
      if (k < 0) $fatal(1, "pll_params: %s:%0d: unknown key '%s'", path, lineno, w[0]);
      if (seen[k]) $fatal(1, "pll_params: %s:%0d: key '%s' given twice", path, lineno, w[0]);
      if (!is_number(w[1])) $fatal(1, "pll_params: %s:%0d: value '%s' of %s is not a number", path, lineno, w[1], w[0]);
      value[k] = w[1].atoreal();
      if (value[k] < LO[k] || value[k] > HI[k])
        $fatal(1, "pll_params: %s:%0d: %s = %g outside its plausible range %g .. %g", path, lineno, w[0], value[k], LO[k], HI[k]);
      seen[k] = 1;
    end
    $fclose(fd);
    for (int i = 0; i < NKEYS; i++) if (!seen[i]) $fatal(1, "pll_params: %s: key '%s' is missing", path, KEYS[i]);
    tref_s = value[0]; vdd_v = value[1]; refbuf_delay_s = value[2]; pfd_reset_s = value[3];
    cp_iup_a = value[4]; cp_idn_a = value[5]; cp_zero_vlo_s = value[6]; cp_zero_vmid_s = value[7];
    cp_zero_vhi_s = value[8]; cp_slope_per_v = value[9]; cp_leak_a = value[10];
    lpf_r_ohm = value[11]; lpf_c1_f = value[12]; lpf_c2_f = value[13];
    vco_l_h = value[14]; vco_c0_f = value[15]; vco_ccb_lsb_f = value[16]; vco_ccb_msb_f = value[17];
    vco_cfb_f = value[18]; vco_cv1_f_per_v = value[19]; vco_cv2_f_per_v2 = value[20]; vco_start_s = value[21];
    div_first_cycles = value[22]; div_latency_s = value[23]; cmp_vlo_v = value[24]; cmp_vhi_v = value[25];
    lockdet_win_lead_s = value[26]; lockdet_win_lag_s = value[27]; bias_start_s = value[28];
    vco_fb_slew_s = value[29];
    cp_knee_s = value[30]; cp_iup_far_a = value[31]; cp_idn_far_a = value[32];
    // Relations between keys.
    if (div_first_cycles != $floor(div_first_cycles))
      $fatal(1, "pll_params: div_first_cycles = %g is not a whole number of cycles", div_first_cycles);
    if (!(cmp_vlo_v < 0.5 * vdd_v && 0.5 * vdd_v < cmp_vhi_v && cmp_vhi_v < vdd_v))
      $fatal(1, "pll_params: the comparators' thresholds %g, %g V do not bracket VMID inside 0..vdd", cmp_vlo_v, cmp_vhi_v);
    if (!(vco_cv1_f_per_v < 0.0))
      $fatal(1, "pll_params: vco_cv1_f_per_v = %g: the frequency must rise with VCTRL (capacitance falls)", vco_cv1_f_per_v);
    // pll_pfd delays one output's rise by the pump's zero: that output must rise well before the reset clears it
    if (!(small_zero(cp_zero_vlo_s) && small_zero(cp_zero_vmid_s) && small_zero(cp_zero_vhi_s)))
      $fatal(1, "pll_params: the pump's zero (%g, %g, %g s at VLO, VMID, VHI) is not small against the PFD's reset pulse %g s",
             cp_zero_vlo_s, cp_zero_vmid_s, cp_zero_vhi_s, pfd_reset_s);
    if (refbuf_delay_s >= 0.5 * tref_s) $fatal(1, "pll_params: refbuf_delay_s is half a reference period or more");
    if (div_latency_s + 16.0 / 6.0e9 < 0.0) $fatal(1, "pll_params: div_latency_s = %g s is implausibly negative", div_latency_s);
    loaded = 1;
  endtask

  // VMID, the pump's precharge level and the centre of the comparators' window.
  function automatic real vmid_v();
    return 0.5 * vdd_v;
  endfunction

  // Time in seconds. Blocks keep their event times as exact reals; a wait reaches them to the femtosecond.
  // ($realtime goes through a variable first: Verilator 5.046 evaluates `$realtime * 1e-12` to 0.1 ps only.)
  function automatic real now_s();
    real ps;
    ps = $realtime;
    return ps * 1e-12;
  endfunction

  // The delay, in this package's time unit (ps), from now to the absolute time t (s); never negative, and at most
  // MAX_WAIT_S (a block with nothing pending wakes then and looks again).
  localparam real MAX_WAIT_S = 1e-3;
  function automatic real delay_to(real t);
    real d = (t - now_s()) * 1e12;
    if (d > MAX_WAIT_S * 1e12) d = MAX_WAIT_S * 1e12;
    return d > 0.0 ? d : 0.0;
  endfunction

endpackage
