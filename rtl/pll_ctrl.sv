// horizonclock: the PLL's control logic (architecture, section 3; interfaces, section 3).
// clk = CLKSYS (78.125 MHz, 12.8 ns), cnt_clk = CNTCK (VCO/16, up to 375 MHz).
//
// Sequencer:  OFF -> BIAS (1.02 us) -> SEARCH -> SETTLE -> LOCKWAIT -> LOCKED
//             LOCKWAIT/LOCKED -> HOLD (VCOEN, CPEN low, DIVRST high, codes kept) -> RELOCK (VCO start, no
//             precharge, DIVRST released on a clk edge, 8 clk cycles) -> LOCKWAIT; a HOLD request waits until
//             the wait after the last fine step has run out
//             CALFAIL on a target that no band brackets, a step or time limit in SETTLE or LOCKWAIT, or a
//             count that stays implausible. EN low (pin or register) returns to OFF from every state.
//
// SEARCH: pump off (CPEN low), VCTRL precharged to VMID, FB at mid-code, dividers running. A window of W clk
// cycles is counted in CNTCK edges by a 10-bit counter in the cnt_clk domain; the window goes across by a
// two-flop synchroniser and the count comes back by a done handshake (a window starts only once the counter
// has seen the last one end, so a counter whose clock stopped never carries a count over). At 5.000 GHz the
// count is 4*W. Graded windows: one of 64 cycles from CB 16 (about one count a band) predicts the band, two
// of 128 cycles (about two counts a band, 20-25 MHz a band) refine it; each window moves CB by the count
// error times the nominal bands per count (7/8 at 64 cycles, 7/16 at 128). The search ends when a 128-cycle
// count is within one count (under half a band) of the target, or after the third window, in 366 clk cycles
// (4.68 us). A count outside 0.75..1.31 of the target, or none, is a fault (a dropped count reads low), never
// a slow band: the window is repeated, and after four in a row the sequencer stops in CALFAIL.
// SETTLE: FB to mid-code, pump on, DIVRST released on a clk edge; after 1.02 us three comparator samples
// (ABOVE/BELOW latched on CMPCK, read 8 clk cycles later) decide: ABOVE on two or more steps CB down (more
// frequency), BELOW steps CB up, else LOCKWAIT. A step opposite to the previous step (ABOVE and BELOW
// alternate: the target between two bands' windows) keeps the present band and goes on to LOCKWAIT (the hop
// case); the fine bank then centres VCTRL once LOCKED.
// LOCKED: ABOVE (BELOW) on two consecutive samples removes (adds) one fine cell, then ABOVE and BELOW are
// ignored for TWAIT x 64 clk cycles while the cell slews and the loop settles (pll_regs keeps TWAIT at or above
// that time). The wait runs on through a loss of lock, and HOLD is entered only once it has run out: a cell
// that finished its slew with the pump off would leave the held loop a step off frequency. With FB saturated,
// the same request on eight consecutive samples is loss of lock and a new search.
// Lock: INWIN (two reference cycles per clk cycle) on 16 consecutive clk cycles = 32 reference cycles;
// loss of lock: INWIN low on 2 consecutive clk cycles (the 4 reference cycles they cover).
// Reference monitor (cnt_clk domain): when CLKSYS stops for 9 CNTCK cycles it forces CPEN low and LOCK low;
// once CLKSYS runs again the sequencer goes through RELOCK, which clears the monitor.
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
  // ---- timing, in clk cycles (12.8 ns) ------------------------------------------------------------------
  localparam int BIAS_CYC     = 80;    // 1.024 us: the bias settles within 1 us (architecture, section 2)
  localparam int PRE_CYC      = 16;    // VCO start (<= 50 ns) and precharge before the first window
  localparam int GAP_CYC      = 4;     // after a CB change, before the next window
  localparam int RES_TIMEOUT  = 32;    // no count 32 cycles after a window: a dropped count
  localparam int GAP_TIMEOUT  = 64;    // the counter has not seen the last window end: a dropped count
  localparam int SETTLE_WAIT  = 80;    // 1.024 us of loop settling before the comparators are read
  localparam int SETTLE_STEPS = 3;     // coarse steps allowed in SETTLE
  localparam int SETTLE_MAX   = 1023;  // 13.1 us in SETTLE: CALFAIL
  localparam int LOCKWAIT_MAX = 782;   // 10.0 us in LOCKWAIT without lock: CALFAIL
  localparam int LOCK_CYC     = 16;    // INWIN on 16 clk cycles = 32 reference cycles
  localparam int LOL_CYC      = 2;     // INWIN low on 2 clk cycles = 4 reference cycles
  localparam int RELOCK_A     = 6;     // VCO start, monitor cleared (dividers running)
  localparam int RELOCK_B     = 2;     // DIVRST pulse before its release on a clk edge
  localparam int SAT_SAMPLES  = 8;     // comparator samples asking past a saturated FB: new search
  localparam logic [4:0] CB_START = 5'd16;
  localparam logic [2:0] FB_MID   = 3'd3;  // three cells on, FB = 0000111

  typedef enum logic [3:0] {
    S_OFF = 4'd0, S_BIAS = 4'd1, S_SEARCH = 4'd2, S_SETTLE = 4'd3, S_LOCKWAIT = 4'd4, S_LOCKED = 4'd5,
    S_HOLD = 4'd6, S_RELOCK = 4'd7, S_CALFAIL = 4'd8
  } state_t;
  // phases inside SEARCH, SETTLE and RELOCK
  localparam logic [2:0] P_PRE = 3'd0, P_WIN = 3'd1, P_RES = 3'd2, P_EVAL = 3'd3, P_GAP = 3'd4;
  localparam logic [2:0] P_RST = 3'd0, P_WAIT = 3'd1, P_SAMP = 3'd2;
  localparam logic [2:0] P_A = 3'd0, P_B = 3'd1;

  // ---- reset of the clk domain: PORB asserts it at once (CLKSYS is held while PORB is low), released on ----
  // ---- the second clk edge after PORB rises ---------------------------------------------------------------
  logic [1:0] rst_sy;
  always_ff @(posedge clk or negedge porb)
    if (!porb) rst_sy <= 2'b00;
    else       rst_sy <= {rst_sy[0], 1'b1};
  wire rst_n = rst_sy[1];

  // ---- clk-domain registers that cross to cnt_clk ---------------------------------------------------------
  logic win_q;     // band-search window
  logic mon_en_q;  // reference monitor armed
  logic tog_q;     // toggles every clk cycle: the monitor's sign of life

  // ---- cnt_clk domain: window counter and reference monitor --------------------------------------------
  logic [1:0] c_win_sy, c_men_sy, c_tog_sy;
  logic       c_win_d, c_tog_d, c_done, c_lost;
  logic [9:0] c_cnt, c_res;
  logic [3:0] c_mcnt;
  // PORB resets this domain asynchronously; its release needs no synchroniser, since every register here
  // other than the synchronisers is also cleared synchronously while the monitor is not armed (mon_en low:
  // OFF, BIAS, HOLD, CALFAIL, the start of SEARCH and RELOCK), which it is for several CNTCK cycles after
  // PORB's release and after every start of the oscillator.
  always_ff @(posedge cnt_clk or negedge porb) begin
    if (!porb) begin
      c_win_sy <= 2'b00;  c_men_sy <= 2'b00;  c_tog_sy <= 2'b00;
      c_win_d <= 1'b0;  c_tog_d <= 1'b0;  c_done <= 1'b1;  c_lost <= 1'b0;
      c_cnt <= 10'd0;  c_res <= 10'd0;  c_mcnt <= 4'd0;
    end else begin
      c_win_sy <= {c_win_sy[0], win_q};
      c_men_sy <= {c_men_sy[0], mon_en_q};
      c_tog_sy <= {c_tog_sy[0], tog_q};
      c_win_d  <= c_win_sy[1];
      c_tog_d  <= c_tog_sy[1];
      if (!c_men_sy[1]) begin
        // idle: no window, counter answered (done high), monitor cleared
        c_cnt <= 10'd0;  c_res <= 10'd0;  c_done <= 1'b1;  c_mcnt <= 4'd0;  c_lost <= 1'b0;
      end else begin
        // count the edges that see the synchronised window high (4*W +-1 at 5.000 GHz), saturating
        if (c_win_sy[1] && !c_win_d) begin
          c_cnt  <= 10'd1;
          c_done <= 1'b0;
        end else if (c_win_sy[1]) begin
          if (c_cnt != 10'h3FF) c_cnt <= c_cnt + 10'd1;
        end else if (c_win_d) begin
          c_res  <= c_cnt;     // held until the next window; read in the clk domain after done
          c_done <= 1'b1;
        end
        // reference monitor: CLKSYS's toggle changes every 3.4-4.8 CNTCK cycles (4.2-6.0 GHz), 6 at most
        // through the synchroniser; none for 9 cycles (24-34 ns) is a stopped CLKSYS. The pump must stop
        // fast: with no reference the PFD holds DN, and 375 uA moves C1 by 12.5 mV a nanosecond.
        if (c_tog_sy[1] != c_tog_d) c_mcnt <= 4'd0;
        else if (c_mcnt == 4'd8)    c_lost <= 1'b1;
        else                        c_mcnt <= c_mcnt + 4'd1;
      end
    end
  end

  // ---- clk domain: synchronisers ------------------------------------------------------------------------
  logic [1:0] ena_sy, ab_sy, bl_sy, iw_sy, done_sy, lost_sy;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ena_sy <= 2'b00;  ab_sy <= 2'b00;  bl_sy <= 2'b00;  iw_sy <= 2'b00;  done_sy <= 2'b00;
      lost_sy <= 2'b00;  tog_q <= 1'b0;
    end else begin
      ena_sy  <= {ena_sy[0], ena};
      ab_sy   <= {ab_sy[0], above};
      bl_sy   <= {bl_sy[0], below};
      iw_sy   <= {iw_sy[0], inwin};
      done_sy <= {done_sy[0], c_done};
      lost_sy <= {lost_sy[0], c_lost};
      tog_q   <= ~tog_q;
    end
  end
  wire ab_s = ab_sy[1], bl_s = bl_sy[1], iw_s = iw_sy[1], done_s = done_sy[1], lost_s = lost_sy[1];

  // ---- register block ---------------------------------------------------------------------------------------
  logic       r_en, r_hold, r_cb_ovr, r_fb_ovr, r_track, r_relock, r_recal;
  logic [4:0] r_cb_val;
  logic [2:0] r_fb_val;
  logic [7:0] r_twait;
  logic [4:0] events;
  logic [9:0] last_count;
  state_t     state;
  logic [4:0] cb_q;
  logic [2:0] fb_cnt;
  logic       lock_q, cpen_q, calfail_q;
  wire        fb_sat = (fb_cnt == 3'd0) || (fb_cnt == 3'd7);

  pll_regs u_regs (
    .clk, .rst_n, .addr, .wdata, .we, .rdata,
    .en(r_en), .hold(r_hold), .cb_ovr(r_cb_ovr), .fb_ovr(r_fb_ovr), .track(r_track),
    .relock_req(r_relock), .recal_req(r_recal), .cb_ovr_val(r_cb_val), .fb_ovr_val(r_fb_val),
    .icp, .twait(r_twait),
    .state(state), .lock, .calfail(calfail_q), .fb_sat, .cb(cb_q), .fb_cnt, .fb_code(fb),
    .last_count, .events
  );

  wire run = ena_sy[1] && r_en;

  // ---- comparator clock: one pulse every 16 clk cycles while the loop runs; a sample 8 cycles later --------
  logic [3:0] cph;
  logic       cmp_run, cmp_armed, cmp_valid;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cph <= 4'd0;  cmpck <= 1'b0;  cmp_armed <= 1'b0;
    end else begin
      cph   <= cph + 4'd1;
      cmpck <= cmp_run && (cph == 4'd15);
      if (!cmp_run)     cmp_armed <= 1'b0;
      else if (cmpck)   cmp_armed <= 1'b1;
    end
  end
  assign cmp_valid = cmp_armed && (cph == 4'd8);   // ABOVE/BELOW latched 8 cycles ago, through the synchroniser

  // ---- band-search arithmetic (SEARCH, phase EVAL) --------------------------------------------------------
  logic [9:0]  cnt_q;                 // the count being judged
  logic [1:0]  pass;                  // 0: 64-cycle window, 1 and 2: 128-cycle windows
  wire  [9:0]  target   = (pass == 2'd0) ? 10'd256 : 10'd512;  // 4 counts a clk cycle at 5.000 GHz
  wire  [9:0]  plaus_lo = (pass == 2'd0) ? 10'd192 : 10'd384;  // 0.75 x target (3.75 GHz)
  wire  [9:0]  plaus_hi = (pass == 2'd0) ? 10'd336 : 10'd672;  // 1.31 x target (6.56 GHz)
  wire         implausible = (cnt_q < plaus_lo) || (cnt_q > plaus_hi);
  wire         fast = (cnt_q > target);   // the oscillator is fast: step CB up (more capacitance)
  wire  [9:0]  mag  = (cnt_q >= target) ? (cnt_q - target) : (target - cnt_q);
  wire  [12:0] mag7 = {mag, 3'b000} - {3'b000, mag};          // 7 x |error|
  wire  [12:0] stp_full = (pass == 2'd0) ? ((mag7 + 13'd4) >> 3) : ((mag7 + 13'd8) >> 4);
  wire  [4:0]  stp  = (stp_full > 13'd31) ? 5'd31 : stp_full[4:0];
  wire  [5:0]  cb_up = {1'b0, cb_q} + {1'b0, stp};
  wire  [4:0]  cb_new = fast ? ((cb_up > 6'd31) ? 5'd31 : cb_up[4:0])
                             : ((stp > cb_q) ? 5'd0 : (cb_q - stp));
  wire         clamped = (stp != 5'd0) && (cb_new == cb_q);

  // ---- sequencer ---------------------------------------------------------------------------------------------
  logic [2:0]  ph;
  logic [9:0]  tmr, ttot;
  logic [13:0] twcnt;
  logic [1:0]  retries, nsamp, nab, nbl, steps;
  logic [1:0]  last_dir;              // SETTLE's previous coarse step: 0 none, 1 CB down, 2 CB up
  logic [4:0]  iwcnt;
  logic [1:0]  miss;
  logic [1:0]  abrun, blrun;
  logic [2:0]  satcnt;
  logic        dlow;                  // done seen low during the window (the counter answered)

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_OFF;  ph <= 3'd0;  tmr <= 10'd0;  ttot <= 10'd0;  twcnt <= 14'd0;
      cb_q <= CB_START;  fb_cnt <= FB_MID;  cnt_q <= 10'd0;  last_count <= 10'd0;  pass <= 2'd0;
      retries <= 2'd0;  nsamp <= 2'd0;  nab <= 2'd0;  nbl <= 2'd0;  steps <= 2'd0;  last_dir <= 2'd0;
      iwcnt <= 5'd0;  miss <= 2'd0;  abrun <= 2'd0;  blrun <= 2'd0;  satcnt <= 3'd0;  dlow <= 1'b0;
      events <= 5'd0;
    end else begin
      events <= 5'd0;
      tmr <= tmr + 10'd1;
      if (ttot != 10'h3FF) ttot <= ttot + 10'd1;
      if (twcnt != 14'd0) twcnt <= twcnt - 14'd1;

      if (!run) begin
        state <= S_OFF;  ph <= 3'd0;  cb_q <= CB_START;  fb_cnt <= FB_MID;
      end else begin
        case (state)
          S_OFF: begin
            state <= S_BIAS;  tmr <= 10'd0;
          end

          S_BIAS: if (tmr == 10'(BIAS_CYC - 1)) begin
            state <= S_SEARCH;  ph <= P_PRE;  tmr <= 10'd0;  pass <= 2'd0;  retries <= 2'd0;  fb_cnt <= FB_MID;
          end

          S_SEARCH: begin
            if (lost_s) begin                        // CLKSYS stopped during the search: start it again
              events[2] <= 1'b1;
              ph <= P_PRE;  tmr <= 10'd0;  pass <= 2'd0;  retries <= 2'd0;
            end else begin
              case (ph)
                P_PRE: if (tmr != 10'(PRE_CYC - 1)) begin
                  if (!r_fb_ovr) fb_cnt <= FB_MID;   // the search's target assumes the fine bank at mid-code
                end else begin
                  if (r_cb_ovr) begin                // band given by the register: no search
                    state <= S_SETTLE;  ph <= P_RST;  tmr <= 10'd0;
                  end else begin
                    ph <= P_GAP;  tmr <= 10'd0;
                  end
                end
                P_WIN: begin
                  if (!done_s) dlow <= 1'b1;
                  if (tmr == ((pass == 2'd0) ? 10'd63 : 10'd127)) begin
                    ph <= P_RES;  tmr <= 10'd0;
                  end
                end
                P_RES: begin
                  if (done_s && dlow) begin
                    cnt_q <= c_res;                  // stable: written before done rose, held until the next window
                    ph <= P_EVAL;
                  end else if (tmr == 10'(RES_TIMEOUT - 1)) begin
                    cnt_q <= 10'd0;                  // no count at all: CNTCK lost
                    ph <= P_EVAL;
                  end
                end
                P_EVAL: begin
                  last_count <= cnt_q;
                  tmr <= 10'd0;
                  if (implausible) begin
                    events[0] <= 1'b1;
                    if (retries == 2'd3) begin
                      state <= S_CALFAIL;
                    end else begin
                      retries <= retries + 2'd1;
                      ph <= P_GAP;                   // the same window again
                    end
                  end else begin
                    retries <= 2'd0;
                    if (pass != 2'd0 && mag <= 10'd1) begin
                      state <= S_SETTLE;  ph <= P_RST;            // within half a band
                    end else if (pass != 2'd0 && clamped && mag >= 10'd3) begin
                      state <= S_CALFAIL;                         // beyond the end band: no band brackets
                    end else if (pass == 2'd2) begin
                      cb_q <= cb_new;  state <= S_SETTLE;  ph <= P_RST;
                    end else begin
                      cb_q <= cb_new;  pass <= pass + 2'd1;  ph <= P_GAP;
                    end
                  end
                end
                P_GAP: begin
                  // a window starts only once the counter has seen the last one end (done high): a counter
                  // whose clock stopped mid-window can never carry its old count into a new window
                  if (done_s && tmr >= 10'(GAP_CYC - 1)) begin
                    ph <= P_WIN;  tmr <= 10'd0;  dlow <= 1'b0;
                  end else if (tmr == 10'(GAP_TIMEOUT - 1)) begin
                    events[0] <= 1'b1;               // CNTCK absent: a dropped count
                    tmr <= 10'd0;
                    if (retries == 2'd3) state <= S_CALFAIL;
                    else retries <= retries + 2'd1;
                  end
                end
                default: ph <= P_PRE;
              endcase
            end
            // SETTLE entry: counters
            steps <= 2'd0;  last_dir <= 2'd0;  ttot <= 10'd0;
          end

          S_SETTLE: begin
            if (ttot == 10'(SETTLE_MAX)) begin
              state <= S_CALFAIL;
            end else if (lost_s) begin
              events[2] <= 1'b1;
              state <= S_SEARCH;  ph <= P_PRE;  tmr <= 10'd0;  pass <= 2'd0;  retries <= 2'd0;
            end else begin
              case (ph)
                P_RST: begin
                  if (!r_fb_ovr) fb_cnt <= FB_MID;
                  if (tmr == 10'd1) begin ph <= P_WAIT;  tmr <= 10'd0; end
                end
                P_WAIT: if (tmr == 10'(SETTLE_WAIT - 1)) begin
                  ph <= P_SAMP;  nsamp <= 2'd0;  nab <= 2'd0;  nbl <= 2'd0;
                end
                P_SAMP: if (cmp_valid) begin
                  nsamp <= nsamp + 2'd1;
                  nab <= nab + {1'b0, ab_s};
                  nbl <= nbl + {1'b0, bl_s};
                  if (nsamp == 2'd2) begin           // the third sample decides, by two of three
                    tmr <= 10'd0;
                    if (nab + {1'b0, ab_s} >= 2'd2) begin          // VCTRL above the window: more frequency
                      if (r_cb_ovr) begin
                        state <= S_LOCKWAIT;  ttot <= 10'd0;
                      end else if (last_dir == 2'd2) begin
                        events[3] <= 1'b1;  state <= S_LOCKWAIT;  ttot <= 10'd0;    // hop: keep the present band
                      end else if (cb_q == 5'd0 || steps == 2'(SETTLE_STEPS)) begin
                        state <= S_CALFAIL;
                      end else begin
                        cb_q <= cb_q - 5'd1;  steps <= steps + 2'd1;  last_dir <= 2'd1;  ph <= P_WAIT;
                      end
                    end else if (nbl + {1'b0, bl_s} >= 2'd2) begin // VCTRL below the window: less frequency
                      if (r_cb_ovr) begin
                        state <= S_LOCKWAIT;  ttot <= 10'd0;
                      end else if (last_dir == 2'd1) begin
                        events[3] <= 1'b1;  state <= S_LOCKWAIT;  ttot <= 10'd0;
                      end else if (cb_q == 5'd31 || steps == 2'(SETTLE_STEPS)) begin
                        state <= S_CALFAIL;
                      end else begin
                        cb_q <= cb_q + 5'd1;  steps <= steps + 2'd1;  last_dir <= 2'd2;  ph <= P_WAIT;
                      end
                    end else begin
                      state <= S_LOCKWAIT;  ttot <= 10'd0;
                    end
                  end
                end
                default: ph <= P_RST;
              endcase
            end
            iwcnt <= 5'd0;
          end

          S_LOCKWAIT: begin
            // INWIN counts from the 4th cycle: the synchroniser and the detector's two-cycle memory may still
            // hold cycles from before the release, when the PFD was held and gave no pulse
            iwcnt <= (iw_s && ttot >= 10'd3) ? iwcnt + 5'd1 : 5'd0;
            if (r_recal) begin
              state <= S_SEARCH;  ph <= P_PRE;  tmr <= 10'd0;  pass <= 2'd0;  retries <= 2'd0;
            end else if (r_hold && twcnt == 14'd0) begin
              state <= S_HOLD;
            end else if (lost_s || r_relock) begin
              if (lost_s) events[2] <= 1'b1;
              state <= S_RELOCK;  ph <= P_A;  tmr <= 10'd0;
            end else if (iw_s && iwcnt == 5'(LOCK_CYC - 1)) begin
              state <= S_LOCKED;  miss <= 2'd0;  abrun <= 2'd0;  blrun <= 2'd0;  satcnt <= 3'd0;
            end else if (ttot == 10'(LOCKWAIT_MAX)) begin
              state <= S_CALFAIL;
            end
          end

          S_LOCKED: begin
            miss <= iw_s ? 2'd0 : miss + 2'd1;
            if (r_recal) begin
              state <= S_SEARCH;  ph <= P_PRE;  tmr <= 10'd0;  pass <= 2'd0;  retries <= 2'd0;
            end else if (r_hold && twcnt == 14'd0) begin
              state <= S_HOLD;
            end else if (lost_s || r_relock) begin
              if (lost_s) events[2] <= 1'b1;
              state <= S_RELOCK;  ph <= P_A;  tmr <= 10'd0;
            end else if (!iw_s && miss == 2'(LOL_CYC - 1)) begin
              events[1] <= 1'b1;
              state <= S_LOCKWAIT;  iwcnt <= 5'd0;  ttot <= 10'd0;
            end else if (cmp_valid && twcnt == 14'd0 && r_track && !r_fb_ovr) begin
              // recentring: two consecutive samples outside the window step one fine cell
              abrun <= ab_s ? ((abrun == 2'd3) ? abrun : abrun + 2'd1) : 2'd0;
              blrun <= bl_s ? ((blrun == 2'd3) ? blrun : blrun + 2'd1) : 2'd0;
              if (!ab_s && !bl_s) satcnt <= 3'd0;
              if (ab_s && abrun != 2'd0) begin
                if (fb_cnt != 3'd0) begin
                  fb_cnt <= fb_cnt - 3'd1;  twcnt <= {r_twait, 6'd0};  abrun <= 2'd0;  satcnt <= 3'd0;
                end else if (satcnt == 3'(SAT_SAMPLES - 2)) begin
                  events[1] <= 1'b1;  events[4] <= 1'b1;
                  state <= S_SEARCH;  ph <= P_PRE;  tmr <= 10'd0;  pass <= 2'd0;  retries <= 2'd0;
                  fb_cnt <= FB_MID;
                end else begin
                  satcnt <= satcnt + 3'd1;
                end
              end else if (bl_s && blrun != 2'd0) begin
                if (fb_cnt != 3'd7) begin
                  fb_cnt <= fb_cnt + 3'd1;  twcnt <= {r_twait, 6'd0};  blrun <= 2'd0;  satcnt <= 3'd0;
                end else if (satcnt == 3'(SAT_SAMPLES - 2)) begin
                  events[1] <= 1'b1;  events[4] <= 1'b1;
                  state <= S_SEARCH;  ph <= P_PRE;  tmr <= 10'd0;  pass <= 2'd0;  retries <= 2'd0;
                  fb_cnt <= FB_MID;
                end else begin
                  satcnt <= satcnt + 3'd1;
                end
              end
            end
          end

          S_HOLD: begin
            if (r_recal) begin
              state <= S_SEARCH;  ph <= P_PRE;  tmr <= 10'd0;  pass <= 2'd0;  retries <= 2'd0;
            end else if (!r_hold) begin
              state <= S_RELOCK;  ph <= P_A;  tmr <= 10'd0;
            end
          end

          S_RELOCK: begin
            if (ph == P_A && tmr == 10'(RELOCK_A - 1)) begin
              ph <= P_B;  tmr <= 10'd0;
            end else if (ph != P_A && tmr == 10'(RELOCK_B - 1)) begin
              state <= S_LOCKWAIT;  iwcnt <= 5'd0;  ttot <= 10'd0;
            end
          end

          S_CALFAIL: begin
            if (r_recal) begin
              state <= S_SEARCH;  ph <= P_PRE;  tmr <= 10'd0;  pass <= 2'd0;  retries <= 2'd0;
            end
          end

          default: state <= S_OFF;
        endcase
      end

      // overrides: the register's value is the code, and the sequencer's steps are suppressed
      if (r_cb_ovr) cb_q <= r_cb_val;
      if (r_fb_ovr) fb_cnt <= r_fb_val;
    end
  end

  // ---- registered controls, decoded from the state and phase one cycle later (glitch-free at the blocks) --
  wire in_srch = (state == S_SEARCH), in_set = (state == S_SETTLE), in_lw = (state == S_LOCKWAIT),
       in_lk = (state == S_LOCKED), in_rl = (state == S_RELOCK);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      win_q <= 1'b0;  mon_en_q <= 1'b0;  cmp_run <= 1'b0;
      vcoen <= 1'b0;  cpen_q <= 1'b0;  pre <= 1'b0;  divrst <= 1'b1;  lock_q <= 1'b0;  calfail_q <= 1'b0;
    end else begin
      win_q     <= in_srch && ph == P_WIN;                    // high for exactly W cycles
      mon_en_q  <= (in_srch && !(ph == P_PRE && tmr < 10'd8)) || (in_set && ph != P_RST) || in_lw || in_lk;
      cmp_run   <= (in_set && ph != P_RST) || in_lw || in_lk;
      vcoen     <= in_srch || in_set || in_lw || in_lk || in_rl;
      cpen_q    <= (in_set && ph != P_RST) || in_lw || in_lk;
      pre       <= in_srch || (in_set && ph == P_RST);
      // the dividers run in SEARCH for CNTCK; a pulse before SETTLE and in RELOCK starts DIV from a clk edge
      divrst    <= !((in_srch) || (in_set && ph != P_RST) || in_lw || in_lk || (in_rl && ph == P_A));
      lock_q    <= in_lk;
      calfail_q <= (state == S_CALFAIL);
    end
  end

  // ---- outputs ------------------------------------------------------------------------------------------------
  assign cb  = cb_q;
  assign fb  = 7'((8'd1 << fb_cnt) - 8'd1);     // thermometer: fb_cnt cells on, from FB0 up
  assign cpen    = cpen_q & ~c_lost;           // the monitor tri-states the pump while CLKSYS is stopped
  assign lock    = lock_q & ~c_lost;
  assign calfail = calfail_q;
endmodule
