`timescale 1ns / 1ps

// Latch-based clock gate: the kit's integrated cell in synthesis, its function
// for simulation.
module flaband_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 icg (.GCLK(gated_clk), .CLK(clk), .GATE(enable));
`else
  logic enable_q;

  always_latch
    if (!clk) enable_q = enable;

  assign gated_clk = clk & enable_q;
`endif

endmodule
