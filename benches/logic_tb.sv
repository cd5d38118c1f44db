`timescale 1ps / 1ps

module logic_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal = 1'b0;
  logic        trim_start = 1'b0;
  logic        trim_load = 1'b0;
  logic [4:0]  trim_value = 5'd16;
  logic [3:0]  lsb_trim = 4'd8;
  real         vin = 0.0;
  real         vcal = 0.0;
  logic [15:1] model_therm;
  logic        model_pos;
  logic        model_neg;
  logic [15:1] bubbles = '0;
  logic        force_pos = 1'b0;
  logic        force_neg = 1'b0;
  logic [15:1] therm;
  logic        over_pos;
  logic        over_neg;
  logic [3:0]  code;
  logic [4:0]  trim;
  logic        trim_done;

  // bubbles and forced flags are injected between the model and the logic
  assign therm = model_therm ^ bubbles;
  assign over_pos = model_pos | force_pos;
  assign over_neg = model_neg | force_neg;

  necstep_model model (
    .clk(clk), .cal(cal), .vin(vin), .vcal(vcal), .trim(trim), .lsb_trim(lsb_trim),
    .therm(model_therm), .over_pos(model_pos), .over_neg(model_neg));

  necstep_logic dut (
    .clk(clk), .rst_n(rst_n), .therm(therm), .over_pos(over_pos), .over_neg(over_neg),
    .trim_start(trim_start), .trim_load(trim_load), .trim_value(trim_value),
    .code(code), .trim(trim), .trim_done(trim_done));

  always #5000 clk = ~clk;

  int cases = 0;
  int failures = 0;

  task automatic report(string name, bit passed);
    cases++;
    if (!passed)
      failures++;
    $display("case %0s %0s", name, passed ? "pass" : "fail");
  endtask

  // input, an offset of the part under test, and input noise for the median procedure
  real part_offset_mv = 0.0;
  real noise_mv = 0.0;
  int  noise_seed = 11;
  real level_mv = 0.0;

  // the input moves in the reset phase, after the thermometer has been taken
  always @(negedge clk) begin
    real noisy_mv;
    #1000;
    noisy_mv = level_mv + part_offset_mv;
    if (noise_mv > 0.0)
      noisy_mv += noise_mv * real'($dist_normal(noise_seed, 0, 10000)) / 10000.0;
    vin = 1.0e-3 * noisy_mv;
    vcal = 1.0e-3 * noisy_mv;
  end

  // what the logic took on the last falling edge
  logic [15:1] taken;
  logic        taken_pos;
  logic        taken_neg;

  always @(negedge clk) begin
    taken = therm;
    taken_pos = over_pos;
    taken_neg = over_neg;
  end

  // one conversion at a level: applied in a reset phase, launched on the rising edge, taken on
  // the falling edge, and its code registered on the rising edge after
  task automatic convert(real level, output int result);
    @(negedge clk);
    level_mv = level;
    @(posedge clk);
    @(negedge clk);
    @(posedge clk);
    #100;
    result = code;
  endtask

  function automatic int reference_code(logic [15:1] bits, logic positive, logic negative);
    if (positive)
      return 15;
    if (negative)
      return 0;
    return $countones(bits);
  endfunction

  function automatic bit is_thermometer(logic [15:1] bits);
    return ((bits + 15'd1) & bits) == 15'd0;
  endfunction

  task automatic load(logic [4:0] value);
    @(posedge clk);
    trim_value = value;
    trim_load = 1'b1;
    @(posedge clk);
    trim_load = 1'b0;
  endtask

  // mid-scale transition at one offset code, bisected
  task automatic transition(logic [4:0] trim_code, output real found, output bit bracketed);
    real low, high, middle;
    int result;
    load(trim_code);
    low = -250.0;
    high = 250.0;
    convert(low, result);
    bracketed = result < 8;
    convert(high, result);
    bracketed &= result >= 8;
    for (int i = 0; i < 24; i++) begin
      middle = 0.5 * (low + high);
      convert(middle, result);
      if (result >= 8)
        high = middle;
      else
        low = middle;
    end
    found = 0.5 * (low + high);
  endtask

  // offset search at the level, at most 40 cycles
  task automatic search(real level, output int result, output int cycles);
    @(negedge clk);
    level_mv = level;
    @(posedge clk);
    trim_start = 1'b1;
    @(posedge clk);
    trim_start = 1'b0;
    cycles = 0;
    while (!trim_done && cycles < 40) begin
      @(posedge clk);
      cycles++;
    end
    result = trim_done ? int'(trim) : -1;
  endtask

  real transitions [32];
  bit  all_bracketed;
  real half_step_mv;

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int best_code(real offset_mv);
    int best = 0;
    for (int k = 1; k < 32; k++)
      if (magnitude(transitions[k] - offset_mv) < magnitude(transitions[best] - offset_mv))
        best = k;
    return best;
  endfunction

  initial begin
    int result, previous, first, clean, cycles, best, low_code, high_code;
    int codes [9];
    int spans [3];
    int ramp_codes [61];
    bit passed;
    real bubble_mv;

    repeat (3) @(posedge clk);
    #2000 rst_n = 1'b1;
    load(5'd16);

    // codes over a ramp, each the count of the thermometer it was taken from
    passed = 1;
    previous = 0;
    for (int step = 0; step <= 60; step++) begin
      convert(-75.0 + 2.5 * step, result);
      ramp_codes[step] = result;
      if (result != reference_code(taken, taken_pos, taken_neg) || !is_thermometer(taken)
          || result < previous)
        passed = 0;
      if (step == 0)
        first = result;
      previous = result;
    end
    report("ramp", passed && first == 0 && previous == 15);

    // over-range both ways, then back to a code of the thermometer
    convert(500.0, result);
    passed = result == 15 && taken_pos;
    convert(-500.0, result);
    passed &= result == 0 && taken_neg;
    convert(3.75, result);
    passed &= result == reference_code(taken, taken_pos, taken_neg) && result > 0 && result < 15;
    report("over_range", passed);

    // forcing by a flag whatever the thermometer reads
    force_pos = 1'b1;
    convert(0.0, result);
    force_pos = 1'b0;
    passed = result == 15 && $countones(taken) > 0 && $countones(taken) < 15;
    force_neg = 1'b1;
    convert(40.0, result);
    force_neg = 1'b0;
    passed &= result == 0 && $countones(taken) > 0;
    report("forcing", passed);

    // single bubbles two places or more from the edge, where a vote of three can tell them, at
    // ramp levels that read 4, 8 and 11
    passed = 1;
    for (int level = 0; level < 3; level++) begin
      bubble_mv = 1000.0;
      for (int step = 60; step >= 0; step--)
        if (ramp_codes[step] == (level == 0 ? 4 : level == 1 ? 8 : 11))
          bubble_mv = -75.0 + 2.5 * step;
      convert(bubble_mv, clean);
      if (clean < 3 || clean > 12)
        passed = 0;
      for (int place = 1; place <= 15; place++) begin
        if (place >= clean - 1 && place <= clean + 2)
          continue;
        bubbles = 15'd1 << (place - 1);
        convert(bubble_mv, result);
        bubbles = '0;
        if (result != clean) begin
          $display("bubble at %0d of %b read %0d, not %0d", place, taken, result, clean);
          passed = 0;
        end
      end
      // one bubble each side of the edge together
      bubbles = (15'd1 << (clean - 3)) | (15'd1 << (clean + 2));
      convert(bubble_mv, result);
      bubbles = '0;
      if (result != clean) begin
        $display("bubbles %b read %0d, not %0d", taken, result, clean);
        passed = 0;
      end
    end
    report("bubbles", passed);

    // mid-scale transition at every offset code, for the best code of a part
    all_bracketed = 1;
    for (int k = 0; k < 32; k++) begin
      bit bracketed;
      transition(k[4:0], transitions[k], bracketed);
      all_bracketed &= bracketed;
    end
    half_step_mv = 0.5 * (transitions[31] - transitions[0]) / 31.0;
    report("trim_range", all_bracketed && half_step_mv > 0.0);

    // offset search on two parts, three and eight tenths up the trim range
    for (int part = 0; part < 2; part++) begin
      part_offset_mv = part == 0 ? transitions[0] + 0.3 * (transitions[31] - transitions[0])
                                 : transitions[0] + 0.8 * (transitions[31] - transitions[0]);
      best = best_code(part_offset_mv);
      cal = 1'b1;
      search(half_step_mv, result, cycles);
      cal = 1'b0;
      $display("search part %0d: offset %.3f mV, trim %0d, best %0d, %0d cycles", part, part_offset_mv,
               result, best, cycles);
      report(part == 0 ? "search_low" : "search_high", result >= 0 && result - best <= 1
             && best - result <= 1 && cycles <= 12);
    end

    // median of nine searches in input noise of half a trim step, loaded through trim_load
    part_offset_mv = transitions[0] + 0.55 * (transitions[31] - transitions[0]);
    best = best_code(part_offset_mv);
    noise_mv = half_step_mv;
    cal = 1'b1;
    passed = 1;
    for (int run = 0; run < 9; run++) begin
      search(half_step_mv, codes[run], cycles);
      if (codes[run] < 0)
        passed = 0;
    end
    cal = 1'b0;
    noise_mv = 0.0;
    for (int i = 1; i < 9; i++)
      for (int j = i; j > 0 && codes[j - 1] > codes[j]; j--) begin
        result = codes[j];
        codes[j] = codes[j - 1];
        codes[j - 1] = result;
      end
    load(codes[4][4:0]);
    $display("median: searches %0d %0d %0d %0d %0d %0d %0d %0d %0d, best %0d", codes[0], codes[1], codes[2],
             codes[3], codes[4], codes[5], codes[6], codes[7], codes[8], best);
    passed &= trim == codes[4] && codes[4] - best <= 1 && best - codes[4] <= 1 && !trim_done;
    report("median", passed);
    part_offset_mv = 0.0;

    // loads, one of them into a running search
    passed = 1;
    for (int value = 0; value < 32; value += 5) begin
      load(value[4:0]);
      @(negedge clk);
      passed &= trim == value && !trim_done;
    end
    load(5'd0);
    convert(0.5 * (transitions[0] + transitions[31]), low_code);
    load(5'd31);
    convert(0.5 * (transitions[0] + transitions[31]), high_code);
    passed &= low_code > high_code;
    fork
      search(0.0, result, cycles);
      begin
        repeat (4) @(posedge clk);
        load(5'd9);
      end
    join
    passed &= trim == 5'd9 && !trim_done && result == -1;
    report("trim_load", passed);

    // a higher lsb code gives a larger LSB and a smaller span of codes
    load(5'd16);
    for (int index = 0; index < 3; index++) begin
      lsb_trim = index == 0 ? 4'd0 : index == 1 ? 4'd8 : 4'd15;
      convert(-45.0, low_code);
      convert(45.0, high_code);
      spans[index] = high_code - low_code;
    end
    lsb_trim = 4'd8;
    $display("spans at lsb codes 0, 8, 15: %0d %0d %0d", spans[0], spans[1], spans[2]);
    report("lsb_trim", spans[0] >= spans[1] && spans[1] >= spans[2] && spans[0] > spans[2]);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
