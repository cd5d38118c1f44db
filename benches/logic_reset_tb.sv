`timescale 1ps / 1ps

module logic_reset_tb;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic [15:1] therm = 'x;
  logic        over_pos = 1'bx;
  logic        over_neg = 1'bx;
  logic        trim_start = 1'bx;
  logic        trim_load = 1'bx;
  logic [4:0]  trim_value = 'x;
  logic [3:0]  code;
  logic [4:0]  trim;
  logic        trim_done;

  necstep_logic dut (
    .clk(clk), .rst_n(rst_n), .therm(therm), .over_pos(over_pos), .over_neg(over_neg),
    .trim_start(trim_start), .trim_load(trim_load), .trim_value(trim_value),
    .code(code), .trim(trim), .trim_done(trim_done));

  function automatic logic [9:0] unknown(logic [9:0] bits);
    logic [9:0] mask;
    for (int i = 0; i < 10; i++)
      mask[i] = bits[i] !== 1'b0 && bits[i] !== 1'b1;
    return mask;
  endfunction

  int seed = 7;
  logic [9:0] unknown_mask = '0;

  // inputs alternate between unknown and random values every 1.3 ns while the reset is held
  task automatic scramble(bit unknown);
    if (unknown) begin
      therm = 'x;
      {over_pos, over_neg, trim_start, trim_load} = 'x;
      trim_value = 'x;
    end else begin
      therm = $random(seed);
      {over_pos, over_neg, trim_start, trim_load} = $random(seed);
      trim_value = $random(seed);
    end
  endtask

  initial begin
    // clock and reset unknown
    #20000;

    // clock running, reset toggling through unknown, inputs scrambled
    fork
      forever #5000 clk = (clk === 1'b1) ? 1'b0 : 1'b1;
      begin
        for (int i = 0; i < 20; i++) begin
          scramble(i % 2 == 0);
          rst_n = (i < 4) ? ((i % 2) ? 1'b0 : 1'bx) : 1'b0;
          #1300;
        end

        // reset released between clock edges with the inputs at rest
        #2100;
        therm = '0;
        {over_pos, over_neg, trim_start, trim_load} = '0;
        trim_value = '0;
        rst_n = 1'b1;

        // outputs after the reset and after three conversions of a zero thermometer
        #1;
        unknown_mask = unknown({code, trim, trim_done});
        repeat (3) @(posedge clk);
        #1000;
        unknown_mask = unknown_mask | unknown({code, trim, trim_done});
        $display("reset_unknowns = %0d", $countones(unknown_mask));
        $finish;
      end
    join
  end

endmodule
