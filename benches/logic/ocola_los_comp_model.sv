// ============================================================================
// ocola_los_comp_model.sv   Table-driven LOS comparator
// ============================================================================

`timescale 1ns / 1ps

module ocola_los_comp_model #(
    parameter int MAX_SAMPLES = 32768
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
  // Table, loaded from the file that ocola.losstats writes
  // --------------------------------------------------------------------------

  int bits         = 0;
  int phases       = 0;
  int zero_code    = 0;
  int zero_step_uv = 0;
  int threshold_neg_uv[5];
  int threshold_pos_uv[5];
  int wave[MAX_SAMPLES];

  // --------------------------------------------------------------------------
  // Signal and clock, set by the testbench
  // --------------------------------------------------------------------------

  // The data position is kept in phase steps with a 16-bit fraction, so a
  // free clock's walk of a few hundred ppm builds up in integers. It
  // resolves the walk to 0.01 ppm.
  localparam int FRACTION_BITS = 16;

  int amplitude_uvpp = 0;
  int position       = 0;
  int advance        = 0;
  int span           = 0;
  int invalid        = 0;

  localparam int HEADER = 14;

  // Returns 0 on a short, long or unreadable file.
  task automatic load(input string path, output bit ok);
    int file;
    int value;
    int count;
    int header[HEADER];
    bit at_end;
    ok   = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) return;

    count = 0;
    while ($fscanf(file, "%d", value) == 1) begin
      if (count < HEADER) header[count] = value;
      else if (count - HEADER < MAX_SAMPLES) wave[count - HEADER] = value;
      count++;
    end
    at_end = $feof(file) != 0;
    $fclose(file);
    if (!at_end || count < HEADER) return;

    bits         = header[0];
    phases       = header[1];
    zero_code    = header[2];
    zero_step_uv = header[3];
    for (int k = 0; k < 5; k++) begin
      threshold_neg_uv[k] = header[4 + k];
      threshold_pos_uv[k] = header[9 + k];
    end
    if (bits < 1 || phases < 2 || phases % 2 != 0 || bits * phases >= MAX_SAMPLES) return;
    if (zero_code < 0 || zero_code > 63 || count != HEADER + bits * phases) return;
    span = (bits * phases) <<< FRACTION_BITS;
    build_controls();
    ok   = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Clock modes
  // --------------------------------------------------------------------------

  // 50 bits a decision, plus delta_ppb parts in 1e9 for a free clock
  task automatic free_clock(input int delta_ppb, input int start_index, input int fraction);
    longint steps;
    steps    = 50 * phases;
    advance  = int'(((steps <<< FRACTION_BITS) + ((steps * delta_ppb) <<< FRACTION_BITS) / 1_000_000_000)
                    % span);
    position = ((start_index <<< FRACTION_BITS) + fraction) % span;
  endtask

  task automatic locked_clock(input int phase, input int start_bit);
    advance  = ((50 * phases) <<< FRACTION_BITS) % span;
    position = ((start_bit * phases + phase) <<< FRACTION_BITS) % span;
  endtask

  // --------------------------------------------------------------------------
  // Controls
  // --------------------------------------------------------------------------

  // Each decision looks up {zero known, los_hold_n, los_sel_n, los_pos_n,
  // los_neg_n} in tables, because decoding the controls and the zero code
  // per decision would cost most of the run time in Icarus. An unknown bit
  // makes the lookup unknown, which matches no kind and counts as invalid.
  localparam int INVALID = 0;
  localparam int ZERO    = 1;
  localparam int TAP     = 2;
  localparam int HELD    = 3;

  int         kind[1024];
  int         limit_nv[1024];
  bit         zero_known = 1'b0;
  bit         above_zero = 1'b0;
  wire  [9:0] control = {zero_known, los_hold_n, los_sel_n, los_pos_n, los_neg_n};

  // thresholds in nV less the zero's shift, rebuilt when the zero code moves
  task automatic build_controls;
    logic [5:0] select_n;
    int         entry;
    longint     zero_nv;
    zero_known = ^los_zero !== 1'bx;
    above_zero = los_zero > zero_code;
    zero_nv    = 1000 * longint'(int'(los_zero) - zero_code) * zero_step_uv;
    for (int index = 0; index < 1024; index++) kind[index] = INVALID;

    for (int hold_n = 0; hold_n < 2; hold_n++)
      for (int tap = 0; tap < 6; tap++)
        for (int negative = 0; negative < 2; negative++) begin
          select_n = ~(6'd1 << tap);
          entry    = {1'b1, hold_n[0], select_n, negative[0], !negative[0]};
          if (tap == 5) begin
            kind[entry] = ZERO;
          end else begin
            kind[entry]     = hold_n ? TAP : HELD;
            limit_nv[entry] = (negative ? 1000 * longint'(threshold_neg_uv[tap])
                                        : -1000 * longint'(threshold_pos_uv[tap])) - zero_nv;
          end
        end
  endtask

  always @(los_zero) if (span > 0) build_controls();

  // --------------------------------------------------------------------------
  // Decisions
  // --------------------------------------------------------------------------

  initial los_comp = 1'bx;

  // The logic samples los_comp at the rising edge, so a blocking assignment
  // here is free of races and saves an event a decision.
  always @(negedge clk) begin
    if (los_en === 1'b1) begin
      if (kind[control] == TAP)
        los_comp = amplitude_uvpp * wave[position >>> FRACTION_BITS] > limit_nv[control];
      else if (kind[control] == ZERO)
        los_comp = above_zero;
      else if (kind[control] == HELD)
        los_comp = limit_nv[control] < 0;
      else begin
        los_comp = 1'bx;
        invalid++;
      end
    end

    // data moves on whether or not the comparator decides
    position += advance;
    if (position >= span) position -= span;
  end

endmodule
