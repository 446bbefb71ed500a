// ============================================================================
// ocola_chain_model.sv   Behavioural chain, trim DAC and comparator
// ============================================================================

`timescale 1ns / 1ps

// The DAC is joined as in the analog top, where a higher code raises
// outp - outn. The half-step cell moves the output half a step against the
// rising code, so trim 32 with half_step high gives no correction.
module ocola_chain_model #(
    parameter real STEP_MV = 0.4,
    parameter real GAIN    = 79.4
) (
    input  logic       clk,
    input  logic       comp_en,
    input  logic [5:0] trim,
    input  logic       half_step,
    output logic       comp
);

  // --------------------------------------------------------------------------
  // Settings written by the testbench
  // --------------------------------------------------------------------------

  real         offset_mv      = 0.0;
  real         comp_offset_mv = 0.0;
  logic [63:0] flip_mask      = '0;
  int          evaluations    = 0;

  // --------------------------------------------------------------------------
  // Chain and DAC, input-referred
  // --------------------------------------------------------------------------

  function automatic real correction_mv(input logic [5:0] code, input logic half);
    return STEP_MV * (31.5 + (half ? 0.5 : 0.0) - code);
  endfunction

  function automatic real output_mv(input logic [5:0] code, input logic half);
    return offset_mv - correction_mv(code, half);
  endfunction

  // --------------------------------------------------------------------------
  // Comparator
  // --------------------------------------------------------------------------

  // The latch starts unknown, so a vote taken before the first evaluation
  // reaches the logic as x.
  initial comp = 1'bx;

  // Evaluates while clk is low and comp_en is high, and holds otherwise.
  always @(negedge clk or posedge comp_en) begin
    if (!clk && comp_en) begin
      if ($isunknown(trim) || $isunknown(half_step))
        comp <= 1'bx;
      else
        comp <= ((GAIN * output_mv(trim, half_step) + comp_offset_mv) > 0.0)
                ^ (evaluations < 64 && flip_mask[evaluations]);
      evaluations <= evaluations + 1;
    end
  end

endmodule
