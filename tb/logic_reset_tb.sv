// horizonclock: reset test of the logic (Icarus, -g2012).
// The analog inputs (ABOVE, BELOW, INWIN) and CNTCK are unknown at power-up, as they are on the chip before the
// bias and the oscillator run; ENA is high. PORB falls from unknown to 0 at 1 ns and stays low for 100 ns with
// CLKSYS stopped (the reference buffer's divide-by-2 is held by PORB), so the reset must act without a clock;
// it is checked there once, then PORB is released and CLKSYS starts. Every output
// bit of pll_ctrl (rdata, cb, fb, icp, vcoen, cpen, pre, divrst, cmpck, lock, calfail: 31 bits) is sampled on
// each of the 64 clk cycles from 4 cycles after the release (the register bus reads every address in turn);
// an output bit that is X or Z at any sample (or during PORB, without a clock) counts once. Prints unknown_outputs = N.
`timescale 1ns/1ps
module logic_reset_tb;
  logic       clk = 1'b0, porb = 1'bx, ena = 1'b1, cnt_clk = 1'bx;
  bit         clk_run = 1'b0;
  logic       above = 1'bx, below = 1'bx, inwin = 1'bx;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic [4:0] cb;
  logic [6:0] fb;
  logic [2:0] icp;
  logic       vcoen, cpen, pre, divrst, cmpck, lock, calfail;

  pll_ctrl dut (.*);

  always #6.4 if (clk_run) clk = ~clk;   // CLKSYS, 78.125 MHz, once PORB is released

  wire [30:0] outs = {rdata, cb, fb, icp, vcoen, cpen, pre, divrst, cmpck, lock, calfail};
  logic [30:0] bad = '0;
  integer n, k, samples = 0;

  initial begin
    #1 porb = 1'b0;
    #99;
    for (n = 0; n < 31; n = n + 1)
      if (outs[n] === 1'bx || outs[n] === 1'bz) bad[n] = 1'b1;
    porb = 1'b1;
    #3 clk_run = 1'b1;
    repeat (4) @(posedge clk);
    for (k = 0; k < 64; k = k + 1) begin
      @(negedge clk);
      addr = k[3:0];
      for (n = 0; n < 31; n = n + 1)
        if (outs[n] === 1'bx || outs[n] === 1'bz) bad[n] = 1'b1;
      samples = samples + 1;
    end
    n = 0;
    for (k = 0; k < 31; k = k + 1) n = n + bad[k];
    if (samples != 64) begin
      $display("error: %0d samples taken, 64 expected", samples);
      $fatal(1);
    end
    $display("reset test: %0d output bits sampled on %0d clk cycles after PORB's release; unknown mask %b",
             31, samples, bad);
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule
