module necstep_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:1] therm,
  input  logic        over_pos,
  input  logic        over_neg,
  input  logic        trim_start,
  input  logic        trim_load,
  input  logic [4:0]  trim_value,
  output logic [3:0]  code,
  output logic [4:0]  trim,
  output logic        trim_done
);

  logic        flag_pos;
  logic        flag_neg;
  logic [15:1] therm_q;
  logic [3:0]  count;

  // The flip-flops hold their decisions only until the reset phase clears them, and the
  // amplifier's over-range flags are reset with them, so all are taken on the falling
  // edge, which starts the reset phase.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_pos <= 1'b0;
      flag_neg <= 1'b0;
      therm_q  <= '0;
    end else begin
      flag_pos <= over_pos;
      flag_neg <= over_neg;
      therm_q  <= therm;
    end
  end

  therm_decode decode (
    .therm    (therm_q),
    .over_pos (flag_pos),
    .over_neg (flag_neg),
    .count    (count)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= 4'd0;
    else
      code <= count;
  end

  trim_search search (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (trim_start),
    .load       (trim_load),
    .load_value (trim_value),
    .positive   (code[3]),
    .trim       (trim),
    .done       (trim_done)
  );

endmodule
