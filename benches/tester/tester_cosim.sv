`timescale 1ps / 1ps

// One Icarus simulation per ngspice run, so the tester shares it with the logic: it reads
// the registered code and drives trim_start and the trim load in place of the tester pins.
module tester_cosim (
  input  logic [18:0] din,
  output logic [28:0] dout
);

  logic        finished;
  logic        trim_start;
  logic        trim_load;
  logic [4:0]  trim_value;
  logic [3:0]  code;
  logic [4:0]  trim;
  logic        trim_done;
  logic [3:0]  lsb;
  logic signed [13:0] level;

  necstep_logic logic_core (
    .clk        (din[18]),
    .rst_n      (din[17]),
    .over_pos   (din[16]),
    .over_neg   (din[15]),
    .therm      (din[14:0]),
    .trim_start (trim_start),
    .trim_load  (trim_load),
    .trim_value (trim_value),
    .code       (code),
    .trim       (trim),
    .trim_done  (trim_done)
  );

  tester program_run (
    .clk        (din[18]),
    .code       (code),
    .trim       (trim),
    .trim_done  (trim_done),
    .finished   (finished),
    .trim_start (trim_start),
    .trim_load  (trim_load),
    .trim_value (trim_value),
    .lsb        (lsb),
    .level      (level)
  );

  assign dout = {finished, code, trim, trim_done, lsb, level};

endmodule
