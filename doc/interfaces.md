# horizonclock: interfaces between the blocks, the logic and the model

The contracts that the circuits, the logic (`rtl/`), the real-number model (`model/`), its characterisation
(`model/characterise.py`) and the benches share. A change here changes every side at once.

## 1. Conventions of the analog blocks

- Frequency rises with VCTRL (Kvco > 0). CB = 0 is the highest band; each step of CB adds coarse capacitance
  and lowers the frequency. FB<6:0> is a thermometer code: each cell that is on adds capacitance and lowers the
  frequency by one fine step (≈ 7 MHz). Mid-code is three cells on, FB = 0000111.
- ABOVE = 1 when VCTRL > VHI (0.65·vdd), BELOW = 1 when VCTRL < VLO (0.35·vdd); both are sampled on CMPCK's
  rising edge and held until the next one. VMID = 0.5·vdd is the precharge level.
- ABOVE means the loop is asking for more frequency than the fine bank gives: the logic removes one fine cell
  (FB count − 1). BELOW: one more cell.
- UP = 1 while the reference leads (DIV late: the oscillator is slow), so UP charges VCTRL up. PFD error is
  t(DIV edge) − t(REF edge): positive when DIV lags.
- INWIN = 1 when the last two reference cycles' errors were both inside the lock detector's window.
- The coil stays outside the vco cell. Its ends go to OUTP and OUTN and its centre tap to the cell's CT pin,
  which the cell feeds from VDD through RCT (about 55 ohm, decoupled by CCT). The tank's DC level is then about
  0.26 V below VDD, so that no tank node peaks above 1.5 V against the substrate.

## 2. The pump's current code

`cp` ports: `VDD VSS UP UPB DN DNB IBCP VMID ICP2 ICP1 ICP0 CPEN PRE VCTRL`.
Icp = 250 µA + 62.5 µA × code, code = ICP<2:0> (0 … 7: 250 … 687.5 µA). The default code is 2 (375 µA).
The nominal Icp·R at the default code is 375 µA × 18 kΩ = 6.75 V.

## 3. The logic: `rtl/pll_ctrl.sv`

```
module pll_ctrl (
  input  logic       clk,       // CLKSYS, 78.125 MHz, running from power-up (ENA, PORB)
  input  logic       porb,      // chip power-on reset, active low: asynchronous assert, synchronous release
  input  logic       ena,       // chip enable (synchronised inside)
  input  logic       cnt_clk,   // CNTCK = VCO/16, up to 375 MHz (band-search counter, reference monitor)
  input  logic       above,     // cmpwin, asynchronous to clk
  input  logic       below,
  input  logic       inwin,     // lockdet, asynchronous to clk
  input  logic [3:0] addr,      // register bus, synchronous to clk
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] cb,
  output logic [6:0] fb,
  output logic [2:0] icp,
  output logic       vcoen,     // oscillator enable
  output logic       cpen,      // pump enable (0: tri-state, C1 holds VCTRL)
  output logic       pre,       // precharge VCTRL to VMID (search only)
  output logic       divrst,    // dividers and PFD held in reset while 1; released on a clk edge
  output logic       cmpck,     // one pulse every 16 clk cycles
  output logic       lock,
  output logic       calfail
);
```

Band search: count CNTCK edges over a window of W clk cycles; at 5.000 GHz the count is 4·W. A count above
the target means the oscillator is fast: step CB up. The logic bench and the model use the same module.

### Register map

An 8-bit synchronous bus at CLKSYS (`rtl/pll_regs.sv`): a write takes effect on the clk edge with we = 1, and
rdata shows the register at addr one clk cycle later. Reset values in brackets. A write to an address outside
the map, or to a read-only register, changes nothing; an address outside the map reads 0.

| addr | name | access | contents |
|---|---|---|---|
| 0x0 | CTRL | RW | [0] EN (1): the sequencer runs while the ENA pin and EN are both 1; [1] HOLD (0): 1 enters HOLD from LOCKWAIT or LOCKED once the wait after the last fine step has run out, 0 leaves it through RELOCK; [2] CB_OVR (0): CB<4:0> comes from register CB, no coarse step, no search; [3] FB_OVR (0): FB comes from register FB, no recentring; [4] TRACK (1): recentring of the fine bank while LOCKED; [6] RELOCK: write 1 to go through RELOCK from LOCKWAIT or LOCKED; [7] RECAL: write 1 for a new band search from any running state or CALFAIL (both read 0) |
| 0x1 | STATUS | RO | [3:0] state (0 OFF, 1 BIAS, 2 SEARCH, 3 SETTLE, 4 LOCKWAIT, 5 LOCKED, 6 HOLD, 7 RELOCK, 8 CALFAIL), [4] LOCK, [5] CALFAIL, [6] FB_SAT (fine count at 0 or 7), [7] FAULT (= FLAGS[0]) |
| 0x2 | FLAGS | R/W1C | sticky events, a written 1 clears: [0] FAULT (an implausibly low or high count, or no count), [1] LOL (loss of lock), [2] REFLOSS (the reference monitor fired), [3] HOP (SETTLE kept the band when ABOVE and BELOW alternated), [4] RESEARCH (FB saturated while VCTRL stayed outside the window: a new search) |
| 0x3 | CB | RW | read: the CB<4:0> driven now; write: the override value. While CB_OVR is 0 the override value follows the live code, so setting CB_OVR first freezes the band, and a write then moves it |
| 0x4 | FB | RW | read: the fine count driven now (cells on, 0–7; FB<6:0> is its thermometer code); write: the override count, following the live count while FB_OVR is 0, as CB |
| 0x5 | ICP | RW | [2:0] pump current code (2): Icp = 250 µA + 62.5 µA × code |
| 0x6 | TWAIT | RW | recentring wait after a fine step, in units of 64 clk cycles (819.2 ns) (13: 10.65 µs). **Clamped**: a write below 12 (9.83 µs, the slowest cell's 8.21 µs slew plus 1.3 µs of the loop's settling at every corner) sets 12 and reads back 12, so no value removes the wait |
| 0x7 | COUNT_L | RO | last band-search count [7:0] (CNTCK edges in the window) |
| 0x8 | COUNT_H | RO | [1:0] last band-search count [9:8] |
| 0x9 | FBCODE | RO | [6:0] FB<6:0> as driven |
| 0xF | ID | RO | 0xC5 |

## 4. The model's top: `model/pll_model.sv`

`pll_model` holds the real-number blocks and one `pll_ctrl`. It reads its parameters from the file named by
the plusarg `+params=FILE` at time 0 and stops with an error when the file is missing, a key is missing or
unknown, or a value does not parse. Ports (the test hooks are inputs, so a bench drives them):

```
module pll_model (
  input  logic       ena, porb,   // chip pins
  input  logic       ref_run,     // 1: the reference runs; 0: it stops (loss of reference)
  input  real        ref_shift_s, // the reference's edges move by this much (a phase step)
  input  real        vco_df_hz,   // added to the oscillator's frequency (drift; a target no band brackets)
  input  logic       cnt_drop,    // 1: CNTCK edges are lost (a dropped count)
  input  logic [3:0] addr, input logic [7:0] wdata, input logic we, output logic [7:0] rdata,
  output logic       lock, calfail,
  output real        vctrl_v, fvco_hz, pfd_err_s   // pfd_err_s: the last PFD error, DIV minus REF
);
```

## 5. The model's parameter file

Plain text, one `key value` pair a line, SI units, `#` starts a comment. `model/characterise.py` writes one a
corner from the block benches' runs in the same bench; `tests/cases/model_typical.params` is a typical set
written by hand for the logic bench and labelled as such. Every key is required.

| key | meaning |
|---|---|
| tref_s | reference period |
| vdd_v | supply |
| refbuf_delay_s | REFIN edge to REFCK edge |
| pfd_reset_s | width of the PFD's reset pulse (UP and DN both high) |
| cp_zero_vlo_s, cp_zero_vmid_s, cp_zero_vhi_s | the phase path's error of zero net charge (DIV less REF at the PFD's inputs) with VCTRL at VLO, VMID and VHI, measured with the loop's own edges (bench pfd_cp's measurement, REF through the reference buffer and DIV through the divider's output stage); the model interpolates it over VCTRL and holds the end values beyond |
| cp_iup_a, cp_idn_a | the pump's charge per second of error at the default code above the zero (DIV lagging more, UP's side) and below it (DN's side), each from a block 50 ps out from VMID's zero, and the model's line up to the knee; the pump's DC currents at VMID are only in the file's notes |
| cp_knee_s, cp_iup_far_a, cp_idn_far_a | the knee (50 ps of a branch on alone), and the charge per second of error beyond it on UP's and DN's side: the slope that takes each side's line from the knee to the charge of a block 100 ps out from VMID's zero (the charge per ps falls with the pulse's width) |
| cp_slope_per_v | relative change of the pump's charge per ps of error per volt of VCTRL away from VMID |
| cp_leak_a | current into VCTRL with CPEN = 0 (positive charges VCTRL up) |
| lpf_r_ohm, lpf_c1_f, lpf_c2_f | the filter |
| vco_l_h | the tank's inductance (differential) |
| vco_c0_f | the tank's capacitance at CB = 0, FB = 0, VCTRL = VMID |
| vco_ccb_lsb_f | capacitance of one step of CB<2:0> (binary) |
| vco_ccb_msb_f | capacitance of one CB<4:3> unit cell (eight steps nominally) |
| vco_cfb_f | capacitance of one fine cell |
| vco_cv1_f_per_v, vco_cv2_f_per_v2 | C(VCTRL) − C(VMID) = cv1·(V − VMID) + cv2·(V − VMID)² |
| vco_start_s | VCOEN to a settled amplitude |
| vco_fb_slew_s | a fine cell's 10–90 % slew after its FB bit changes (the model moves the cell's capacitance linearly over it) |
| div_first_cycles | VCO cycles from the DIVRST release to the first DIV edge (32 less the preload) |
| div_latency_s | delay of the first DIV edge beyond those cycles |
| cmp_vlo_v, cmp_vhi_v | the window comparators' thresholds, offsets included |
| lockdet_win_lead_s, lockdet_win_lag_s | the lock detector's window with DIV leading (error < 0) and with DIV lagging (error > 0), both as errors at the PFD's inputs, from the same measurement's window sweep |
| bias_start_s | ENA to settled bias |

The tank frequency is f = 1 / (2π·sqrt(vco_l_h · C)), C = vco_c0_f + vco_ccb_lsb_f·CB<2:0> +
vco_ccb_msb_f·CB<4:3> + vco_cfb_f·(cells on) + cv1·(V − VMID) + cv2·(V − VMID)², plus vco_df_hz.
