`timescale 1ps / 1ps

// Transitions of the model with the logic behind it, at fixed codes: each one bisected on the
// registered code, one level a conversion, read two edges after it is converted.
module model_transitions;

  localparam int TRANSITIONS = 15;
  localparam int STEPS = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_load = 1'b0;
  logic [4:0] trim_value = 5'd16;
  logic [3:0] lsb_trim = 4'd8;
  logic [3:0] code;
  logic [4:0] trim;
  logic       trim_done;
  real        vin = 0.0;
  real        low_mv, high_mv;

  necstep_channel channel (
    .clk        (clk),
    .rst_n      (rst_n),
    .cal        (1'b0),
    .vin        (vin),
    .vcal       (0.0),
    .trim_start (1'b0),
    .trim_load  (trim_load),
    .trim_value (trim_value),
    .lsb_trim   (lsb_trim),
    .code       (code),
    .trim       (trim),
    .trim_done  (trim_done)
  );

  always #5000 clk = ~clk;

  task automatic convert(real level_mv, output int result);
    vin = level_mv / 1000.0;
    @(negedge clk);
    @(negedge clk);
    @(negedge clk);
    result = int'(code);
  endtask

  initial begin
    int value, offset_code, lsb_code, at_low, at_high, result;
    real low, high, middle;

    if (!$value$plusargs("offset_code=%d", offset_code)) offset_code = 16;
    if (!$value$plusargs("lsb_code=%d", lsb_code)) lsb_code = 8;
    if (!$value$plusargs("low=%f", low_mv)) low_mv = -250.0;
    if (!$value$plusargs("high=%f", high_mv)) high_mv = 250.0;
    lsb_trim = 4'(lsb_code);
    trim_value = 5'(offset_code);

    #2000 rst_n = 1'b1;
    @(negedge clk);
    trim_load = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
    if (int'(trim) != offset_code)
      $fatal(1, "model_transitions: the trim code was not loaded");

    for (int transition = 1; transition <= TRANSITIONS; transition++) begin
      convert(low_mv, at_low);
      convert(high_mv, at_high);
      if (at_low >= transition || at_high < transition) begin
        $display("not bracketed: transition%02d_mv", transition);
        continue;
      end
      low = low_mv;
      high = high_mv;
      for (int step = 0; step < STEPS; step++) begin
        middle = (low + high) / 2.0;
        convert(middle, result);
        if (result >= transition)
          high = middle;
        else
          low = middle;
      end
      $display("transition%02d_mv = %.5f", transition, (low + high) / 2.0);
    end
    $finish;
  end

endmodule
