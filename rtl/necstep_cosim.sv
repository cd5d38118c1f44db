`timescale 1ps / 1ps

// d_cosim wrapper: one input vector and one output vector, most significant bit first
module necstep_cosim (
  input  logic [25:0] din,
  output logic [9:0]  dout
);

  necstep_logic logic_core (
    .clk        (din[25]),
    .rst_n      (din[24]),
    .trim_start (din[23]),
    .trim_load  (din[22]),
    .trim_value (din[21:17]),
    .over_pos   (din[16]),
    .over_neg   (din[15]),
    .therm      (din[14:0]),
    .code       (dout[9:6]),
    .trim       (dout[5:1]),
    .trim_done  (dout[0])
  );

endmodule
