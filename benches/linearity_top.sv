`timescale 1ps / 1ps

// A part is the channel model behind its own input offset and gain. Once the tester has
// finished, the input is ramped at the codes found, or transitions are bisected with the trim
// codes driven straight into the model.
module linearity_top;

  parameter int MEDIAN = 0;

  localparam real UNIT_MV = 1.0 / 64.0;
  localparam int BISECTIONS = 15;
  localparam real IDEAL_SPAN_MV = 14 * 7.5;
  localparam int NOMINAL_LSB_CODE = 8;
  localparam int MAX_CYCLES = 200000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal = 1'b1;
  logic own = 1'b0;
  logic direct = 1'b0;
  real  vin_mv = 0.0;
  real  window_mv;
  real  part_gain, part_offset_mv;
  real  vin_volts, vcal_volts;
  int   cycles = 0;

  logic        finished;
  logic        trim_start;
  logic        tester_load;
  logic [4:0]  tester_value;
  logic [3:0]  tester_lsb;
  logic signed [13:0] level;

  logic        own_load = 1'b0;
  logic [4:0]  own_value = 5'd16;
  logic [4:0]  own_trim = 5'd16;
  logic [3:0]  own_lsb = 4'd8;

  logic [15:1] therm;
  logic        over_pos, over_neg;
  logic [3:0]  code;
  logic [4:0]  trim;
  logic        trim_done;

  always #5000 clk = ~clk;

  // the tester counts every conversion against its limit, so its clock stops when it is done
  logic tester_clk;
  assign tester_clk = clk & !own;

  always @(posedge clk) begin
    cycles <= cycles + 1;
    if (cycles >= MAX_CYCLES) begin
      $display("linearity_top: more than %0d cycles", MAX_CYCLES);
      $fatal(1);
    end
  end

  // part offset and gain ahead of the model's input
  always @* begin
    vin_volts = part_gain * (vin_mv - part_offset_mv) * 1e-3;
    vcal_volts = part_gain * (real'(level) * UNIT_MV - part_offset_mv) * 1e-3;
  end

  necstep_model model (
    .clk      (clk),
    .cal      (cal),
    .vin      (vin_volts),
    .vcal     (vcal_volts),
    .trim     (direct ? own_trim : trim),
    .lsb_trim (own ? own_lsb : tester_lsb),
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
    .trim_load  (own ? own_load : tester_load),
    .trim_value (own ? own_value : tester_value),
    .code       (code),
    .trim       (trim),
    .trim_done  (trim_done)
  );

  if (MEDIAN) begin : testing
    median_tester program_run (
      .clk (tester_clk), .code (code), .trim (trim), .trim_done (trim_done), .finished (finished),
      .trim_start (trim_start), .trim_load (tester_load), .trim_value (tester_value),
      .lsb (tester_lsb), .level (level)
    );
  end else begin : testing
    tester program_run (
      .clk (tester_clk), .code (code), .trim (trim), .trim_done (trim_done), .finished (finished),
      .trim_start (trim_start), .trim_load (tester_load), .trim_value (tester_value),
      .lsb (tester_lsb), .level (level)
    );
  end

  // model outputs taken and decoded as the logic does, for the bisections
  logic [15:1] direct_therm;
  logic        direct_pos, direct_neg;
  logic [3:0]  direct_count;

  always @(negedge clk) begin
    direct_therm <= therm;
    direct_pos <= over_pos;
    direct_neg <= over_neg;
  end

  therm_decode direct_decode (
    .therm    (direct_therm),
    .over_pos (direct_pos),
    .over_neg (direct_neg),
    .count    (direct_count)
  );

  // called at a falling edge; the count is read two falling edges later
  task automatic convert_direct(real millivolts, int trim_code, int lsb_code, output int result);
    vin_mv = millivolts;
    own_trim = 5'(trim_code);
    own_lsb = 4'(lsb_code);
    @(negedge clk);
    @(negedge clk);
    result = int'(direct_count);
  endtask

  // Two transitions, each into codes at or above its threshold, bisected in alternate
  // conversions, so that each result is back before its search needs it.
  task automatic bisect_pair(int threshold_a, int trim_a, int lsb_a, int threshold_b, int trim_b,
                             int lsb_b, output real transition_a, output real transition_b);
    real low[2], high[2], middle[2];
    int threshold[2], trim_code[2], lsb_code[2];
    threshold[0] = threshold_a;
    threshold[1] = threshold_b;
    trim_code[0] = trim_a;
    trim_code[1] = trim_b;
    lsb_code[0] = lsb_a;
    lsb_code[1] = lsb_b;
    for (int side = 0; side < 2; side++) begin
      low[side] = -window_mv;
      high[side] = window_mv;
    end
    for (int step = 0; step <= BISECTIONS; step++)
      for (int side = 0; side < 2; side++) begin
        if (step > 0) begin
          if (int'(direct_count) >= threshold[side])
            high[side] = middle[side];
          else
            low[side] = middle[side];
        end
        if (step < BISECTIONS) begin
          middle[side] = (low[side] + high[side]) / 2.0;
          vin_mv = middle[side];
          own_trim = 5'(trim_code[side]);
          own_lsb = 4'(lsb_code[side]);
        end
        @(negedge clk);
      end
    transition_a = (low[0] + high[0]) / 2.0;
    transition_b = (low[1] + high[1]) / 2.0;
  endtask

  real first_at[16], last_at[16];
  bit  spanned[16];

  task automatic span_at(int trim_code, int lsb_code);
    real first_mv, last_mv;
    if (!spanned[lsb_code]) begin
      bisect_pair(1, trim_code, lsb_code, 15, trim_code, lsb_code, first_mv, last_mv);
      first_at[lsb_code] = first_mv;
      last_at[lsb_code] = last_mv;
      spanned[lsb_code] = 1'b1;
      $display("span %0d %0d %.4f %.4f", trim_code, lsb_code, first_mv, last_mv);
    end
  endtask

  // The LSB grows with the code, so the highest code whose outer transitions lie within the
  // ideal span is found by bisection, and the codes around it are bisected as well.
  task automatic spans(int trim_code);
    int found, trial;
    found = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      trial = found | (1 << bit_index);
      span_at(trim_code, trial);
      if (last_at[trial] - first_at[trial] <= IDEAL_SPAN_MV)
        found = trial;
    end
    for (int lsb_code = found - 1; lsb_code <= found + 2; lsb_code++)
      if (lsb_code >= 0 && lsb_code < 16)
        span_at(trim_code, lsb_code);
  endtask

  // The highest trim code whose mid-scale transition lies at or below zero is found first,
  // then the transition is bisected at it and at codes up to two below and three above, so
  // that the optimum lies inside the codes bisected even where a trim step is uneven. The
  // code nearest zero is returned.
  task automatic middles(int lsb_code, output int nearest);
    real middle_mv[2], least;
    int found, result, trim_code[2];
    found = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      convert_direct(0.0, found | (1 << bit_index), lsb_code, result);
      if (result >= 8)
        found |= 1 << bit_index;
    end
    least = 2.0 * window_mv;
    nearest = found;
    for (int first = found - 2; first <= found + 2; first += 2) begin
      trim_code[0] = first < 0 ? 0 : (first > 31 ? 31 : first);
      trim_code[1] = first + 1 < 0 ? 0 : (first + 1 > 31 ? 31 : first + 1);
      bisect_pair(8, trim_code[0], lsb_code, 8, trim_code[1], lsb_code, middle_mv[0], middle_mv[1]);
      for (int side = 0; side < 2; side++)
        if (first + side == trim_code[side]) begin
          $display("middle %0d %0d %.4f", lsb_code, trim_code[side], middle_mv[side]);
          if ((middle_mv[side] < 0.0 ? -middle_mv[side] : middle_mv[side]) < least) begin
            least = middle_mv[side] < 0.0 ? -middle_mv[side] : middle_mv[side];
            nearest = trim_code[side];
          end
        end
    end
  endtask

  // The outer transitions are bisected at the trim code that is best at the nominal LSB code,
  // and the mid-scale transitions at every LSB code of the mask.
  task automatic optimum(int mask);
    int centre, nearest;
    middles(NOMINAL_LSB_CODE, centre);
    spans(centre);
    for (int lsb_code = 0; lsb_code < 16; lsb_code++)
      if (lsb_code != NOMINAL_LSB_CODE && (mask & (1 << lsb_code)))
        middles(lsb_code, nearest);
  endtask

  // The code register holds the conversion launched two falling edges back, so each code read
  // belongs to the level set two edges earlier.
  task automatic ramp(int offset_code, int lsb_code, real from_mv, real to_mv, real step_mv);
    int points;
    real levels[$];
    points = $rtoi((to_mv - from_mv) / step_mv + 0.5) + 1;
    own_lsb = 4'(lsb_code);
    own_load <= 1'b1;
    own_value <= 5'(offset_code);
    @(negedge clk);
    own_load <= 1'b0;
    cal <= 1'b0;
    vin_mv = from_mv;
    repeat (2) @(negedge clk);
    for (int index = 0; index < points + 2; index++) begin
      if (index >= 2)
        $display("ramp %.4f %0d", levels[index - 2], code);
      if (index < points) begin
        levels.push_back(from_mv + index * step_mv);
        vin_mv = levels[index];
      end
      @(negedge clk);
    end
  endtask

  function automatic real plus_real(string key, real fallback);
    real value;
    return $value$plusargs({key, "=%f"}, value) ? value : fallback;
  endfunction

  initial begin
    int offset_code, lsb_code, value;
    if (!$value$plusargs("part_gain=%f", part_gain)) part_gain = 1.0;
    if (!$value$plusargs("part_offset=%f", part_offset_mv)) part_offset_mv = 0.0;
    window_mv = plus_real("window", 512.0);
    #2000 rst_n = 1'b1;

    wait (finished);
    @(negedge clk);
    offset_code = testing.program_run.offset_code;
    lsb_code = testing.program_run.lsb_code;
    own = 1'b1;
    own_lsb = 4'(lsb_code);
    own_value = 5'(offset_code);

    if ($value$plusargs("ramp=%d", value) && value)
      ramp(offset_code, lsb_code, plus_real("ramp_from", -70.0), plus_real("ramp_to", 70.0),
           plus_real("ramp_step", 0.1));

    cal <= 1'b0;
    direct = 1'b1;
    @(negedge clk);
    if ($value$plusargs("optimum=%d", value))
      optimum(value);
    $display("top_cycles = %0d", cycles);
    $finish;
  end

endmodule
