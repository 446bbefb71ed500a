// ============================================================================
// ocola_cal_cosim.sv   Vector wrapper of ocola_cal for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// One input and one output vector, because the co-simulation maps ports by
// position. The first node of each bracket list is the vector's top bit.
module ocola_cal_cosim (
    input  logic [2:0]  pins_in,
    output logic [10:0] pins_out
);

  logic       short;
  logic       comp_en;
  logic [5:0] trim;
  logic       half_step;
  logic       cal_done;
  logic       cal_limit;

  ocola_cal cal (
      .clk      (pins_in[2]),
      .rst_n    (pins_in[1]),
      .comp     (pins_in[0]),
      .short    (short),
      .comp_en  (comp_en),
      .trim     (trim),
      .half_step(half_step),
      .cal_done (cal_done),
      .cal_limit(cal_limit)
  );

  assign pins_out = {short, comp_en, half_step, cal_done, cal_limit, trim};

endmodule
