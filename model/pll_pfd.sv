// pll_pfd: tri-state phase-frequency detector with its reset pulse, and the pump's zero as a delay of one output.
//
//   REF rise at t_r (not already set): QU = 1          DIV rise at t_d (not already set): QD = 1
//   both set:  both flip-flops clear at  t_clr = max(t_r, t_d) + pfd_reset_s,  and UP and DN fall then
//   UP rises at t_r + du,  DN at t_d + dd,   du = max(0, z),  dd = max(0, -z),   z = pll_cp::zero(VCTRL)
//   PFD error of the pair:  e = t_d - t_r   (positive: DIV lags, the oscillator is slow, UP is the longer pulse)
//   RST (DIVRST) = 1 clears both at once and holds them.
//
// z is the pump's error of zero net charge at VCTRL's exact value at the pair's first edge. With one output's rise
// delayed by |z|, UP is on alone for e - z (or DN alone for z - e), which pll_cp turns into the pump's measured
// line. The pair's error, its lock-detector window and the lock criterion stay the error at the PFD's inputs.
// Edge times come in as exact reals (ref_t, div_t); pfd_t is the exact time of the last change of UP or DN, which
// the pump uses. Each completed pair is published at its clear: pair_n counts, pair_err_s, pair_ref_t.
`timescale 1ps/1fs
module pll_pfd (
  input  logic refck,
  input  real  ref_t,
  input  logic div,
  input  real  div_t,
  input  logic rst,
  input  real  seg_t, seg_v, seg_v1, seg_i,
  input  int   seg_rail,
  output logic up, dn,
  output real  pfd_t,
  output int   pair_n,
  output real  pair_err_s, pair_ref_t
);
  import pll_params::*;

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

  localparam real BOTH_MARGIN_S = 10e-12;   // UP and DN may overlap by the reset pulse plus this much

  logic qu, qd;
  real  tqu, tqd, t_clr, t_up, t_dn, t_both, du, dd;
  logic v_up, v_dn;

  // the pump's zero at VCTRL at time t, as the delay of one output's rise
  task automatic take_zero(real t);
    real z = pll_cp::zero(pll_lpf_eq::v_at(seg_t, seg_v, seg_v1, seg_i, seg_rail, t));
    du = z > 0.0 ? z : 0.0;
    dd = z < 0.0 ? -z : 0.0;
  endtask

  // The outputs change at exact times; t_both checks the overlap of UP and DN.
  task automatic set_up(logic value, real t);
    up = value; pfd_t = t;
    if (up && dn) t_both = t;
    if (!value && dn) check_overlap(t);
  endtask
  task automatic set_dn(logic value, real t);
    dn = value; pfd_t = t;
    if (up && dn) t_both = t;
    if (!value && up) check_overlap(t);
  endtask
  task automatic check_overlap(real t);
    assert (t - t_both <= pfd_reset_s + BOTH_MARGIN_S)
      else $fatal(1, "pll_pfd: UP and DN both high for %g s, longer than the reset pulse %g s", t - t_both, pfd_reset_s);
  endtask

  initial begin
    real t_ev, ref_seen, div_seen, t;
    bit timer;
    qu = 0; qd = 0; up = 0; dn = 0; pfd_t = 0.0; pair_n = 0; pair_err_s = 0.0; pair_ref_t = 0.0;
    t_clr = INF; t_up = INF; t_dn = INF; t_both = 0.0; du = 0.0; dd = 0.0;
    ref_seen = ref_t; div_seen = div_t;
    wait (loaded);
    forever begin
      t_ev = t_clr;
      if (t_up < t_ev) t_ev = t_up;
      if (t_dn < t_ev) t_ev = t_dn;
      arm(t_ev);
      @(wake or ref_t or div_t or rst);
      timer = fired;
      gen++;
      if (t_ev >= INF) timer = 0;    // a long wait with nothing pending ended: no event
      if (rst) begin
        qu = 0; qd = 0; t_clr = INF; t_up = INF; t_dn = INF;
        if (up) set_up(0, now_s());
        if (dn) set_dn(0, now_s());
        ref_seen = ref_t; div_seen = div_t;
        continue;
      end
      if (timer) begin
        // events due now: the clear (both outputs fall with it), then the delayed rises
        if (t_clr <= t_ev) begin
          qu = 0; qd = 0;
          t_up = t_clr; v_up = 0;
          t_dn = t_clr; v_dn = 0;
          pair_err_s = tqd - tqu; pair_ref_t = tqu; pair_n++;
          t_clr = INF;
        end
        if (t_up <= t_ev) begin set_up(v_up, t_up); t_up = INF; end
        if (t_dn <= t_ev) begin set_dn(v_dn, t_dn); t_dn = INF; end
      end
      if (ref_t != ref_seen) begin
        ref_seen = ref_t;
        if (refck && !qu && t_clr == INF) begin
          if (!qd) take_zero(ref_t);
          qu = 1; tqu = ref_t; t_up = ref_t + du; v_up = 1;
        end
      end
      if (div_t != div_seen) begin
        div_seen = div_t;
        if (div && !qd && t_clr == INF) begin
          if (!qu) take_zero(div_t);
          qd = 1; tqd = div_t; t_dn = div_t + dd; v_dn = 1;
        end
      end
      if (qu && qd && t_clr == INF) t_clr = (tqu > tqd ? tqu : tqd) + pfd_reset_s;
    end
  end
endmodule
