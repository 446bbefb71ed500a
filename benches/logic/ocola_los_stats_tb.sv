// ============================================================================
// ocola_los_stats_tb.sv   LOS levels, response and false edges
// ============================================================================

`timescale 1ns / 1ps

module ocola_los_stats_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam int HALF_PERIOD_NS  = 20;
  localparam int WINDOW          = 256;
  localparam int STEP_DECISIONS  = 2 * WINDOW;
  localparam int OVERSHOOT_STEPS = 10;
  localparam int GIVE_UP_TENTHS  = 60;
  localparam int EVENTS          = 8;
  localparam int SEGMENT         = 250_000;
  localparam int CYCLE_TIMEOUT   = 200;
  localparam int ACQUIRE_LIMIT   = 4 * WINDOW;
  localparam int MAIN_TRIM       = 37;

  // --------------------------------------------------------------------------
  // Logic and comparators
  // --------------------------------------------------------------------------

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
  logic       comp      = 1'b0;
  logic [1:0] los_level = 2'd0;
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

  ocola_los_comp_model detector (
      .clk       (clk),
      .los_en    (los_en),
      .los_hold_n(los_hold_n),
      .los_sel_n (los_sel_n),
      .los_pos_n (los_pos_n),
      .los_neg_n (los_neg_n),
      .los_zero  (los_zero),
      .los_comp  (los_comp)
  );

  // main search answer, an offset that trims to MAIN_TRIM
  always @(negedge clk) if (comp_en === 1'b1) comp <= trim > MAIN_TRIM;

  always #(HALF_PERIOD_NS) clk = ~clk;

  // --------------------------------------------------------------------------
  // Output
  // --------------------------------------------------------------------------

  int lines = 0;

  task automatic report(input string text);
    $display("%s", text);
    lines++;
  endtask

  task automatic finish;
    $display("lines = %0d", lines);
    $finish(0);
  endtask

  task automatic give_up(input string text);
    report({"error: ", text});
    finish();
  endtask

  function automatic string millivolts(input int uvpp);
    return $sformatf("%0d.%03d mVpp", uvpp / 1000, uvpp % 1000);
  endfunction

  function automatic string microseconds(input int decisions);
    int ns;
    ns = decisions * 2 * HALF_PERIOD_NS;
    return $sformatf("%0d.%02d us", ns / 1000, (ns % 1000) / 10);
  endfunction

  // --------------------------------------------------------------------------
  // Seeded draws and clock modes
  // --------------------------------------------------------------------------

  int seed;

  function automatic int draw(input int count);
    return int'({1'b0, 32'($random(seed))} % count);
  endfunction

  task automatic free_clock;
    int delta_ppb;
    int start;
    delta_ppb = 50_000 + draw(150_001);
    start     = draw(detector.bits * detector.phases);
    detector.free_clock(delta_ppb, start, draw(1 << detector.FRACTION_BITS));
  endtask

  // --------------------------------------------------------------------------
  // Waits
  // --------------------------------------------------------------------------

  // Every wait starts and ends 1 ns after a rising edge, so amplitude
  // changes reach the next decision.
  task automatic run(input int decisions);
    #(decisions * 2 * HALF_PERIOD_NS);
  endtask

  task automatic wait_los(input logic value, input int limit, input string what,
                          output int decisions);
    decisions = 0;
    while (los !== value && decisions < limit) begin
      @(posedge clk);
      #1;
      decisions++;
    end
    if (los !== value)
      give_up($sformatf("%s: los %b after %0d decisions", what, los, decisions));
  endtask

  // --------------------------------------------------------------------------
  // Levels
  // --------------------------------------------------------------------------

  int rise_uvpp[4];
  int fall_uvpp[4];

  function automatic int scaled(input int uvpp, input int tenths_db);
    return $rtoi(uvpp * 10.0 ** (tenths_db / 200.0) + 0.5);
  endfunction

  task automatic set_amplitude(input int uvpp);
    detector.amplitude_uvpp = uvpp;
  endtask

  task automatic sweep(input int code);
    int step;
    int amplitude;
    int decisions;

    los_level = code[1:0];
    set_amplitude(0);
    run(3 * WINDOW);
    wait_los(1'b1, ACQUIRE_LIMIT, $sformatf("level %0d before its sweep", code), decisions);

    // up from 3 dB under the table's rise level until los falls
    step = -30;
    forever begin
      amplitude = scaled(rise_uvpp[code], step);
      if (amplitude >= scaled(fall_uvpp[code], GIVE_UP_TENTHS))
        give_up($sformatf("level %0d: los still high at %s", code, millivolts(amplitude)));
      set_amplitude(amplitude);
      run(STEP_DECISIONS);
      if (los === 1'b0) break;
      if (los !== 1'b1) give_up($sformatf("level %0d: los %b", code, los));
      step++;
    end
    report($sformatf("level %0d fall = %s", code, millivolts(amplitude)));

    repeat (OVERSHOOT_STEPS) begin
      step++;
      set_amplitude(scaled(rise_uvpp[code], step));
      run(STEP_DECISIONS);
    end

    // down until los rises
    forever begin
      step--;
      amplitude = scaled(rise_uvpp[code], step);
      if (amplitude <= scaled(rise_uvpp[code], -GIVE_UP_TENTHS))
        give_up($sformatf("level %0d: los still low at %s", code, millivolts(amplitude)));
      set_amplitude(amplitude);
      run(STEP_DECISIONS);
      if (los === 1'b1) break;
      if (los !== 1'b0) give_up($sformatf("level %0d: los %b", code, los));
    end
    report($sformatf("level %0d rise = %s", code, millivolts(amplitude)));
  endtask

  // --------------------------------------------------------------------------
  // Response
  // --------------------------------------------------------------------------

  // los changes only at a window's end, so a seeded wait after a change
  // puts the step at a seeded point within a window.
  task automatic response(input int code);
    int signal_uvpp;
    int decisions;
    int worst_rise;
    int worst_fall;

    signal_uvpp = 2 * fall_uvpp[code];
    worst_rise  = 0;
    worst_fall  = 0;
    set_amplitude(signal_uvpp);
    wait_los(1'b0, ACQUIRE_LIMIT, $sformatf("level %0d at twice its fall level", code), decisions);

    repeat (EVENTS) begin
      run(draw(WINDOW));
      set_amplitude(0);
      wait_los(1'b1, ACQUIRE_LIMIT, $sformatf("level %0d, signal stopped", code), decisions);
      if (decisions > worst_rise) worst_rise = decisions;

      run(draw(WINDOW));
      set_amplitude(signal_uvpp);
      wait_los(1'b0, ACQUIRE_LIMIT, $sformatf("level %0d, signal started", code), decisions);
      if (decisions > worst_fall) worst_fall = decisions;
    end
    report($sformatf("level %0d response rise = %s", code, microseconds(worst_rise)));
    report($sformatf("level %0d response fall = %s", code, microseconds(worst_fall)));
  endtask

  // --------------------------------------------------------------------------
  // False edges
  // --------------------------------------------------------------------------

  bit counting = 1'b0;
  bit acquired = 1'b0;
  int edges    = 0;

  // A fall is the acquisition of a level that has not yet been acquired.
  // Every other change, a rise above all, is an edge.
  always @(los)
    if (counting) begin
      if (los === 1'b0 && !acquired) acquired = 1'b1;
      else edges++;
    end

  // A lower level takes effect at the first window's end after it is set,
  // so the previous level's amplitude is kept over two windows to avoid a
  // rise that the change of code alone would cause.
  task automatic false_edges(input string mode);
    int previous;
    edges    = 0;
    counting = 1'b1;
    for (int code = 0; code < 4; code++) begin
      previous  = los_level;
      los_level = code[1:0];
      acquired  = los === 1'b0;
      if (code < previous) begin
        set_amplitude(2 * fall_uvpp[previous]);
        run(STEP_DECISIONS);
        set_amplitude(2 * fall_uvpp[code]);
        run(SEGMENT - STEP_DECISIONS);
      end else begin
        set_amplitude(2 * fall_uvpp[code]);
        run(SEGMENT);
      end

      // A level that is never acquired counts as one edge, so a detector
      // that stays high can't pass.
      if (!acquired) edges++;
    end
    counting = 1'b0;
    report($sformatf("edges %s = %0d", mode, edges));
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  string path;
  string text;
  bit    loaded;
  int    cycles;
  int    decisions;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) give_up("no +seed");
    if (!$value$plusargs("model=%s", path)) give_up("no +model");
    if (!$value$plusargs("rise=%s", text)
        || $sscanf(text, "%d,%d,%d,%d", rise_uvpp[0], rise_uvpp[1], rise_uvpp[2], rise_uvpp[3]) != 4)
      give_up("no +rise=R0,R1,R2,R3 in uVpp");
    if (!$value$plusargs("fall=%s", text)
        || $sscanf(text, "%d,%d,%d,%d", fall_uvpp[0], fall_uvpp[1], fall_uvpp[2], fall_uvpp[3]) != 4)
      give_up("no +fall=F0,F1,F2,F3 in uVpp");
    detector.load(path, loaded);
    if (!loaded) give_up($sformatf("%s is not a complete model table", path));

    // calibration
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CYCLE_TIMEOUT) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (cal_done !== 1'b1) give_up($sformatf("cal_done %b after %0d cycles", cal_done, cycles));
    if (los_zero !== detector.zero_code[5:0] || los_zero_n !== ~los_zero)
      give_up($sformatf("LOS search ended at %b / %b, the table's zero is %0d",
                        los_zero, los_zero_n, detector.zero_code));
    if (trim !== MAIN_TRIM) give_up($sformatf("main search ended at trim %0d, not %0d", trim, MAIN_TRIM));
    report($sformatf("calibration = %0d cycles, zero = %0d", cycles, los_zero));

    // levels and response on a free clock
    for (int code = 0; code < 4; code++) begin
      free_clock();
      sweep(code);
      response(code);
    end

    // false edges on a free clock and locked at two phases
    los_level = 2'd0;
    set_amplitude(2 * fall_uvpp[3]);
    run(STEP_DECISIONS);
    set_amplitude(2 * fall_uvpp[0]);
    wait_los(1'b0, ACQUIRE_LIMIT, "level 0 before the false-edge runs", decisions);
    free_clock();
    false_edges("free");
    detector.locked_clock(detector.phases / 2, draw(detector.bits));
    false_edges("mid_bit");
    detector.locked_clock(0, draw(detector.bits));
    false_edges("boundary");

    if (detector.invalid != 0)
      give_up($sformatf("%0d LOS decisions on unknown or invalid controls", detector.invalid));
    finish();
  end

endmodule
