`timescale 1ps / 1ps

// converter stand-in with a known transfer: the 7/8 transition sits at offset + (trim - 16) x
// step and the LSB grows by lsb_step per LSB code, with the macro's pipeline; with
// +trim_follows_lsb=1 the trim step grows with the LSB as the lines' current does
module tester_tb;

  real lsb_mv, lsb_step, offset_mv, trim_step_mv;
  int  trim_follows_lsb;
  logic clk = 0, rst_n = 0;
  logic [14:0] therm = 0;
  logic [28:0] dout;

  tester_cosim dut (.din({clk, rst_n, 1'b0, 1'b0, therm}), .dout(dout));

  function automatic int convert(real input_mv, int trim, int lsb);
    real shifted, width;
    int k;
    width = lsb_mv * (1.0 + lsb_step * (lsb - 8));
    shifted = input_mv - offset_mv
              - (trim - 16) * trim_step_mv * (trim_follows_lsb ? width / lsb_mv : 1.0);
    k = $floor(shifted / width) + 8;
    return k < 0 ? 0 : (k > 15 ? 15 : k);
  endfunction

  always #5000 clk = ~clk;

  always @(posedge clk) begin
    int k;
    k = convert($signed(dout[13:0]) / 64.0, int'(dout[23:19]), int'(dout[17:14]));
    #3000 therm = 15'((1 << k) - 1);
  end

  initial begin
    if (!$value$plusargs("lsb_mv=%f", lsb_mv)) lsb_mv = 7.5;
    if (!$value$plusargs("lsb_step=%f", lsb_step)) lsb_step = 0.015;
    if (!$value$plusargs("offset=%f", offset_mv)) offset_mv = 0.0;
    if (!$value$plusargs("trim_step=%f", trim_step_mv)) trim_step_mv = 1.5;
    if (!$value$plusargs("trim_follows_lsb=%d", trim_follows_lsb)) trim_follows_lsb = 0;
    #2000 rst_n = 1;
    fork
      #4000000 $display("tester_tb: no finish");
      wait (dout[28]);
    join_any
    $finish;
  end

endmodule
