// Reset testbench: every output known after reset

`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 25.0;

  logic        clk = 1'b0;
  logic        clock_running = 1'b0;
  logic        rst_n;
  logic        late = 1'b0;
  logic [15:0] tap = 16'b1111111100000000;
  logic        test_force = 1'b0;
  logic [9:0]  test_code = 10'd0;
  logic [62:0] therm;
  logic [3:0]  bin;
  logic        locked;
  logic [9:0]  code;
  logic        boost;

  logic [78:0] outputs;
  logic [78:0] unknown_seen = '0;
  int          failures = 0;
  int          checks = 0;
  string       step_name = "";

  dll_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .late      (late),
    .tap       (tap),
    .test_force(test_force),
    .test_code (test_code),
    .therm     (therm),
    .bin       (bin),
    .locked    (locked),
    .code      (code),
    .boost     (boost)
  );

  // Reset values: boost high, every other output low
  localparam logic [78:0] RESET_OUTPUTS = {1'b1, 78'd0};

  assign outputs = {boost, code, locked, bin, therm};

  always #(PERIOD / 2.0) if (clock_running) clk = !clk;

  // Simple detector: the line is long below code 600
  always @(posedge clk) late <= #0.4 (code < 10'd600);

  int failures_before = 0;

  task automatic report_step();
    $display("%s %s", (failures == failures_before) ? "PASS" : "FAIL", step_name);
    failures_before = failures;
  endtask

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s at %0.3f ns", step_name, message, $realtime);
  endtask

  // Check every output bit for X or Z, and the reset values
  task automatic check_outputs(input bit in_reset);
    checks++;
    for (int i = 0; i < 79; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
    if (^outputs === 1'bx)
      fail($sformatf("unknown output %b", outputs));
    else if (in_reset && outputs != RESET_OUTPUTS)
      fail($sformatf("outputs %h in reset", outputs));
    else if (!in_reset && locked && boost)
      fail("boost high while locked");
    if (^{dut.reset_sync, dut.tap_q, dut.tap0_q, dut.late_q, dut.phase, dut.search_code,
          dut.step, dut.wait_count, dut.stepped, dut.step_up, dut.reversed} === 1'bx)
      fail("unknown register state");
  endtask

  task automatic run_to_lock(input int limit);
    int cycles = 0;
    while (!locked && cycles < limit) begin
      @(posedge clk);
      cycles++;
      #1 check_outputs(0);
    end
    if (!locked) fail($sformatf("no lock in %0d cycles", limit));
    $display("%s %s: locked after %0d cycles at code %0d",
             (failures == failures_before) ? "PASS" : "FAIL", step_name, cycles, code);
    failures_before = failures;
  endtask

  initial begin
    // Reset with the clock stopped low
    step_name = "reset_clock_stopped";
    rst_n = 1'b0;
    #1 check_outputs(1);
    report_step();

    // Reset with the clock running
    step_name = "reset_clock_running";
    clock_running = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 check_outputs(1);
      @(negedge clk);
      #1 check_outputs(1);
    end
    report_step();

    // Release between edges and lock
    step_name = "first_lock";
    #3 rst_n = 1'b1;
    run_to_lock(100);

    // Reset while locked and the clock is gated, clock high
    step_name = "reset_while_locked";
    @(posedge clk);
    #2 rst_n = 1'b0;
    #1 check_outputs(1);
    repeat (3) begin
      @(posedge clk);
      #1 check_outputs(1);
    end
    report_step();

    // Release again: the gated clock must restart
    step_name = "relock";
    @(negedge clk);
    #3 rst_n = 1'b1;
    run_to_lock(100);

    // Reset with the clock stopped high
    step_name = "reset_clock_high";
    @(posedge clk);
    clock_running = 1'b0;
    #2 rst_n = 1'b0;
    #1 check_outputs(1);
    report_step();

    $display("RESULT reset unknown_outputs=%0d checks=%0d", $countones(unknown_seen), checks);
    $display("END reset failures=%0d", failures);
    $finish;
  end

endmodule
