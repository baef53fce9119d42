// pll_bench: scenarios run on pll_model in Verilator, chosen by plusargs. Each prints `name = value` lines and,
// with +edges=FILE, writes one line per PFD pair: "ref_time_s pfd_error_s cpen" (header line "# ...").
//
//   +params=FILE          the parameter file (required, read by pll_model)
//   +scenario=cold        ENA rises at time 0; the logic searches and locks. Prints cold_lock_us.
//   +scenario=relock      cold start to lock, settle, optionally move VCTRL near a window edge (+relock_case=vlo
//                         or vhi, by a slow ramp of vco_df_hz) or past VHI until the logic steps a fine cell
//                         (+relock_case=fine; HOLD is written +step_hold_us (1) after the step, and the logic
//                         holds once the wait after the step has run out), then HOLD for +hold_us (10) through
//                         the register bus with the pump's leakage, release HOLD; with +div_offset_s the first
//                         DIV edge after the release comes that much early (< 0) or late (> 0) against its
//                         reference edge (the reference moves by -div_offset_s once the dividers are released
//                         with the pump on).
//                         Prints relock_us (fine: also step_to_hold_write_us and hold_write_to_hold_us).
//   +scenario=step        no logic (+nologic): codes preset at the band of 5.000 GHz (FB mid-code, ICP +icp=2),
//                         C1 and VCTRL preset +preset_mv (0) below the tank equation's 5.000 GHz point, DIVRST
//                         released 100 ps after a REFCK edge and the reference moved so that the first DIV edge
//                         lags its reference edge by +start_ps (120; negative: DIV leads); runs +cycles (90)
//                         reference cycles.
//   +scenario=unit        (+nologic) checks of the blocks against independent answers: the filter's exact step
//                         against Runge-Kutta, the charge of known UP and DN pulses, the first DIV edge at a fixed
//                         and at a ramping VCTRL against a trapezoid integration, the rail against a clamped
//                         small-step integration, the charge of PFD pairs against the pump's line. Prints
//                         unit_pass = 1, or fails.
//   (the fine cells slew over the parameter vco_fb_slew_s: see pll_vco_div)
//
// Lock (specification): PFD error within +-50 ps for 32 consecutive reference cycles. Counted here on the exact
// PFD errors of pairs made while the pump is enabled (CPEN = 1, PRE = 0); a reference cycle with no pair, or a
// pair with the pump off, restarts the count. The lock time is the later edge of the 32nd pair of the run that is
// still unbroken once the logic has held LOCK for 64 reference cycles (a lock lost and regained counts from the
// run that lasted; lock_runs says how many runs reached 32).
// Every wait is bounded by a count of reference cycles; a scenario that does not reach its state prints
// "error: ..." and stops with $fatal, printing no figure of that state.
`timescale 1ps/1fs
module pll_bench;
  import pll_params::*;

  localparam real LOCK_WINDOW_S = 50e-12;
  localparam int  LOCK_CYCLES = 32;
  localparam real F_TARGET = 5.0e9;

  logic       ena = 0, porb = 0, ref_run = 1, cnt_drop = 0, we = 0;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0;
  real        ref_shift_s = 0.0, vco_df_hz = 0.0;
  logic [7:0] rdata;
  logic       lock, calfail;
  real        vctrl_v, fvco_hz, pfd_err_s;

  pll_model dut (.ena, .porb, .ref_run, .ref_shift_s, .vco_df_hz, .cnt_drop, .addr, .wdata, .we, .rdata,
                 .lock, .calfail, .vctrl_v, .fvco_hz, .pfd_err_s);

  // ---- per-pair record and the lock criterion ------------------------------------------------------------
  int    fd_edges = 0;
  real   arm_t = 0.0;          // pairs with a reference edge before this are not counted
  real   last_ref_t = -1.0;
  int    run_len = 0;
  real   lock_t = -1.0;        // when the present unbroken in-window run reached 32 pairs; -1 while it has not
  int    n_locks = 0;          // runs that reached 32 pairs since arming (more than 1: lock was lost and regained)
  int    n_pairs = 0;          // pairs counted since arming
  real   first_err = 0.0;      // the first pair made with the pump enabled, since arming
  bit    have_first = 0;
  real   errs[$];              // errors since arming (for the step scenario's figures)
  real   worst_after = 0.0;    // largest |error| after lock_t

  always @(dut.pair_n) if (dut.pair_n > 0) begin
    real t_ref, e;
    logic closed;
    t_ref = dut.pair_ref_t; e = dut.pair_err_s; closed = dut.cpen && !dut.pre;
    if (fd_edges != 0) $fdisplay(fd_edges, "%.15e %.6e %0d", t_ref, e, closed);
    if (t_ref >= arm_t) begin
      if (closed && !have_first) begin first_err = e; have_first = 1; end
      n_pairs++;
      errs.push_back(e);
      if (last_ref_t >= 0.0 && t_ref - last_ref_t > 1.5 * tref_s) run_len = 0;
      if (closed && e <= LOCK_WINDOW_S && e >= -LOCK_WINDOW_S) run_len++;
      else run_len = 0;
      if (run_len == 0) lock_t = -1.0;
      if (run_len == LOCK_CYCLES) begin
        lock_t = e > 0.0 ? t_ref + e : t_ref;
        n_locks++;
        worst_after = 0.0;
      end
      if (run_len > LOCK_CYCLES && (e < 0 ? -e : e) > worst_after) worst_after = e < 0 ? -e : e;
      last_ref_t = t_ref;
    end
  end

  task automatic arm(real t);
    arm_t = t; last_ref_t = -1.0; run_len = 0; lock_t = -1.0; n_pairs = 0; errs.delete(); worst_after = 0.0;
    n_locks = 0; logic_lock_t = -1.0; have_first = 0;
  endtask

  // The logic's LOCK output: the first time it rises after arming.
  real logic_lock_t = -1.0;
  initial forever begin
    @(posedge lock);
    if (now_s() >= arm_t) logic_lock_t = now_s();
  end

`ifdef PLL_TRACE
  always @(dut.u_ctrl.state)
    $display("trace: %.4f us state %0d cb %0d fb %b cpen %b pre %b divrst %b vctrl %.4f f %.6e", now_s() * 1e6,
             dut.u_ctrl.state, dut.cb, dut.fb, dut.cpen, dut.pre, dut.divrst, vctrl_v, fvco_hz);
`endif

  // the last change of the fine code: seen on CLKSYS's falling edge, made on the rising edge one reference period
  // (half a CLKSYS period) before; an event control on dut.fb never woke in this Verilator build
  real fb_change_t = -1.0;
  logic [6:0] fb_seen = 7'b0000111;
  always @(negedge dut.clksys) if (dut.fb != fb_seen) begin
    fb_seen = dut.fb;
    fb_change_t = now_s() - tref_s;
  end

  // ---- helpers ----------------------------------------------------------------------------------------------
  task automatic cycles(int n);
    repeat (n) @(posedge dut.refck);
  endtask

  task automatic fail(string msg);
    $display("error: %s", msg);
    $fatal(1, "pll_bench: %s", msg);
  endtask

  // One register write, synchronous to CLKSYS; t_write is the rising edge that takes it.
  real t_write = 0.0;
  task automatic reg_write(logic [3:0] a, logic [7:0] d);
    @(negedge dut.clksys);
    addr = a; wdata = d; we = 1;
    @(posedge dut.clksys);
    t_write = now_s();
    @(negedge dut.clksys);
    we = 0;
  endtask

  task automatic fig(string name, real value);
    $display("%s = %.10g", name, value);
  endtask

  // Wait, bounded by reference cycles, until the logic has held LOCK for HOLD_CYCLES reference cycles, and
  // return 1 when the lock criterion then holds on an unbroken run: lock_t is when that run reached 32 pairs.
  localparam int HOLD_CYCLES = 64;
  task automatic wait_lock(int max_cycles, output bit ok);
    int n = 0, held = 0;
    while (held < HOLD_CYCLES && n < max_cycles) begin
      cycles(1); n++;
      held = lock ? held + 1 : 0;
      if (calfail) fail($sformatf("the logic reported CALFAIL at %.3f us", now_s() * 1e6));
    end
    ok = held >= HOLD_CYCLES && lock_t >= 0.0;
  endtask

  function automatic real f_tank(logic [4:0] cb, logic [6:0] fb, real v);
    return pll_vco_eq::freq(cb, fb, v, vco_df_hz);
  endfunction

  // VCTRL at which the tank gives f at the codes (bisection over the supply; -1 when not bracketed).
  function automatic real v_for(logic [4:0] cb, logic [6:0] fb, real f);
    real lo = 0.02 * vdd_v, hi = 0.98 * vdd_v, mid;
    if (f_tank(cb, fb, lo) > f || f_tank(cb, fb, hi) < f) return -1.0;
    for (int k = 0; k < 200; k++) begin
      mid = 0.5 * (lo + hi);
      if (f_tank(cb, fb, mid) < f) lo = mid; else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  function automatic real vc1_now();
    return pll_lpf_eq::v1_at(dut.seg_t, dut.seg_v, dut.seg_v1, dut.seg_i, dut.seg_rail, now_s());
  endfunction

  task automatic common_figures();
    fig("band_code", dut.cb);
    fig("fb_cells", $countones(dut.fb));
    fig("icp_code", dut.icp);
    fig("vctrl_v", vctrl_v);
    fig("vctrl_rail_events", dut.rail_events);
    fig("calfail", calfail);
  endtask

  // ---- scenarios ------------------------------------------------------------------------------------------------
  task automatic power_up();
    // ENA at time 0; PORB released after 10 ns (the logic's reset: asynchronous assert, synchronous release)
    ena = 1;
    #10000;
    porb = 1;
  endtask

  task automatic scenario_cold();
    int max_cycles = 3125;     // 20 us
    bit ok;
    void'($value$plusargs("max_cycles=%d", max_cycles));
    arm(0.0);
    power_up();
    wait_lock(max_cycles, ok);
    if (!ok) fail($sformatf("no lock held within %0d reference cycles (%.1f us)", max_cycles, max_cycles * tref_s * 1e6));
    fig("cold_lock_us", lock_t * 1e6);
    fig("logic_lock_us", logic_lock_t * 1e6);
    fig("lock_runs", n_locks);
    fig("post_lock_worst_ps", worst_after * 1e12);
    common_figures();
  endtask

  task automatic scenario_relock();
    string rcase = "plain";
    real hold_us = 10.0, div_offset_s = 0.0, margin_v = 0.03, v_target = -1.0, v_lock, df, t_rel;
    real step_hold_us = 1.0, t_step = -1.0;
    int  max_cycles = 3125, relock_max = 1000, settle_cycles = 300, ramp_steps = 200;
    bit  ok;
    void'($value$plusargs("relock_case=%s", rcase));
    void'($value$plusargs("step_hold_us=%f", step_hold_us));
    void'($value$plusargs("hold_us=%f", hold_us));
    void'($value$plusargs("div_offset_s=%f", div_offset_s));
    void'($value$plusargs("edge_margin_v=%f", margin_v));
    arm(0.0);
    power_up();
    wait_lock(max_cycles, ok);
    if (!ok) fail("the cold start before the hold did not lock");
    cycles(settle_cycles);
    if (rcase == "vlo" || rcase == "vhi" || rcase == "fine") begin
      // a lock outside the comparators' window is followed by a fine step, and the fine cell slews for several us:
      // let VCTRL come to rest before the ramp's offset is worked out from the codes
      for (int n = 0; n < 2000 && (vctrl_v > cmp_vhi_v || vctrl_v < cmp_vlo_v); n++) cycles(1);
      if (vctrl_v > cmp_vhi_v || vctrl_v < cmp_vlo_v) fail("VCTRL stayed outside the comparators' window after lock");
      begin
        real v_was;
        int  rounds = 0;
        do begin
          v_was = vctrl_v;
          cycles(100);
          rounds++;
        end while ((vctrl_v - v_was > 0.5e-3 || v_was - vctrl_v > 0.5e-3) && rounds < 40);
        if (rounds >= 40) fail("VCTRL did not come to rest after lock");
      end
      // move the locked VCTRL to just inside the comparators' window edge by a slow ramp of the oscillator's
      // offset (about 1 ps of PFD error a step), then let the loop settle
      v_lock = vctrl_v;
      v_target = rcase == "vlo" ? cmp_vlo_v + margin_v : rcase == "vhi" ? cmp_vhi_v - margin_v : cmp_vhi_v + margin_v;
      df = f_tank(dut.cb, dut.fb, v_lock) - f_tank(dut.cb, dut.fb, v_target);
      if (rcase == "fine") begin
        // past VHI until the logic removes a cell; the ramp stops there and HOLD comes step_hold_us later
        logic [6:0] fb_was;
        fb_was = dut.fb;
        for (int k = 1; k <= 2 * ramp_steps && dut.fb == fb_was; k++) begin
          if (k <= ramp_steps) vco_df_hz = df * k / ramp_steps;
          cycles(4);
        end
        if (dut.fb == fb_was) fail("the logic stepped no fine cell with VCTRL past VHI");
        t_step = fb_change_t;
        while (now_s() < t_step + step_hold_us * 1e-6) cycles(1);
      end else begin
        for (int k = 1; k <= ramp_steps; k++) begin
          vco_df_hz = df * k / ramp_steps;
          cycles(4);
        end
        cycles(settle_cycles);
        if (vctrl_v - v_target > 0.01 || v_target - vctrl_v > 0.01)
          fail($sformatf("VCTRL %.3f V did not settle at %.3f V before the hold", vctrl_v, v_target));
      end
      if (!lock) fail("the logic lost lock while VCTRL moved to the window edge");
    end else if (rcase != "plain") fail($sformatf("unknown relock_case '%s'", rcase));
    fig("vctrl_before_hold_v", vctrl_v);
    fig("vc1_before_hold_v", vc1_now());
    // HOLD: CTRL = EN | HOLD | TRACK
    // the logic enters HOLD once the wait after its last fine step has run out (TWAIT x 64 CLKSYS cycles)
    reg_write(4'h0, 8'h13);
    for (int n = 0; n < 16 + 128 * dut.u_ctrl.r_twait && !dut.divrst; n++) cycles(1);
    if (!dut.divrst) fail("the logic did not hold the dividers in reset after the HOLD write");
    if (rcase == "fine") begin
      fig("step_to_hold_write_us", (t_write - t_step) * 1e6);
      fig("hold_write_to_hold_us", (now_s() - t_write) * 1e6);
    end
    cycles(int'($ceil(hold_us * 1e-6 / tref_s)));
    if (dut.cpen || dut.vcoen) fail("the logic did not enter HOLD (CPEN or VCOEN still high)");
    fig("vc1_after_hold_v", vc1_now());
    // release: CTRL = EN | TRACK
    reg_write(4'h0, 8'h11);
    t_rel = t_write;
    arm(t_rel);
    // the dividers' first edge after the release comes div_offset_s early (< 0) or late (> 0) against its
    // reference edge: once the logic has released DIVRST with the pump on (LOCKWAIT; RELOCK's own pulse of the
    // dividers comes before) and before that edge, a reference period later, the reference moves by
    // -div_offset_s, which the PFD sees as the same offset of DIV
    for (int n = 0; n < 64 && !(dut.cpen && !dut.divrst); n++) @(posedge dut.refck or posedge dut.cpen);
    if (!(dut.cpen && !dut.divrst)) fail("the logic did not release the dividers with the pump on after HOLD");
    ref_shift_s = ref_shift_s - div_offset_s;
    wait_lock(relock_max, ok);
    if (!ok) fail($sformatf("no relock held within %0d reference cycles", relock_max));
    fig("relock_us", (lock_t - t_rel) * 1e6);
    fig("release_us", t_rel * 1e6);
    fig("logic_relock_us", (logic_lock_t - t_rel) * 1e6);
    fig("lock_runs", n_locks);
    fig("relock_start_error_ps", first_err * 1e12);
    fig("post_lock_worst_ps", worst_after * 1e12);
    fig("div_offset_ps", div_offset_s * 1e12);
    common_figures();
  endtask

  task automatic scenario_step();
    real start_ps = 120.0, preset_mv = 0.0, v0, best = 1e30, t_rel, t_div1, t_ref_k, t_goal, shift;
    int  ncyc = 90, icp_code = 2, cb0 = -1, k;
    real e_tail[$];
    real mean = 0.0, worst = 0.0, sx = 0, sy = 0, sxx = 0, sxy = 0, slope;
    void'($value$plusargs("start_ps=%f", start_ps));
    void'($value$plusargs("preset_mv=%f", preset_mv));
    void'($value$plusargs("cycles=%d", ncyc));
    void'($value$plusargs("icp=%d", icp_code));
    if (!dut.nologic) fail("the step scenario needs +nologic (codes from the preset path)");
    if (ncyc < LOCK_CYCLES + 2) fail("+cycles must exceed 33");
    // the band of 5.000 GHz at VMID with the fine bank at mid-code, and the VCTRL of 5.000 GHz in it
    wait (loaded);
    for (int cb = 0; cb < 32; cb++) begin
      real d = f_tank(5'(cb), 7'b0000111, vmid_v()) - F_TARGET;
      if ((d < 0 ? -d : d) < best) begin best = d < 0 ? -d : d; cb0 = cb; end
    end
    v0 = v_for(5'(cb0), 7'b0000111, F_TARGET);
    if (v0 < 0.0) fail($sformatf("band %0d does not reach 5.000 GHz inside the supply", cb0));
    dut.np_cb = 5'(cb0); dut.np_fb = 7'b0000111; dut.np_icp = 3'(icp_code);
    dut.np_divrst = 1; dut.np_pre = 0; dut.np_cpen = 1; dut.np_vcoen = 1;
    power_up();
    // wait for the bias and the oscillator's start, then preset C1 and VCTRL
    wait (dut.bias_ok);
    cycles(int'($ceil(vco_start_s / tref_s)) + 2);
    // C1 and VCTRL below the lock voltage by the fast-mode preset, as the settling run starts
    dut.u_lpf.preset(v0 - preset_mv * 1e-3, v0 - preset_mv * 1e-3);
    cycles(2);
    // release 100 ps after a REFCK edge; the first DIV edge comes div_first_cycles later plus the latency
    @(posedge dut.refck);
    t_ref_k = dut.refck_t;
    #100;
    dut.np_divrst = 0;
    t_rel = now_s();
    // the oscillator runs at the preset's frequency until the first DIV edge
    t_div1 = t_rel + div_first_cycles / f_tank(5'(cb0), 7'b0000111, v0 - preset_mv * 1e-3) + div_latency_s;
    // move the reference so that its edge nearest the first DIV edge comes start_ps before it
    k = int'($floor((t_div1 - start_ps * 1e-12 - t_ref_k) / tref_s + 0.5));
    if (k < 1) k = 1;
    t_goal = t_div1 - start_ps * 1e-12;
    shift = t_goal - (t_ref_k + k * tref_s);
    if (shift >= 0.5 * tref_s || shift <= -0.5 * tref_s) fail("the reference would move by half a period or more");
    ref_shift_s = ref_shift_s + shift;
    arm(t_goal - 0.25 * tref_s);
    cycles(ncyc + k);
    if (n_pairs < ncyc) fail($sformatf("%0d PFD pairs after the release, %0d expected", n_pairs, ncyc));
    if (first_err * 1e12 - start_ps > 1.0 || start_ps - first_err * 1e12 > 1.0)
      fail($sformatf("the first pair's error %.2f ps is not the intended start error %.2f ps", first_err * 1e12, start_ps));
    // figures of the settling run: start error, worst and mean over the last 32, drift (LSQ slope x R C1)
    for (int j = n_pairs - LOCK_CYCLES; j < n_pairs; j++) e_tail.push_back(errs[j]);
    foreach (e_tail[j]) begin
      real a = e_tail[j] < 0 ? -e_tail[j] : e_tail[j];
      if (a > worst) worst = a;
      mean += e_tail[j] / LOCK_CYCLES;
      sx += j; sy += e_tail[j]; sxx += j * j; sxy += j * e_tail[j];
    end
    slope = (LOCK_CYCLES * sxy - sx * sy) / (LOCK_CYCLES * sxx - sx * sx);   // s per reference cycle
    fig("start_error_ps", first_err * 1e12);
    fig("settle_error_ps", worst * 1e12);
    fig("settle_mean_error_ps", mean * 1e12);
    fig("drift_ps", (slope < 0 ? -slope : slope) / tref_s * lpf_r_ohm * lpf_c1_f * 1e12);
    fig("pairs", n_pairs);
    fig("vctrl_5ghz_v", v0);
    common_figures();
  endtask

  // ---- unit checks of the blocks (+scenario=unit, with +nologic) -----------------------------------------------
  // The filter's exact step against a fourth-order Runge-Kutta integration of its two equations.
  function automatic real lpf_rk4_error(real i, real t_end);
    real v = vmid_v() + 0.05, v1 = vmid_v() - 0.02, h = t_end / 20000.0, ve, v1e, worst = 0.0;
    real k1, k2, k3, k4, l1, l2, l3, l4;
    for (int n = 1; n <= 20000; n++) begin
      k1 = (i - (v - v1) / lpf_r_ohm) / lpf_c2_f;                  l1 = (v - v1) / lpf_r_ohm / lpf_c1_f;
      k2 = (i - (v + 0.5*h*k1 - v1 - 0.5*h*l1) / lpf_r_ohm) / lpf_c2_f;  l2 = (v + 0.5*h*k1 - v1 - 0.5*h*l1) / lpf_r_ohm / lpf_c1_f;
      k3 = (i - (v + 0.5*h*k2 - v1 - 0.5*h*l2) / lpf_r_ohm) / lpf_c2_f;  l3 = (v + 0.5*h*k2 - v1 - 0.5*h*l2) / lpf_r_ohm / lpf_c1_f;
      k4 = (i - (v + h*k3 - v1 - h*l3) / lpf_r_ohm) / lpf_c2_f;          l4 = (v + h*k3 - v1 - h*l3) / lpf_r_ohm / lpf_c1_f;
      v += h / 6.0 * (k1 + 2*k2 + 2*k3 + k4);
      v1 += h / 6.0 * (l1 + 2*l2 + 2*l3 + l4);
      pll_lpf_eq::step(vmid_v() + 0.05, vmid_v() - 0.02, i, 0, n * h, ve, v1e);
      if ((ve - v < 0 ? v - ve : ve - v) > worst) worst = ve - v < 0 ? v - ve : ve - v;
      if ((v1e - v1 < 0 ? v1 - v1e : v1e - v1) > worst) worst = v1e - v1 < 0 ? v1 - v1e : v1e - v1;
    end
    return worst;
  endfunction

  // The pump's charge for a branch on alone for w seconds at scale s and gain 1: its near line up to the knee,
  // its far line beyond (up: UP's side, positive; else DN's side, negative).
  function automatic real lone_charge(bit up, real s, real w);
    real near_w = w < cp_knee_s ? w : cp_knee_s;
    real far_w = w > cp_knee_s ? w - cp_knee_s : 0.0;
    return up ? s * (cp_iup_a * near_w + cp_iup_far_a * far_w) : -s * (cp_idn_a * near_w + cp_idn_far_a * far_w);
  endfunction

  // C1's voltage after an UP pulse of t seconds at scale s from V = V1 = v0, by Euler steps of h on the two
  // equations with VCTRL clamped at vdd once it gets there (independent of the filter's rail segments); also the
  // time VCTRL reached vdd. The current is s * cp_iup_a up to the knee and s * cp_iup_far_a after it.
  function automatic real rail_reference(real v0, real s, real t, real h, output real t_rail);
    real v = v0, v1 = v0, dv, dv1, i;
    bit railed = 0;
    t_rail = -1.0;
    for (int n = 0; n < int'(t / h); n++) begin
      i = s * ((n + 0.5) * h < cp_knee_s ? cp_iup_a : cp_iup_far_a);
      dv1 = (v - v1) / lpf_r_ohm / lpf_c1_f;
      dv = railed ? 0.0 : (i - (v - v1) / lpf_r_ohm) / lpf_c2_f;
      v += h * dv; v1 += h * dv1;
      if (!railed && v >= vdd_v) begin v = vdd_v; railed = 1; t_rail = (n + 1) * h; end
    end
    return v1;
  endfunction

  function automatic real charge_now();
    return lpf_c2_f * pll_lpf_eq::v_at(dut.seg_t, dut.seg_v, dut.seg_v1, dut.seg_i, dut.seg_rail, now_s())
         + lpf_c1_f * pll_lpf_eq::v1_at(dut.seg_t, dut.seg_v, dut.seg_v1, dut.seg_i, dut.seg_rail, now_s());
  endfunction

  // One PFD pair of error near e at VCTRL v0 (held until the pair's first edge): as the step scenario, the
  // dividers are released 100 ps after a REFCK edge and the reference moved so that its next edge comes e before
  // the first DIV edge. Returns the charge the pump gave the filter and the pair's error as the PFD saw it.
  task automatic pair_charge(logic [4:0] cb, real v0, real e, output real q, output real e_pair);
    real t_ref_k, t_div1, shift, q0;
    int  n0;
    dut.np_divrst = 1;
    dut.u_lpf.preset(v0, v0);
    cycles(2);
    @(posedge dut.refck);
    t_ref_k = dut.refck_t;
    #100;
    dut.np_divrst = 0;
    t_div1 = now_s() + div_first_cycles / f_tank(cb, dut.np_fb, v0) + div_latency_s;
    if (int'($floor((t_div1 - e - t_ref_k) / tref_s + 0.5)) != 1)
      fail("the first DIV edge after the release does not pair with the next reference edge");
    shift = t_div1 - e - (t_ref_k + tref_s);
    ref_shift_s = ref_shift_s + shift;
    q0 = charge_now();
    n0 = dut.pair_n;
    wait (dut.pair_n != n0);
    #1000;
    q = charge_now() - q0;
    e_pair = dut.pair_err_s;
    dut.np_divrst = 1;
  endtask

  // Cycles of the tank between ta and tb along the filter's present segment, by a fine trapezoid rule
  // (independent of the oscillator's Gauss-Legendre rule).
  function automatic real cycles_trap(logic [4:0] cb, logic [6:0] fb, real ta, real tb);
    real h = (tb - ta) / 20000.0, sum = 0.0, fa, fb_;
    fa = f_tank(cb, fb, pll_lpf_eq::v_at(dut.seg_t, dut.seg_v, dut.seg_v1, dut.seg_i, dut.seg_rail, ta));
    for (int n = 1; n <= 20000; n++) begin
      fb_ = f_tank(cb, fb, pll_lpf_eq::v_at(dut.seg_t, dut.seg_v, dut.seg_v1, dut.seg_i, dut.seg_rail, ta + n * h));
      sum += 0.5 * h * (fa + fb_);
      fa = fb_;
    end
    return sum;
  endfunction

  task automatic scenario_unit();
    real err_lpf, q0, q1, t_up, t_dn, t_rel, t_div, want, err_up, err_dn, err_div, err_ramp, v0, lo, hi;
    logic [4:0] cb0;
    bit ok = 1;
    if (!dut.nologic) fail("the unit scenario needs +nologic");
    // (1) filter: exact step against RK4 over 3 tau with the pump's default current
    err_lpf = lpf_rk4_error(375e-6, 3.0 * pll_lpf_eq::tau_s());
    fig("unit_lpf_rk4_error_uv", err_lpf * 1e6);
    ok &= err_lpf < 1e-6;
    // (2) pump: an UP pulse of known width (beyond the knee) at ICP code 5 (scale 1.5) gives
    // Q = 1.5 * (cp_iup_a * knee + cp_iup_far_a * (width - knee)). The gain's slope and the leakage are set to
    // zero for this check only.
    cp_slope_per_v = 0.0;
    cp_leak_a = 0.0;
    dut.np_vcoen = 0; dut.np_cpen = 1; dut.np_pre = 0; dut.np_divrst = 1; dut.np_icp = 3'd5;
    power_up();
    wait (dut.bias_ok);
    dut.u_lpf.preset(vmid_v(), vmid_v());
    @(posedge dut.refck); #1000; dut.np_divrst = 0;
    q0 = charge_now();
    @(posedge dut.up); t_up = dut.pfd_t;
    #200; dut.np_divrst = 1;
    @(negedge dut.up); t_dn = dut.pfd_t;
    #1000;
    q1 = charge_now();
    want = lone_charge(1, 1.5, t_dn - t_up);
    err_up = (q1 - q0 - want) / want;
    fig("unit_up_width_ps", (t_dn - t_up) * 1e12);
    fig("unit_up_charge_rel_error", err_up);
    // tolerance: the charge of 1 fs of current (events that coincide within the simulator's femtosecond are
    // ordered arbitrarily)
    ok &= (err_up < 0 ? -err_up : err_up) < 1e-15 / (t_dn - t_up);
    // (3) the oscillator and dividers at a constant VCTRL (pump enabled, no pulse yet, reference stopped): the
    // first DIV edge comes div_first_cycles / f + div_latency_s after the release; then a DN pulse of known width.
    cb0 = 5'd15;
    v0 = vmid_v();
    dut.np_cb = cb0; dut.np_fb = 7'b0000111; dut.np_vcoen = 1;
    ref_run = 0;
    #(50000);
    dut.u_lpf.preset(v0, v0);
    #1000;
    dut.np_divrst = 0;
    t_rel = now_s();
    q0 = charge_now();
    @(posedge dut.div); t_div = dut.div_t;
    err_div = t_div - (t_rel + div_first_cycles / f_tank(cb0, 7'b0000111, v0) + div_latency_s);
    fig("unit_div_first_error_fs", err_div * 1e15);
    ok &= (err_div < 0 ? -err_div : err_div) < 1e-15;
    @(posedge dut.dn); t_up = dut.pfd_t;
    #150; dut.np_divrst = 1;
    @(negedge dut.dn); t_dn = dut.pfd_t;
    #1000;
    q1 = charge_now();
    want = lone_charge(0, 1.5, t_dn - t_up);
    err_dn = (q1 - q0 - want) / want;
    fig("unit_dn_width_ps", (t_dn - t_up) * 1e12);
    fig("unit_dn_charge_rel_error", err_dn);
    ok &= (err_dn < 0 ? -err_dn : err_dn) < 1e-15 / (t_dn - t_up);
    // (4) the phase along a moving VCTRL: pump off, a leakage of 1 uA ramps VCTRL; the first DIV edge against a
    // fine trapezoid integration of the tank frequency along the same segment, solved by bisection.
    cp_leak_a = 1e-6;
    dut.np_cpen = 0;
    dut.u_lpf.preset(v0 - 0.05, v0 - 0.05);
    #1000;
    dut.np_divrst = 0;
    t_rel = now_s();
    @(posedge dut.div); t_div = dut.div_t;
    lo = t_rel; hi = t_rel + 2.0 * (t_div - t_rel);
    for (int n = 0; n < 60; n++) begin
      real mid = 0.5 * (lo + hi);
      if (cycles_trap(cb0, 7'b0000111, t_rel, mid) < div_first_cycles) lo = mid; else hi = mid;
    end
    err_ramp = t_div - (0.5 * (lo + hi) + div_latency_s);
    fig("unit_vco_ramp_mv", (pll_lpf_eq::v_at(dut.seg_t, dut.seg_v, dut.seg_v1, dut.seg_i, dut.seg_rail, t_div) - (v0 - 0.05)) * 1e3);
    fig("unit_vco_ramp_error_fs", err_ramp * 1e15);
    ok &= (err_ramp < 0 ? -err_ramp : err_ramp) < 10e-15;
    // (5) the rail: an UP pulse of 3 ns at ICP code 7 drives VCTRL to vdd; C1's voltage at the pulse's end against
    // an independent small-step integration with VCTRL clamped at vdd.
    begin
      real v1_model, v1_ref, t_rail_ref, t_rail_model;
      int  rails0;
      cp_leak_a = 0.0;
      dut.np_vcoen = 0; dut.np_cpen = 1; dut.np_divrst = 1; dut.np_icp = 3'd7;
      ref_run = 1;
      #1000;
      dut.u_lpf.preset(vmid_v(), vmid_v());
      rails0 = dut.rail_events;
      @(posedge dut.refck); #1000; dut.np_divrst = 0;
      @(posedge dut.up); t_up = dut.pfd_t;
      @(dut.seg_rail); t_rail_model = dut.seg_t - t_up;
      #(3000.0 - t_rail_model * 1e12); dut.np_divrst = 1;
      @(negedge dut.up); t_dn = dut.pfd_t;
      v1_model = pll_lpf_eq::v1_at(dut.seg_t, dut.seg_v, dut.seg_v1, dut.seg_i, dut.seg_rail, t_dn);
      v1_ref = rail_reference(vmid_v(), pll_cp::scale(7), t_dn - t_up, 0.01e-12, t_rail_ref);
      fig("unit_rail_entries", dut.rail_events - rails0);
      fig("unit_rail_time_ps", t_rail_model * 1e12);
      fig("unit_rail_time_error_ps", (t_rail_model - t_rail_ref) * 1e12);
      fig("unit_rail_v1_error_uv", (v1_model - v1_ref) * 1e6);
      ok &= dut.rail_events - rails0 == 1;
      ok &= (t_rail_model - t_rail_ref < 0 ? t_rail_ref - t_rail_model : t_rail_model - t_rail_ref) < 0.05e-12;
      ok &= (v1_model - v1_ref < 0 ? v1_ref - v1_model : v1_model - v1_ref) < 20e-6;
    end
    // (6) the pump's line: zero(V) at its three points, between them and beyond; then pairs at a VCTRL between VMID
    // and VHI (so the zero is interpolated, by hand here) 20 ps above the zero (REF first), 20 ps below it (DIV
    // first), half-way from the zero to no error, where DIV comes first but UP is on alone, and the knee and 30 ps
    // more above the zero and below it. Each pair's charge against lone_charge at ICP code 5 for e - zero (UP's
    // side above the zero, DN's below), the gain's slope and the leakage at zero as in (2).
    begin
      real v_pair, z, e, q, want, worst = 0.0;
      real errors[5], shares[6], zeros[6];
      bit  zero_ok = 1;
      shares = '{0.1, 0.35, 0.425, 0.5, 0.65, 0.9};
      zeros = '{cp_zero_vlo_s, cp_zero_vlo_s, 0.5 * (cp_zero_vlo_s + cp_zero_vmid_s), cp_zero_vmid_s, cp_zero_vhi_s,
                cp_zero_vhi_s};
      foreach (shares[n]) begin
        z = pll_cp::zero(shares[n] * vdd_v) - zeros[n];
        zero_ok &= (z < 0 ? -z : z) < 1e-20;
      end
      fig("unit_pump_zero_ok", zero_ok);
      ok &= zero_ok;
      cp_leak_a = 0.0;
      dut.np_cb = cb0; dut.np_fb = 7'b0000111; dut.np_icp = 3'd5; dut.np_cpen = 1; dut.np_vcoen = 1; dut.np_divrst = 1;
      ref_run = 1;
      cycles(int'($ceil(vco_start_s / tref_s)) + 2);
      v_pair = 0.575 * vdd_v;
      z = 0.5 * (cp_zero_vmid_s + cp_zero_vhi_s);
      errors = '{z + 20e-12, z - 20e-12, 0.5 * z, z + cp_knee_s + 30e-12, z - cp_knee_s - 30e-12};
      foreach (errors[n]) begin
        pair_charge(cb0, v_pair, errors[n], q, e);
        want = lone_charge(e > z, pll_cp::scale(5), e > z ? e - z : z - e);
        fig($sformatf("unit_pair%0d_error_ps", n), e * 1e12);
        fig($sformatf("unit_pair%0d_charge_fc", n), q * 1e15);
        fig($sformatf("unit_pair%0d_charge_error_fc", n), (q - want) * 1e15);
        if ((q - want < 0 ? want - q : q - want) > worst) worst = q - want < 0 ? want - q : q - want;
      end
      // tolerance: the charge of 2 fs of current (the femtosecond of each edge)
      ok &= worst < 2e-15 * pll_cp::scale(5) * (cp_iup_a > cp_idn_a ? cp_iup_a : cp_idn_a);
    end
    // (7) a fine cell's slew (the hook set here to 1 us for this check): from 3 to 4 cells, VCTRL held (pump off,
    // no leakage), the oscillator halfway through the slew runs at the tank's frequency for 3.5 cells
    begin
      real f_mid, f_want, slew0;
      slew0 = dut.u_vco.fb_slew_s;
      cp_leak_a = 0.0;
      dut.np_cpen = 0; dut.np_icp = 3'd2; dut.np_vcoen = 1; dut.np_divrst = 0;
      dut.u_lpf.preset(vmid_v(), vmid_v());
      dut.u_vco.fb_slew_s = 1e-6;
      #100000;
      dut.np_fb = 7'b0001111;
      #500000;
      f_mid = fvco_hz;
      f_want = pll_vco_eq::freq_cells(cb0, 3.5, vmid_v(), 0.0);
      #600000;
      fig("unit_fb_slew_mid_error_hz", f_mid - f_want);
      fig("unit_fb_slew_end_error_hz", fvco_hz - f_tank(cb0, 7'b0001111, vmid_v()));
      // fvco_hz is taken at the oscillator's events (every 8 cycles): within 2 ns of the half-way point
      ok &= (f_mid - f_want < 0 ? f_want - f_mid : f_mid - f_want)
            < (f_tank(cb0, 7'b0000111, vmid_v()) - f_tank(cb0, 7'b0001111, vmid_v())) * 2e-9 / 1e-6;
      ok &= (fvco_hz - f_tank(cb0, 7'b0001111, vmid_v())) == 0.0;
      dut.u_vco.fb_slew_s = slew0;
      dut.np_fb = 7'b0000111;
    end
    // (8) the lock detector's window: DIV lagging is judged against lockdet_win_lag_s, leading against
    // lockdet_win_lead_s, both on the error at the PFD's inputs
    begin
      bit w_lag_in, w_lag_out, w_lead_in, w_lead_out;
      w_lag_in   = dut.u_lockdet.in_window(lockdet_win_lag_s - 0.1e-12);
      w_lag_out  = dut.u_lockdet.in_window(lockdet_win_lag_s + 0.1e-12);
      w_lead_in  = dut.u_lockdet.in_window(-lockdet_win_lead_s + 0.1e-12);
      w_lead_out = dut.u_lockdet.in_window(-lockdet_win_lead_s - 0.1e-12);
      fig("unit_lockdet_edges_ok", w_lag_in && !w_lag_out && w_lead_in && !w_lead_out);
      ok &= w_lag_in && !w_lag_out && w_lead_in && !w_lead_out;
    end
    fig("unit_pass", ok);
    if (!ok) fail("a unit check is outside its tolerance");
  endtask

  initial begin
    string scenario, edges;
    scenario = "";
    if ($value$plusargs("edges=%s", edges)) begin
      fd_edges = $fopen(edges, "w");
      if (fd_edges == 0) $fatal(1, "pll_bench: cannot write %s", edges);
      $fdisplay(fd_edges, "# ref_time_s pfd_error_s cpen");
    end
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "pll_bench: no +scenario=cold|relock|step");
    wait (loaded);
    case (scenario)
      "cold":   scenario_cold();
      "relock": scenario_relock();
      "step":   scenario_step();
      "unit":   scenario_unit();
      default:  fail($sformatf("unknown scenario '%s'", scenario));
    endcase
    fig("sim_end_us", now_s() * 1e6);
    if (fd_edges != 0) $fclose(fd_edges);
    $display("done");
    $finish;
  end
endmodule
