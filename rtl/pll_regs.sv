// horizonclock: register block of the PLL logic.
// The bus and its register map are in the interfaces document, section 3.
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
