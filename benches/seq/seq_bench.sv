`timescale 1ns/1ps

module seq_bench;

  localparam realtime PERIOD = 8.0;
  localparam realtime LAUNCH = 0.5;
  localparam realtime SETTLE = 0.1;
  localparam int FAST_CHARGE_CYCLES = 2;
  localparam int MUTE_CYCLES = 4;
  localparam int FULL_BURST = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic bias_en;
  logic fast_charge;
  logic mute;

  int failures = 0;
  int checks = 0;
  int case_failures = 0;
  int case_checks = 0;
  string case_name = "from_reset";

  ldd_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .bias_en(bias_en),
      .fast_charge(fast_charge),
      .mute(mute)
  );

  initial forever begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // reference model
  // The model counts every rising clk edge since the last time rst_n and en were
  // both high, with no clock gate and no saturation.
  int clock_edges = 0;
  int wake_edge = 0;
  logic awake;

  assign awake = (rst_n === 1'b1) && (en === 1'b1);

  always @(posedge clk) clock_edges++;

  always @(posedge awake) wake_edge = clock_edges;

  task automatic compare_output(input string name, input logic actual, input logic expected,
                                input string cause);
    checks++;
    case_checks++;
    if (actual !== expected) begin
      failures++;
      case_failures++;
      $display("miss at %0.3f ns, case %s, after %s: %s is %b, model %b", $realtime, case_name,
               cause, name, actual, expected);
    end
  endtask

  task automatic compare(input string cause);
    int cycles;
    cycles = awake ? clock_edges - wake_edge : 0;
    compare_output("bias_en", bias_en, awake, cause);
    compare_output("fast_charge", fast_charge, awake && cycles < FAST_CHARGE_CYCLES, cause);
    compare_output("mute", mute, !(awake && cycles >= MUTE_CYCLES), cause);
  endtask

  // checks after every event
  always @(posedge clk) #SETTLE compare("rising clk");
  always @(negedge clk) #SETTLE compare("falling clk");
  always @(en) #SETTLE compare("en");
  always @(rst_n) #SETTLE compare("rst_n");

  task automatic report_case;
    $display("case %s: %0d checks, %0d missed", case_name, case_checks, case_failures);
  endtask

  task automatic start_case(input string name);
    report_case;
    case_name = name;
    case_checks = 0;
    case_failures = 0;
  endtask

  // stimulus
  // en is launched LAUNCH after a rising clk edge, as the interface requires.
  // rst_n is asynchronous and moves at the offset given from a rising edge.
  task automatic after_edges(input int count);
    repeat (count) @(posedge clk);
    #LAUNCH;
  endtask

  task automatic set_en(input logic level, input int edges);
    after_edges(edges);
    en = level;
  endtask

  task automatic set_rst_n(input logic level, input int edges, input realtime offset);
    repeat (edges) @(posedge clk);
    #offset;
    rst_n = level;
  endtask

  task automatic burst(input int periods);
    set_en(1'b1, 1);
    set_en(1'b0, periods);
  endtask

  initial begin
    #SETTLE compare("time zero");

    // from reset
    set_rst_n(1'b1, 2, 2.7);
    repeat (3) @(posedge clk);

    start_case("full_burst");
    burst(FULL_BURST);
    repeat (4) @(posedge clk);

    // en falls at each count and rises one period later
    for (int periods = 1; periods <= MUTE_CYCLES + 1; periods++) begin
      if (periods > MUTE_CYCLES) start_case("en_low_after_count_held");
      else start_case($sformatf("en_low_at_count_%0d", periods));
      burst(periods);
      set_en(1'b1, 1);
      set_en(1'b0, FULL_BURST);
      repeat (3) @(posedge clk);
    end

    start_case("en_high_one_period");
    burst(1);
    repeat (6) @(posedge clk);

    start_case("back_to_back");
    repeat (3) begin
      set_en(1'b1, 1);
      set_en(1'b0, FULL_BURST);
    end
    repeat (3) @(posedge clk);

    // reset in mid-burst, released while en is high
    start_case("reset_at_count_2_released_clk_low");
    set_en(1'b1, 1);
    set_rst_n(1'b0, 2, 2.3);
    set_rst_n(1'b1, 1, 5.6);
    set_en(1'b0, FULL_BURST);
    repeat (3) @(posedge clk);

    start_case("reset_at_count_4_released_clk_high");
    set_en(1'b1, 1);
    set_rst_n(1'b0, 5, 6.1);
    set_rst_n(1'b1, 2, 1.8);
    set_en(1'b0, FULL_BURST);
    repeat (3) @(posedge clk);

    // reset in mid-burst, released while en is low
    start_case("reset_at_count_3_released_en_low");
    set_en(1'b1, 1);
    set_rst_n(1'b0, 3, 3.4);
    set_en(1'b0, 1);
    set_rst_n(1'b1, 2, 1.2);
    burst(FULL_BURST);
    repeat (3) @(posedge clk);

    report_case;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
