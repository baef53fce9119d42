// horizonclock: register block of the PLL logic.
// An 8-bit synchronous bus at CLKSYS: a write takes effect on the clk edge with we = 1; rdata is registered
// and shows the register at addr one clk cycle later.
//
// Register map (reset values in brackets):
//   0x0 CTRL    RW  [0] EN (1): sequencer runs while the ENA pin and EN are both 1
//                   [1] HOLD (0): 1 enters HOLD from LOCKWAIT or LOCKED once the wait after the last fine step
//                   has run out; 0 leaves it through RELOCK
//                   [2] CB_OVR (0): CB<4:0> comes from register CB; no coarse step, no search
//                   [3] FB_OVR (0): FB comes from register FB; no recentring
//                   [4] TRACK (1): recentring of the fine bank while LOCKED
//                   [6] RELOCK: write 1 to go through RELOCK from LOCKWAIT or LOCKED (reads 0)
//                   [7] RECAL: write 1 for a new band search from any running state or CALFAIL (reads 0)
//   0x1 STATUS  RO  [3:0] state (0 OFF, 1 BIAS, 2 SEARCH, 3 SETTLE, 4 LOCKWAIT, 5 LOCKED, 6 HOLD, 7 RELOCK,
//                   8 CALFAIL), [4] LOCK, [5] CALFAIL, [6] FB_SAT (fine count at 0 or 7), [7] FAULT (= FLAGS[0])
//   0x2 FLAGS   R/W1C sticky events, a written 1 clears: [0] FAULT (implausibly low or high count, or no count:
//                   a dropped count), [1] LOL (loss of lock), [2] REFLOSS (the reference monitor fired),
//                   [3] HOP (SETTLE kept the band when ABOVE and BELOW alternated), [4] RESEARCH (FB saturated
//                   while VCTRL stayed outside the window: a new search)
//   0x3 CB      R: the CB<4:0> driven now. W: the override value. While CB_OVR is 0 the override value follows
//                   the live code, so setting CB_OVR first freezes the band, and a write then moves it.
//   0x4 FB      R: the fine count driven now (cells on, 0..7; FB<6:0> is its thermometer code). W: override
//                   count, following the live count while FB_OVR is 0, as CB.
//   0x5 ICP     RW  [2:0] pump current code (2): Icp = 250 uA + 62.5 uA x code
//   0x6 TWAIT   RW  recentring wait after a fine step, in units of 64 clk cycles (819.2 ns) (13: 10.65 us);
//                   a write below 12 (9.83 us, the slowest fine cell's slew plus the loop's settling) is
//                   clamped to 12
//   0x7 COUNT_L RO  last band-search count [7:0] (CNTCK edges in the window)
//   0x8 COUNT_H RO  [1:0] last band-search count [9:8]
//   0x9 FBCODE  RO  [6:0] FB<6:0> as driven
//   0xF ID      RO  0xC5
//   others read 0.
module pll_regs (
  input  logic       clk,
  input  logic       rst_n,       // active low: asynchronous assert, released on a clk edge
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  // control
  output logic       en,
  output logic       hold,
  output logic       cb_ovr,
  output logic       fb_ovr,
  output logic       track,
  output logic       relock_req,  // one clk cycle
  output logic       recal_req,   // one clk cycle
  output logic [4:0] cb_ovr_val,
  output logic [2:0] fb_ovr_val,
  output logic [2:0] icp,
  output logic [7:0] twait,
  // status
  input  logic [3:0] state,
  input  logic       lock,
  input  logic       calfail,
  input  logic       fb_sat,
  input  logic [4:0] cb,
  input  logic [2:0] fb_cnt,
  input  logic [6:0] fb_code,
  input  logic [9:0] last_count,
  input  logic [4:0] events      // [0] fault [1] lol [2] refloss [3] hop [4] research, one cycle each
);
  localparam logic [3:0] A_CTRL = 4'h0, A_STATUS = 4'h1, A_FLAGS = 4'h2, A_CB = 4'h3, A_FB = 4'h4,
                         A_ICP = 4'h5, A_TWAIT = 4'h6, A_CNTL = 4'h7, A_CNTH = 4'h8, A_FBCODE = 4'h9,
                         A_ID = 4'hF;
  localparam logic [7:0] ID = 8'hC5;
  // TWAIT's floor: the slowest cell's slew (8.21 us, slow corner) and the loop's settling (the 7 mV that the
  // slew holds across R decays on the slow pole, R*C1 = 0.65 us at slow, to 1 mV in 1.3 us) take 743 clk
  // cycles; the first sample read after the wait was latched 8 cycles before its end: 751, so 12 units of 64
  localparam logic [7:0] TWAIT_MIN = 8'd12;

  logic [4:0] flags;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en <= 1'b1;  hold <= 1'b0;  cb_ovr <= 1'b0;  fb_ovr <= 1'b0;  track <= 1'b1;
      relock_req <= 1'b0;  recal_req <= 1'b0;
      cb_ovr_val <= 5'd16;  fb_ovr_val <= 3'd3;  icp <= 3'd2;  twait <= 8'd13;
      flags <= 5'd0;  rdata <= 8'd0;
    end else begin
      relock_req <= 1'b0;
      recal_req  <= 1'b0;
      // override values follow the live codes until their override is set
      if (!cb_ovr) cb_ovr_val <= cb;
      if (!fb_ovr) fb_ovr_val <= fb_cnt;
      if (we) begin
        case (addr)
          A_CTRL: begin
            en <= wdata[0];  hold <= wdata[1];  cb_ovr <= wdata[2];  fb_ovr <= wdata[3];  track <= wdata[4];
            relock_req <= wdata[6];  recal_req <= wdata[7];
          end
          A_CB:    cb_ovr_val <= wdata[4:0];
          A_FB:    fb_ovr_val <= wdata[2:0];
          A_ICP:   icp <= wdata[2:0];
          A_TWAIT: twait <= (wdata < TWAIT_MIN) ? TWAIT_MIN : wdata;
          default: ;
        endcase
      end
      // sticky flags: events set, a written 1 clears (an event in the same cycle wins)
      flags <= ((we && addr == A_FLAGS) ? (flags & ~wdata[4:0]) : flags) | events;
      case (addr)
        A_CTRL:   rdata <= {3'b000, track, fb_ovr, cb_ovr, hold, en};
        A_STATUS: rdata <= {flags[0], fb_sat, calfail, lock, state};
        A_FLAGS:  rdata <= {3'b000, flags};
        A_CB:     rdata <= {3'b000, cb};
        A_FB:     rdata <= {5'b00000, fb_cnt};
        A_ICP:    rdata <= {5'b00000, icp};
        A_TWAIT:  rdata <= twait;
        A_CNTL:   rdata <= last_count[7:0];
        A_CNTH:   rdata <= {6'b000000, last_count[9:8]};
        A_FBCODE: rdata <= {1'b0, fb_code};
        A_ID:     rdata <= ID;
        default:  rdata <= 8'd0;
      endcase
    end
  end
endmodule
