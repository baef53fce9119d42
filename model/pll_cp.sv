// pll_cp: the charge pump's current into VCTRL (interfaces, section 2).
//
//   scale(code) = (250 uA + 62.5 uA * code) / 375 uA            the ICP<2:0> trim, 375 uA at the default code 2
//   gain(V)     = 1 + cp_slope_per_v * (V - VMID)                 the charge per ps of error away from VMID
//   zero(V)     = cp_zero_vlo_s, cp_zero_vmid_s, cp_zero_vhi_s at V = 0.35, 0.5, 0.65 vdd, linear between them
//                 and the nearer end's beyond                     the PFD error of zero net charge
//   CPEN = 1, bias settled, a branch on alone for a time s (from its lone interval's start):
//                            UP alone:  I =  scale * gain * (s < cp_knee_s ? cp_iup_a : cp_iup_far_a)
//                            DN alone:  I = -scale * gain * (s < cp_knee_s ? cp_idn_a : cp_idn_far_a)
//                            both or neither:  I = 0
//   CPEN = 0 (tri-state) or no bias:  I = cp_leak_a                (positive charges VCTRL up)
// pll_pfd delays UP's rise by zero (DN's by -zero when zero < 0), so a pair of PFD error e, d = e - zero, gives
//   Q(e) =  scale * gain * (cp_iup_a * min(d, knee) + cp_iup_far_a * max(d - knee, 0))     for d >= 0
//   Q(e) = -scale * gain * (cp_idn_a * min(-d, knee) + cp_idn_far_a * max(-d - knee, 0))   for d <  0
// which is the pump's curve as model/characterise.py measures it with the loop's edges: its charge per ps near
// the zero (blocks cp_knee_s out) and beyond it (blocks twice as far out), since the charge per ps falls with
// the pulse's width. The charge of the overlap (both branches on: their mismatch and charge sharing) is in that
// curve, so the overlap itself gives none here.
// PRE = 1 (precharge to VMID) is the filter's business: its switch holds VCTRL and C1 at VMID.
// The current is held constant over each of the filter's intervals, which are at most pll_lpf's SUBSTEP_S long
// while a pump branch is on and end at the knee, so gain(V) follows VCTRL as it moves.
`timescale 1ps/1fs
package pll_cp;
  import pll_params::*;

  localparam real I_CODE0_A = 250e-6, I_STEP_A = 62.5e-6, I_DEFAULT_A = 375e-6;
  localparam real VLO_SHARE = 0.35, VHI_SHARE = 0.65;   // the zero's VLO and VHI points, as shares of vdd

  function automatic real scale(int code);
    return (I_CODE0_A + I_STEP_A * code) / I_DEFAULT_A;
  endfunction

  function automatic real gain(real v);
    return 1.0 + cp_slope_per_v * (v - vmid_v());
  endfunction

  function automatic real zero(real v);
    real vlo = VLO_SHARE * vdd_v, vhi = VHI_SHARE * vdd_v, vmid = vmid_v();
    if (v <= vlo) return cp_zero_vlo_s;
    if (v <= vmid) return cp_zero_vlo_s + (cp_zero_vmid_s - cp_zero_vlo_s) * (v - vlo) / (vmid - vlo);
    if (v <= vhi) return cp_zero_vmid_s + (cp_zero_vhi_s - cp_zero_vmid_s) * (v - vmid) / (vhi - vmid);
    return cp_zero_vhi_s;
  endfunction

  // alone_s: how long the branch that is on alone has been on alone, at the interval's start
  function automatic real current(logic up, logic dn, logic cpen, logic bias_ok, int code, real v, real alone_s);
    if (!(cpen && bias_ok)) return cp_leak_a;
    if (up && !dn) return scale(code) * gain(v) * (alone_s < cp_knee_s ? cp_iup_a : cp_iup_far_a);
    if (dn && !up) return -scale(code) * gain(v) * (alone_s < cp_knee_s ? cp_idn_a : cp_idn_far_a);
    return 0.0;
  endfunction
endpackage
