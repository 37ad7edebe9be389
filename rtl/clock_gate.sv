// Latch-based clock gate at the root of the back end's clock.
`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  // The kit's integrated clock gate, so that CTS and STA see a known gating cell.
  sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched <= enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
