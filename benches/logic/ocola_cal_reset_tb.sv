// ============================================================================
// ocola_cal_reset_tb.sv   Reset test of the calibration logic
// ============================================================================

`timescale 1ns / 1ps

module ocola_cal_reset_tb;

  localparam real HALF_PERIOD_NS = 20.0;
  localparam int  CYCLE_TIMEOUT  = 200;

  logic       clk;
  logic       rst_n;
  logic       comp;
  logic       short;
  logic       comp_en;
  logic [5:0] trim;
  logic       half_step;
  logic       cal_done;
  logic       cal_limit;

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

  ocola_chain_model chain (
      .clk      (clk),
      .comp_en  (comp_en),
      .trim     (trim),
      .half_step(half_step),
      .comp     (comp)
  );

  // rst_n low and the clock running from time zero
  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
  end

  always #(HALF_PERIOD_NS) clk = ~clk;

  // --------------------------------------------------------------------------
  // Unknown output bits
  // --------------------------------------------------------------------------

  // Bits are tested one by one, because this Icarus reports a concatenation
  // of known signals as unknown to $isunknown.
  logic [10:0] unknown = '0;
  bit          reset_seen = 1'b0;

  function automatic logic [10:0] unknown_bits;
    logic [10:0] bits;
    bits[10] = $isunknown(short);
    bits[9]  = $isunknown(comp_en);
    bits[8]  = $isunknown(half_step);
    bits[7]  = $isunknown(cal_done);
    bits[6]  = $isunknown(cal_limit);
    for (int i = 0; i < 6; i++) bits[i] = $isunknown(trim[i]);
    return bits;
  endfunction

  task automatic inspect(input string where);
    logic [10:0] bits;
    bits = unknown_bits();
    if (bits != 0)
      $display("unknown: %s, bits %b of short comp_en half_step cal_done cal_limit trim",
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

  initial begin
    chain.offset_mv      = -4.37;
    chain.comp_offset_mv = 1.0;

    repeat (5) @(posedge clk);
    #1 inspect("reset from time zero");

    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #7 rst_n = 1'b0;
    #1 inspect("reset in mid-search");
    repeat (3) @(posedge clk);
    #1 inspect("reset in mid-search, three cycles on");

    @(negedge clk) rst_n = 1'b1;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CYCLE_TIMEOUT) begin
      @(posedge clk);
      cycles++;
    end
    repeat (5) @(posedge clk);
    #1 inspect("after the search");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
