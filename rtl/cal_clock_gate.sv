// Integrated clock gate

module cal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_2 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  // take the enable while the clock is low, as the library cell does
  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk && enable_latched;
`endif

endmodule
