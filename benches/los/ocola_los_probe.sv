// ============================================================================
// ocola_los_probe.sv   Sequencer of the LOS comparator's transistor run
// ============================================================================

`timescale 1ns / 1ps

// Vectors, because the co-simulation maps ports by position. The outputs are
// split in two, because Icarus under d_cosim stalls the run at the first
// change of an output vector wider than 32 bits.
module ocola_los_probe (
    input  logic [1:0]  pins_in,
    output logic [18:0] pins_high,
    output logic [18:0] pins_low
);

  // --------------------------------------------------------------------------
  // Plan, in clock cycles
  // --------------------------------------------------------------------------

  localparam int ZERO_START  = 4;
  localparam int ZERO_BITS   = 6;
  localparam int PRBS_START  = 12;
  localparam int PRBS_CYCLES = 9;
  localparam int SWEEP_START = PRBS_START + PRBS_CYCLES;
  localparam int TAPS        = 5;
  localparam int BITS        = 7;
  localparam int SETTLE      = 2;
  localparam int STEPS       = SETTLE + 2 * BITS;
  localparam int SWEEP_END   = SWEEP_START + TAPS * STEPS;
  localparam int PRBS_TAP    = 2;

  // rise level of each tap, uV peak to peak at the pins, and the searches'
  // full scale twice that
  function automatic int rise_uvpp(input int tap);
    case (tap)
      0:       return 4000;
      1:       return 5600;
      2:       return 8000;
      3:       return 11300;
      default: return 16000;
    endcase
  endfunction

  logic clk;
  logic comp;
  assign clk  = pins_in[1];
  assign comp = pins_in[0];

  logic        los_en  = 1'b0;
  logic        hold_n  = 1'b0;
  logic [5:0]  sel_n   = 6'b011111;
  logic        pos_n   = 1'b0;
  logic        neg_n   = 1'b1;
  logic [5:0]  zero    = 6'b100000;
  logic        square  = 1'b0;
  logic        prbs_on = 1'b0;
  logic [13:0] amp     = '0;

  assign {pins_high, pins_low} = {los_en, hold_n, sel_n, pos_n, neg_n, zero, ~zero, square, prbs_on, amp};

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // Each rising edge logs the decision made in the cycle that just ended,
  // then sets the controls of the next one.

  int         cycle = 0;
  int         log_file;
  int         zero_bit;
  int         sweep;
  int         tap;
  logic       positive;
  logic [7:0] code_neg;
  logic [7:0] code_pos;
  int         bit_neg;
  int         bit_pos;
  logic [5:0] next_zero;
  int         level;

  logic       was_en   = 1'b0;
  logic       was_pos  = 1'b0;
  int         was_tap  = -1;
  int         was_amp  = 0;
  int         was_kind = 0;

  localparam int ZERO  = 1;
  localparam int PRBS  = 2;
  localparam int SWEEP = 3;
  localparam int TAKE  = 4;

  initial log_file = $fopen("sequence.log", "w");

  always @(posedge clk) begin
    if (was_en)
      $fdisplay(log_file, "decision %0d %0d %0d %0d %0d %0d", cycle - 1, was_kind, was_tap, was_pos,
                was_amp, comp);

    // zero search, inputs held, zero reference
    if (cycle == ZERO_START) begin
      los_en   <= 1'b1;
      zero     <= 6'b100000;
      zero_bit  = ZERO_BITS - 1;
      was_en    = 1'b1;
      was_kind  = ZERO;
      was_tap   = -1;
    end else if (cycle > ZERO_START && cycle <= ZERO_START + ZERO_BITS) begin
      next_zero = zero;
      if (comp) next_zero[zero_bit] = 1'b0;
      if (zero_bit > 0) next_zero[zero_bit - 1] = 1'b1;
      zero     <= next_zero;
      zero_bit  = zero_bit - 1;
      if (cycle == ZERO_START + ZERO_BITS) begin
        $fdisplay(log_file, "zero %0d", next_zero);
        los_en <= 1'b0;
        was_en  = 1'b0;
      end
    end

    // data mode, PRBS on the source
    if (cycle >= PRBS_START && cycle < SWEEP_START) begin
      positive  = ((cycle - PRBS_START) % 2 == 0);
      hold_n   <= 1'b1;
      los_en   <= 1'b1;
      prbs_on  <= 1'b1;
      sel_n    <= ~(6'b000001 << PRBS_TAP);
      pos_n    <= !positive;
      neg_n    <= positive;
      was_en    = 1'b1;
      was_kind  = PRBS;
      was_tap   = PRBS_TAP;
      was_pos   = positive;
      was_amp   = 0;
    end

    // Square-wave plateaus, one search of the amplitude for each tap and
    // sign. Decisions alternate between the signs, so each search sees its
    // answer two cycles after its trial. A hit means the trial is too large.
    // The first two decisions at each tap let the reference settle and are
    // not part of the search.
    if (cycle >= SWEEP_START && cycle <= SWEEP_END) begin
      sweep    = cycle - SWEEP_START;
      tap      = sweep / STEPS;
      prbs_on <= 1'b0;

      if (sweep > 0 && was_kind == SWEEP) begin
        if (!was_pos) begin
          if (comp) code_neg[bit_neg] = 1'b0;
          bit_neg = bit_neg - 1;
          if (bit_neg >= 0) code_neg[bit_neg] = 1'b1;
        end else begin
          if (!comp) code_pos[bit_pos] = 1'b0;
          bit_pos = bit_pos - 1;
          if (bit_pos >= 0) code_pos[bit_pos] = 1'b1;
        end
        if (sweep % STEPS == 0)
          $fdisplay(log_file, "searched %0d %0d %0d", was_tap, code_neg, code_pos);
      end

      if (cycle < SWEEP_END) begin
        if (sweep % STEPS == 0) begin
          code_neg = 8'(1 << (BITS - 1));
          code_pos = 8'(1 << (BITS - 1));
          bit_neg  = BITS - 1;
          bit_pos  = BITS - 1;
        end
        positive  = (sweep % 2 == 1);
        level     = ((positive ? code_pos : code_neg) * rise_uvpp(tap)) / (1 << BITS);
        sel_n    <= ~(6'b000001 << tap);
        pos_n    <= !positive;
        neg_n    <= positive;
        square   <= !positive;
        amp      <= level[13:0];
        was_en    = 1'b1;
        was_kind  = (sweep % STEPS < SETTLE) ? TAKE : SWEEP;
        was_tap   = tap;
        was_pos   = positive;
        was_amp   = level;
      end else begin
        los_en   <= 1'b0;
        amp      <= '0;
        was_en    = 1'b0;
        $fdisplay(log_file, "end %0d", cycle);
        $fflush(log_file);
      end
    end

    cycle = cycle + 1;
  end

endmodule
