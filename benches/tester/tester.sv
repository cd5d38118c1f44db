`timescale 1ps / 1ps

// Tester model: the production procedure (offset search in the logic, LSB search, offset
// search again) or a stored pair of codes, then bisections of transitions. Everything moves
// on the falling edge. A level set there is converted at the next rising edge and its code
// is read two falling edges later. The logic takes a trim load on the falling edge after the
// tester asserts it, so a trim is loaded one conversion ahead of its level.
module tester (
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

  localparam int MAX_SEARCHES = 16;
  localparam int MAX_CONVERSIONS = 512;
  localparam real UNIT_MV = 1.0 / 64.0;
  localparam int LANDED = -1;
  localparam int REFERENCE = -2;
  localparam int NEIGHBOUR = -3;

  int  conversions;
  int  codes[MAX_CONVERSIONS];
  int  offset_code, lsb_code;

  int  searches, steps;
  real low[MAX_SEARCHES], high[MAX_SEARCHES], low_start[MAX_SEARCHES], high_start[MAX_SEARCHES];
  int  threshold[MAX_SEARCHES], trim_of[MAX_SEARCHES], lsb_of[MAX_SEARCHES];
  logic [8*32-1:0] name[MAX_SEARCHES];

  // conversions counted on rising edges; the code register holds the one before the last
  always @(posedge clk) begin
    conversions <= conversions + 1;
    if (conversions >= MAX_CONVERSIONS) begin
      $display("tester: more than %0d conversions", MAX_CONVERSIONS);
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

  // at a falling edge, the conversion that the next rising edge launches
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

  // The logic keeps the last code whose transition lies below the level, so the level is held
  // half a trim step up to centre the residue on zero.
  task automatic offset_search(real hold_mv);
    level <= as_level(hold_mv);
    trim_start <= 1'b1;
    @(negedge clk);
    trim_start <= 1'b0;
    @(negedge clk);
    while (!trim_done)
      @(negedge clk);
    offset_code = int'(trim);
    level <= as_level(0.0);
  endtask

  // each bit of the LSB code from the top: cleared when the mean span of the codes read at
  // the two outer transitions is below 14, because the LSB then came out too large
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

  // The LSB code moves a nulled offset by about one trim step, so the second search tries the
  // codes on either side of the first result and moves the three codes on while an end wins.
  // It keeps the search's rule: the highest code whose transition lies below the level.
  task automatic offset_refine(real hold_mv);
    int centre, below, trials[3];
    centre = offset_code < 1 ? 1 : (offset_code > 30 ? 30 : offset_code);
    level <= as_level(hold_mv);
    for (int round = 0; round < 8; round++) begin
      trim_load <= 1'b1;
      trim_value <= 5'(centre - 1);
      @(negedge clk);
      for (int index = 0; index < 3; index++) begin
        trials[index] = next_conversion();
        trim_value <= 5'(centre + (index < 2 ? index : 1));
        @(negedge clk);
      end
      trim_load <= 1'b0;
      wait_for(trials[2]);
      below = 0;
      foreach (trials[index])
        if (result_of(trials[index]) >= 8)
          below++;
      offset_code = centre - 2 + below;
      if (below == 3 && centre < 30)
        centre = centre + 2 > 30 ? 30 : centre + 2;
      else if (below == 0 && centre > 1)
        centre = centre - 2 < 1 ? 1 : centre - 2;
      else
        break;
    end
    if (offset_code < 0)
      offset_code = 0;
    level <= as_level(0.0);
  endtask

  function automatic int resolve_trim(int value);
    if (value == LANDED)
      return offset_code;
    if (value == REFERENCE)
      return offset_code == 16 ? 17 : 16;
    if (value == NEIGHBOUR)
      return offset_code == 31 ? 30 : offset_code + 1;
    return value;
  endfunction

  function automatic real middle(int index);
    return UNIT_MV * $rtoi((low[index] + high[index]) / 2.0 / UNIT_MV);
  endfunction

  // a code at or above the threshold puts the transition at or below the level
  task automatic take_result(int index, int conversion);
    wait_for(conversion);
    if (result_of(conversion) >= threshold[index])
      high[index] = middle(index);
    else
      low[index] = middle(index);
  endtask

  // Searches that share one LSB code are interleaved round robin, so each step's result is
  // back before the same search needs it. A lone search alternates with an idle conversion.
  task automatic bisect_group(int first, int last, int settle);
    int count, slots, pending[MAX_SEARCHES];
    count = last - first + 1;
    slots = count < 2 ? 2 : count;
    if (int'(lsb) != lsb_of[first]) begin
      lsb <= 4'(lsb_of[first]);
      convert_idle(settle);
    end

    // the first trim is loaded one conversion ahead
    trim_load <= 1'b1;
    trim_value <= 5'(trim_of[first]);
    convert_idle(1);

    for (int step = 0; step < steps; step++) begin
      for (int slot = 0; slot < slots; slot++) begin
        int index, following;
        index = first + slot;
        following = (slot + 1) % slots;
        trim_value <= 5'(trim_of[following < count ? first + following : first]);
        if (slot < count) begin
          if (step > 0)
            take_result(index, pending[slot]);
          pending[slot] = next_conversion();
          level <= as_level(middle(index));
        end else begin
          level <= as_level(0.0);
        end
        @(negedge clk);
      end
    end

    trim_load <= 1'b0;
    for (int slot = 0; slot < count; slot++)
      take_result(first + slot, pending[slot]);
  endtask

  // levels at the code centres, one conversion each, with the stored offset code loaded; the
  // first level is also converted twice before, so that it follows conversions at its own level
  task automatic staircase_levels(int count, real step_mv);
    int launched[16];
    trim_load <= 1'b1;
    trim_value <= 5'(offset_code);
    repeat (2) begin
      level <= as_level(-real'(count - 1) / 2.0 * step_mv);
      @(negedge clk);
    end
    trim_load <= 1'b0;
    for (int index = 0; index < count; index++) begin
      launched[index] = next_conversion();
      level <= as_level((real'(index) - real'(count - 1) / 2.0) * step_mv);
      @(negedge clk);
    end
    level <= as_level(0.0);
    wait_for(launched[count - 1]);
    for (int index = 0; index < count; index++)
      $display("code%02d = %0d", index, result_of(launched[index]));
  endtask

  task automatic report_searches();
    for (int index = 0; index < searches; index++) begin
      real estimate, margin;
      estimate = (low[index] + high[index]) / 2.0;
      margin = 2.0 * (high_start[index] - low_start[index]) / (2.0 ** steps);
      if (estimate - low_start[index] < margin || high_start[index] - estimate < margin)
        $display("not bracketed: %0s, from %.3f to %.3f mV", name[index], low_start[index],
                 high_start[index]);
      else
        $display("%0s = %.4f", name[index], estimate);
    end
  endtask

  function automatic int plus_int(string key, int fallback);
    int value;
    return $value$plusargs({key, "=%d"}, value) ? value : fallback;
  endfunction

  function automatic real plus_real(string key);
    real value;
    if (!$value$plusargs({key, "=%f"}, value)) begin
      $display("tester: no +%0s", key);
      $fatal(1);
    end
    return value;
  endfunction

  initial begin
    int warmup, settle, reads, levels;
    real outer_mv, hold_mv;
    logic [8*32-1:0] text;

    conversions = 0;
    finished = 1'b0;
    trim_start = 1'b0;
    trim_load = 1'b0;
    trim_value = 5'd16;
    level = as_level(0.0);
    warmup = plus_int("warmup", 2);
    settle = plus_int("settle", 1);
    reads = plus_int("reads", 1);
    searches = plus_int("searches", 0);
    steps = plus_int("steps", 6);
    lsb = 4'(plus_int("lsb", 8));
    if (searches < 0 || searches > MAX_SEARCHES || reads < 1 || steps < 1) begin
      $display("tester: searches, reads or steps out of range");
      $fatal(1);
    end
    for (int index = 0; index < searches; index++) begin
      low[index] = plus_real($sformatf("low%0d", index));
      high[index] = plus_real($sformatf("high%0d", index));
      low_start[index] = low[index];
      high_start[index] = high[index];
      threshold[index] = plus_int($sformatf("threshold%0d", index), -100);
      trim_of[index] = plus_int($sformatf("trim%0d", index), LANDED);
      lsb_of[index] = plus_int($sformatf("lsb%0d", index), -1);
      if (threshold[index] < 0 || !$value$plusargs($sformatf("name%0d_%%s", index), text)) begin
        $display("tester: search %0d has no threshold or name", index);
        $fatal(1);
      end
      name[index] = text;
    end

    @(negedge clk);
    convert_idle(warmup);

    if (plus_int("procedure", 0)) begin
      outer_mv = plus_real("outer");
      hold_mv = plus_real("hold");
      offset_search(hold_mv);
      lsb_search(reads, settle, outer_mv);
      offset_refine(hold_mv);
    end else begin
      offset_code = plus_int("offset_code", 16);
      lsb_code = plus_int("lsb_code", int'(lsb));
      lsb <= 4'(lsb_code);
    end
    $display("offset_code = %0d", offset_code);
    $display("lsb_code = %0d", lsb_code);

    levels = plus_int("levels", 0);
    if (levels < 0 || levels > 16) begin
      $display("tester: levels out of range");
      $fatal(1);
    end
    if (levels > 0)
      staircase_levels(levels, plus_real("level_step"));

    for (int index = 0; index < searches; index++) begin
      trim_of[index] = resolve_trim(trim_of[index]);
      if (lsb_of[index] < 0)
        lsb_of[index] = lsb_code;
    end
    for (int first = 0; first < searches; ) begin
      int last;
      last = first;
      while (last + 1 < searches && lsb_of[last + 1] == lsb_of[first])
        last++;
      bisect_group(first, last, settle);
      first = last + 1;
    end
    report_searches();
    $display("tester_conversions = %0d", conversions);
    finished <= 1'b1;
  end

endmodule
