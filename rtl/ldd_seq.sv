`timescale 1ns/1ps

module ldd_seq #(
    parameter int FC_CYCLES = 2,
    parameter int MUTE_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic fast_charge,
    output logic mute
);

  localparam int LAST = (FC_CYCLES > MUTE_CYCLES) ? FC_CYCLES : MUTE_CYCLES;
  localparam int WIDTH = (LAST > 1) ? $clog2(LAST + 1) : 1;

  logic             active;
  logic             count_done;
  logic             gated_clk;
  logic [WIDTH-1:0] count;

  // Keep always_comb here. It runs once at time zero after the count's process
  // has started, so the count is cleared even when rst_n is low from the start.
  always_comb active = rst_n & en;

  assign count_done = (count == WIDTH'(LAST));

  // clock gate
  // Keep the gate as the only load of clk. A clock buffer placed ahead of
  // it draws more than the power-down current budget of the logic.
  ldd_seq_clock_gate clock_gate (
      .clk(clk),
      .enable(en & ~count_done),
      .gated_clk(gated_clk)
  );

  // wake-up count
  // Cleared asynchronously because no gated edge arrives while en is low.
  always_ff @(posedge gated_clk or negedge active)
    if (!active) count <= '0;
    else count <= count + 1'b1;

  // outputs
  assign bias_en = active;
  assign fast_charge = active & (count < WIDTH'(FC_CYCLES));
  assign mute = ~(active & (count >= WIDTH'(MUTE_CYCLES)));

endmodule
