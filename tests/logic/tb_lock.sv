// Lock testbench with a behavioural line

`timescale 1ns / 1ps

module tb_lock;

  // Case settings
  string case_name         = "default";
  real   period_ns         = 25.0;
  real   duty              = 0.5;
  real   delay_code0_ns    = 60.0;
  real   delay_code1023_ns = 18.0;
  real   fixed_ns          = 1.3;
  real   bias_tau_ns       = 37.5;
  real   clock_skew_ns     = 0.0;
  real   input_delay_ns    = 1.0;
  real   pd_delay_ns       = 0.4;
  int    reset_at          = 0;
  int    reset_locked      = 0;
  int    force_locked      = 0;
  int    shift_codes       = 0;
  int    lock_limit        = 80;
  int    hold_cycles       = 40;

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

  // Line constants: D(c) = fixed + gain / (c - shift + offset)
  // The shift is 0 until the search ends, and then moves the settled code by
  // shift_codes, as if the search had ended that far from it.
  real line_gain;
  real line_offset;
  real line_shift = 0.0;

  logic        ref_clk = 1'b0;
  logic        clk = 1'b0;
  logic        rst_n;
  logic        late = 1'b0;
  logic [16:0] line_tap = '0;
  logic        test_force = 1'b0;
  logic [9:0]  test_code = 10'd0;
  logic [62:0] therm;
  logic [3:0]  bin;
  logic        locked;
  logic [9:0]  code;
  logic        boost;

  int failures = 0;

  dll_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .late      (late),
    .tap       (line_tap[15:0]),
    .test_force(test_force),
    .test_code (test_code),
    .therm     (therm),
    .bin       (bin),
    .locked    (locked),
    .code      (code),
    .boost     (boost)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s at %0.3f ns", case_name, message, $realtime);
  endtask

  function automatic real line_delay(input real level);
    return fixed_ns + line_gain / (level - line_shift + line_offset);
  endfunction

  // Decode the IDAC inputs as the IDAC sees them
  function automatic int idac_code(input logic [62:0] unary, input logic [3:0] binary);
    int ones = 0;
    for (int i = 0; i < 63; i++) ones += unary[i];
    return 16 * ones + binary;
  endfunction

  // Bias: code through two equal first-order lags, 20 ps steps
  // The effective time constant is the time to settle to 10 % of a step over
  // ln 10. Two equal poles reach 10 % after 3.8897 of their own time constants.
  real bias_target = 0.0;
  real bias_stage1 = 0.0;
  real bias_level = 0.0;
  real alpha;

  always @(therm or bin) bias_target = idac_code(therm, bin);

  always #0.02 begin
    bias_stage1 = bias_stage1 + (bias_target - bias_stage1) * alpha;
    bias_level = bias_level + (bias_stage1 - bias_level) * alpha;
  end

  // Reference with the chosen duty cycle
  initial begin
    #(period_ns / 4.0);
    forever begin
      ref_clk = 1'b1;
      #(period_ns * duty);
      ref_clk = 1'b0;
      #(period_ns * (1.0 - duty));
    end
  end

  // Pass each edge down the line, every stage at the bias of the moment
  always @(ref_clk) begin
    line_tap[0] <= #(input_delay_ns) ref_clk;
    clk <= #(input_delay_ns + clock_skew_ns) ref_clk;
  end

  for (genvar k = 1; k <= 16; k++) begin : stage
    always @(line_tap[k - 1])
      line_tap[k] <= #(line_delay(bias_level) / 16.0) line_tap[k - 1];
  end

  // Phase detector: tap 16 against tap 0, output unknown while it resolves
  always @(posedge line_tap[0]) begin
    logic decision;
    decision = !line_tap[16];
    late <= #0.05 1'bx;
    late <= #(pd_delay_ns) decision;
  end

  // Reference model of the search and tracking
  // Taps 1 and 2 never count as a rising edge, as in the design.
  function automatic bit too_long(input logic [15:1] taps, input logic late_sample);
    logic [16:1] sample;
    bit seen_one = 0;
    sample = {!late_sample, taps};
    for (int k = 3; k <= 16; k++) begin
      if (seen_one && !sample[k]) return 1;
      if (sample[k]) seen_one = 1;
    end
    return 0;
  endfunction

  function automatic int clamp(input int value);
    return (value < 0) ? 0 : (value > 1023) ? 1023 : value;
  endfunction

  int          cycle = 0;
  bit          counting = 1'b0;
  logic [15:1] seen_taps [0:1023];
  logic        seen_late [0:1023];

  int model_code;
  bit model_locked;
  int model_step;
  int model_next_edge;
  bit model_tracking;
  bit model_stepped;
  bit model_up;
  int model_reversals;
  int lock_cycle;
  int search_end_code;

  task automatic model_reset();
    cycle = 0;
    model_code = 0;
    model_locked = 0;
    model_step = 0;
    model_next_edge = 3;
    model_tracking = 0;
    model_stepped = 0;
    model_up = 0;
    model_reversals = 0;
    lock_cycle = -1;
    search_end_code = -1;
  endtask

  always @(negedge clk)
    if (counting) seen_late[cycle] = late;

  // Count edges from reset release and record what each one sampled
  always @(posedge clk) begin
    if (counting) begin
      cycle++;
      seen_taps[cycle] = line_tap[15:1];

      if (!model_locked && cycle == model_next_edge) begin
        if (cycle == 3) begin
          model_code = 512;
          model_next_edge = cycle + 5;
        end else if (!model_tracking) begin
          if (too_long(seen_taps[cycle - 1], seen_late[cycle - 1]))
            model_code = clamp(model_code + step_size(model_step));
          else
            model_code = clamp(model_code - step_size(model_step));
          if (model_step == 9) begin
            model_tracking = 1;
            search_end_code = model_code;
          end else begin
            model_step++;
          end
          model_next_edge = cycle + 4;
        end else begin
          bit up;
          up = seen_late[cycle - 1];
          if (model_stepped && up != model_up) model_reversals++;
          if (model_reversals == 2) begin
            model_locked = 1;
          end else begin
            if (up && model_code < 1023) model_code++;
            if (!up && model_code > 0) model_code--;
            model_stepped = 1;
            model_up = up;
            model_next_edge = cycle + 4;
          end
        end
      end
    end
  end

  // Compare with the design after every edge
  always @(posedge clk) begin
    #1;
    if (^{therm, bin, code, locked, boost} === 1'bx)
      fail("unknown output");
    else if (!rst_n) begin
      if (code !== (test_force ? test_code : 10'd0) || locked !== 1'b0 || boost !== 1'b1)
        fail($sformatf("code %0d, locked %b, boost %b in reset", code, locked, boost));
    end else if (counting) begin
      if (boost !== !model_tracking)
        fail($sformatf("boost %b, expected %b at edge %0d", boost, !model_tracking, cycle));
      if (code !== (test_force ? test_code : model_code[9:0]))
        fail($sformatf("code %0d, expected %0d at edge %0d", code, model_code, cycle));
      if (idac_code(therm, bin) != code)
        fail($sformatf("IDAC inputs give %0d for code %0d", idac_code(therm, bin), code));
      for (int i = 0; i < 62; i++)
        if (therm[i + 1] && !therm[i]) begin
          fail("therm is not a thermometer code");
          break;
        end
      if (locked !== model_locked)
        fail($sformatf("locked %b, expected %b at edge %0d", locked, model_locked, cycle));
      if (locked && lock_cycle < 0) lock_cycle = cycle;
    end
  end

  // Count register changes after lock
  int toggles = 0;
  bit watching = 0;

  always @(dut.gclk or dut.reset_sync or dut.tap_q or dut.tap0_q or dut.late_q or
           dut.phase or dut.search_code or dut.step or dut.wait_count or
           dut.stepped or dut.step_up or dut.reversed or locked or therm or bin or code or boost)
    if (watching) toggles++;

  // Move the line's code-to-delay relation when the search ends
  always @(negedge boost)
    if (counting && shift_codes != 0 && line_shift == 0.0) begin
      line_shift = shift_codes;
      $display("INFO %s: line shifted by %0d codes at edge %0d, search end code %0d",
               case_name, shift_codes, cycle, search_end_code);
    end

  // Assert reset a third of a period after this edge, release it four edges later
  task automatic pulse_reset(input string why);
    #(period_ns / 3.0);
    $display("INFO %s: reset asserted %s at edge %0d", case_name, why, cycle);
    rst_n = 1'b0;
    counting = 1'b0;
    repeat (4) @(posedge clk);
    #(period_ns / 3.0);
    model_reset();
    rst_n = 1'b1;
    counting = 1'b1;
  endtask

  // Wait for lock by edge count and report it
  string lock_list = "";

  task automatic wait_lock(input string label);
    while (!locked && cycle < lock_limit + 40) @(posedge clk);
    #1;
    if (!locked) begin
      fail($sformatf("no lock in %0d cycles after %s", cycle, label));
    end else begin
      if (lock_cycle > lock_limit)
        fail($sformatf("lock took %0d cycles after %s", lock_cycle, label));
      lock_list = {lock_list, (lock_list == "") ? "" : ",", $sformatf("%0d", lock_cycle)};
    end
  endtask

  initial begin
    real ideal_code;
    real final_periods;
    int  frozen;

    rst_n = 1'b0;
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("period=%f", period_ns));
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("d0=%f", delay_code0_ns));
    void'($value$plusargs("d1023=%f", delay_code1023_ns));
    void'($value$plusargs("fixed=%f", fixed_ns));
    void'($value$plusargs("tau=%f", bias_tau_ns));
    void'($value$plusargs("skew=%f", clock_skew_ns));
    void'($value$plusargs("reset_at=%d", reset_at));
    void'($value$plusargs("reset_locked=%d", reset_locked));
    void'($value$plusargs("force=%d", force_locked));
    void'($value$plusargs("shift=%d", shift_codes));

    alpha = 1.0 - $exp(-0.02 / (bias_tau_ns * $ln(10.0) / 3.8897));
    model_reset();

    // Fit the line to its end points
    begin
      real ratio;
      ratio = (delay_code0_ns - fixed_ns) / (delay_code1023_ns - fixed_ns);
      line_offset = 1023.0 / (ratio - 1.0);
      line_gain = (delay_code0_ns - fixed_ns) * line_offset;
    end

    // Hold reset for a few cycles, release it between edges
    repeat (4) @(posedge clk);
    #(period_ns / 3.0);
    rst_n = 1'b1;
    counting = 1'b1;

    // Restart the search from the middle of it
    if (reset_at > 0) begin
      while (cycle < reset_at) @(posedge clk);
      pulse_reset("mid-search");
    end

    wait_lock("release");

    // Restart once more from lock
    if (locked && reset_locked) begin
      repeat (10) @(posedge clk);
      pulse_reset("while locked");
      wait_lock("release while locked");
    end

    // Force a code while locked, then hand the IDAC back
    if (locked && force_locked) begin
      frozen = code;
      repeat (5) @(posedge clk);
      #(period_ns / 5.0);
      test_code = 10'd100;
      test_force = 1'b1;
      repeat (12) @(posedge clk);
      #(period_ns / 5.0);
      test_force = 1'b0;
      #1;
      if (code !== frozen[9:0] || !locked)
        fail($sformatf("code %0d, locked %b after test_force, frozen %0d", code, locked, frozen));
    end

    if (locked) begin
      // Watch for toggles from the first edge after the lock edge
      @(posedge clk);
      watching = 1'b1;
      repeat (hold_cycles) @(posedge clk);
      watching = 1'b0;

      ideal_code = line_gain / (period_ns - fixed_ns) - line_offset + line_shift;
      final_periods = line_delay(bias_level) / period_ns;

      if (final_periods < 0.75 || final_periods > 1.5)
        fail($sformatf("harmonic lock, delay %0.3f periods", final_periods));
      if (code - ideal_code > 1.0 || ideal_code - code > 1.0)
        fail($sformatf("frozen code %0d, ideal %0.2f", code, ideal_code));
      if (toggles != 0)
        fail($sformatf("%0d changes in %0d cycles after lock", toggles, hold_cycles));

      $display({"RESULT %s lock_cycles=%s code=%0d ideal=%0.2f delay_periods=%0.4f ",
                "toggles=%0d search_end=%0d shift=%0d"},
               case_name, lock_list, code, ideal_code, final_periods, toggles, search_end_code,
               shift_codes);
    end

    $display("END %s failures=%0d", case_name, failures);
    $finish;
  end

endmodule
