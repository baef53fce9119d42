// pll_lpf: the loop filter on VCTRL, R in series with C1 to ground, C2 from VCTRL to ground, fed by the pump.
//
// Over an interval of length t with a constant current I into VCTRL (V across C2, V1 across C1):
//   charge          Q(t) = C2 V + C1 V1 = Q(0) + I t
//   difference      d = V - V1:  dd/dt = I / C2 - d / tau,   tau = R C1 C2 / (C1 + C2)
//                   d(t) = d_inf + (d(0) - d_inf) exp(-t / tau),   d_inf = I R C1 / (C1 + C2)
//   voltages        V = (Q + C1 d) / (C1 + C2),   V1 = (Q - C2 d) / (C1 + C2)
// This is the exact solution of the network (no Euler step). The module holds (V, V1) and the current, and
// publishes each interval as a segment (seg_t, seg_v, seg_v1, seg_i) that the oscillator and the comparators
// follow with v_at(). A new interval starts at each change of the pump's inputs (at the PFD's exact edge time),
// and every SUBSTEP_S while a pump branch is on, so the pump's gain(V) follows VCTRL (taken at the VCTRL predicted
// for the middle of the substep: second order in the substep), and at the pump's knee (cp_knee_s after a branch
// came on alone), where its charge per ps changes.
// PRE = 1: the precharge switch holds V = V1 = VMID (taken as ideal: its own time constant is not modelled).
// Rails: the pump cannot drive VCTRL beyond its supply. When V reaches vdd (or 0) within an interval, a new
// segment starts at that exact time (found by bisection) in which V stays at the rail and C1 charges through R:
//   V = Vr,   V1(t) = Vr + (V1(0) - Vr) exp(-t / (R C1))
// (the pump gives only the current that holds the rail). The rail is left at the first segment whose pump current
// no longer holds it: at vdd when I < (vdd - V1) / R, at 0 when I > -V1 / R. The scenarios print the count of
// rail entries (vctrl_rail_events). The assertion checks that nothing (a NaN, a bad parameter) carries the state
// outside 0..vdd.
`timescale 1ps/1fs
package pll_lpf_eq;
  import pll_params::*;

  function automatic real tau_s();
    return lpf_r_ohm * lpf_c1_f * lpf_c2_f / (lpf_c1_f + lpf_c2_f);
  endfunction

  function automatic real rail_v(int rail);
    return rail > 0 ? vdd_v : 0.0;
  endfunction

  // The exact state after t seconds at constant current i, from (v, v1); rail != 0: V held at that rail.
  function automatic void step(input real v, input real v1, input real i, input int rail, input real t,
                               output real v_t, output real v1_t);
    real ct = lpf_c1_f + lpf_c2_f, q, d_inf, d;
    if (rail != 0) begin
      v_t = rail_v(rail);
      v1_t = v_t + (v1 - v_t) * $exp(-t / (lpf_r_ohm * lpf_c1_f));
      return;
    end
    q = lpf_c2_f * v + lpf_c1_f * v1 + i * t;
    d_inf = i * lpf_r_ohm * lpf_c1_f / ct;
    d = d_inf + ((v - v1) - d_inf) * $exp(-t / tau_s());
    v_t = (q + lpf_c1_f * d) / ct;
    v1_t = (q - lpf_c2_f * d) / ct;
  endfunction

  // The pump's current i holds VCTRL at the rail: it supplies at least what R draws towards C1.
  function automatic bit holds_rail(int rail, real i, real v1);
    if (rail > 0) return i >= (vdd_v - v1) / lpf_r_ohm;
    if (rail < 0) return i <= (0.0 - v1) / lpf_r_ohm;
    return 0;
  endfunction

  // VCTRL and C1's voltage at time t along a segment that starts at seg_t.
  function automatic real v_at(real seg_t, real seg_v, real seg_v1, real seg_i, int seg_rail, real t);
    real v, v1;
    step(seg_v, seg_v1, seg_i, seg_rail, t - seg_t, v, v1);
    return v;
  endfunction

  function automatic real v1_at(real seg_t, real seg_v, real seg_v1, real seg_i, int seg_rail, real t);
    real v, v1;
    step(seg_v, seg_v1, seg_i, seg_rail, t - seg_t, v, v1);
    return v1;
  endfunction
endpackage

module pll_lpf (
  input  logic       up, dn,
  input  real        pfd_t,
  input  logic       cpen, pre, bias_ok,
  input  logic [2:0] icp,
  output real        seg_t, seg_v, seg_v1, seg_i,
  output int         seg_rail,
  output int         seg_n,
  output int         rail_events
);
  import pll_params::*;
  import pll_lpf_eq::*;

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

  localparam real SUBSTEP_S = 50e-12;   // the pump's gain(V) is taken again this often while a branch is on, at the
                                        // VCTRL predicted for the middle of the substep
  localparam real IDLE_STEP_S = 20e-9;  // and a new segment this often otherwise, so vctrl_v is never older

  real v, v1, t_s, i;     // state at t_s, and the current since t_s
  int  rail;              // +1: VCTRL held at vdd, -1: at 0, 0: free
  int  lone = 0;          // +1: UP on alone, -1: DN on alone, 0: neither or both
  real t_lone = 0.0;      // when the present lone state began
  int  preset_n = 0;

  // A bench sets the state (presets of C1 and VCTRL); the loop starts a new segment from it.
  task automatic preset(real v_new, real v1_new);
    v = v_new; v1 = v1_new; t_s = now_s(); rail = 0;
    preset_n++;
  endtask

  task automatic advance(real t);
    real vn, v1n;
    if (t <= t_s) return;
    step(v, v1, i, rail, t - t_s, vn, v1n);
    // a crossing within the last femtosecond before another input's change: the rail from here on
    if (vn > vdd_v) begin vn = vdd_v; rail = 1; rail_events++; end
    if (vn < 0.0) begin vn = 0.0; rail = -1; rail_events++; end
    v = vn; v1 = v1n; t_s = t;
    assert (v >= 0.0 && v <= vdd_v && v1 >= 0.0 && v1 <= vdd_v)
      else $fatal(1, "pll_lpf: VCTRL %g V or C1 %g V outside 0..vdd", v, v1);
  endtask

  // The time after t_s at which a free segment reaches a rail, or INF when it stays inside up to t_end.
  function automatic real rail_crossing(real t_end, output int which);
    real vn, v1n, lo = 0.0, hi = t_end - t_s;
    step(v, v1, i, 0, hi, vn, v1n);
    which = vn > vdd_v ? 1 : (vn < 0.0 ? -1 : 0);
    if (which == 0) return INF;
    for (int k = 0; k < 80; k++) begin
      real mid = 0.5 * (lo + hi);
      step(v, v1, i, 0, mid, vn, v1n);
      if ((which > 0 && vn >= vdd_v) || (which < 0 && vn <= 0.0)) hi = mid; else lo = mid;
    end
    return t_s + hi;
  endfunction

  initial begin
    real t, t_next, t_rail, pfd_seen;
    int  which;
    bit  timer;
    seg_n = 0; rail_events = 0; i = 0.0; t_s = 0.0; rail = 0;
    wait (loaded);
    v = vmid_v(); v1 = vmid_v();
    pfd_seen = pfd_t;
    forever begin
      int  now_lone;
      real alone;
      now_lone = (up && !dn) ? 1 : ((dn && !up) ? -1 : 0);
      if (now_lone != lone) begin lone = now_lone; t_lone = t_s; end
      alone = t_s - t_lone + 1e-18;   // at the knee's own wake, t_s - t_lone may fall an ulp short of cp_knee_s
      // this interval's current, and the segment the others follow
      if (pre) begin v = vmid_v(); v1 = vmid_v(); i = 0.0; rail = 0; end
      else begin
        real vm, v1m;
        i = pll_cp::current(up, dn, cpen, bias_ok, int'(icp), v, alone);
        if (rail == 0 && (up || dn)) begin
          step(v, v1, i, 0, 0.5 * SUBSTEP_S, vm, v1m);
          if (vm > vdd_v) vm = vdd_v;
          if (vm < 0.0) vm = 0.0;
          i = pll_cp::current(up, dn, cpen, bias_ok, int'(icp), vm, alone);
        end
      end
      if (rail != 0 && !holds_rail(rail, i, v1)) rail = 0;
      seg_t = t_s; seg_v = v; seg_v1 = v1; seg_i = i; seg_rail = rail; seg_n++;
      t_next = t_s + ((rail == 0 && !pre && cpen && bias_ok && (up || dn)) ? SUBSTEP_S : IDLE_STEP_S);
      // the knee: the lone branch's charge per ps changes there
      if (lone != 0 && alone < cp_knee_s && t_lone + cp_knee_s < t_next) t_next = t_lone + cp_knee_s;
      t_rail = rail == 0 ? rail_crossing(t_next, which) : INF;
      if (t_rail < t_next) t_next = t_rail;
      arm(t_next);
      @(wake or pfd_t or up or dn or cpen or pre or bias_ok or icp or preset_n);
      timer = fired;
      gen++;
      if (timer) t = t_next;
      else if (pfd_t != pfd_seen) t = pfd_t;
      else t = now_s();
      pfd_seen = pfd_t;
      if (timer && t_next == t_rail) begin
        // VCTRL reaches the rail now: C1 goes on charging through R while V stays there
        advance(t);
        if (rail == 0) begin rail = which; rail_events++; end
        v = rail_v(rail);
      end else advance(t);
    end
  end
endmodule
