// pll_bias: the bias cell's start-up. The currents and VLO/VMID/VHI are settled bias_start_s after ENA rises and
// stop at once when ENA falls; the pump and the oscillator work only while bias_ok is high.
`timescale 1ps/1fs
module pll_bias (
  input  logic ena,
  output logic bias_ok
);
  import pll_params::*;

  initial begin
    bias_ok = 1'b0;
    wait (loaded);
    forever begin
      wait (ena);
      fork
        #(bias_start_s * 1e12);
        wait (!ena);
      join_any
      disable fork;
      bias_ok = ena;
      wait (!ena);
      bias_ok = 1'b0;
    end
  end
endmodule
