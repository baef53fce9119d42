// pll_refbuf: the reference source, the reference buffer and its divide-by-2.
//
//   REFIN rises at      t_k = T_FIRST + k * tref_s + ref_shift_s      (156.25 MHz; skipped while ref_run = 0)
//   REFCK rises at      t_k + refbuf_delay_s, high for half a period;  held low while ENA = 0
//   CLKSYS              toggles on each REFCK rise (78.125 MHz); cleared while PORB = 0
//
// refck_t carries the exact time (s) of REFCK's last rise; the PFD takes its edges from it, so PFD errors are
// exact reals, not times rounded to the simulator's femtosecond.
`timescale 1ps/1fs
module pll_refbuf (
  input  logic ena, porb, ref_run,
  input  real  ref_shift_s,
  output logic refck,
  output real  refck_t,
  output logic clksys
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
  localparam real T_FIRST = 1e-9;   // the reference's first edge

  initial begin
    longint k;
    real t_rise, t_fall, t_ev;
    bit timer;
    k = 0; t_fall = INF;
    refck = 1'b0; clksys = 1'b0; refck_t = -INF;
    wait (loaded);
    forever begin
      t_rise = T_FIRST + k * tref_s + ref_shift_s + refbuf_delay_s;
      t_ev = t_rise < t_fall ? t_rise : t_fall;
      arm(t_ev);
      @(wake or ref_shift_s or porb); // a moved reference: the next edge is computed again
      timer = fired;
      gen++;
      if (!porb) clksys = 1'b0;
      if (!timer) continue;
      if (t_ev == t_fall) begin
        refck = 1'b0;
        t_fall = INF;
      end else begin
        if (ref_run && ena) begin
          // a reference moved back past now (beyond the femtosecond of rounding) has its edge now
          refck_t = t_rise > now_s() - 1e-15 ? t_rise : now_s();
          refck = 1'b1;
          t_fall = t_rise + 0.5 * tref_s;
          if (porb) clksys = ~clksys;
        end
        k++;
      end
    end
  end
endmodule
