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

  // first edge of each step after rst_n is released
  localparam int  SEARCH_EDGE        = 5;
  localparam int  LOS_SEARCH_EDGE    = 41;
  localparam int  RELEASE_EDGE       = 65;
  localparam int  DONE_EDGE          = 67;

  // LOS search and window
  localparam int  LOS_EVALUATIONS    = 24;
  localparam int  WINDOW             = 256;
  localparam int  PRESENT_HITS       = 8;
  localparam real ZERO_STEP_MV       = 0.5;
  localparam real TAP0_MV            = 12.3;
  localparam real STRONG_MV          = 100.0;

  localparam logic [5:0] ZERO_REFERENCE = 6'b011111;

  // --------------------------------------------------------------------------
  // Logic, chain and LOS comparator
  // --------------------------------------------------------------------------

  logic       clk           = 1'b0;
  logic       rst_n         = 1'b0;
  logic       clock_running = 1'b1;
  logic [1:0] los_level     = 2'd0;
  logic       comp;
  logic       los_comp;
  logic       short;
  logic       comp_en;
  logic [5:0] trim;
  logic       half_step;
  logic       cal_done;
  logic       cal_limit;
  logic       los;
  logic       los_en;
  logic       los_hold_n;
  logic [5:0] los_sel_n;
  logic       los_pos_n;
  logic       los_neg_n;
  logic [5:0] los_zero;
  logic [5:0] los_zero_n;

  wire [10:0] cal_outputs = {short, comp_en, half_step, cal_done, cal_limit, trim};
  wire [22:0] los_outputs = {los, los_en, los_hold_n, los_sel_n, los_pos_n, los_neg_n,
                             los_zero, los_zero_n};
  wire [33:0] outputs     = {cal_outputs, los_outputs};
  wire [14:0] controls    = {short, comp_en, half_step, cal_done, los, los_en, los_hold_n,
                             los_sel_n, los_pos_n, los_neg_n};

  ocola_cal dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .comp      (comp),
      .los_comp  (los_comp),
      .los_level (los_level),
      .short     (short),
      .comp_en   (comp_en),
      .trim      (trim),
      .half_step (half_step),
      .cal_done  (cal_done),
      .cal_limit (cal_limit),
      .los       (los),
      .los_en    (los_en),
      .los_hold_n(los_hold_n),
      .los_sel_n (los_sel_n),
      .los_pos_n (los_pos_n),
      .los_neg_n (los_neg_n),
      .los_zero  (los_zero),
      .los_zero_n(los_zero_n)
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

  ocola_los_model #(
      .ZERO_STEP_MV(ZERO_STEP_MV),
      .TAP0_MV     (TAP0_MV)
  ) detector (
      .clk       (clk),
      .los_en    (los_en),
      .los_hold_n(los_hold_n),
      .los_sel_n (los_sel_n),
      .los_pos_n (los_pos_n),
      .los_neg_n (los_neg_n),
      .los_zero  (los_zero),
      .los_comp  (los_comp)
  );

  // 25 MHz, stopped by clearing clock_running
  always #(HALF_PERIOD_NS) if (clock_running) clk = ~clk;

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------

  int output_changes  = 0;
  int clock_edges     = 0;
  int connected_votes = 0;
  int exposed_votes   = 0;
  int most_cycles     = 0;

  always @(outputs) output_changes++;
  always @(clk) clock_edges++;

  // A comparison taken with the inputs connected or the half step off
  // trims the wrong offset.
  always @(negedge clk)
    if (rst_n && comp_en === 1'b1 && !(short === 1'b1 && half_step === 1'b1)) connected_votes++;

  // An LOS decision before cal_done must see the inputs isolated and held,
  // the zero reference and the offset comparator at rest.
  always @(negedge clk)
    if (rst_n && los_en === 1'b1 && cal_done !== 1'b1
        && !(short === 1'b1 && half_step === 1'b1 && comp_en === 1'b0
             && los_hold_n === 1'b0 && los_sel_n === ZERO_REFERENCE))
      exposed_votes++;

  // los_level at the last three rising edges, newest in the low bits
  logic [5:0] level_history = '0;
  always @(posedge clk) level_history <= {level_history[3:0], los_level};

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

  // zero code by the same successive approximation over the flipped votes
  function automatic int expected_zero(input real zero_code, input logic [63:0] flips);
    logic [5:0] code;
    int         highs;
    int         index;
    code = 6'b100000;
    for (int position = 5; position >= 0; position--) begin
      code[position] = 1'b1;
      highs          = 0;
      for (int vote = 1; vote <= 3; vote++) begin
        index = 4 * (5 - position) + vote;
        highs += int'((ZERO_STEP_MV * (code - zero_code) > 0.0) ^ flips[index]);
      end
      code[position] = highs < 2;
    end
    return code;
  endfunction

  function automatic logic [5:0] tap_select(input int tap);
    logic [5:0] select;
    select      = 6'b111111;
    select[tap] = 1'b0;
    return select;
  endfunction

  function automatic real tap_mv(input int tap);
    return TAP0_MV * (2.0 ** (tap / 2.0));
  endfunction

  localparam logic [33:0] RESET_VALUES = {5'b00000, 6'd32, 1'b1, 1'b0, 1'b0, ZERO_REFERENCE,
                                          1'b0, 1'b1, 6'b100000, 6'b011111};

  task automatic check_reset_values(input string where);
    check(outputs === RESET_VALUES,
          $sformatf("%s: outputs %b, not the reset values %b", where, outputs, RESET_VALUES));
  endtask

  // controls after the given rising edge of a calibration
  function automatic logic [14:0] expected_controls(input int edge_index, input logic [1:0] level);
    if (edge_index < SEARCH_EDGE)
      return {4'b1010, 3'b100, ZERO_REFERENCE, 2'b01};
    else if (edge_index < LOS_SEARCH_EDGE)
      return {4'b1110, 3'b100, ZERO_REFERENCE, 2'b01};
    else if (edge_index < RELEASE_EDGE)
      return {4'b1010, 3'b110, ZERO_REFERENCE, 2'b01};
    else if (edge_index < DONE_EDGE)
      return {4'b0000, 3'b100, ZERO_REFERENCE, 2'b01};
    else
      return {4'b0001, 3'b111, tap_select(level + 1), 2'b01};
  endfunction

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  int    sequence_errors;
  string sequence_first;

  task automatic set_chain(input real offset_mv, input real comp_offset_mv,
                           input logic [63:0] flips);
    chain.offset_mv      = offset_mv;
    chain.comp_offset_mv = comp_offset_mv;
    chain.flip_mask      = flips;
  endtask

  task automatic set_detector(input real zero_code, input logic [63:0] flips);
    detector.zero_code = zero_code;
    detector.flip_mask = flips;
    detector.signal_mv = 0.0;
  endtask

  // reset for two cycles, released in the low phase
  task automatic restart;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    chain.evaluations    = 0;
    detector.evaluations = 0;
    detector.signal_mv   = 0.0;
    connected_votes      = 0;
    exposed_votes        = 0;
    rst_n                = 1'b1;
  endtask

  task automatic run_cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic note_sequence(input int edge_index, input string what);
    if (sequence_errors == 0) sequence_first = $sformatf("edge %0d: %s", edge_index, what);
    sequence_errors++;
  endtask

  // every output against its step, edge by edge
  task automatic check_sequence(input int edge_index);
    logic [14:0] expected;
    expected = expected_controls(edge_index, level_history[5:4]);
    if (controls !== expected)
      note_sequence(edge_index, $sformatf("controls %b, expected %b", controls, expected));
    if (edge_index < SEARCH_EDGE && trim !== 6'd32)
      note_sequence(edge_index, $sformatf("trim %0d before the search", trim));
    if (edge_index < LOS_SEARCH_EDGE && los_zero !== 6'b100000)
      note_sequence(edge_index, $sformatf("los_zero %b before its search", los_zero));
    if (los_zero_n !== ~los_zero)
      note_sequence(edge_index, $sformatf("los_zero_n %b against los_zero %b", los_zero_n, los_zero));
    if (edge_index < DONE_EDGE && cal_limit !== 1'b0)
      note_sequence(edge_index, "cal_limit before cal_done");
  endtask

  task automatic wait_done(output int cycles);
    cycles          = 0;
    sequence_errors = 0;
    sequence_first  = "";
    while (cal_done !== 1'b1 && cycles < CYCLE_TIMEOUT) begin
      run_cycles(1);
      cycles++;
      check_sequence(cycles);
    end
  endtask

  task automatic check_result(input string label, input real offset_mv,
                              input real comp_offset_mv, input int cycles);
    int expected;
    int zero;
    expected = nearest_code(offset_mv, comp_offset_mv);
    zero     = expected_zero(detector.zero_code, detector.flip_mask);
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
    check(los_zero === zero && los_zero_n === ~los_zero,
          $sformatf("%s: los_zero %b and los_zero_n %b, expected zero %0d at %.2f",
                    label, los_zero, los_zero_n, zero, detector.zero_code));
    check(detector.evaluations == LOS_EVALUATIONS && exposed_votes == 0,
          $sformatf("%s: %0d LOS decisions in the search, %0d of them not isolated",
                    label, detector.evaluations, exposed_votes));
    check(sequence_errors == 0 && cycles == DONE_EDGE,
          $sformatf("%s: done at edge %0d, %0d output errors, first at %s",
                    label, cycles, sequence_errors, sequence_first));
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
  // Data mode against a reference of the window rule
  // --------------------------------------------------------------------------

  bit         reference_pos;
  bit         reference_los;
  int         reference_level;
  int         reference_decisions;
  int         reference_hits;
  logic [5:0] held_trim;
  logic [5:0] held_zero;
  logic       held_limit;
  int         data_errors;
  string      data_first;
  int         windows_run = 0;
  int         los_falls   = 0;
  int         los_rises   = 0;

  // called right after cal_done rises, with the first data cycle's controls applied
  task automatic start_data;
    reference_pos       = 1'b1;
    reference_los       = 1'b1;
    reference_level     = level_history[5:4];
    reference_decisions = 0;
    reference_hits      = 0;
    held_trim           = trim;
    held_zero           = los_zero;
    held_limit          = cal_limit;
  endtask

  task automatic note_data(input string what);
    if (data_errors == 0)
      data_first = $sformatf("decision %0d: %s", reference_decisions, what);
    data_errors++;
  endtask

  // one data cycle, u applied by the sign that the reference expects
  task automatic step_data(input real on_pos_mv, input real on_neg_mv);
    bit hit;
    detector.signal_mv = reference_pos ? on_pos_mv : on_neg_mv;
    run_cycles(1);

    hit = (los_comp === 1'b1) ^ reference_pos;
    if ($isunknown(los_comp)) note_data("los_comp unknown");
    reference_decisions++;
    if (hit) reference_hits++;
    if (reference_decisions == WINDOW) begin
      if (reference_los && reference_hits >= PRESENT_HITS) los_falls++;
      if (!reference_los && reference_hits < PRESENT_HITS) los_rises++;
      reference_los       = reference_hits < PRESENT_HITS;
      reference_level     = level_history[5:4];
      reference_decisions = 0;
      reference_hits      = 0;
      windows_run++;
    end
    reference_pos = !reference_pos;

    if (los !== reference_los)
      note_data($sformatf("los %b, expected %b", los, reference_los));
    if (los_sel_n !== tap_select(reference_level + reference_los))
      note_data($sformatf("los_sel_n %b at level %0d, los %b", los_sel_n, reference_level,
                          reference_los));
    if ({los_pos_n, los_neg_n} !== {!reference_pos, reference_pos})
      note_data($sformatf("los_pos_n, los_neg_n %b%b, expected %s", los_pos_n, los_neg_n,
                          reference_pos ? "pos" : "neg"));
    if ({los_en, los_hold_n, cal_done} !== 3'b111)
      note_data($sformatf("los_en, los_hold_n, cal_done %b", {los_en, los_hold_n, cal_done}));
    if ({short, comp_en, half_step} !== 3'b000)
      note_data($sformatf("short, comp_en, half_step %b", {short, comp_en, half_step}));
    if (trim !== held_trim || cal_limit !== held_limit || los_zero !== held_zero
        || los_zero_n !== ~held_zero)
      note_data("trim, cal_limit or the zero code moved");
  endtask

  function automatic logic [WINDOW:1] span(input int first, input int count);
    logic [WINDOW:1] decisions;
    decisions = '0;
    for (int index = first; index < first + count && index <= WINDOW; index++)
      decisions[index] = 1'b1;
    return decisions;
  endfunction

  // One whole window from its first decision. Decisions marked in pattern
  // see on_pos_mv or on_neg_mv by their sign, and the rest see u = 0.
  // los_level becomes new_level after decision level_at (0 for none).
  task automatic run_window(input string label, input logic [WINDOW:1] pattern,
                            input real on_pos_mv, input real on_neg_mv,
                            input int level_at, input logic [1:0] new_level,
                            input bit los_after);
    logic       los_before;
    logic [5:0] select_before;
    int         moves;
    data_errors   = 0;
    data_first    = "";
    moves         = 0;
    los_before    = los;
    select_before = los_sel_n;
    check(reference_decisions == 0, $sformatf("%s: window starts at decision %0d",
                                              label, reference_decisions + 1));
    for (int decision = 1; decision <= WINDOW; decision++) begin
      if (pattern[decision]) step_data(on_pos_mv, on_neg_mv);
      else step_data(0.0, 0.0);
      if (decision < WINDOW && (los !== los_before || los_sel_n !== select_before)) moves++;
      if (decision == level_at) los_level = new_level;
    end
    check(data_errors == 0, $sformatf("%s: %0d data cycles off the window rule, first at %s",
                                      label, data_errors, data_first));
    check(moves == 0, $sformatf("%s: los or los_sel_n moved inside the window %0d times",
                                label, moves));
    check(los === los_after, $sformatf("%s: los %b at the window's end, expected %b",
                                       label, los, los_after));
  endtask

  // same u on every decision
  task automatic hold_window(input string label, input real signal_mv, input bit los_after);
    run_window(label, span(1, WINDOW), signal_mv, signal_mv, 0, los_level, los_after);
  endtask

  task automatic check_tap(input string label, input int tap);
    check(los_sel_n === tap_select(tap) && los_pos_n !== los_neg_n,
          $sformatf("%s: los_sel_n %b, expected tap %0d", label, los_sel_n, tap));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  real outside_mv[6]      = '{-20.0, -13.0, -12.61, 12.61, 13.0, 20.0};
  real comp_offsets_mv[4] = '{-15.0, -4.5, 4.5, 15.0};
  int  stops[14]          = '{1, 3, 8, 20, 29, 41, 42, 50, 60, 64, 65, 66, 67, 400};
  real zeros[12]          = '{-9.0, -0.6, 0.2, 1.01, 15.5, 31.99, 32.01, 47.3, 62.2, 62.99,
                              63.4, 80.0};
  int  vote_pairs[6][2]   = '{'{1, 2}, '{2, 3}, '{5, 7}, '{13, 14}, '{17, 19}, '{22, 23}};

  real offset_mv;
  real residual;
  real residual_sum;
  real residual_low;
  real residual_high;
  real between_mv;
  real sign;
  int  sweep_count;
  int  cycles;
  int  tap;
  logic [10:0] held;
  logic [33:0] held_all;
  int  edges_before;
  int  evaluations_before;
  int  decisions_before;

  initial begin

    // reset from time zero
    run_cycles(2);
    check_reset_values("held reset");

    // every code, residual 0.2 step either side of its centre, with the
    // LOS zero running the other way through its range
    for (int code = 0; code < 64; code++) begin
      offset_mv = STEP_MV * (31.5 - code) + ((code % 2) ? 0.2 : -0.2) * STEP_MV;
      set_detector(63 - code + 0.37, '0);
      calibrate($sformatf("code %0d", code), offset_mv, COMP_OFFSET_MV, '0);
    end
    set_detector(27.6, '0);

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

    // LOS zero inside, at and beyond both ends of its range
    foreach (zeros[i]) begin
      set_detector(zeros[i], '0);
      calibrate($sformatf("LOS zero at %.2f", zeros[i]), 1.37, COMP_OFFSET_MV, '0);
    end

    // one LOS decision flipped, every one in turn
    for (int index = 0; index < LOS_EVALUATIONS; index++) begin
      set_detector(42.7, 64'd1 << index);
      calibrate($sformatf("LOS zero at 42.70, decision %0d flipped", index),
                -4.09, COMP_OFFSET_MV, '0);
      set_detector(20.2, 64'd1 << index);
      calibrate($sformatf("LOS zero at 20.20, decision %0d flipped", index),
                -4.09, COMP_OFFSET_MV, '0);
    end

    // two votes of one bit flipped, which turns that bit over
    foreach (vote_pairs[i]) begin
      set_detector(37.4, (64'd1 << vote_pairs[i][0]) | (64'd1 << vote_pairs[i][1]));
      calibrate($sformatf("LOS decisions %0d and %0d flipped", vote_pairs[i][0], vote_pairs[i][1]),
                6.6, COMP_OFFSET_MV, '0);
      check(los_zero !== 6'd37, $sformatf("LOS decisions %0d and %0d flipped: zero still 37",
                                          vote_pairs[i][0], vote_pairs[i][1]));
    end

    // reset at points through the sequence, then a fresh search
    set_detector(27.6, '0);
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

    // ------------------------------------------------------------------------
    // Data mode: window rule at its edges
    // ------------------------------------------------------------------------

    los_level = 2'd0;
    calibrate("data mode, window edges", 2.41, COMP_OFFSET_MV, '0);
    start_data();
    check_tap("first data cycle at level 0", 1);
    check(los_pos_n === 1'b0 && los_neg_n === 1'b1, "first data cycle: sign is not pos");

    run_window("first window, 7 hits up to decision 255", span(249, 7), -STRONG_MV, STRONG_MV,
               0, 2'd0, 1'b1);
    run_window("8 hits ending at decision 256", span(249, 8), -STRONG_MV, STRONG_MV,
               0, 2'd0, 1'b0);
    check_tap("level 0, signal present", 0);
    run_window("no hits", '0, 0.0, 0.0, 0, 2'd0, 1'b1);
    run_window("7 hits ending at decision 256", span(250, 7), -STRONG_MV, STRONG_MV,
               0, 2'd0, 1'b1);
    run_window("decision 257 and 7 more hits", span(1, 1) | span(250, 7), -STRONG_MV, STRONG_MV,
               0, 2'd0, 1'b0);
    run_window("8 hits from decision 1", span(1, 8), -STRONG_MV, STRONG_MV, 0, 2'd0, 1'b0);
    run_window("7 hits, signal gone", span(100, 7), -STRONG_MV, STRONG_MV, 0, 2'd0, 1'b1);
    run_window("hits in every decision", span(1, WINDOW), -STRONG_MV, STRONG_MV, 0, 2'd0, 1'b0);
    run_window("7 hits spread", span(3, 1) | span(40, 1) | span(77, 1) | span(128, 1)
               | span(129, 1) | span(200, 1) | span(256, 1), -STRONG_MV, STRONG_MV,
               0, 2'd0, 1'b1);

    // ------------------------------------------------------------------------
    // Data mode: hit polarity
    // ------------------------------------------------------------------------

    run_window("u above +Vth on 8 neg decisions", span(41, 16), 0.0, STRONG_MV, 0, 2'd0, 1'b0);
    run_window("u above -Vth on pos, below +Vth on neg", span(1, WINDOW), STRONG_MV, -STRONG_MV,
               0, 2'd0, 1'b1);
    run_window("u below -Vth on 8 pos decisions", span(200, 16), -STRONG_MV, 0.0, 0, 2'd0, 1'b0);
    run_window("u above +Vth on 7 neg decisions", span(11, 14), 0.0, STRONG_MV, 0, 2'd0, 1'b1);
    run_window("u below -Vth on 7 pos decisions", span(11, 14), -STRONG_MV, 0.0, 0, 2'd0, 1'b1);
    run_window("u below -Vth on 8 neg decisions", span(61, 16), 0.0, -STRONG_MV, 0, 2'd0, 1'b1);
    run_window("u above +Vth on 8 pos decisions", span(61, 16), STRONG_MV, 0.0, 0, 2'd0, 1'b1);
    hold_window("u held above +Vth", STRONG_MV, 1'b0);
    hold_window("u at zero", 0.0, 1'b1);
    hold_window("u held below -Vth", -STRONG_MV, 1'b0);
    hold_window("u at zero again", 0.0, 1'b1);

    // ------------------------------------------------------------------------
    // Data mode: los_level applied at the next window
    // ------------------------------------------------------------------------

    run_window("level 2 from decision 100", '0, 0.0, 0.0, 100, 2'd2, 1'b1);
    check_tap("level 2 after its window", 3);
    run_window("level 2 held", '0, 0.0, 0.0, 0, 2'd0, 1'b1);
    check_tap("level 2 held", 3);
    fork
      run_window("level 1 from decision 60, 3 from decision 180", span(1, 8), -STRONG_MV,
                 STRONG_MV, 60, 2'd1, 1'b0);
      begin
        run_cycles(180);
        los_level = 2'd3;
      end
    join
    check_tap("level 3 after two changes, signal present", 3);
    run_window("level 0 after decision 254", '0, 0.0, 0.0, 254, 2'd0, 1'b1);
    check_tap("level 0 after decision 254, next window", 4);
    run_window("level 0 applied one window late", '0, 0.0, 0.0, 0, 2'd0, 1'b1);
    check_tap("level 0 one window late", 1);
    run_window("level 2 after decision 253", '0, 0.0, 0.0, 253, 2'd2, 1'b1);
    check_tap("level 2 after decision 253", 3);
    fork
      run_window("level 1 for 20 decisions", '0, 0.0, 0.0, 30, 2'd1, 1'b1);
      begin
        run_cycles(50);
        los_level = 2'd2;
      end
    join
    check_tap("level 1 for 20 decisions inside the window", 3);

    // ------------------------------------------------------------------------
    // Data mode: tap and hysteresis at every level, u of both signs
    // ------------------------------------------------------------------------

    for (int level = 0; level < 4; level++)
      for (int polarity = 0; polarity < 2; polarity++) begin
        sign       = polarity ? -1.0 : 1.0;
        between_mv = sign * $sqrt(tap_mv(level) * tap_mv(level + 1));
        run_window($sformatf("level %0d from decision 128", level), '0, 0.0, 0.0,
                   128, level, 1'b1);
        hold_window($sformatf("level %0d, u %.1f mV, los high", level, between_mv),
                    between_mv, 1'b1);
        check_tap($sformatf("level %0d, los high", level), level + 1);
        hold_window($sformatf("level %0d, u %.1f mV", level, 1.2 * sign * tap_mv(level + 1)),
                    1.2 * sign * tap_mv(level + 1), 1'b0);
        check_tap($sformatf("level %0d, los low", level), level);
        hold_window($sformatf("level %0d, u %.1f mV, los low", level, between_mv),
                    between_mv, 1'b0);
        hold_window($sformatf("level %0d, u %.1f mV", level, 0.8 * sign * tap_mv(level)),
                    0.8 * sign * tap_mv(level), 1'b1);
        check_tap($sformatf("level %0d, los high again", level), level + 1);
      end

    // reset in data mode with the signal present, then a fresh start at level 2
    los_level = 2'd2;
    run_window("present before reset", span(1, WINDOW), -STRONG_MV, STRONG_MV, 0, 2'd2, 1'b0);
    run_cycles(77);
    #6 rst_n = 1'b0;
    #1 check_reset_values("reset in data mode");
    run_cycles(3);
    check_reset_values("reset in data mode, three cycles on");
    set_detector(51.8, '0);
    calibrate("search after reset in data mode", 4.44, COMP_OFFSET_MV, '0);
    start_data();
    check_tap("first data cycle at level 2", 3);
    run_window("first window after reset, 7 hits", span(250, 7), -STRONG_MV, STRONG_MV,
               0, 2'd2, 1'b1);
    run_window("8 hits after reset", span(249, 8), -STRONG_MV, STRONG_MV, 0, 2'd2, 1'b0);
    check_tap("level 2, signal present", 2);
    los_level = 2'd0;
    set_detector(27.6, '0);

    // ------------------------------------------------------------------------
    // Clock stops
    // ------------------------------------------------------------------------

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
    held     = cal_outputs;
    held_all = outputs;
    #1 clock_running = 1'b0;
    output_changes     = 0;
    edges_before       = clock_edges;
    evaluations_before = chain.evaluations;
    decisions_before   = detector.evaluations;
    #(STOP_NS);
    check(clock_edges == edges_before, "clock stopped after done: clk still toggles");
    check(output_changes == 0 && outputs === held_all,
          $sformatf("clock stopped after done: outputs %b, held %b, %0d changes",
                    outputs, held_all, output_changes));
    check(chain.evaluations == evaluations_before,
          "clock stopped after done: the comparator fired");
    check(detector.evaluations == decisions_before,
          "clock stopped after done: the LOS comparator fired");
    clock_running = 1'b1;
    run_cycles(20);
    check(cal_outputs === held && chain.evaluations == evaluations_before,
          $sformatf("clock restarted after done: outputs %b, held %b", cal_outputs, held));
    check(detector.evaluations == decisions_before + 20,
          $sformatf("clock restarted after done: %0d LOS decisions in 20 cycles",
                    detector.evaluations - decisions_before));
    calibrate("search after the clock restarted", 7.41, COMP_OFFSET_MV, '0);

    $display("%0d checks, longest calibration %0d cycles", checks, most_cycles);
    $display("%0d data windows, los fell %0d times and rose %0d times",
             windows_run, los_falls, los_rises);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
