// One integrated clock gate per module, for the OpenSTA clock-gating check in sta/clock_gating.tcl.

module clock_gate_plain (clk, enable, gclk);
  input clk;
  input enable;
  output gclk;

  sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gclk));
endmodule

module clock_gate_scan (clk, enable, test, gclk);
  input clk;
  input enable;
  input test;
  output gclk;

  sky130_fd_sc_hd__sdlclkp_2 icg (.CLK(clk), .GATE(enable), .SCE(test), .GCLK(gclk));
endmodule
