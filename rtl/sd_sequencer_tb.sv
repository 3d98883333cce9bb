// ------------------------------------------------------------------------------
// sd_sequencer_tb.sv   self-checking testbench of the window sequencer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sd_sequencer_tb;

  localparam real PERIOD  = 90.0;
  localparam int  STEPS   = 54;
  localparam real TIMEOUT = 100_000.0;

  logic clk = 1'b0;
  logic por = 1'b0;
  logic cal = 1'b0;
  logic run, blank, bias_pos, bias_neg, hcal, sel_d, reset, coarse, fine, spare;

  sd_sequencer dut (.*);

  // ----------------------------------------------------------------------------
  // expected phases, {bias_pos bias_neg hcal sel_d reset coarse fine spare}
  // ----------------------------------------------------------------------------
  localparam logic [7:0] HOLD_RESET  = 8'b1000_1001;
  localparam logic [7:0] COARSE_POS  = 8'b1000_0101;
  localparam logic [7:0] FINE_POS    = 8'b1000_0011;
  localparam logic [7:0] COARSE_NEG  = 8'b0100_0100;
  localparam logic [7:0] FINE_NEG    = 8'b0100_0010;
  localparam logic [7:0] AVERAGE     = 8'b0000_0001;
  localparam logic [7:0] DEASSERT    = 8'b0011_0000;
  localparam logic [7:0] QUIET       = 8'b0000_0000;

  logic [7:0] expected [STEPS];

  initial begin : schedule
    int index;
    logic [7:0] extra;

    index = 0;
    for (int half = 0; half < 2; half++) begin
      extra = half ? DEASSERT : QUIET;
      repeat (3) expected[index++] = HOLD_RESET | extra;
      repeat (6) expected[index++] = COARSE_POS | extra;
      repeat (5) expected[index++] = FINE_POS | extra;
      repeat (4) expected[index++] = COARSE_NEG | extra;
      repeat (5) expected[index++] = FINE_NEG | extra;
      repeat (3) expected[index++] = AVERAGE | extra;
    end
    repeat (2) expected[index++] = QUIET;
    if (index != STEPS)
      $fatal(1, "schedule holds %0d steps, not %0d", index, STEPS);
  end

  // ----------------------------------------------------------------------------
  // oscillator model
  // ----------------------------------------------------------------------------

  // Low and still while run is low, first rising edge one whole period after
  // run rises, as the transistor oscillator behaves.
  initial forever begin
    wait (run === 1'b1);
    #(PERIOD / 2);
    while (run === 1'b1) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // checks
  // ----------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;
  bit reset_seen = 1'b0;
  int edges = 0;

  wire [7:0] phase = {bias_pos, bias_neg, hcal, sel_d, reset, coarse, fine, spare};
  wire [9:0] outputs = {run, blank, phase};

  task automatic check(input bit good, input string what);
    if (good) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s (run %b blank %b phase %b)", $time, what, run, blank, phase);
    end
  endtask

  task automatic check_known(input string where);
    check(!$isunknown(outputs), {"unknown output ", where});
  endtask

  task automatic check_state(input logic run_value, input logic blank_value,
                             input logic [7:0] phase_value, input string what);
    check(run === run_value && blank === blank_value && phase === phase_value, what);
  endtask

  always @(posedge clk or negedge clk)
    if (reset_seen)
      check_known("at a clock edge");

  always @(outputs)
    if (reset_seen)
      check_known("after an output change");

  always @(posedge clk)
    edges++;

  // ----------------------------------------------------------------------------
  // one whole window, from the request onwards
  // ----------------------------------------------------------------------------
  task automatic window(input string name, input bit cal_inside);
    #1 check_state(1'b1, 1'b1, QUIET, {name, ": run and blank at the request"});

    for (int step = 0; step < STEPS; step++) begin
      @(posedge clk);
      #(PERIOD / 4);
      check_state(1'b1, 1'b1, expected[step],
                  $sformatf("%s: step %0d", name, step));
      if (cal_inside && (step == 10 || step == 30)) cal = 1'b0;
      if (cal_inside && (step == 20 || step == 48)) cal = 1'b1;
    end

    @(posedge clk);
    #1 check_state(1'b0, 1'b0, QUIET, {name, ": idle after the release"});
    edges = 0;
    #(20 * PERIOD);
    check(edges == 0 && clk === 1'b0, {name, ": clock stopped after the window"});
    check_state(1'b0, 1'b0, QUIET, {name, ": still idle"});
  endtask

  // ----------------------------------------------------------------------------
  // sequence
  // ----------------------------------------------------------------------------
  initial begin
    #(TIMEOUT) $fatal(1, "timeout at %t", $time);
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset from an unknown start
    #20 por = 1'b1;
    #1  reset_seen = 1'b1;
    check_known("right after por");
    check_state(1'b0, 1'b1, QUIET, "idle with blank during por");
    edges = 0;
    #500;
    check(edges == 0, "no clock during por");

    // power-on window
    por = 1'b0;
    window("power-on window", 1'b0);

    // CAL window, CAL edges inside it ignored
    cal = 1'b1;
    window("CAL window", 1'b1);
    cal = 1'b0;
    #(10 * PERIOD);
    check_state(1'b0, 1'b0, QUIET, "no window from CAL edges inside the last one");

    // por in the middle of a window
    cal = 1'b1;
    #1 check_state(1'b1, 1'b1, QUIET, "CAL window started");
    repeat (15) @(posedge clk);
    #(PERIOD / 4) por = 1'b1;
    #1 check_known("right after por inside a window");
    check_state(1'b0, 1'b1, QUIET, "por inside a window returns to idle");
    cal = 1'b0;
    #300 por = 1'b0;
    window("window after por inside a window", 1'b0);

    if (failed == 0) begin
      $display("PASS: %0d passed, %0d failed", passed, failed);
      $finish;
    end
    $display("FAIL: %0d passed, %0d failed", passed, failed);
    $fatal(1, "sd_sequencer_tb failed");
  end

endmodule
