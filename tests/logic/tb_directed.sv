// Directed testbench: sampling edges, decision rule, tracking, boost, test mode

`timescale 1ns / 1ps

module tb_directed;

  localparam real PERIOD = 25.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        late = 1'b0;
  logic [15:0] tap = '0;
  logic        test_force = 1'b0;
  logic [9:0]  test_code = 10'd0;
  logic [62:0] therm;
  logic [3:0]  bin;
  logic        locked;
  logic [9:0]  code;
  logic        boost;

  int failures = 0;
  int checks = 0;
  string test_name = "";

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

  always #(PERIOD / 2.0) clk = !clk;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s at %0.3f ns", test_name, message, $realtime);
  endtask

  // Sample patterns, taps 15 down to 1 and the late flag
  typedef struct packed {
    logic [15:1] taps;
    logic        late;
  } pattern_t;

  localparam pattern_t HALF_SHORT = {15'b111111110000000, 1'b0};
  localparam pattern_t HALF_LONG  = {15'b111111110000000, 1'b1};
  localparam pattern_t TAPS_LONG  = {15'b000001111110000, 1'b0};
  localparam pattern_t TAPS_SHORT = {15'b111111111110000, 1'b0};

  // Decision edges counted from reset release: search, then tracking
  function automatic int decision_edge(input int index);
    return 8 + 4 * index;
  endfunction

  // Search steps of the design
  function automatic int step_size(input int index);
    case (index)
      0: return 256;
      1: return 150;
      2: return 88;
      3: return 52;
      4: return 30;
      5: return 18;
      6: return 11;
      7: return 6;
      8: return 4;
      default: return 2;
    endcase
  endfunction

  // Test plan, filled in before each run
  bit       use_taps;
  bit       constant_pattern;
  pattern_t fixed_pattern;
  int       threshold;
  bit       track_script [0:15];
  int       track_length;
  bit       outcome [0:31];
  int       expected_code [0:255];
  int       lock_edge;
  int       last_edge;
  int       cycle;
  bit       driving = 1'b0;

  function automatic pattern_t present(input bit long_line);
    if (use_taps) return long_line ? TAPS_LONG : TAPS_SHORT;
    else          return long_line ? HALF_LONG : HALF_SHORT;
  endfunction

  // Pattern seen at edge n: the judged one just before a decision, the opposite elsewhere
  function automatic pattern_t pattern_at(input int edge_number);
    int decision;
    pattern_t judged;
    pattern_t other;
    if (constant_pattern) return fixed_pattern;
    for (int i = 0; i < 32; i++) begin
      decision = decision_edge(i);
      if (edge_number < decision) begin
        judged = present(outcome[i]);
        other = present(!outcome[i]);
        if (i >= 10) begin
          judged = outcome[i] ? HALF_LONG : HALF_SHORT;
          other = outcome[i] ? HALF_SHORT : HALF_LONG;
        end
        return (edge_number == decision - 1) ? judged : other;
      end
    end
    return HALF_SHORT;
  endfunction

  // Work out the outcomes and the code after every edge
  task automatic plan_run();
    int code_now = 0;
    int reversals = 0;
    bit stepped = 0;
    bit up = 0;
    int trial;
    int decision;
    logic [16:1] sample;
    bit seen_one;

    lock_edge = -1;
    for (int n = 0; n < 256; n++) expected_code[n] = 0;

    code_now = 512;
    for (int i = 0; i < 10; i++) begin
      trial = code_now;
      if (constant_pattern) begin
        sample = {!fixed_pattern.late, fixed_pattern.taps};
        seen_one = 0;
        outcome[i] = 0;
        // taps 1 and 2 never count as a rising edge, as in the design
        for (int k = 3; k <= 16; k++) begin
          if (seen_one && !sample[k]) outcome[i] = 1;
          if (sample[k]) seen_one = 1;
        end
      end else begin
        outcome[i] = (trial < threshold);
      end
      for (int n = (i == 0) ? 3 : decision_edge(i - 1); n < 256; n++) expected_code[n] = trial;
      code_now = outcome[i] ? trial + step_size(i) : trial - step_size(i);
      code_now = (code_now < 0) ? 0 : (code_now > 1023) ? 1023 : code_now;
      for (int n = decision_edge(i); n < 256; n++) expected_code[n] = code_now;
    end

    for (int j = 0; j < track_length; j++) begin
      decision = decision_edge(10 + j);
      outcome[10 + j] = track_script[j];
      if (stepped && track_script[j] != up) reversals++;
      if (reversals == 2) begin
        lock_edge = decision;
        break;
      end
      if (track_script[j] && code_now < 1023) code_now++;
      if (!track_script[j] && code_now > 0) code_now--;
      stepped = 1;
      up = track_script[j];
      for (int n = decision; n < 256; n++) expected_code[n] = code_now;
    end
    for (int j = 10 + track_length; j < 32; j++) outcome[j] = 0;

    last_edge = (lock_edge > 0) ? lock_edge + 12 : decision_edge(9) + 1;
  endtask

  // Drive taps from the falling edge before their sampling edge, unknown after it
  pattern_t next_pattern;
  pattern_t this_pattern;

  always @(negedge clk)
    if (driving) begin
      next_pattern = pattern_at(cycle + 1);
      tap[15:1] <= next_pattern.taps;
    end

  // Drive the detector output late after each edge, unknown around the next one
  always @(posedge clk) begin
    if (driving) begin
      cycle++;
      this_pattern = pattern_at(cycle);
      tap[15:1] <= #0.5 'x;
      late <= #0.4 this_pattern.late;
      late <= #(PERIOD - 0.2) 1'bx;
    end
  end

  // Count register changes while locked
  int  toggles = 0;
  bit  watching = 0;

  always @(dut.gclk or dut.reset_sync or dut.tap_q or dut.tap0_q or dut.late_q or
           dut.phase or dut.search_code or dut.step or dut.wait_count or
           dut.stepped or dut.step_up or dut.reversed or locked or therm or bin or code or boost)
    if (watching) toggles++;

  task automatic reset_dut();
    driving = 1'b0;
    rst_n = 1'b0;
    late = 1'b0;
    tap = '0;
    #1;
    if (boost !== 1'b1) fail($sformatf("boost %b once reset is asserted", boost));
    repeat (3) begin
      @(posedge clk);
      #1;
      if (boost !== 1'b1) fail($sformatf("boost %b in reset", boost));
    end
    @(negedge clk);
    #3;
    cycle = 0;
    rst_n = 1'b1;
    driving = 1'b1;
  endtask

  // Compare with the plan after every edge up to the last one given
  // boost falls on the last search decision and stays low through tracking and lock.
  task automatic follow_plan(input int last);
    while (cycle < last) begin
      @(posedge clk);
      #1;
      checks++;
      if (^{therm, bin, code, locked, boost} === 1'bx) begin
        fail($sformatf("unknown output at edge %0d", cycle));
        break;
      end
      if (code != expected_code[cycle]) begin
        fail($sformatf("code %0d, expected %0d at edge %0d", code, expected_code[cycle], cycle));
        break;
      end
      if (locked != (lock_edge > 0 && cycle >= lock_edge)) begin
        fail($sformatf("locked %b at edge %0d, lock expected at edge %0d", locked, cycle, lock_edge));
        break;
      end
      if (boost != (cycle < decision_edge(9))) begin
        fail($sformatf("boost %b at edge %0d, the search ends at edge %0d", boost, cycle,
                       decision_edge(9)));
        break;
      end
      if (cycle == lock_edge + 1) watching = 1'b1;
    end
    watching = 1'b0;
  endtask

  // Run one planned test and compare after every edge
  task automatic run_planned(input string name, input int final_code, input int planned_lock);
    int failures_before = failures;
    test_name = name;
    plan_run();
    reset_dut();
    follow_plan(last_edge);
    if (lock_edge > 0 && toggles != 0)
      fail($sformatf("%0d changes while locked", toggles));
    toggles = 0;
    if (final_code >= 0 && code != final_code)
      fail($sformatf("final code %0d, expected %0d", code, final_code));
    if (lock_edge != planned_lock)
      fail($sformatf("plan locks at edge %0d, expected %0d", lock_edge, planned_lock));
    $display("%s %s: code %0d, lock edge %0d",
             (failures == failures_before) ? "PASS" : "FAIL", name, code, lock_edge);
  endtask

  task automatic search_test(input string name, input bit by_taps, input int limit);
    use_taps = by_taps;
    constant_pattern = 0;
    threshold = limit;
    track_length = 0;
    run_planned(name, -1, -1);
  endtask

  task automatic rule_test(input string name, input logic [15:1] taps, input logic late_value,
                           input int expected);
    use_taps = 0;
    constant_pattern = 1;
    fixed_pattern = {taps, late_value};
    track_length = 0;
    run_planned(name, expected, -1);
  endtask

  task automatic track_test(input string name, input bit by_taps, input int limit,
                            input bit [15:0] script, input int length, input int frozen,
                            input int lock_at);
    use_taps = by_taps;
    constant_pattern = 0;
    threshold = limit;
    track_length = length;
    for (int j = 0; j < length; j++) track_script[j] = script[j];
    run_planned(name, frozen, lock_at);
  endtask

  // Reset between two edges: boost rises at once, and the search after release lowers it again
  task automatic boost_reset_test(input string name, input int reset_edge);
    int failures_before = failures;
    test_name = name;
    use_taps = 0;
    constant_pattern = 0;
    threshold = 601;
    track_length = 3;
    {track_script[2], track_script[1], track_script[0]} = 3'b101;
    plan_run();
    reset_dut();
    follow_plan(reset_edge);
    if (toggles != 0) fail($sformatf("%0d changes while locked", toggles));
    if (boost !== (reset_edge < decision_edge(9)))
      fail($sformatf("boost %b before the reset at edge %0d", boost, reset_edge));

    #3;
    rst_n = 1'b0;
    #0.5;
    if (boost !== 1'b1 || locked !== 1'b0 || code !== 10'd0)
      fail($sformatf("boost %b, locked %b, code %0d just after reset", boost, locked, code));

    // Search again from the release
    reset_dut();
    follow_plan(last_edge);
    toggles = 0;
    if (code != 601 || lock_edge != 56)
      fail($sformatf("code %0d, lock edge %0d after the second release", code, lock_edge));
    $display("%s %s: reset after edge %0d, code %0d, lock edge %0d",
             (failures == failures_before) ? "PASS" : "FAIL", name, reset_edge, code, lock_edge);
  endtask

  // Force a code, then let the search code back
  task automatic force_test();
    int searched;
    int failures_before = failures;
    test_name = "test_force";
    searched = code;

    test_code = 10'd677;
    test_force = 1'b1;
    #2;
    if (code != 10'd677 || bin != 4'd5 || therm != {21'd0, {42{1'b1}}})
      fail($sformatf("forced 677 reads %0d, bin %0d", code, bin));

    test_code = 10'd1023;
    #2;
    if (code != 10'd1023 || bin != 4'd15 || therm != '1)
      fail("forced 1023 does not set every cell");

    test_code = 10'd0;
    #2;
    if (code != 10'd0 || bin != 4'd0 || therm != '0)
      fail("forced 0 leaves a cell on");

    test_force = 1'b0;
    #2;
    if (code != searched)
      fail($sformatf("code %0d after release, expected %0d", code, searched));
    $display("%s test_force", (failures == failures_before) ? "PASS" : "FAIL");
  endtask

  initial begin
    // Sampling edges: a decision must follow the samples of the edge just before it
    search_test("late_keep", 0, 1024);
    search_test("late_clear", 0, 0);
    search_test("taps_keep", 1, 1024);
    search_test("taps_clear", 1, 0);
    search_test("late_threshold_601", 0, 601);
    search_test("taps_threshold_347", 1, 347);

    // Saturation at both ends of the code range
    search_test("late_threshold_5", 0, 5);
    search_test("taps_threshold_1020", 1, 1020);

    // Decision rule: a falling edge above a rising one
    rule_test("rule_all_low", 15'b000000000000000, 1'b0, 0);
    rule_test("rule_all_low_late", 15'b000000000000000, 1'b1, 0);
    rule_test("rule_first_high", 15'b000000000000001, 1'b0, 0);
    rule_test("rule_second_high", 15'b000000000000010, 1'b0, 0);
    rule_test("rule_third_high", 15'b000000000000100, 1'b0, 1023);
    rule_test("rule_all_high", 15'b111111111111111, 1'b0, 0);
    rule_test("rule_all_high_late", 15'b111111111111111, 1'b1, 1023);
    rule_test("rule_two_periods", 15'b001110001110000, 1'b0, 1023);
    rule_test("rule_last_high_late", 15'b100000000000000, 1'b1, 1023);
    rule_test("rule_last_low", 15'b011111111111111, 1'b0, 1023);
    rule_test("rule_half", 15'b111111110000000, 1'b0, 0);

    // Tracking: the code judged at the second reversal is frozen
    track_test("track_up_first", 0, 601, 16'b101, 3, 601, 56);
    force_test();
    track_test("track_down_first", 1, 601, 16'b0110, 4, 602, 60);
    track_test("track_long_run", 0, 300, 16'b100111, 6, 300, 68);
    track_test("track_saturated", 0, 1024, 16'b101, 3, 1022, 56);

    // Boost through a reset in the search, in tracking and after lock
    boost_reset_test("boost_reset_search", 20);
    boost_reset_test("boost_reset_tracking", 50);
    boost_reset_test("boost_reset_locked", 62);

    $display("END directed failures=%0d checks=%0d", failures, checks);
    $finish;
  end

endmodule
