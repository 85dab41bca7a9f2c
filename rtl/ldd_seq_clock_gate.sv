`timescale 1ns/1ps

module ldd_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  // the kit's integrated clock gate, so that the flow leaves it alone on clk
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic gate_open;

  always_latch
    if (!clk) gate_open = enable;

  assign gated_clk = clk & gate_open;
`endif

endmodule
