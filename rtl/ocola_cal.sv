// ============================================================================
// ocola_cal.sv   Start-up offset calibration, successive approximation
// ============================================================================

`timescale 1ns / 1ps

module ocola_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       short,
    output logic       comp_en,
    output logic [5:0] trim,
    output logic       half_step,
    output logic       cal_done,
    output logic       cal_limit
);

  localparam int ISOLATE_CYCLES = 4;
  localparam int VOTES          = 5;
  localparam int RELEASE_CYCLES = 2;
  localparam int MAJORITY       = 3;

  typedef enum logic [2:0] {
    IDLE,
    ISOLATE,
    SEARCH,
    RELEASE,
    DONE
  } state_t;

  state_t     state;
  logic [2:0] count;
  logic [2:0] bit_index;
  logic [2:0] highs;
  logic [2:0] highs_next;
  logic       keep;

  // comp high means the output is above zero, so the trial code is too large
  assign highs_next = highs + {2'b00, comp};
  assign keep       = highs_next < MAJORITY;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= '0;
      highs     <= '0;
      short     <= 1'b0;
      comp_en   <= 1'b0;
      trim      <= 6'd32;
      half_step <= 1'b0;
      cal_done  <= 1'b0;
      cal_limit <= 1'b0;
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
              state     <= RELEASE;
              short     <= 1'b0;
              half_step <= 1'b0;
              comp_en   <= 1'b0;
            end else begin
              bit_index           <= bit_index - 1'b1;
              trim[bit_index - 1] <= 1'b1;
            end
          end
        end

        RELEASE: begin
          if (count == RELEASE_CYCLES - 1) begin
            state     <= DONE;
            cal_done  <= 1'b1;
            cal_limit <= (trim == 6'd0) || (trim == 6'd63);
          end else begin
            count <= count + 1'b1;
          end
        end

        default: state <= DONE;
      endcase
    end
  end

endmodule
