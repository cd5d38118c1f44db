`timescale 1ps / 1ps

// One Icarus simulation per ngspice run, so the tester shares it with the logic. The tester
// reads the registered code and drives the trim load in place of the tester pins.
module search_cosim (
  input  logic [19:0] din,
  output logic [23:0] dout
);

  logic       trim_load;
  logic [4:0] trim_value;
  logic [13:0] level;
  logic [3:0] code;
  logic [4:0] trim;
  logic       trim_done;

  necstep_logic logic_core (
    .clk        (din[19]),
    .rst_n      (din[18]),
    .trim_start (din[17]),
    .over_pos   (din[16]),
    .over_neg   (din[15]),
    .therm      (din[14:0]),
    .trim_load  (trim_load),
    .trim_value (trim_value),
    .code       (code),
    .trim       (trim),
    .trim_done  (trim_done)
  );

  level_search tester (
    .din  ({din[19], code}),
    .dout ({trim_load, trim_value, level})
  );

  assign dout = {code, trim, trim_done, level};

endmodule
