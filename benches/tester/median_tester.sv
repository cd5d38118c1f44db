`timescale 1ps / 1ps

// Tester for a converter in noise: the median of repeated offset searches is loaded, and each
// end of the LSB search is read several times. The rules are those of tester.sv.
module median_tester (
  input  logic        clk,
  input  logic [3:0]  code,
  input  logic [4:0]  trim,
  input  logic        trim_done,
  output logic        finished,
  output logic        trim_start,
  output logic        trim_load,
  output logic [4:0]  trim_value,
  output logic [3:0]  lsb,
  output logic signed [13:0] level
);

  localparam int MAX_REPEATS = 31;
  localparam int MAX_CONVERSIONS = 4096;
  localparam real UNIT_MV = 1.0 / 64.0;

  int conversions;
  int codes[MAX_CONVERSIONS];
  int offset_code, lsb_code;

  always @(posedge clk) begin
    conversions <= conversions + 1;
    if (conversions >= MAX_CONVERSIONS) begin
      $display("median_tester: more than %0d conversions", MAX_CONVERSIONS);
      $fatal(1);
    end
  end

  always @(negedge clk)
    if (conversions >= 1)
      codes[conversions - 1] = int'(code);

  // the code register holds the conversion before the one now running
  function automatic int result_of(int conversion);
    return conversions == conversion + 1 ? int'(code) : codes[conversion];
  endfunction

  function automatic logic signed [13:0] as_level(real millivolts);
    return 14'($rtoi(millivolts / UNIT_MV));
  endfunction

  function automatic int next_conversion();
    return conversions + 1;
  endfunction

  task automatic wait_for(int conversion);
    while (conversions < conversion + 1)
      @(negedge clk);
  endtask

  task automatic convert_idle(int count);
    repeat (count) begin
      level <= as_level(0.0);
      @(negedge clk);
    end
  endtask

  task automatic offset_search(real hold_mv, output int found);
    level <= as_level(hold_mv);
    trim_start <= 1'b1;
    @(negedge clk);
    trim_start <= 1'b0;
    @(negedge clk);
    while (!trim_done)
      @(negedge clk);
    found = int'(trim);
  endtask

  // the logic takes the load on the falling edge after this one
  task automatic load_trim(int value);
    trim_load <= 1'b1;
    trim_value <= 5'(value);
    @(negedge clk);
    trim_load <= 1'b0;
    @(negedge clk);
  endtask

  // insertion sort, because Icarus has no sort()
  task automatic median_search(real hold_mv, int repeats, output int median);
    int found[MAX_REPEATS];
    for (int search = 0; search < repeats; search++) begin
      int result, place;
      offset_search(hold_mv, result);
      place = search;
      while (place > 0 && found[place - 1] > result) begin
        found[place] = found[place - 1];
        place--;
      end
      found[place] = result;
    end
    median = found[repeats / 2];
    level <= as_level(0.0);
    load_trim(median);
  endtask

  task automatic lsb_search(int reads, int settle, real outer_mv);
    int found, plus[$], minus[$];
    real span;
    found = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      if (int'(lsb) != (found | (1 << bit_index))) begin
        lsb <= 4'(found | (1 << bit_index));
        convert_idle(settle);
      end
      plus.delete();
      minus.delete();
      for (int read = 0; read < reads; read++) begin
        plus.push_back(next_conversion());
        level <= as_level(outer_mv);
        @(negedge clk);
        minus.push_back(next_conversion());
        level <= as_level(-outer_mv);
        @(negedge clk);
      end
      level <= as_level(0.0);
      wait_for(minus[reads - 1]);
      span = 0.0;
      for (int read = 0; read < reads; read++)
        span += real'(result_of(plus[read]) - result_of(minus[read]));
      span /= real'(reads);
      if (span >= 14.0)
        found |= 1 << bit_index;
    end
    lsb <= 4'(found);
    lsb_code = found;
  endtask

  function automatic int plus_int(string key, int fallback);
    int value;
    return $value$plusargs({key, "=%d"}, value) ? value : fallback;
  endfunction

  function automatic real plus_real(string key);
    real value;
    if (!$value$plusargs({key, "=%f"}, value)) begin
      $display("median_tester: no +%0s", key);
      $fatal(1);
    end
    return value;
  endfunction

  initial begin
    int warmup, settle, reads, repeats, first_code;
    real outer_mv, hold_mv;

    conversions = 0;
    finished = 1'b0;
    trim_start = 1'b0;
    trim_load = 1'b0;
    trim_value = 5'd16;
    level = as_level(0.0);
    warmup = plus_int("warmup", 2);
    settle = plus_int("settle", 1);
    reads = plus_int("reads", 8);
    repeats = plus_int("repeats", 9);
    lsb = 4'd8;
    outer_mv = plus_real("outer");
    hold_mv = plus_real("hold");
    if (reads < 1 || repeats < 1 || repeats > MAX_REPEATS || repeats % 2 == 0) begin
      $display("median_tester: reads or repeats out of range");
      $fatal(1);
    end

    @(negedge clk);
    convert_idle(warmup);

    median_search(hold_mv, repeats, first_code);
    lsb_search(reads, settle, outer_mv);
    median_search(hold_mv, repeats, offset_code);

    $display("first_offset_code = %0d", first_code);
    $display("offset_code = %0d", offset_code);
    $display("lsb_code = %0d", lsb_code);
    $display("tester_conversions = %0d", conversions);
    finished <= 1'b1;
  end

endmodule
