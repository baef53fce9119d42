// pll_vco_div: the LC oscillator and the dividers that count its cycles (div2, div16).
//
// Tank (interfaces, section 5):
//   C = vco_c0_f + vco_ccb_lsb_f * CB<2:0> + vco_ccb_msb_f * CB<4:3> + vco_cfb_f * (fine cells on)
//       + cv1 * (V - VMID) + cv2 * (V - VMID)^2
//   f = 1 / (2 pi sqrt(vco_l_h * C)) + vco_df_hz
// It oscillates from vco_start_s after VCOEN rises (with the bias settled) until VCOEN falls.
// Phase: the dividers' count c(t) = integral of f(V(t)) dt from the DIVRST release, with V(t) the filter's exact
// VCTRL over each segment (pll_lpf_eq::v_at); the integral is a 5-point Gauss-Legendre rule over pieces of at
// most PIECE_S and half the filter's fast time constant R C1 C2 / (C1 + C2) (V(t) is a ramp plus one exponential
// of that time constant, so the rule's error is far below 1e-9 cycles).
// The time at which c reaches a count is found by Newton's method on that integral (to 1e-10 cycles).
// Dividers, held while DIVRST = 1 (DIV and CNTCK low), counting from the release:
//   DIV rises at c = div_first_cycles + 32 k, falls 16 cycles later, each edge div_latency_s after its count;
//   CNTCK (VCO/16, for the logic's counter) toggles every 8 cycles (c = 8 k), no edge while cnt_drop = 1.
// div_t carries DIV's last rise as an exact real for the PFD.
// Fine cells: every cell that changes moves its capacitance linearly over vco_fb_slew_s (the cell's measured 10-90 %
// slew of its RC-slewed control, taken as a ramp). The end of a slew is an event, so no integral straddles its
// corner. The cells start at the logic's reset code: PORB holds the logic in reset, which drives FB to mid-code,
// while the supply comes up, and the cells' controls have settled to it before ENA.
`timescale 1ps/1fs
package pll_vco_eq;
  import pll_params::*;

  function automatic int cells_on(logic [6:0] fb);
    return $countones(fb);
  endfunction

  // FB is a thermometer code from FB<0> up.
  function automatic bit fb_legal(logic [6:0] fb);
    return ((fb + 7'd1) & fb) == 7'd0;
  endfunction

  // cells: the fine cells on, a real number while a cell slews
  function automatic real capacitance(logic [4:0] cb, real cells, real v);
    real dv = v - vmid_v();
    return vco_c0_f + vco_ccb_lsb_f * cb[2:0] + vco_ccb_msb_f * cb[4:3] + vco_cfb_f * cells
           + vco_cv1_f_per_v * dv + vco_cv2_f_per_v2 * dv * dv;
  endfunction

  function automatic real freq(logic [4:0] cb, logic [6:0] fb, real v, real df_hz);
    return freq_cells(cb, real'(cells_on(fb)), v, df_hz);
  endfunction

  function automatic real freq_cells(logic [4:0] cb, real cells, real v, real df_hz);
    real c = capacitance(cb, cells, v), f;
    assert (c > 0.0) else $fatal(1, "pll_vco: tank capacitance %g F is not positive (VCTRL %g V)", c, v);
    f = 1.0 / (2.0 * PI * $sqrt(vco_l_h * c)) + df_hz;
    assert (f > 1e9 && f < 20e9) else $fatal(1, "pll_vco: frequency %g Hz is not plausible (VCTRL %g V)", f, v);
    return f;
  endfunction
endpackage

module pll_vco_div (
  input  real        seg_t, seg_v, seg_v1, seg_i,
  input  int         seg_rail,
  input  int         seg_n,
  input  logic [4:0] cb,
  input  logic [6:0] fb,
  input  logic       vcoen, bias_ok, divrst, cnt_drop,
  input  real        vco_df_hz,
  output logic       div,
  output real        div_t,
  output logic       cnt_clk,
  output real        fvco_hz
);
  import pll_params::*;
  import pll_vco_eq::*;

  // The loop's timer: arm(t) wakes the loop at the absolute time t (s) through `wake`, unless the loop has woken
  // for another reason first (gen moves on, and the stale timer ends without a wake). No `disable fork`: its
  // cost in the simulator used here (Verilator 5.046) grows with the number of processes ever forked.
  event wake;
  int   gen = 0;
  bit   fired = 0;
  task automatic arm(real t);
    gen++;
    fired = 0;
    if (t >= INF) return;
    fork
      automatic int mine = gen;
      begin #(delay_to(t)); if (mine == gen) begin fired = 1; -> wake; end end
    join_none
  endtask

  localparam real PIECE_S = 0.5e-9;
  localparam int  NEWTON_MAX = 40;
  localparam real COUNT_TOL = 1e-9;   // cycles: a count this close is reached (the solver stops within 1e-10)

  // the inputs as they were over the interval being integrated
  real        l_t, l_v, l_v1, l_i, l_df;
  // the fine cells: from fb_c0 at fb_t0 linearly to fb_c1 at fb_t1 (a step when fb_t1 = fb_t0)
  real        fb_c0 = 0.0, fb_c1 = 0.0, fb_t0 = 0.0, fb_t1 = 0.0, fb_slew_s = 0.0;
  logic [4:0] l_cb;
  logic [6:0] l_fb;
  int         l_n, l_rail;

  function automatic real cells_at(real t);
    if (t >= fb_t1) return fb_c1;
    return fb_c0 + (fb_c1 - fb_c0) * (t - fb_t0) / (fb_t1 - fb_t0);
  endfunction

  function automatic real f_at(real t);
    return freq_cells(l_cb, cells_at(t), pll_lpf_eq::v_at(l_t, l_v, l_v1, l_i, l_rail, t), l_df);
  endfunction

  // VCO cycles between ta and tb along the held segment and codes.
  function automatic real cycles(real ta, real tb);
    real x[5] = '{0.0, -0.5384693101056831, 0.5384693101056831, -0.9061798459386640, 0.9061798459386640};
    real w[5] = '{0.5688888888888889, 0.4786286704993665, 0.4786286704993665, 0.2369268850561891, 0.2369268850561891};
    real piece = PIECE_S < 0.5 * pll_lpf_eq::tau_s() ? PIECE_S : 0.5 * pll_lpf_eq::tau_s();
    int  n = int'($ceil((tb - ta) / piece));
    real h, sum = 0.0;
    if (tb <= ta) return 0.0;
    if (n < 1) n = 1;
    h = (tb - ta) / n;
    for (int p = 0; p < n; p++) begin
      real mid = ta + (p + 0.5) * h;
      for (int k = 0; k < 5; k++) sum += w[k] * f_at(mid + 0.5 * h * x[k]) * 0.5 * h;
    end
    return sum;
  endfunction

  // The time after ta at which `count` more cycles have passed: Newton's method on the integral, until the step is
  // below 1e-17 s (a few units of the last place at a millisecond) or the count is met within 1e-10 cycles.
  function automatic real time_of(real ta, real count);
    real t = ta + count / f_at(ta), g = 0.0, dt;
    if (count <= 0.0) return ta;
    for (int it = 0; it < NEWTON_MAX; it++) begin
      g = cycles(ta, t) - count;
      if (g < 1e-10 && g > -1e-10) return t;
      dt = g / f_at(t);
      t = t - dt;
      if (t <= ta) t = ta + 1e-15;
      if (dt < 1e-17 && dt > -1e-17) return t;
    end
    if (g < 1e-6 && g > -1e-6) return t;
    $fatal(1, "pll_vco_div: no convergence finding the time of %g cycles after %g s (left %g)", count, ta, g);
    return t;
  endfunction

  initial begin
    logic osc, held, div_next;
    real  c, t_ph, t_start, t_thr, t_q, t_ev, t, t_c;
    longint n_cnt, n_div, thr;
    real    q_t[$];
    logic   q_v[$];
    bit timer;
    div = 0; div_t = -INF; cnt_clk = 0; fvco_hz = 0.0;
    osc = 0; held = 1; div_next = 1; c = 0.0; t_ph = 0.0; t_start = INF; n_cnt = 8; n_div = 0;
    wait (loaded);
    fb_slew_s = vco_fb_slew_s;
    fb_c0 = cells_on(7'b0000111);   // mid-code, the logic's reset code
    fb_c1 = cells_on(fb); fb_t0 = now_s(); fb_t1 = (fb_c1 == fb_c0) ? fb_t0 : fb_t0 + fb_slew_s;
    l_t = seg_t; l_v = seg_v; l_v1 = seg_v1; l_i = seg_i; l_rail = seg_rail; l_n = seg_n; l_cb = cb; l_fb = fb; l_df = vco_df_hz;
    forever begin
      // next event: the oscillation's start, a divider count, or a delayed DIV edge
      t_thr = INF;
      if (osc && !held) t_thr = time_of(t_ph, ((n_cnt < n_div) ? n_cnt : n_div) - c);
      t_q = q_t.size() > 0 ? q_t[0] : INF;
      t_ev = t_start;
      if (t_thr < t_ev) t_ev = t_thr;
      if (t_q < t_ev) t_ev = t_q;
      if (fb_t1 > t_ph && fb_t1 < t_ev) t_ev = fb_t1;   // the end of a fine cell's slew
      arm(t_ev);
      @(wake or seg_n or cb or fb or vcoen or bias_ok or divrst or vco_df_hz);
      timer = fired;
      gen++;
      if (t_ev >= INF) timer = 0;    // a long wait with nothing pending ended: no event
      if (timer) t = t_ev;
      else if (seg_n != l_n) t = seg_t;
      else t = now_s();
      if (t < t_ph) t = t_ph;
      // the count up to t, with the inputs that held before t
      if (osc && !held) c += cycles(t_ph, t);
      t_ph = t;
      // the counts reached by t, each at its own exact time (the count the solver aimed at is reached exactly)
      thr = (n_cnt < n_div) ? n_cnt : n_div;
      if (timer && t_ev == t_thr) c = thr;
      while (osc && !held && c >= thr - COUNT_TOL) begin
        t_c = t - (c - thr) / f_at(t);
        if (n_cnt == thr) begin
          if (!cnt_drop) cnt_clk = ~cnt_clk;
          n_cnt += 8;
        end
        if (n_div == thr) begin
          q_t.push_back(t_c + div_latency_s); q_v.push_back(div_next);
          n_div += 16;
          div_next = ~div_next;
        end
        thr = (n_cnt < n_div) ? n_cnt : n_div;
      end
      if (timer && t_ev == t_q) begin
        div = q_v.pop_front();
        if (div) div_t = q_t[0];
        void'(q_t.pop_front());
      end
      if (timer && t_ev == t_start) begin osc = 1; t_start = INF; end
      // the inputs from t on
      if (fb != l_fb) begin
        fb_c0 = cells_at(t); fb_c1 = cells_on(fb); fb_t0 = t; fb_t1 = t + fb_slew_s;
      end
      l_t = seg_t; l_v = seg_v; l_v1 = seg_v1; l_i = seg_i; l_rail = seg_rail; l_n = seg_n; l_cb = cb; l_fb = fb; l_df = vco_df_hz;
      assert (fb_legal(fb)) else $fatal(1, "pll_vco_div: FB = %b is not a thermometer code", fb);
      if (!(vcoen && bias_ok)) begin osc = 0; t_start = INF; end
      else if (!osc && t_start == INF) t_start = t + vco_start_s;
      if (divrst && !held) begin
        held = 1; div = 0; cnt_clk = 0; q_t.delete(); q_v.delete();
      end else if (!divrst && held) begin
        held = 0; c = 0.0; n_cnt = 8; n_div = longint'(div_first_cycles); div_next = 1;
      end
      fvco_hz = osc ? f_at(t) : 0.0;
    end
  end
endmodule
