// pll_model: horizonclock's real-number model (interfaces, section 4): the analog blocks as equations around
// the logic, pll_ctrl.
//
//   REFIN -[pll_refbuf]- REFCK -[pll_pfd]- UP/DN -[pll_lpf: pump (pll_cp) into R + C1 || C2]- VCTRL
//            |  CLKSYS (to pll_ctrl)   ^  \-[pll_lockdet]- INWIN                |
//            |                         DIV -[pll_vco_div: tank, div2, div16]----+-- CNTCK
//   [pll_cmpwin] VCTRL at CMPCK - ABOVE/BELOW        [pll_bias] ENA - bias_ok
//
// Parameters: +params=FILE at time 0 (pll_params::read stops on a missing file, key or bad value).
// Test hook: with +nologic the codes and controls come from the np_* variables, which a bench sets (the logic
// still runs, its outputs unused); this is the preset path of a settling run.
`timescale 1ps/1fs
module pll_model (
  input  logic       ena, porb,
  input  logic       ref_run,
  input  real        ref_shift_s,
  input  real        vco_df_hz,
  input  logic       cnt_drop,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       lock, calfail,
  output real        vctrl_v, fvco_hz, pfd_err_s
);
  import pll_params::*;

  // analog nets
  logic refck, clksys, div, cnt_clk, up, dn, inwin, above, below, bias_ok;
  real  refck_t, div_t, pfd_t, seg_t, seg_v, seg_v1, seg_i, pair_err_s, pair_ref_t;
  int   seg_n, seg_rail, pair_n, rail_events;

  // the logic's outputs, and what reaches the blocks
  logic [4:0] ctl_cb, cb;
  logic [6:0] ctl_fb, fb;
  logic [2:0] ctl_icp, icp;
  logic ctl_vcoen, ctl_cpen, ctl_pre, ctl_divrst, ctl_cmpck;
  logic vcoen, cpen, pre, divrst, cmpck;

  // the preset path (+nologic)
  bit         nologic = 0;
  logic [4:0] np_cb = 0;
  logic [6:0] np_fb = 7'b0000111;
  logic [2:0] np_icp = 3'd2;
  logic       np_vcoen = 0, np_cpen = 0, np_pre = 0, np_divrst = 1;

  initial begin
    string path;
    nologic = $test$plusargs("nologic");
    if (!$value$plusargs("params=%s", path)) $fatal(1, "pll_model: no parameter file: give +params=FILE");
    read(path);
  end

  assign cb     = nologic ? np_cb     : ctl_cb;
  assign fb     = nologic ? np_fb     : ctl_fb;
  assign icp    = nologic ? np_icp    : ctl_icp;
  assign vcoen  = nologic ? np_vcoen  : ctl_vcoen;
  assign cpen   = nologic ? np_cpen   : ctl_cpen;
  assign pre    = nologic ? np_pre    : ctl_pre;
  assign divrst = nologic ? np_divrst : ctl_divrst;
  assign cmpck  = nologic ? 1'b0      : ctl_cmpck;

  pll_bias    u_bias   (.ena, .bias_ok);
  pll_refbuf  u_refbuf (.ena, .porb, .ref_run, .ref_shift_s, .refck, .refck_t, .clksys);
  pll_pfd     u_pfd    (.refck, .ref_t(refck_t), .div, .div_t, .rst(divrst), .seg_t, .seg_v, .seg_v1, .seg_i,
                        .seg_rail, .up, .dn, .pfd_t, .pair_n, .pair_err_s, .pair_ref_t);
  pll_lockdet u_lockdet(.refck, .up, .dn, .pair_n, .pair_err_s, .inwin);
  pll_lpf     u_lpf    (.up, .dn, .pfd_t, .cpen, .pre, .bias_ok, .icp, .seg_t, .seg_v, .seg_v1, .seg_i, .seg_rail,
                        .seg_n, .rail_events);
  pll_vco_div u_vco    (.seg_t, .seg_v, .seg_v1, .seg_i, .seg_rail, .seg_n, .cb, .fb, .vcoen, .bias_ok, .divrst, .cnt_drop,
                        .vco_df_hz, .div, .div_t, .cnt_clk, .fvco_hz);
  pll_cmpwin  u_cmpwin (.cmpck, .seg_t, .seg_v, .seg_v1, .seg_i, .seg_rail, .above, .below);

  pll_ctrl u_ctrl (
    .clk(clksys), .porb, .ena, .cnt_clk, .above, .below, .inwin,
    .addr, .wdata, .we, .rdata,
    .cb(ctl_cb), .fb(ctl_fb), .icp(ctl_icp), .vcoen(ctl_vcoen), .cpen(ctl_cpen), .pre(ctl_pre),
    .divrst(ctl_divrst), .cmpck(ctl_cmpck), .lock, .calfail);

  assign vctrl_v = seg_v;
  assign pfd_err_s = pair_err_s;
endmodule
