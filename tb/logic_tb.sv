// horizonclock: the logic bench. Self-checking; it closes the logic's loops around the real-number model
// (pll_model, which holds one pll_ctrl) and drives only the model's pins and test hooks (interfaces, section 4);
// some checks read the logic's outputs, CLKSYS and the logic's state through the model's hierarchy.
// The register bus is driven on the model's CLKSYS; band frequencies for the range-end cases come from the
// parameter file's tank equation (interfaces, section 5), read by the model at time 0.
//
//   +params=FILE  the model's parameter set (tests/cases/model_typical.params; model_hop.params for case hop)
//   +case=start   power-up, the range ends (CB 0, CB 31), targets that no band brackets (CALFAIL) and RECAL,
//                 reset mid-search, a dropped count and a count lost for good
//   +case=locked  HOLD and RELOCK, the RELOCK strobe, loss of lock (a phase step), loss of reference, register
//                 overrides while locked (ICP, FB, CB), CMPCK's period, LOCKWAIT's time limit (CALFAIL)
//   +case=drift   recentring both ways: the oscillator drifts down, then up, the fine bank follows
//   +case=sat     a drift beyond the fine bank: FB saturated, then loss of lock and a new search
//   +case=slew    TWAIT written 0 while locked (clamped) and a write outside the map; a drift faster than a
//                 cell slews, so the comparators ask again while it slews; HOLD written 1 us after a fine step
//   +case=hop     the SETTLE hop case (a parameter set whose comparator window is narrower than a coarse step,
//                 as at the slow corner)
//   +case=sweep   targets at every band and halfway between bands, a cold start each (make logic-sweep; a
//                 longer run, not in the signoff bench)
// The cases run as separate simulations (the runner starts them two at a time).
//
// Every wait is bounded by a count of 10 ns steps. Each check prints "pass" or "FAIL" with its figures; a case
// that fails is counted and the bench goes on. At the end: failures = N, checks = N.
// A monitor over the whole run counts CLKSYS cycles with LOCK high and a PFD error beyond +-50 ps (the
// specification's definition of locked), except where a case disturbs the loop on purpose (a phase step, a
// stopped reference, a moved band or fine code).
`timescale 1ps/1fs
module logic_tb;
  import pll_params::*;

  localparam real F_TARGET = 5.0e9;
  localparam real LOCK_ERR_S = 50e-12;
  localparam logic [3:0] A_CTRL = 4'h0, A_STATUS = 4'h1, A_FLAGS = 4'h2, A_CB = 4'h3, A_FB = 4'h4,
                         A_ICP = 4'h5, A_TWAIT = 4'h6, A_CNTL = 4'h7, A_CNTH = 4'h8, A_ID = 4'hF;
  localparam logic [7:0] CTRL_RUN = 8'h11;   // EN, TRACK
  localparam logic [3:0] ST_OFF = 4'd0, ST_SEARCH = 4'd2, ST_LOCKED = 4'd5, ST_HOLD = 4'd6, ST_CALFAIL = 4'd8;
  localparam logic [7:0] TWAIT_FLOOR = 8'd12;
  localparam real CLK_US = 0.0128;

  logic       ena = 0, porb = 0, ref_run = 1, cnt_drop = 0, we = 0;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0;
  real        ref_shift_s = 0.0, vco_df_hz = 0.0;
  logic [7:0] rdata;
  logic       lock, calfail;
  real        vctrl_v, fvco_hz, pfd_err_s;

  pll_model dut (.ena, .porb, .ref_run, .ref_shift_s, .vco_df_hz, .cnt_drop, .addr, .wdata, .we, .rdata,
                 .lock, .calfail, .vctrl_v, .fvco_hz, .pfd_err_s);

  int  failures = 0, checks = 0;
  bit  disturb = 1;          // 1 while a case disturbs the loop on purpose (or before the first lock)
  int  bad_locked = 0, locked_cycles = 0;
  real worst_locked = 0.0;

  function automatic real now_us();
    return $realtime * 1e-6;
  endfunction
  function automatic real absr(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // the tank's frequency at VMID with FB at mid-code, from the parameter set (interfaces, section 5)
  function automatic real band_f(int c);
    real cap = vco_c0_f + vco_ccb_lsb_f * (c % 8) + vco_ccb_msb_f * (c / 8) + vco_cfb_f * 3.0;
    return 1.0 / (2.0 * 3.14159265358979323846 * $sqrt(vco_l_h * cap));
  endfunction

  // ---- LOCK against the definition (PFD error within +-50 ps) ----------------------------------------------
  always @(posedge dut.clksys) begin
    if (lock && !disturb) begin
      locked_cycles++;
      if (absr(pfd_err_s) > LOCK_ERR_S) bad_locked++;
      if (absr(pfd_err_s) > worst_locked) worst_locked = absr(pfd_err_s);
    end
  end

  // ---- through a recentring: every clk cycle locked and within +-50 ps, fine steps, comparator requests -----
  bit  watch = 0;
  int  watch_cycles = 0, watch_bad = 0, watch_unlocked = 0, asks_in_slew = 0;
  real watch_worst = 0.0, t_fb = -1.0;
  real steps_us[$];
  always @(posedge dut.clksys) if (watch) begin
    watch_cycles++;
    if (!lock) watch_unlocked++;
    if (absr(pfd_err_s) > LOCK_ERR_S) watch_bad++;
    if (absr(pfd_err_s) > watch_worst) watch_worst = absr(pfd_err_s);
  end
  always @(dut.fb) begin
    t_fb = now_us();
    if (watch) steps_us.push_back(t_fb);
  end
  // ABOVE and BELOW change on CMPCK's rising edge: read them on its falling edge
  always @(negedge dut.cmpck)
    if (watch && t_fb >= 0.0 && now_us() < t_fb + vco_fb_slew_s * 1e6 && (dut.above || dut.below)) asks_in_slew++;
  task automatic watch_start();
    watch_cycles = 0; watch_bad = 0; watch_unlocked = 0; asks_in_slew = 0; watch_worst = 0.0;
    steps_us.delete();
    watch = 1;
  endtask

  // FB_SAT as the status register reports it (read through the model's instance of the logic)
  bit saw_sat = 0;
  always @(posedge dut.clksys) if (dut.u_ctrl.fb_sat && dut.fb == 7'h7F) saw_sat = 1;

  // ---- checks and the bus --------------------------------------------------------------------------------------
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("%s  %-58s  t = %8.2f us  VCTRL %0.3f V  f %0.4f GHz  PFD %0.1f ps", ok ? "pass" : "FAIL", what,
             now_us(), vctrl_v, fvco_hz * 1e-9, pfd_err_s * 1e12);
  endtask

  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge dut.clksys); addr = a; wdata = d; we = 1;
    @(negedge dut.clksys); we = 0;
  endtask
  task automatic rd(input logic [3:0] a, output logic [7:0] d);
    @(negedge dut.clksys); addr = a; we = 0;
    @(negedge dut.clksys); @(negedge dut.clksys); d = rdata;
  endtask

  // wait until LOCK (or CALFAIL when stop_on_calfail) or max_us; returns the time waited in us
  task automatic wait_lock(input real max_us, output real t_us);
    real t0 = now_us();
    int n = int'(max_us * 100.0);
    for (int i = 0; i < n && !lock && !calfail; i++) #10000;
    t_us = now_us() - t0;
  endtask
  task automatic wait_us(input real us);
    int n = int'(us * 100.0);
    for (int i = 0; i < n; i++) #10000;
  endtask

  // power-up from reset: PORB and ENA low, then PORB, then ENA (time 0 of the cold start)
  task automatic power_up(input real df_hz);
    disturb = 1;
    ena = 0; porb = 0; cnt_drop = 0; ref_run = 1; vco_df_hz = df_hz;
    wait_us(0.5);
    porb = 1;
    wait_us(0.2);
    ena = 1;
  endtask

  // a cold start that must lock: checks lock, time, band and the lock's PFD errors
  task automatic cold_lock(input string name, input real df_hz, input int cb_lo, input int cb_hi);
    real t;
    logic [7:0] st, cb;
    power_up(df_hz);
    wait_lock(25.0, t);
    rd(A_CB, cb);
    rd(A_STATUS, st);
    check(lock && !calfail && st[3:0] == ST_LOCKED,
          $sformatf("%s: locked in %0.2f us (status %h)", name, t, st));
    check(t <= 12.0, $sformatf("%s: cold lock %0.2f us <= 12 us", name, t));
    check(cb >= cb_lo && cb <= cb_hi, $sformatf("%s: band CB %0d in %0d..%0d", name, cb, cb_lo, cb_hi));
    wait_us(1.0);
    disturb = 0;
  endtask

  logic [7:0] d, d2;
  real t, v0, v1, f0;
  int cb_was, fbc_was;
  string which;

  // a slow drift of the oscillator: vco_df_hz moves by df_hz over us microseconds, in steps of 0.5 us
  task automatic drift(input real df_hz, input real us);
    real start = vco_df_hz;
    int n = int'(us * 2.0);
    for (int i = 1; i <= n; i++) begin
      vco_df_hz = start + df_hz * i / n;
      #500000;
    end
  endtask

  // ---- power-up, range ends, no band, reset mid-search, dropped count ------------------------------------------
  task automatic case_start();
    cold_lock("power-up", 0.0, 14, 16);
    rd(A_ID, d);
    check(d == 8'hC5, $sformatf("register ID reads %h", d));
    rd(A_ICP, d);
    rd(A_TWAIT, d2);
    check(d == 2 && d2 == 13, $sformatf("ICP default %0d (2), TWAIT default %0d (13)", d, d2));
    rd(A_CNTL, d); rd(A_CNTH, d2);
    check({d2[1:0], d} >= 10'd508 && {d2[1:0], d} <= 10'd516,
          $sformatf("last search count %0d within 4 of 512", {d2[1:0], d}));
    check(vctrl_v > cmp_vlo_v && vctrl_v < cmp_vhi_v, "power-up: VCTRL inside the comparators' window");

    cold_lock("CB 0 (target at the top band)", F_TARGET - band_f(0), 0, 0);
    cold_lock("CB 31 (target at the bottom band)", F_TARGET - band_f(31), 31, 31);

    power_up(F_TARGET - band_f(0) - 2.0 * (band_f(0) - band_f(1)));    // two steps above the top band
    wait_lock(30.0, t);
    rd(A_STATUS, d);
    rd(A_CB, d2);
    check(calfail && !lock && d[3:0] == ST_CALFAIL, $sformatf("target above every band: CALFAIL (%0.2f us)", t));
    check(d2 == 0, $sformatf("  ... with CB clamped at 0 (CB %0d)", d2));
    power_up(F_TARGET - band_f(31) + 2.0 * (band_f(30) - band_f(31)));  // two steps below the bottom band
    wait_lock(30.0, t);
    rd(A_CB, d2);
    check(calfail && !lock, $sformatf("target below every band: CALFAIL (%0.2f us)", t));
    check(d2 == 31, $sformatf("  ... with CB clamped at 31 (CB %0d)", d2));
    power_up(F_TARGET - band_f(0) - 0.9 * (band_f(0) - band_f(1)));    // 0.9 of a step above the top band
    wait_lock(30.0, t);
    rd(A_CB, d2);
    check(calfail && !lock && d2 == 0,
          $sformatf("target 0.9 step above the top band: CALFAIL at CB %0d (%0.2f us)", d2, t));
    wr(A_CTRL, CTRL_RUN | 8'h80);                                        // RECAL from CALFAIL
    wait_us(0.5);
    rd(A_STATUS, d);
    check(!calfail && d[3:0] == ST_SEARCH, $sformatf("RECAL leaves CALFAIL for a new search (state %0d)", d[3:0]));

    power_up(0.0);
    wait_us(3.0);
    rd(A_STATUS, d);
    check(d[3:0] == ST_SEARCH, $sformatf("reset mid-search: searching at 3 us (state %0d)", d[3:0]));
    porb = 0;
    wait_us(0.3);
    check(!lock && !calfail && dut.vcoen == 0 && dut.cb == 5'd16,
          "reset mid-search: PORB low stops the oscillator, CB back to 16");
    porb = 1;
    wait_lock(25.0, t);
    rd(A_CB, d2);
    check(lock && d2 >= 14 && d2 <= 16, $sformatf("reset mid-search: locks after release, %0.2f us, CB %0d", t, d2));

    power_up(0.0);
    wait_us(1.6);                 // inside the first window (1 us of bias, 0.2 us of start-up)
    cnt_drop = 1;
    wait_us(0.8);
    cnt_drop = 0;
    wait_lock(25.0, t);
    rd(A_FLAGS, d);
    rd(A_CB, d2);
    check(d[0], $sformatf("dropped count: FAULT flag set (flags %b)", d));
    check(lock && d2 >= 14 && d2 <= 16, $sformatf("dropped count: not a slow band, locks at CB %0d", d2));
    power_up(0.0);
    wait_us(1.3);
    cnt_drop = 1;                 // CNTCK lost for good
    wait_lock(25.0, t);
    rd(A_CB, d2);
    rd(A_FLAGS, d);
    check(calfail && d[0] && d2 == 16, $sformatf("count lost for good: CALFAIL with FAULT, CB stays 16 (CB %0d)", d2));
    cnt_drop = 0;
  endtask

  // ---- locked: HOLD and RELOCK, loss of lock, loss of reference, overrides --------------------------------------
  task automatic case_locked();
    cold_lock("power-up", 0.0, 14, 16);
    rd(A_CB, d);  cb_was = d;
    rd(A_FB, d);  fbc_was = d;

    v0 = vctrl_v;                 // HOLD for 10 us, then RELOCK
    disturb = 1;
    wr(A_CTRL, CTRL_RUN | 8'h02);
    wait_us(0.5);
    rd(A_STATUS, d);
    check(d[3:0] == ST_HOLD && !lock && fvco_hz == 0.0, $sformatf("HOLD: oscillator off, LOCK low (state %0d)", d[3:0]));
    wait_us(10.0);
    v1 = vctrl_v;
    check(absr(v1 - v0) < 0.005, $sformatf("HOLD: VCTRL kept on C1 over 10 us (moved %0.2f mV)", (v1 - v0) * 1e3));
    wr(A_CTRL, CTRL_RUN);
    wait_lock(10.0, t);
    rd(A_CB, d); rd(A_FB, d2);
    check(lock && t <= 1.0, $sformatf("RELOCK from held codes in %0.2f us (<= 1 us)", t));
    check(d == cb_was && d2 == fbc_was, $sformatf("RELOCK: codes kept (CB %0d, fine %0d)", d, d2));
    wait_us(2.0);
    disturb = 0;

    disturb = 1;                  // RELOCK strobe from LOCKED
    wr(A_CTRL, CTRL_RUN | 8'h40);
    wait_us(0.1);
    check(!lock, "RELOCK strobe: LOCK low while the dividers restart");
    wait_lock(10.0, t);
    check(lock && t + 0.1 <= 1.0, $sformatf("RELOCK strobe: lock again after %0.2f us", t + 0.1));
    wait_us(2.0);
    disturb = 0;

    disturb = 1;                  // loss of lock: a phase step of 2 ns
    ref_shift_s = 2e-9;
    wait_us(0.3);
    rd(A_FLAGS, d);
    check(!lock && d[1], $sformatf("loss of lock: LOCK low within 0.3 us of a 2 ns step, LOL flag (flags %b)", d));
    wait_lock(12.0, t);
    rd(A_CB, d2);
    check(lock && d2 == cb_was, $sformatf("loss of lock: locked again, %0.2f us, same band (CB %0d)", t, d2));
    wait_us(2.0);
    disturb = 0;

    disturb = 1;                  // loss of reference: CLKSYS stops with it
    v0 = vctrl_v;
    ref_run = 0;
    wait_us(0.5);
    check(!lock && !dut.cpen, "reference lost: LOCK low and the pump tri-stated within 0.5 us");
    v1 = vctrl_v;
    wait_us(1.5);
    check(absr(vctrl_v - v1) < 0.002, $sformatf("reference lost: VCTRL held on C1 after the pump stopped (moved %0.2f mV over 1.5 us)",
                                               (vctrl_v - v1) * 1e3));
    check(absr(v1 - v0) < 0.05, $sformatf("reference lost: VCTRL moved %0.1f mV before the monitor stopped the pump (< 50)",
                                         (v1 - v0) * 1e3));
    ref_run = 1;
    wait_lock(12.0, t);
    rd(A_FLAGS, d);
    rd(A_CB, d2);
    check(lock && d[2] && d2 == cb_was,
          $sformatf("reference back: locked in %0.2f us, REFLOSS flag, same band (flags %b)", t, d));
    wait_us(2.0);
    disturb = 0;
    wr(A_FLAGS, 8'hFF);
    rd(A_FLAGS, d);
    check(d == 0, $sformatf("FLAGS clear on writing ones (flags %b)", d));

    wr(A_ICP, 8'd4);              // register overrides while locked
    wait_us(5.0);
    rd(A_ICP, d);
    rd(A_FLAGS, d2);
    check(lock && d == 4 && dut.icp == 3'd4 && !d2[1], $sformatf("ICP 4 while locked: stays locked (ICP %0d)", d));
    wr(A_ICP, 8'd2);
    disturb = 1;
    wr(A_CTRL, CTRL_RUN | 8'h08);          // FB_OVR: freeze the fine count
    wr(A_FB, fbc_was + 1);                  // one cell more: about 7.5 MHz less
    wait_lock(10.0, t);
    wait_us(15.0);
    rd(A_FB, d);
    check(lock && d == fbc_was + 1 && dut.fb == 7'((8'd1 << (fbc_was + 1)) - 8'd1),
          $sformatf("FB override %0d while locked: held, locked (FB %b)", fbc_was + 1, dut.fb));
    wr(A_CTRL, CTRL_RUN | 8'h04);          // CB_OVR (FB_OVR off): freeze the band, then one step up
    wr(A_CB, cb_was - 1);
    wait_us(0.3);
    wait_lock(10.0, t);
    wait_us(2.0);
    rd(A_CB, d);
    check(lock && d == cb_was - 1 && dut.cb == 5'(cb_was - 1),
          $sformatf("CB override %0d while locked: relocked (CB %0d)", cb_was - 1, d));
    wr(A_CB, cb_was);
    wr(A_CTRL, CTRL_RUN);
    wait_lock(10.0, t);
    wait_us(2.0);
    check(lock && dut.cb == 5'(cb_was), "overrides released: locked at the searched band");
    disturb = 0;
    wait_us(2.0);

    // CMPCK: one pulse of one clk cycle every 16 clk cycles (204.8 ns)
    begin
      real r[4], f;
      bit seen = 0;
      r = '{0.0, 0.0, 0.0, 0.0}; f = 0.0;
      fork
        begin
          for (int i = 0; i < 4; i++) begin @(posedge dut.cmpck); r[i] = $realtime; end
          @(negedge dut.cmpck); f = $realtime;
          seen = 1;
        end
        wait_us(2.0);                       // at most 2 us (about ten periods)
      join_any
      disable fork;
      check(seen && absr(r[1] - r[0] - 204800.0) < 1.0 && absr(r[3] - r[2] - 204800.0) < 1.0
            && absr(f - r[3] - 12800.0) < 1.0,
            $sformatf("CMPCK every %0.1f ns, %0.1f ns wide", (r[1] - r[0]) * 1e-3, (f - r[3]) * 1e-3));
    end

    // a reference that keeps jumping (1 ns every 0.1 us): no 32 cycles in the window, LOCKWAIT's limit ends in CALFAIL
    disturb = 1;
    for (int i = 0; i < 150 && !calfail; i++) begin ref_shift_s = ref_shift_s + ((i % 2) ? 1e-9 : -1e-9); #100000; end
    rd(A_STATUS, d);
    check(calfail && !lock && d[3:0] == ST_CALFAIL,
          $sformatf("reference jumping for 15 us: LOCKWAIT's time limit gives CALFAIL (state %0d)", d[3:0]));
    wait_us(1.0);
  endtask

  // ---- recentring both ways: 18 MHz down over 10 us (one cell out), then 36 MHz up over 24 us (two cells in) --
  task automatic case_drift();
    cold_lock("power-up", 0.0, 14, 16);
    rd(A_FB, d);  fbc_was = d;
    wr(A_FLAGS, 8'hFF);
    drift(-18e6, 10.0);
    wait_us(16.0);
    rd(A_FB, d);
    rd(A_FLAGS, d2);
    check(lock && d < fbc_was, $sformatf("drift down 18 MHz: cells removed (%0d -> %0d), locked", fbc_was, d));
    check(!d2[1], $sformatf("drift down: lock never lost (flags %b)", d2));
    check(vctrl_v > cmp_vlo_v && vctrl_v < cmp_vhi_v, "drift down: VCTRL back inside the window");
    fbc_was = d;
    drift(+36e6, 24.0);
    wait_us(20.0);
    rd(A_FB, d);
    rd(A_FLAGS, d2);
    check(lock && d > fbc_was, $sformatf("drift up 36 MHz: cells added (%0d -> %0d), locked", fbc_was, d));
    check(!d2[1], $sformatf("drift up: lock never lost (flags %b)", d2));
    check(vctrl_v > cmp_vlo_v && vctrl_v < cmp_vhi_v, "drift up: VCTRL back inside the window");
  endtask

  // ---- a fine cell's slew: TWAIT's floor, a drift that outruns the slew, HOLD during the wait ----------------------
  task automatic case_slew();
    real gap, t_hold, t_write, wait_us_twait;
    logic [7:0] ctrl, icp_was, cb_now, fb_now;
    cold_lock("power-up", 0.0, 14, 16);

    wr(A_TWAIT, 8'd0);            // TWAIT 0 while locked: clamped to the floor
    rd(A_TWAIT, d);
    check(d == TWAIT_FLOOR, $sformatf("TWAIT 0 written while locked reads %0d (the floor, %0d)", d, TWAIT_FLOOR));
    wr(A_TWAIT, TWAIT_FLOOR - 1);
    rd(A_TWAIT, d);
    wr(A_TWAIT, 8'd200);
    rd(A_TWAIT, d2);
    check(d == TWAIT_FLOOR && d2 == 200,
          $sformatf("TWAIT %0d written reads %0d, 200 reads %0d", TWAIT_FLOOR - 1, d, d2));
    rd(A_CTRL, ctrl);  rd(A_ICP, icp_was);  rd(A_CB, cb_now);  rd(A_FB, fb_now);
    wr(4'hB, 8'hFF);              // writes outside the map, and to read-only registers
    wr(4'hE, 8'h00);
    wr(A_STATUS, 8'h00);
    wr(A_CNTL, 8'h00);
    rd(A_CTRL, d);
    check(d == ctrl && dut.u_ctrl.r_twait == 200 && dut.icp == icp_was[2:0] && dut.cb == cb_now[4:0]
          && dut.u_ctrl.fb_cnt == fb_now[2:0] && lock,
          $sformatf("writes outside the map change nothing (CTRL %h, TWAIT %0d, locked)", d, dut.u_ctrl.r_twait));
    wr(A_TWAIT, 8'd0);            // the drift below runs at the floor
    rd(A_TWAIT, d);
    wait_us_twait = d * 64 * CLK_US;

    // 22 MHz down over 8 us: faster than one cell slews (7.5 MHz over 6.7 us), so VCTRL stays above VHI and the
    // comparators ask again while the cell slews; the wait lets two cells go, the second a wait after the first
    rd(A_FB, d);  fbc_was = d;
    wr(A_FLAGS, 8'hFF);
    watch_start();
    drift(-22e6, 8.0);
    wait_us(16.0);
    watch = 0;
    rd(A_FB, d);
    rd(A_FLAGS, d2);
    gap = 1e9;
    for (int i = 1; i < steps_us.size(); i++)
      if (steps_us[i] - steps_us[i - 1] < gap) gap = steps_us[i] - steps_us[i - 1];
    check(asks_in_slew >= 2, $sformatf("drift 22 MHz in 8 us: the comparators asked %0d times while a cell slewed",
                                       asks_in_slew));
    check(d == fbc_was - 2 && steps_us.size() == 2 && gap >= wait_us_twait,
          $sformatf("  ... fine count %0d -> %0d in %0d steps, %0.2f us apart (TWAIT %0.2f us)", fbc_was, d,
                    steps_us.size(), steps_us.size() > 1 ? gap : 0.0, wait_us_twait));
    check(watch_unlocked == 0 && !d2[1] && !d2[4],
          $sformatf("  ... LOCK high on every clk cycle: %0d of %0d low (flags %b)", watch_unlocked, watch_cycles, d2));
    check(watch_bad == 0, $sformatf("  ... PFD error within +-50 ps: %0d of %0d clk cycles beyond, worst %0.1f ps",
                                    watch_bad, watch_cycles, watch_worst * 1e12));

    // HOLD written 1 us after a fine step: LOCKED until the wait after the step has run out, then HOLD
    wr(A_TWAIT, 8'd13);
    rd(A_TWAIT, d);
    wait_us_twait = d * 64 * CLK_US;
    rd(A_FB, d);  fbc_was = d;
    rd(A_CB, d);  cb_was = d;
    begin
      real start = vco_df_hz, t0 = t_fb;
      for (int i = 1; i <= 40 && t_fb == t0; i++) begin   // 30 MHz up over 20 us, stopped at the first step
        vco_df_hz = start + 30e6 * i / 40;
        #500000;
      end
    end
    rd(A_FB, d);
    check(d == fbc_was + 1, $sformatf("drift up: one cell added (%0d -> %0d) at %0.2f us", fbc_was, d, t_fb));
    fbc_was = d;
    wait_us(t_fb + 1.0 - now_us());
    t_write = now_us();
    wr(A_CTRL, CTRL_RUN | 8'h02);
    t_write = t_write - t_fb;
    t_hold = -1.0;
    for (int i = 0; i < 1500 && t_hold < 0.0; i++) begin
      #10000;
      if (dut.u_ctrl.state == ST_HOLD) t_hold = now_us() - t_fb;
      if (t_hold < 0.0 && !lock) break;
    end
    disturb = 1;
    check(t_hold >= wait_us_twait && t_hold <= wait_us_twait + 0.05,
          $sformatf("HOLD %0.2f us after a fine step: LOCKED until %0.2f us after it (the wait, %0.2f us)", t_write,
                    t_hold, wait_us_twait));
    wait_us(10.0);
    wr(A_CTRL, CTRL_RUN);
    wait_lock(10.0, t);
    rd(A_CB, d); rd(A_FB, d2);
    check(lock && t <= 1.0 && d == cb_was && d2 == fbc_was,
          $sformatf("  ... RELOCK after 10 us of HOLD in %0.2f us (<= 1 us), codes kept (CB %0d, fine %0d)", t, d, d2));
    wait_us(2.0);
    disturb = 0;
    wait_us(2.0);
  endtask

  // ---- a drift beyond the fine bank: 60 MHz up ----------------------------------------------------------------------
  task automatic case_sat();
    cold_lock("power-up", 0.0, 14, 16);
    rd(A_CB, d);  cb_was = d;
    disturb = 1;
    drift(+60e6, 45.0);
    for (int i = 0; i < 40 && !(dut.u_ctrl.state == ST_LOCKED && dut.cb != 5'(cb_was)); i++) wait_us(1.0);
    wait_us(1.0);
    rd(A_FLAGS, d);
    rd(A_CB, d2);
    check(saw_sat, "drift up 60 MHz: FB_SAT reported while the fine bank was full");
    check(lock && d[4] && d2 > cb_was,
          $sformatf("FB saturated, VCTRL outside: new search, locked at CB %0d (flags %b)", d2, d));
    disturb = 0;
    wait_us(2.0);
  endtask

  // ---- a sweep of targets over the whole range (make logic-sweep; not one of the runner's cases) ------------
  // the target at each band's VMID frequency, and halfway between each band and the next
  task automatic case_sweep();
    real tmax = 0.0;
    for (int k = 0; k < 63; k++) begin
      int b = k / 2;
      real df = (k % 2 == 0) ? F_TARGET - band_f(b) : F_TARGET - 0.5 * (band_f(b) + band_f(b + 1));
      power_up(df);
      wait_lock(25.0, t);
      rd(A_CB, d2);
      if (t > tmax) tmax = t;
      check(lock && !calfail && t <= 12.0 && int'(d2) >= b - 1 && int'(d2) <= b + 2,
            $sformatf("sweep: target at band %0d%s: locked at CB %0d in %0.2f us", b, (k % 2) ? " + half a step" : "",
                      d2, t));
      wait_us(0.5);
      disturb = 0;
      wait_us(0.5);
    end
    $display("sweep_worst_lock_us = %0.2f", tmax);
  endtask

  // ---- the SETTLE hop case ---------------------------------------------------------------------------------------
  task automatic case_hop();
    // the target sits halfway between CB 15's and CB 14's VMID frequencies: VCTRL about 0.74 V at CB 15
    // and 0.46 V at CB 14, outside the set's 0.475..0.725 V window both ways
    power_up(F_TARGET - 0.5 * (band_f(15) + band_f(14)));
    wait_lock(25.0, t);
    rd(A_FLAGS, d);
    rd(A_CB, d2);
    check(lock && d[3], $sformatf("hop: locked in %0.2f us with the HOP flag (flags %b)", t, d));
    check(d2 == 14 || d2 == 15, $sformatf("hop: band kept at CB %0d (14 or 15)", d2));
    check(t <= 12.0, $sformatf("hop: cold lock %0.2f us <= 12 us", t));
    disturb = 0;
    wait_us(20.0);
    rd(A_FB, d);
    check(lock && vctrl_v > cmp_vlo_v && vctrl_v < cmp_vhi_v,
          $sformatf("hop: the fine bank moved VCTRL into the window (fine count %0d)", d));
  endtask

  initial begin
    wait (loaded);
    if (!$value$plusargs("case=%s", which)) $fatal(1, "logic_tb: give +case=start|locked|drift|sat|slew|hop|sweep");
    $display("logic bench: case %s, bands from the parameter set: CB 0 %0.4f GHz, CB 15 %0.4f GHz, CB 31 %0.4f GHz",
             which, band_f(0) * 1e-9, band_f(15) * 1e-9, band_f(31) * 1e-9);
    case (which)
      "start":  case_start();
      "locked": case_locked();
      "drift":  case_drift();
      "sat":    case_sat();
      "slew":   case_slew();
      "hop":    case_hop();
      "sweep":  case_sweep();
      default:  $fatal(1, "logic_tb: unknown case %s", which);
    endcase
    check(locked_cycles >= 10 && bad_locked == 0,
          $sformatf("LOCK high only within +-50 ps: %0d of %0d clk cycles beyond, worst %0.1f ps",
                    bad_locked, locked_cycles, worst_locked * 1e12));
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end
endmodule
