// ============================================================================
// ocola_cal_reset_tb.sv   Reset test of the calibration logic
// ============================================================================

`timescale 1ns / 1ps

module ocola_cal_reset_tb;

  localparam real HALF_PERIOD_NS = 20.0;
  localparam int  CYCLE_TIMEOUT  = 200;
  localparam int  OUTPUT_BITS    = 34;

  logic       clk;
  logic       rst_n;
  logic [1:0] los_level;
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

  ocola_chain_model chain (
      .clk      (clk),
      .comp_en  (comp_en),
      .trim     (trim),
      .half_step(half_step),
      .comp     (comp)
  );

  ocola_los_model detector (
      .clk       (clk),
      .los_en    (los_en),
      .los_hold_n(los_hold_n),
      .los_sel_n (los_sel_n),
      .los_pos_n (los_pos_n),
      .los_neg_n (los_neg_n),
      .los_zero  (los_zero),
      .los_comp  (los_comp)
  );

  // rst_n low and the clock running from time zero
  initial begin
    clk       = 1'b0;
    rst_n     = 1'b0;
    los_level = 2'd0;
  end

  always #(HALF_PERIOD_NS) clk = ~clk;

  // --------------------------------------------------------------------------
  // Unknown output bits
  // --------------------------------------------------------------------------

  // Bits are tested one by one, because this Icarus reports a concatenation
  // of known signals as unknown to $isunknown.
  logic [OUTPUT_BITS-1:0] unknown = '0;
  bit                     reset_seen = 1'b0;

  function automatic logic [OUTPUT_BITS-1:0] unknown_bits;
    logic [OUTPUT_BITS-1:0] bits;
    bits[33] = $isunknown(short);
    bits[32] = $isunknown(comp_en);
    bits[31] = $isunknown(half_step);
    bits[30] = $isunknown(cal_done);
    bits[29] = $isunknown(cal_limit);
    for (int i = 0; i < 6; i++) bits[23 + i] = $isunknown(trim[i]);
    bits[22] = $isunknown(los);
    bits[21] = $isunknown(los_en);
    bits[20] = $isunknown(los_hold_n);
    for (int i = 0; i < 6; i++) bits[14 + i] = $isunknown(los_sel_n[i]);
    bits[13] = $isunknown(los_pos_n);
    bits[12] = $isunknown(los_neg_n);
    for (int i = 0; i < 6; i++) bits[6 + i] = $isunknown(los_zero[i]);
    for (int i = 0; i < 6; i++) bits[i] = $isunknown(los_zero_n[i]);
    return bits;
  endfunction

  task automatic inspect(input string where);
    logic [OUTPUT_BITS-1:0] bits;
    bits = unknown_bits();
    if (bits != 0)
      $display("unknown: %s, bits %b of short comp_en half_step cal_done cal_limit trim los los_en los_hold_n los_sel_n los_pos_n los_neg_n los_zero los_zero_n",
               where, bits);
    unknown |= bits;
  endtask

  // Inspection starts after the first rising edge, which applies the reset
  // even if the flops miss the fall of rst_n at time zero. Outputs are then
  // inspected at every falling edge.
  always @(posedge clk) reset_seen = 1'b1;
  always @(negedge clk) if (reset_seen) inspect($sformatf("%0t ps", $time));

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  int cycles;

  task automatic release_and_wait(input string where);
    @(negedge clk) rst_n = 1'b1;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CYCLE_TIMEOUT) begin
      @(posedge clk);
      cycles++;
    end
    repeat (5) @(posedge clk);
    #1 inspect(where);
  endtask

  initial begin
    chain.offset_mv      = -4.37;
    chain.comp_offset_mv = 1.0;
    detector.zero_code   = 44.2;

    repeat (5) @(posedge clk);
    #1 inspect("reset from time zero");

    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #7 rst_n = 1'b0;
    #1 inspect("reset in mid-search");
    repeat (3) @(posedge clk);
    #1 inspect("reset in mid-search, three cycles on");

    @(negedge clk) rst_n = 1'b1;
    repeat (52) @(posedge clk);
    #7 rst_n = 1'b0;
    #1 inspect("reset in the LOS search");
    repeat (3) @(posedge clk);
    #1 inspect("reset in the LOS search, three cycles on");

    release_and_wait("after the search");

    // data mode with the signal coming and going and los_level moving
    // between clock edges
    detector.signal_mv = 60.0;
    repeat (300) @(posedge clk);
    #13 los_level = 2'd3;
    repeat (400) @(posedge clk);
    #29 los_level = 2'd1;
    detector.signal_mv = 0.0;
    repeat (600) @(posedge clk);
    #1 inspect("data mode");

    #7 rst_n = 1'b0;
    #1 inspect("reset in data mode");
    repeat (3) @(posedge clk);
    #1 inspect("reset in data mode, three cycles on");

    release_and_wait("after the search that followed data mode");
    repeat (300) @(posedge clk);
    #1 inspect("data mode after the second search");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
