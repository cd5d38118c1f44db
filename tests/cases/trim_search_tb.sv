`timescale 1ps / 1ps

// the logic around a converter stand-in with a known offset: at zero input the code reads
// 8 or more while the residual offset, offset - (trim - 16) x step, is positive
module trim_search_tb;

  real offset_mv, step_mv;
  logic clk = 0, rst_n = 0, trim_start = 0, trim_load = 0;
  logic [4:0] trim_value = 0;
  logic [15:1] therm = 0;
  logic [3:0] code;
  logic [4:0] trim;
  logic trim_done;
  logic [4:0] trim_active = 16;
  int cycles = 0;

  necstep_logic dut (
    .clk(clk), .rst_n(rst_n), .therm(therm), .over_pos(1'b0), .over_neg(1'b0),
    .trim_start(trim_start), .trim_load(trim_load), .trim_value(trim_value),
    .code(code), .trim(trim), .trim_done(trim_done));

  always #5000 clk = ~clk;

  // conversion launched on each rising edge with the trim that the falling edge before it set
  always @(posedge clk) begin
    real residual;
    trim_active = trim;
    residual = offset_mv - (real'(trim_active) - 16.0) * step_mv;
    #3000 therm = residual > 0.0 ? 15'h00ff : 15'h007f;
  end

  initial begin
    int expected;
    if (!$value$plusargs("offset=%f", offset_mv)) offset_mv = 0.0;
    if (!$value$plusargs("step=%f", step_mv)) step_mv = 1.5;
    #12000 rst_n = 1;
    @(negedge clk) trim_start = 1;
    while (!trim_done && cycles < 40) begin
      @(negedge clk);
      cycles++;
    end
    $display("trim = %0d", trim);
    $display("cycles = %0d", cycles);
    @(posedge clk) trim_value = 5'd7;
    trim_load = 1;
    @(posedge clk) trim_load = 0;
    $display("loaded = %0d", trim);
    $finish;
  end

endmodule
