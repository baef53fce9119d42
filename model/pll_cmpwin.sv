// pll_cmpwin: the window comparators on VCTRL, clocked by CMPCK.
//   on CMPCK's rising edge:  ABOVE = VCTRL > cmp_vhi_v,  BELOW = VCTRL < cmp_vlo_v   (offsets included in the
//   thresholds), held until the next rising edge. VCTRL is the filter's exact value at the edge.
`timescale 1ps/1fs
module pll_cmpwin (
  input  logic cmpck,
  input  real  seg_t, seg_v, seg_v1, seg_i,
  input  int   seg_rail,
  output logic above, below
);
  import pll_params::*;

  initial begin above = 0; below = 0; end

  always @(posedge cmpck) begin
    real v;
    v = pll_lpf_eq::v_at(seg_t, seg_v, seg_v1, seg_i, seg_rail, now_s());
    above <= v > cmp_vhi_v;
    below <= v < cmp_vlo_v;
  end
endmodule
