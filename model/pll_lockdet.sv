// pll_lockdet: the delay-window lock detector.
//
// It sees the PFD's outputs: the pulse on UP xor DN of a pair lasts e_out = e + pfd_skew_s, e being the pair's PFD
// error (DIV minus REF). A reference cycle is in the window when
//     -lockdet_win_lead_s <= e_out <= lockdet_win_lag_s
// (lag: DIV lags, e > 0, the UP-only pulse; lead: DIV leads, e < 0, the DN-only pulse), or when the PFD gave no
// pulse at all in that cycle (held in reset). A cycle whose pulse is still running at REFCK's falling edge
// (half a period) is out of the window. INWIN is updated on REFCK's falling edge and is 1 when this cycle and the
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

  function automatic logic in_window(real e);
    real e_out = e + pfd_skew_s;
    return (e_out >= -lockdet_win_lead_s) && (e_out <= lockdet_win_lag_s);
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
