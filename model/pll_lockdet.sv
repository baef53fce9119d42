// pll_lockdet: the delay-window lock detector.
//
// A reference cycle is in the window when the pair's PFD error e (DIV minus REF at the PFD's inputs) lies in
//     -lockdet_win_lead_s <= e <= lockdet_win_lag_s
// (lag: DIV lags, e > 0; lead: DIV leads, e < 0), or when the PFD gave no pulse at all in that cycle (held in
// reset). A cycle whose pulse is still running at REFCK's falling edge (half a period) is out of the window. INWIN is updated on REFCK's falling edge and is 1 when this cycle and the
// one before were both in the window.
`timescale 1ps/1fs
module pll_lockdet (
  input  logic refck,
  input  logic up, dn,
  input  int   pair_n,
  input  real  pair_err_s,
  output logic inwin
);
  import pll_params::*;

  int   pair_seen;
  logic ok, ok_last;

  // The window is measured as the error at the PFD's inputs (model/characterise.py reads it from the loop's REFCK
  // and DIV edges), so it is judged on that same error: the PFD's and pump's own skew is already in it.
  function automatic logic in_window(real e);
    return (e >= -lockdet_win_lead_s) && (e <= lockdet_win_lag_s);
  endfunction

  initial begin
    inwin = 0; ok = 0; ok_last = 0; pair_seen = 0;
    forever begin
      @(negedge refck);
      ok_last = ok;
      ok = (pair_n != pair_seen) ? in_window(pair_err_s) : !(up || dn);
      pair_seen = pair_n;
      inwin = ok && ok_last;
    end
  end
endmodule
