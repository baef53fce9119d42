// pll_cp: the charge pump's current into VCTRL (interfaces, section 2).
//
//   scale(code) = (250 uA + 62.5 uA * code) / 375 uA            the ICP<2:0> trim, 375 uA at the default code 2
//   gain(V)     = 1 + cp_slope_per_v * (V - VMID)                 the charge per ps of error away from VMID
//   CPEN = 1, bias settled:  I = scale * gain * (UP * cp_iup_a - DN * cp_idn_a)
//   CPEN = 0 (tri-state) or no bias:  I = cp_leak_a                (positive charges VCTRL up)
// PRE = 1 (precharge to VMID) is the filter's business: its switch holds VCTRL and C1 at VMID.
// The current is held constant over each of the filter's intervals, which are at most pll_lpf's SUBSTEP_S long
// while a pump branch is on, so gain(V) follows VCTRL as it moves.
`timescale 1ps/1fs
package pll_cp;
  import pll_params::*;

  localparam real I_CODE0_A = 250e-6, I_STEP_A = 62.5e-6, I_DEFAULT_A = 375e-6;

  function automatic real scale(int code);
    return (I_CODE0_A + I_STEP_A * code) / I_DEFAULT_A;
  endfunction

  function automatic real gain(real v);
    return 1.0 + cp_slope_per_v * (v - vmid_v());
  endfunction

  function automatic real current(logic up, logic dn, logic cpen, logic bias_ok, int code, real v);
    if (!(cpen && bias_ok)) return cp_leak_a;
    return scale(code) * gain(v) * ((up ? cp_iup_a : 0.0) - (dn ? cp_idn_a : 0.0));
  endfunction
endpackage
