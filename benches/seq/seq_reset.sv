`timescale 1ns/1ps

module seq_reset;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic bias_en;
  logic fast_charge;
  logic mute;

  ldd_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .bias_en(bias_en),
      .fast_charge(fast_charge),
      .mute(mute)
  );

  // outputs unknown at any of the samples after reset
  logic [2:0] unknown = '0;

  task automatic sample;
    unknown |= {$isunknown(bias_en), $isunknown(fast_charge), $isunknown(mute)};
    $display("%0.1f ns: bias_en %b, fast_charge %b, mute %b", $realtime, bias_en, fast_charge, mute);
  endtask

  initial begin
    #20 rst_n = 1'b0;

    #1 sample;
    #100 sample;

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
