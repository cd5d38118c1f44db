`timescale 1ps / 1ps

// converter stand-in with a known transfer: code k spans [(k - 8) lsb, (k - 7) lsb) plus an
// offset that follows the trim code, with the pipeline of the real macro
module level_search_tb;

  real lsb_mv, offset_mv, trim_step_mv;
  logic clk = 0;
  logic [3:0] code = 0;
  logic [19:0] dout;
  logic [4:0] trim_active = 16;
  int pending = 0;

  level_search tester (.din({clk, code}), .dout(dout));

  function automatic int convert(real input_mv, int trim);
    real shifted;
    int k;
    shifted = input_mv - offset_mv - (trim - 16) * trim_step_mv;
    k = $floor(shifted / lsb_mv) + 8;
    return k < 0 ? 0 : (k > 15 ? 15 : k);
  endfunction

  initial begin
    if (!$value$plusargs("lsb=%f", lsb_mv)) lsb_mv = 7.5;
    if (!$value$plusargs("offset=%f", offset_mv)) offset_mv = 0.0;
    if (!$value$plusargs("trim_step=%f", trim_step_mv)) trim_step_mv = 1.5;
    #5000;
    repeat (80) begin
      #5000 clk = 1;
      code <= 4'(pending);
      // a trim that changes on the launching edge spoils that conversion, as in the macro
      if (dout[19] && dout[18:14] != trim_active)
        pending = 15 - convert($signed(dout[13:0]) / 64.0, trim_active);
      else
        pending = convert($signed(dout[13:0]) / 64.0, trim_active);
      if (dout[19]) trim_active <= dout[18:14];
      #5000 clk = 0;
    end
    $finish;
  end

endmodule
