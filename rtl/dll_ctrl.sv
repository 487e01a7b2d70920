// DLL search and lock control

`timescale 1ns / 1ps

module dll_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        late,
  input  logic [15:0] tap,
  input  logic        test_force,
  input  logic [9:0]  test_code,
  output logic [62:0] therm,
  output logic [3:0]  bin,
  output logic        locked,
  output logic [9:0]  code,
  output logic        boost
);

  typedef enum logic [1:0] {
    START,
    SEARCH,
    TRACK
  } phase_t;

  localparam logic [3:0] LAST_STEP = 4'd9;

  logic        gclk;
  logic [1:0]  reset_sync;
  logic        reset_n;
  (* keep *) logic [15:1] tap_q;
  (* keep *) logic tap0_q;
  logic        late_q;
  logic [16:1] sample;
  logic [16:1] rise_below;
  logic        too_long;

  phase_t      phase;
  logic [9:0]  search_code;
  logic [3:0]  step;
  logic [8:0]  step_size;
  logic [10:0] code_up;
  logic [9:0]  code_down;
  logic [2:0]  wait_count;
  logic [2:0]  wait_last;
  logic        decide;
  logic        stepped;
  logic        step_up;
  logic        reversed;
  logic        lock_request;
  logic        search_done;

  // Stop every clock but the lock flag's once locked
  clock_gate gate (
    .clk   (clk),
    .enable(!locked),
    .gclk  (gclk)
  );

  // Synchronise reset release
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Sample the taps on the tap 0 edge
  // Tap 0 has its own flip-flop only as a load matching the other taps, and
  // the flip-flops of taps 1 and 2 are kept unread for the same reason.
  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      tap0_q <= 1'b0;
      tap_q  <= '0;
    end else begin
      tap0_q <= tap[0];
      tap_q  <= tap[15:1];
    end

  // Capture the phase detector on the falling edge
  // The detector output moves a few hundred ps after the rising edge, inside
  // that edge's capture window, so it is taken half a period later. Search and
  // tracking read late_q only.
  always_ff @(negedge gclk or negedge reset_n)
    if (!reset_n) late_q <= 1'b0;
    else          late_q <= late;

  // Find a falling edge above a rising one
  // Taps 1 and 2 never count as a rising edge. The samplers clock on a buffered
  // copy of the tap 0 edge, which at 40 MHz can come within a stage of tap 1's
  // new edge, and a 1 caught there below the 0s of the previous half period
  // reads as a line too long at every code.
  assign sample = {!late_q, tap_q};

  always_comb begin
    rise_below[1] = 1'b0;
    rise_below[2] = 1'b0;
    rise_below[3] = 1'b0;
    for (int k = 4; k <= 16; k++)
      rise_below[k] = rise_below[k-1] | sample[k-1];
  end

  assign too_long = |(rise_below & ~sample);

  // Look up the search step
  // Each step is less than twice the next, so a decision misjudged by a bias
  // that has not settled is undone by the steps after it.
  always_comb
    case (step)
      4'd0:    step_size = 9'd256;
      4'd1:    step_size = 9'd150;
      4'd2:    step_size = 9'd88;
      4'd3:    step_size = 9'd52;
      4'd4:    step_size = 9'd30;
      4'd5:    step_size = 9'd18;
      4'd6:    step_size = 9'd11;
      4'd7:    step_size = 9'd6;
      4'd8:    step_size = 9'd4;
      default: step_size = 9'd2;
    endcase

  // Saturate the next code at both ends
  assign code_up   = {1'b0, search_code} + {2'b00, step_size};
  assign code_down = (search_code > {1'b0, step_size}) ? search_code - {1'b0, step_size} : 10'd0;

  // Set the wait of each decision
  // A code applied at edge m is judged on the samples of edge m+W-1 and
  // decided at edge m+W, which gives the bias W-2 cycles before the sampled
  // edge enters the line. The first trial steps from code 0 and gets W = 5,
  // every later trial and tracking step W = 4.
  always_comb
    if (phase == SEARCH && step == 4'd0) wait_last = 3'd4;
    else                                 wait_last = 3'd3;

  assign decide = (phase != START) && (wait_count == wait_last);

  // Lock at the second reversal of the tracking direction
  assign lock_request = (phase == TRACK) && decide && stepped && reversed &&
                        (late_q != step_up);

  assign search_done = (phase == SEARCH) && decide && (step == LAST_STEP);

  // Search, then track
  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      phase       <= START;
      search_code <= '0;
      step        <= '0;
      wait_count  <= '0;
      stepped     <= 1'b0;
      step_up     <= 1'b0;
      reversed    <= 1'b0;
    end else begin
      wait_count <= decide ? 3'd0 : wait_count + 3'd1;

      case (phase)
        START: begin
          search_code <= 10'd512;
          wait_count  <= 3'd0;
          phase       <= SEARCH;
        end

        SEARCH:
          if (decide) begin
            if (too_long) search_code <= code_up[10] ? 10'd1023 : code_up[9:0];
            else          search_code <= code_down;
            if (search_done) phase <= TRACK;
            else             step  <= step + 4'd1;
          end

        // At the second reversal the step is skipped: the code just judged is frozen.
        TRACK:
          if (decide && !lock_request) begin
            if (late_q && search_code != 10'd1023) search_code <= search_code + 10'd1;
            if (!late_q && search_code != 10'd0)   search_code <= search_code - 10'd1;
            if (stepped && late_q != step_up) reversed <= 1'b1;
            stepped <= 1'b1;
            step_up <= late_q;
          end

        default: phase <= START;
      endcase
    end

  // Boost the line's pbias leg until the search ends
  // The flag comes from its own flip-flop, set by reset, so the leg switches
  // once, without a glitch, on the edge that takes the last search decision.
  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) boost <= 1'b1;
    else          boost <= (phase != TRACK) && !search_done;

  // Hold the lock flag on the free-running clock
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)          locked <= 1'b0;
    else if (lock_request) locked <= 1'b1;

  // Drive the IDAC from the code in use
  assign code = test_force ? test_code : search_code;

  for (genvar i = 0; i < 63; i++) begin : unary
    assign therm[i] = (code[9:4] > i);
  end

  assign bin = code[3:0];

endmodule
