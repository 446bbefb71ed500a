// ============================================================================
// ocola_cal_tb.sv   Self-checking testbench of the calibration logic
// ============================================================================

`timescale 1ns / 1ps

module ocola_cal_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real HALF_PERIOD_NS     = 20.0;
  localparam real STEP_MV            = 0.4;
  localparam real GAIN               = 79.4;
  localparam real COMP_OFFSET_MV     = 1.0;
  localparam int  CYCLE_LIMIT        = 96;
  localparam int  CYCLE_TIMEOUT      = 200;
  localparam int  EVALUATIONS        = 36;
  localparam real STOP_NS            = 2000.0;

  // Tolerances in DAC steps. The comparator's own offset moves every
  // residual by about 0.03 step, and a misdrawn half-step cell by 0.5.
  localparam real RESIDUAL_TOLERANCE = 0.05;
  localparam real MEAN_TOLERANCE     = 0.1;

  // --------------------------------------------------------------------------
  // Logic and chain
  // --------------------------------------------------------------------------

  logic       clk           = 1'b0;
  logic       rst_n         = 1'b0;
  logic       clock_running = 1'b1;
  logic       comp;
  logic       short;
  logic       comp_en;
  logic [5:0] trim;
  logic       half_step;
  logic       cal_done;
  logic       cal_limit;

  wire [10:0] outputs = {short, comp_en, half_step, cal_done, cal_limit, trim};

  ocola_cal dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .comp     (comp),
      .short    (short),
      .comp_en  (comp_en),
      .trim     (trim),
      .half_step(half_step),
      .cal_done (cal_done),
      .cal_limit(cal_limit)
  );

  ocola_chain_model #(
      .STEP_MV(STEP_MV),
      .GAIN   (GAIN)
  ) chain (
      .clk      (clk),
      .comp_en  (comp_en),
      .trim     (trim),
      .half_step(half_step),
      .comp     (comp)
  );

  // 25 MHz, stopped by clearing clock_running
  always #(HALF_PERIOD_NS) if (clock_running) clk = ~clk;

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------

  int output_changes  = 0;
  int clock_edges     = 0;
  int connected_votes = 0;
  int most_cycles     = 0;

  always @(outputs) output_changes++;
  always @(clk) clock_edges++;

  // A comparison taken with the inputs connected or the half step off
  // trims the wrong offset.
  always @(negedge clk)
    if (rst_n && comp_en === 1'b1 && !(short === 1'b1 && half_step === 1'b1)) connected_votes++;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail: %s", what);
    end
  endtask

  function automatic real residual_mv(input real offset_mv, input int code);
    return offset_mv + STEP_MV * (code - 31.5);
  endfunction

  // nearest code in data mode for the offset that the comparator sees
  function automatic int nearest_code(input real offset_mv, input real comp_offset_mv);
    real seen_mv;
    int  code;
    seen_mv = offset_mv + comp_offset_mv / GAIN;
    code    = 0;
    for (int candidate = 1; candidate < 64; candidate++)
      if ($abs(residual_mv(seen_mv, candidate)) < $abs(residual_mv(seen_mv, code)))
        code = candidate;
    return code;
  endfunction

  task automatic check_reset_values(input string where);
    check(outputs === {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 6'd32},
          $sformatf("%s: outputs %b, not the reset values", where, outputs));
  endtask

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  task automatic set_chain(input real offset_mv, input real comp_offset_mv,
                           input logic [63:0] flips);
    chain.offset_mv      = offset_mv;
    chain.comp_offset_mv = comp_offset_mv;
    chain.flip_mask      = flips;
  endtask

  // reset for two cycles, released in the low phase
  task automatic restart;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    chain.evaluations = 0;
    connected_votes   = 0;
    rst_n             = 1'b1;
  endtask

  task automatic run_cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic wait_done(output int cycles);
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CYCLE_TIMEOUT) begin
      run_cycles(1);
      cycles++;
    end
  endtask

  task automatic check_result(input string label, input real offset_mv,
                              input real comp_offset_mv, input int cycles);
    int expected;
    expected = nearest_code(offset_mv, comp_offset_mv);
    if (cycles > most_cycles) most_cycles = cycles;

    check(cal_done === 1'b1 && cycles <= CYCLE_LIMIT,
          $sformatf("%s: cal_done %b after %0d cycles", label, cal_done, cycles));
    check(trim === expected, $sformatf("%s: trim %0d, expected %0d", label, trim, expected));
    check(cal_limit === (expected == 0 || expected == 63),
          $sformatf("%s: cal_limit %b at trim %0d", label, cal_limit, trim));
    check({short, comp_en, half_step} === 3'b000,
          $sformatf("%s: short, comp_en, half_step %b after done", label, {short, comp_en, half_step}));
    check(chain.evaluations == EVALUATIONS && connected_votes == 0,
          $sformatf("%s: %0d comparisons, %0d with the inputs connected or the half step off",
                    label, chain.evaluations, connected_votes));
  endtask

  task automatic calibrate(input string label, input real offset_mv,
                           input real comp_offset_mv, input logic [63:0] flips);
    int cycles;
    set_chain(offset_mv, comp_offset_mv, flips);
    restart();
    wait_done(cycles);
    check_result(label, offset_mv, comp_offset_mv, cycles);
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  real outside_mv[6]      = '{-20.0, -13.0, -12.61, 12.61, 13.0, 20.0};
  real comp_offsets_mv[4] = '{-15.0, -4.5, 4.5, 15.0};
  int  stops[8]           = '{1, 3, 8, 20, 29, 41, 42, 60};

  real offset_mv;
  real residual;
  real residual_sum;
  real residual_low;
  real residual_high;
  int  sweep_count;
  int  cycles;
  logic [10:0] held;
  int  edges_before;
  int  evaluations_before;

  initial begin

    // reset from time zero
    run_cycles(2);
    check_reset_values("held reset");

    // every code, residual 0.2 step either side of its centre
    for (int code = 0; code < 64; code++) begin
      offset_mv = STEP_MV * (31.5 - code) + ((code % 2) ? 0.2 : -0.2) * STEP_MV;
      calibrate($sformatf("code %0d", code), offset_mv, COMP_OFFSET_MV, '0);
    end

    // beyond both ends of the range
    foreach (outside_mv[i])
      calibrate($sformatf("offset %.2f mV", outside_mv[i]), outside_mv[i], COMP_OFFSET_MV, '0);

    // residual over the range, 0.37 step apart
    residual_sum  = 0.0;
    residual_low  = 1.0e9;
    residual_high = -1.0e9;
    sweep_count   = 0;
    for (offset_mv = -12.3; offset_mv <= 12.3; offset_mv += 0.37 * STEP_MV) begin
      calibrate($sformatf("sweep %.3f mV", offset_mv), offset_mv, COMP_OFFSET_MV, '0);
      residual = residual_mv(offset_mv, trim) / STEP_MV;
      check($abs(residual) <= 0.5 + RESIDUAL_TOLERANCE,
            $sformatf("sweep %.3f mV: residual %.3f steps", offset_mv, residual));
      residual_sum += residual;
      if (residual < residual_low) residual_low = residual;
      if (residual > residual_high) residual_high = residual;
      sweep_count++;
    end
    check(sweep_count > 100, $sformatf("sweep of %0d offsets", sweep_count));
    check($abs(residual_sum / sweep_count) <= MEAN_TOLERANCE,
          $sformatf("sweep: mean residual %.3f steps", residual_sum / sweep_count));
    $display("residual over %0d offsets: mean %.3f, from %.3f to %.3f steps",
             sweep_count, residual_sum / sweep_count, residual_low, residual_high);

    // comparator offset carried into the code
    foreach (comp_offsets_mv[i]) begin
      calibrate($sformatf("comparator %.1f mV, offset 0.93 mV", comp_offsets_mv[i]),
                0.93, comp_offsets_mv[i], '0);
      calibrate($sformatf("comparator %.1f mV, offset -3.71 mV", comp_offsets_mv[i]),
                -3.71, comp_offsets_mv[i], '0);
    end

    // one comparison flipped, every one in turn
    for (int index = 0; index < EVALUATIONS; index++) begin
      calibrate($sformatf("offset 5.03 mV, comparison %0d flipped", index),
                5.03, COMP_OFFSET_MV, 64'd1 << index);
      calibrate($sformatf("offset -7.91 mV, comparison %0d flipped", index),
                -7.91, COMP_OFFSET_MV, 64'd1 << index);
    end

    // two of the six comparisons of bit 5 and of bit 0 flipped
    for (int first = 0; first < 6; first++)
      for (int second = first + 1; second < 6; second++) begin
        calibrate($sformatf("comparisons %0d and %0d flipped", first, second),
                  -2.27, COMP_OFFSET_MV, (64'd1 << first) | (64'd1 << second));
        calibrate($sformatf("comparisons %0d and %0d flipped", first + 30, second + 30),
                  -2.27, COMP_OFFSET_MV, (64'd1 << (first + 30)) | (64'd1 << (second + 30)));
      end

    // reset at points through the sequence, then a fresh search
    foreach (stops[i]) begin
      set_chain(9.87, COMP_OFFSET_MV, '0);
      restart();
      run_cycles(stops[i]);
      #6 rst_n = 1'b0;
      #1 check_reset_values($sformatf("reset at cycle %0d", stops[i]));
      run_cycles(3);
      check_reset_values($sformatf("reset at cycle %0d, three cycles on", stops[i]));
      calibrate($sformatf("search after reset at cycle %0d", stops[i]), -6.13, COMP_OFFSET_MV, '0);
    end

    // clock stopped low in reset
    @(negedge clk);
    rst_n = 1'b0;
    run_cycles(2);
    @(negedge clk);
    #1 clock_running = 1'b0;
    output_changes = 0;
    edges_before   = clock_edges;
    #(STOP_NS);
    check(clock_edges == edges_before, "clock stopped in reset: clk still toggles");
    check(output_changes == 0,
          $sformatf("clock stopped in reset: outputs changed %0d times", output_changes));
    check_reset_values("clock stopped in reset");
    clock_running = 1'b1;
    calibrate("search after the clock stopped in reset", 3.59, COMP_OFFSET_MV, '0);

    // clock stopped high after cal_done
    calibrate("search before the clock stops", -11.03, COMP_OFFSET_MV, '0);
    run_cycles(5);
    held = outputs;
    #1 clock_running = 1'b0;
    output_changes     = 0;
    edges_before       = clock_edges;
    evaluations_before = chain.evaluations;
    #(STOP_NS);
    check(clock_edges == edges_before, "clock stopped after done: clk still toggles");
    check(output_changes == 0 && outputs === held,
          $sformatf("clock stopped after done: outputs %b, held %b, %0d changes",
                    outputs, held, output_changes));
    check(chain.evaluations == evaluations_before,
          "clock stopped after done: the comparator fired");
    clock_running = 1'b1;
    run_cycles(20);
    check(outputs === held && chain.evaluations == evaluations_before,
          $sformatf("clock restarted after done: outputs %b, held %b", outputs, held));
    calibrate("search after the clock restarted", 7.41, COMP_OFFSET_MV, '0);

    $display("%0d checks, longest calibration %0d cycles", checks, most_cycles);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
