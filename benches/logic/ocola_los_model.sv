// ============================================================================
// ocola_los_model.sv   Behavioural LOS comparator and reference ladder
// ============================================================================

`timescale 1ns / 1ps

// Voltages are referred to stage 2's output. los_comp is high when
// u + Vz(code) + Vref > 0, and a higher zero code raises Vz.
module ocola_los_model #(
    parameter real ZERO_STEP_MV = 0.5,
    parameter real TAP0_MV      = 12.3
) (
    input  logic       clk,
    input  logic       los_en,
    input  logic       los_hold_n,
    input  logic [5:0] los_sel_n,
    input  logic       los_pos_n,
    input  logic       los_neg_n,
    input  logic [5:0] los_zero,
    output logic       los_comp
);

  // --------------------------------------------------------------------------
  // Settings written by the testbench
  // --------------------------------------------------------------------------

  // zero_code is the code at which the comparator toggles with u = 0
  real         zero_code   = 31.3;
  real         signal_mv   = 0.0;
  logic [63:0] flip_mask   = '0;
  int          evaluations = 0;

  // --------------------------------------------------------------------------
  // Reference, taps 3 dB apart
  // --------------------------------------------------------------------------

  function automatic real tap_mv(input int index);
    return TAP0_MV * (2.0 ** (index / 2.0));
  endfunction

  function automatic bit controls_valid;
    return !$isunknown(los_sel_n) && !$isunknown(los_pos_n) && !$isunknown(los_neg_n)
           && !$isunknown(los_hold_n) && !$isunknown(los_zero)
           && $countones(~los_sel_n) == 1 && (los_pos_n ^ los_neg_n);
  endfunction

  function automatic real reference_mv;
    real magnitude;
    magnitude = 0.0;
    for (int index = 0; index < 5; index++)
      if (!los_sel_n[index]) magnitude = tap_mv(index);
    return los_pos_n ? -magnitude : magnitude;
  endfunction

  function automatic real sum_mv;
    real input_mv;
    input_mv = los_hold_n ? signal_mv : 0.0;
    return input_mv + ZERO_STEP_MV * (los_zero - zero_code) + reference_mv();
  endfunction

  // --------------------------------------------------------------------------
  // Comparator
  // --------------------------------------------------------------------------

  // The latch starts unknown, and controls that select no single tap or
  // sign give an unknown decision.
  initial los_comp = 1'bx;

  // evaluates while clk is low and los_en is high, and holds otherwise
  always @(negedge clk or posedge los_en) begin
    if (!clk && los_en) begin
      if (!controls_valid())
        los_comp <= 1'bx;
      else
        los_comp <= (sum_mv() > 0.0) ^ (evaluations < 64 && flip_mask[evaluations]);
      evaluations <= evaluations + 1;
    end
  end

endmodule
