`timescale 1ps / 1ps

module necstep_channel (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  input  real        vin,
  input  real        vcal,
  input  logic       trim_start,
  input  logic       trim_load,
  input  logic [4:0] trim_value,
  input  logic [3:0] lsb_trim,
  output logic [3:0] code,
  output logic [4:0] trim,
  output logic       trim_done
);

  logic [15:1] therm;
  logic        over_pos;
  logic        over_neg;

  necstep_model analog (
    .clk      (clk),
    .cal      (cal),
    .vin      (vin),
    .vcal     (vcal),
    .trim     (trim),
    .lsb_trim (lsb_trim),
    .therm    (therm),
    .over_pos (over_pos),
    .over_neg (over_neg)
  );

  necstep_logic logic_core (
    .clk        (clk),
    .rst_n      (rst_n),
    .therm      (therm),
    .over_pos   (over_pos),
    .over_neg   (over_neg),
    .trim_start (trim_start),
    .trim_load  (trim_load),
    .trim_value (trim_value),
    .code       (code),
    .trim       (trim),
    .trim_done  (trim_done)
  );

endmodule
