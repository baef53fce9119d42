// horizonclock: directed unit bench of pll_ctrl around a toy plant (Icarus -g2012: make logic-unit).
// Not the logic bench: that one closes its loops around the real-number model. This one checks the sequencer's
// decisions quickly, with a plant that has no phase: the oscillator's frequency from the tank equation with the
// typical set's values (interfaces, section 5), VCTRL relaxing to the voltage that gives 5.000 GHz with a 0.4 us
// time constant while the pump runs, fine cells that slew over 6 us, INWIN while VCTRL is within 10 mV of that
// voltage and the loop has run 0.3 us, ABOVE/BELOW latched on CMPCK against 0.425/0.776 V.
// Prints each check, then `unit_failures = N` and `unit_checks = N`.
`timescale 1ps/1fs
module ctrl_unit_tb;
  // ---- plant values (typical set, written by hand) -------------------------------------------------------
  localparam real L = 1e-9, C0 = 870.823e-15, CL = 8.916e-15, CM = 71.330e-15, CF = 3.040e-15, CV1 = -31.61e-15;
  localparam real VMID = 0.6, PI = 3.14159265358979;
  real VLO = 0.425, VHI = 0.776;   // the comparators' thresholds (narrowed for the hop case)

  logic clk = 0, porb = 0, ena = 0, cnt_clk = 0, above = 0, below = 0, inwin = 0, we = 0;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0, rdata;
  logic [4:0] cb;
  logic [6:0] fb;
  logic [2:0] icp;
  logic vcoen, cpen, pre, divrst, cmpck, lock, calfail;
  pll_ctrl dut (.*);

  bit   ref_run = 1, drop = 0;
  real  df = 0.0, v = 0.0, fbeff = 3.0, t_run = 0.0, t_osc = -1.0;
  integer fails = 0, checks = 0;

  function automatic real freq(input logic [4:0] c, input real nf, input real vv);
    real cap = C0 + CL * c[2:0] + CM * c[4:3] + CF * nf + CV1 * (vv - VMID);
    return 1.0 / (2.0 * PI * $sqrt(L * cap)) + df;
  endfunction
  function automatic real vneed();
    return VMID + (5.0e9 - freq(cb, fbeff, VMID)) / 78.0e6;
  endfunction
  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  // CLKSYS from the reference
  always begin
    #6400;
    if (ref_run) clk = ~clk;
  end
  // oscillator and CNTCK
  always begin
    if (vcoen && t_osc >= 0.0 && now_s() > t_osc && !divrst) begin
      #(8.0e12 / freq(cb, fbeff, v));
      if (!drop) cnt_clk = ~cnt_clk;
    end else #1000;
  end
  always @(vcoen) t_osc = vcoen ? now_s() + 13e-9 : -1.0;
  always @(negedge divrst) t_run = now_s();
  // VCTRL, fine cells, lock detector: 10 ns steps
  always begin
    #10000;
    if (fbeff < $countones(fb) - 0.001) fbeff = fbeff + 10e-9 / 6e-6;
    else if (fbeff > $countones(fb) + 0.001) fbeff = fbeff - 10e-9 / 6e-6;
    else fbeff = $countones(fb);
    if (pre) v = VMID;
    else if (cpen && vcoen && !divrst && ref_run) begin
      real vn;
      vn = vneed();
      if (vn < 0.0) vn = 0.0;
      if (vn > 1.2) vn = 1.2;
      v = v + (vn - v) * (10e-9 / 0.4e-6);
    end
    inwin = cpen && vcoen && !divrst && ref_run && (now_s() - t_run > 0.3e-6) && (vneed() > 0.05)
            && (vneed() < 1.15) && (v - vneed() < 0.010) && (vneed() - v < 0.010);
  end
  always @(posedge cmpck) begin
    above = v > VHI;
    below = v < VLO;
  end

  // ---- bus ------------------------------------------------------------------------------------------------------
  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk); addr = a; wdata = d; we = 1;
    @(negedge clk); we = 0;
  endtask
  task automatic rd(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk); addr = a; we = 0;
    @(negedge clk); @(negedge clk); d = rdata;
  endtask
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fails++;
    $display("%s  %s  (t = %0.2f us, state %0d, CB %0d, FB %b, VCTRL %0.3f V)", ok ? "pass" : "FAIL", what,
             now_s() * 1e6, dut.state, cb, fb, v);
  endtask
  task automatic power_up(input real dfhz);
    porb = 0; ena = 0; df = dfhz; v = 0.0; fbeff = 3.0;
    #200000; porb = 1; #100000; ena = 1;
  endtask
  // wait for lock or calfail, at most max_us
  task automatic wait_end(input real max_us, output real t_us);
    real t0 = now_s();
    while (!lock && !calfail && now_s() - t0 < max_us * 1e-6) #10000;
    t_us = (now_s() - t0) * 1e6;
  endtask

  int lost_cnt = 0;
  logic [7:0] d;
  real t;
  int cb0;
  logic [6:0] fb0;
  real t_fb = 0.0;
  always @(fb) t_fb = now_s();
  initial begin
    // 1: power-up: lock at CB 15 (5.000 GHz at 0.615 V)
    power_up(0.0);
    wait_end(20.0, t);
    check(lock && cb == 15, $sformatf("power-up locks at CB 15 in %0.2f us", t));
    check(t < 12.0, "cold lock within 12 us");
    // 2: CB 0 end of range
    power_up(5.0e9 - freq(5'd0, 3.0, 0.6) + df);
    wait_end(20.0, t);
    check(lock && cb == 0, $sformatf("target at CB 0 locks there (%0.2f us)", t));
    power_up(5.0e9 - freq(5'd31, 3.0, 0.6) + df);
    wait_end(20.0, t);
    check(lock && cb == 31, $sformatf("target at CB 31 locks there (%0.2f us)", t));
    // 3: no band brackets
    power_up(-500e6);
    wait_end(20.0, t);
    check(calfail && !lock, "oscillator 500 MHz slow in every band (target above them all): CALFAIL");
    power_up(+500e6);
    wait_end(20.0, t);
    check(calfail && !lock, "oscillator 500 MHz fast in every band (target below them all): CALFAIL");
    // 4: hop: window 0.26 V narrower than a coarse step (0.28 V), as at the slow corner; CB 15 needs 0.745 V
    VLO = 0.47; VHI = 0.73;
    power_up(-(0.745 - 0.615) * 78e6);
    wait_end(20.0, t);
    rd(4'h2, d);
    check(lock && d[3] && (cb == 14 || cb == 15), $sformatf("hop case: band kept, locked (%0.2f us), flags %b", t, d));
    #40000000;
    check(lock && vneed() > VLO && vneed() < VHI, "hop case: fine bank brings VCTRL into the window");
    VLO = 0.425; VHI = 0.776;
    // 5: recentring: drift down by 20 MHz over 60 us
    power_up(0.0);
    wait_end(20.0, t);
    repeat (600) begin #100000; df = df - 20e6 / 600.0; check_lock_quiet(); end
    #30000000;
    rd(4'h2, d);
    check(lock && $countones(fb) < 3 && !d[1] && lost_cnt == 0,
          $sformatf("drift -20 MHz: fine count %0d, lock never lost (flags %b)", $countones(fb), d));
    lost_cnt = 0;
    repeat (800) begin #100000; df = df + 40e6 / 800.0; check_lock_quiet(); end
    #30000000;
    rd(4'h2, d);
    check(lock && $countones(fb) > 3 && !d[1] && lost_cnt == 0,
          $sformatf("drift +40 MHz: fine count %0d, lock never lost (flags %b)", $countones(fb), d));
    // 6: TWAIT clamped at its floor; HOLD written 1 us after a fine step waits for the wait after it (10.65 us)
    wr(4'h6, 8'h00);
    rd(4'h6, d);
    check(d == 12, $sformatf("TWAIT 0 written reads %0d (the floor, 12)", d));
    wr(4'h6, 8'd13);
    fb0 = fb;
    for (int i = 0; i < 400 && fb == fb0; i++) begin #100000; df = df - 1e6 / 10.0; end
    check(fb != fb0, $sformatf("drift down: a fine step (%0d -> %0d cells)", $countones(fb0), $countones(fb)));
    t = t_fb;
    #(1000000 - (now_s() - t) * 1e12);
    wr(4'h0, 8'h13);  // EN, HOLD, TRACK
    #3000000;
    check(lock && dut.state == 5, "HOLD 1 us after a fine step: still LOCKED 3 us later");
    while (dut.state != 6 && now_s() - t < 12e-6) #10000;
    check(dut.state == 6 && now_s() - t >= 10.65e-6 && now_s() - t < 10.7e-6,
          $sformatf("  ... HOLD %0.2f us after the step (the wait, 10.65 us)", (now_s() - t) * 1e6));
    #2000000;
    check(!lock && !vcoen && dut.state == 6, "HOLD: VCO off, lock low");
    wr(4'h0, 8'h11);
    t = now_s();
    while (!lock && now_s() - t < 5e-6) #10000;
    check(lock, $sformatf("RELOCK in %0.2f us", (now_s() - t) * 1e6));
    // 7: reference lost
    #1000000;
    ref_run = 0;
    #1000000;
    check(!lock && !cpen, "reference lost: LOCK and CPEN low");
    ref_run = 1;
    t = now_s();
    while (!lock && now_s() - t < 5e-6) #10000;
    check(lock, "reference back: locked again");
    // 8: dropped count
    power_up(0.0);
    #1500000; drop = 1; #1000000; drop = 0;
    wait_end(30.0, t);
    rd(4'h2, d);
    check(lock && cb == 15 && d[0], $sformatf("dropped count: fault flagged, lock at CB 15 (flags %b)", d));
    power_up(0.0);
    drop = 1;
    wait_end(30.0, t);
    drop = 0;
    check(calfail && cb >= 14 && cb <= 17, $sformatf("count lost for good: CALFAIL, CB not walked (CB %0d)", cb));
    $display("unit_failures = %0d", fails);
    $display("unit_checks = %0d", checks);
    $finish;
  end
  task automatic check_lock_quiet();
    if (!lock) lost_cnt++;
  endtask
endmodule
