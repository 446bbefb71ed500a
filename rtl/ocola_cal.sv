// ============================================================================
// ocola_cal.sv   Start-up offset calibration and loss-of-signal detection
// ============================================================================

`timescale 1ns / 1ps

module ocola_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       los_comp,
    input  logic [1:0] los_level,
    output logic       short,
    output logic       comp_en,
    output logic [5:0] trim,
    output logic       half_step,
    output logic       cal_done,
    output logic       cal_limit,
    output logic       los,
    output logic       los_en,
    output logic       los_hold_n,
    output logic [5:0] los_sel_n,
    output logic       los_pos_n,
    output logic       los_neg_n,
    output logic [5:0] los_zero,
    output logic [5:0] los_zero_n
);

  localparam int ISOLATE_CYCLES = 4;
  localparam int VOTES          = 5;
  localparam int RELEASE_CYCLES = 2;
  localparam int MAJORITY       = 3;
  localparam int LOS_VOTES      = 3;
  localparam int LOS_MAJORITY   = 2;
  localparam int WINDOW         = 256;
  localparam int PRESENT_HITS   = 8;

  localparam logic [5:0] ZERO_REFERENCE = 6'b011111;

  typedef enum logic [2:0] {
    IDLE,
    ISOLATE,
    SEARCH,
    LOS_SEARCH,
    RELEASE,
    DONE
  } state_t;

  state_t     state;
  logic [2:0] count;
  logic [2:0] bit_index;
  logic [2:0] highs;
  logic [2:0] highs_next;

  // loss of signal
  logic [1:0] level_meta;
  logic [1:0] level_sync;
  logic [1:0] level;
  logic [7:0] decisions;
  logic [3:0] hits;
  logic [3:0] hits_next;
  logic       hit;
  logic       window_end;
  logic       los_next;
  logic [1:0] level_next;
  logic [2:0] tap;
  logic [2:0] los_highs_next;
  logic       los_keep;
  logic [5:0] zero_decided;
  logic       keep;

  // comp high means the output is above zero, so the trial code is too large
  assign highs_next = highs + {2'b00, comp};
  assign keep       = highs_next < MAJORITY;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      bit_index  <= '0;
      highs      <= '0;
      short      <= 1'b0;
      comp_en    <= 1'b0;
      trim       <= 6'd32;
      half_step  <= 1'b0;
      cal_done   <= 1'b0;
      cal_limit  <= 1'b0;
      los        <= 1'b1;
      los_en     <= 1'b0;
      los_hold_n <= 1'b0;
      los_sel_n  <= ZERO_REFERENCE;
      los_pos_n  <= 1'b0;
      los_neg_n  <= 1'b1;
      los_zero   <= 6'b100000;
      los_zero_n <= 6'b011111;
      level      <= '0;
      decisions  <= '0;
      hits       <= '0;
    end else begin
      case (state)

        // inputs isolated, gates to vcm
        IDLE: begin
          state     <= ISOLATE;
          count     <= '0;
          short     <= 1'b1;
          half_step <= 1'b1;
        end

        // short and half_step are set again, because rst_n is released
        // without regard to clk and their flops may leave reset an edge
        // after the state register
        ISOLATE: begin
          short     <= 1'b1;
          half_step <= 1'b1;
          if (count == ISOLATE_CYCLES - 1) begin
            state     <= SEARCH;
            count     <= '0;
            bit_index <= 3'd5;
            highs     <= '0;
            trim      <= 6'b100000;
            comp_en   <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        // One settling cycle, then five votes. The decision edge also sets
        // the next trial bit, so each bit takes six cycles.
        SEARCH: begin
          if (count == 0) begin
            count <= 3'd1;
          end else if (count < VOTES) begin
            count <= count + 1'b1;
            highs <= highs_next;
          end else begin
            trim[bit_index] <= keep;
            count           <= '0;
            highs           <= '0;
            if (bit_index == 0) begin
              state      <= LOS_SEARCH;
              bit_index  <= 3'd5;
              comp_en    <= 1'b0;
              los_en     <= 1'b1;
              los_sel_n  <= ZERO_REFERENCE;
              los_pos_n  <= 1'b0;
              los_neg_n  <= 1'b1;
              los_zero   <= 6'b100000;
              los_zero_n <= 6'b011111;
            end else begin
              bit_index           <= bit_index - 1'b1;
              trim[bit_index - 1] <= 1'b1;
            end
          end
        end

        // Zero of the LOS reference, inputs still isolated. Three votes a
        // bit in place of five end the calibration on the 67th edge.
        LOS_SEARCH: begin
          if (count == 0) begin
            count <= 3'd1;
          end else if (count < LOS_VOTES) begin
            count <= count + 1'b1;
            highs <= los_highs_next;
          end else begin
            los_zero   <= zero_decided;
            los_zero_n <= ~zero_decided;
            count      <= '0;
            highs      <= '0;
            if (bit_index == 0) begin
              state     <= RELEASE;
              short     <= 1'b0;
              half_step <= 1'b0;
              los_en    <= 1'b0;
            end else begin
              bit_index <= bit_index - 1'b1;
            end
          end
        end

        // The first window's reference is set on the way out, because the
        // first data cycle already carries a decision.
        RELEASE: begin
          if (count == RELEASE_CYCLES - 1) begin
            state      <= DONE;
            cal_done   <= 1'b1;
            cal_limit  <= (trim == 6'd0) || (trim == 6'd63);
            los_en     <= 1'b1;
            los_hold_n <= 1'b1;
            level      <= level_sync;
            decisions  <= '0;
            hits       <= '0;
            los_sel_n  <= tap_select({1'b0, level_sync} + {2'b00, los});
            los_pos_n  <= 1'b0;
            los_neg_n  <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        // data mode, one LOS decision a cycle with the sign alternating
        DONE: begin
          los_en     <= 1'b1;
          los_hold_n <= 1'b1;
          los_pos_n  <= !los_pos_n;
          los_neg_n  <= los_pos_n;
          los        <= los_next;
          level      <= level_next;
          los_sel_n  <= tap_select(tap);
          decisions  <= decisions + 1'b1;
          hits       <= window_end ? '0 : hits_next;
        end

        default: state <= DONE;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Loss-of-signal search and window
  // --------------------------------------------------------------------------

  // one-hot active low, bit 5 being the zero reference
  function automatic logic [5:0] tap_select(input logic [2:0] index);
    return {1'b1, ~(5'b00001 << index)};
  endfunction

  // los_comp high means the trial zero is too large, as comp in the search
  assign los_highs_next = highs + {2'b00, los_comp};
  assign los_keep       = los_highs_next < LOS_MAJORITY;

  always_comb begin
    zero_decided            = los_zero;
    zero_decided[bit_index] = los_keep;
    if (bit_index != 0) zero_decided[bit_index - 1] = 1'b1;
  end

  // los_pos_n still holds the sign of the decision being sampled
  assign hit        = los_comp ^ !los_pos_n;
  assign hits_next  = (hits == PRESENT_HITS) ? hits : hits + {3'b000, hit};
  assign window_end = decisions == WINDOW - 1;
  assign los_next   = window_end ? !(hits_next == PRESENT_HITS) : los;
  assign level_next = window_end ? level_sync : level;
  assign tap        = {1'b0, level_next} + {2'b00, los_next};

  // Both bits are synchronised on their own. A code that changes while the
  // window closes can therefore apply a mix of old and new bits for one
  // window, which a static pin allows.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level_meta <= '0;
      level_sync <= '0;
    end else begin
      level_meta <= los_level;
      level_sync <= level_meta;
    end
  end

endmodule
