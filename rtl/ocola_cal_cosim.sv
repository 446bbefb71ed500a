// ============================================================================
// ocola_cal_cosim.sv   Vector wrapper of ocola_cal for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// Vectors, because the co-simulation maps ports by position. The first node
// of each bracket list is the top bit of the first vector. The outputs are
// split in two, because Icarus under d_cosim stalls the run at the first
// change of an output vector wider than 32 bits.
module ocola_cal_cosim (
    input  logic [5:0]  pins_in,
    output logic [16:0] pins_high,
    output logic [16:0] pins_low
);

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

  ocola_cal cal (
      .clk       (pins_in[5]),
      .rst_n     (pins_in[4]),
      .comp      (pins_in[3]),
      .los_comp  (pins_in[2]),
      .los_level (pins_in[1:0]),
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

  assign {pins_high, pins_low} = {short, comp_en, half_step, cal_done, cal_limit, trim,
                                  los, los_en, los_hold_n, los_sel_n, los_pos_n, los_neg_n,
                                  los_zero, los_zero_n};

endmodule
