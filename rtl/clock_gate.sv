// Latch-based clock gate

`timescale 1ns / 1ps

module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK (clk),
    .GATE(enable),
    .GCLK(gclk)
  );
`else
  logic enable_latched;

  // Hold enable while the clock is high
  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;
`endif

endmodule
