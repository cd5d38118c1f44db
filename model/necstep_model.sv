`timescale 1ps / 1ps

module necstep_model (
  input  logic        clk,
  input  logic        cal,
  input  real         vin,
  input  real         vcal,
  input  logic [4:0]  trim,
  input  logic [3:0]  lsb_trim,
  output logic [15:1] therm,
  output logic        over_pos,
  output logic        over_neg
);

  localparam int STAGES = 15;
  localparam int PARAMETERS = 20 + STAGES;
  localparam real MIDDLE_LSB_CODE = 8.0;
  localparam real TWO_PI = 6.283185307179586;

  // delay pair: dt_in = K x (1 + bend2 x + bend3 x^2) - trim skew, x = v - v_os, in ps and mV,
  // continued along its tangent beyond the fitted range
  real k_ps_mv;
  real bend_limit_mv;
  real offset_mv;
  real bend2_per_mv;
  real bend3_per_mv2;
  real offset_slope_mv;
  real k_exponent;
  real lsb_current_step;
  real trim_step_ps [5];

  // time amplifier: dt_out = amp_offset + 2 tau artanh(dt_in / T_off)
  real tau_ps;
  real t_off_ps;
  real amp_offset_ps;

  // tdc and over-range flags
  real threshold_ps [1:STAGES];
  real over_pos_ps;
  real over_neg_ps;

  // output timing
  real output_delay_ps;
  real clear_delay_ps;

  real noise_uv_rms;

  // parameter file
  function automatic string parameter_name(int index);
    case (index)
      0:  return "k_ps_mv";
      1:  return "offset_mv";
      2:  return "bend2_per_mv";
      3:  return "bend3_per_mv2";
      4:  return "offset_slope_mv";
      5:  return "k_exponent";
      6:  return "lsb_current_step";
      7:  return "trim_step0_ps";
      8:  return "trim_step1_ps";
      9:  return "trim_step2_ps";
      10: return "trim_step3_ps";
      11: return "trim_step4_ps";
      12: return "tau_ps";
      13: return "t_off_ps";
      14: return "amp_offset_ps";
      15: return "over_pos_ps";
      16: return "over_neg_ps";
      17: return "output_delay_ps";
      18: return "clear_delay_ps";
      19: return "bend_limit_mv";
      default: return $sformatf("threshold%02d_ps", index - 19);
    endcase
  endfunction

  function automatic int parameter_index(string name);
    for (int index = 0; index < PARAMETERS; index++)
      if (name == parameter_name(index))
        return index;
    if (name == "noise_uv_rms")
      return -2;
    return -1;
  endfunction

  task automatic assign_parameter(int index, real value);
    case (index)
      0:  k_ps_mv = value;
      1:  offset_mv = value;
      2:  bend2_per_mv = value;
      3:  bend3_per_mv2 = value;
      4:  offset_slope_mv = value;
      5:  k_exponent = value;
      6:  lsb_current_step = value;
      7:  trim_step_ps[0] = value;
      8:  trim_step_ps[1] = value;
      9:  trim_step_ps[2] = value;
      10: trim_step_ps[3] = value;
      11: trim_step_ps[4] = value;
      12: tau_ps = value;
      13: t_off_ps = value;
      14: amp_offset_ps = value;
      15: over_pos_ps = value;
      16: over_neg_ps = value;
      17: output_delay_ps = value;
      18: clear_delay_ps = value;
      19: bend_limit_mv = value;
      default: threshold_ps[index - 19] = value;
    endcase
  endtask

  // characters are compared as bytes: Icarus orders one-character strings wrongly
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= 8'd48 && character <= 8'd57;
  endfunction

  // a plain decimal number with an optional exponent, so that a garbled value is refused
  function automatic bit is_number(string text);
    int position, digits, dots, exponent_digits, length;
    length = text.len();
    position = 0;
    digits = 0;
    dots = 0;
    exponent_digits = 0;
    if (length > 0 && (text[0] == "+" || text[0] == "-"))
      position = 1;
    while (position < length && (is_digit(text[position]) || text[position] == ".")) begin
      if (text[position] == ".")
        dots++;
      else
        digits++;
      position++;
    end
    if (digits == 0 || dots > 1)
      return 0;
    if (position == length)
      return 1;
    if (text[position] != "e" && text[position] != "E")
      return 0;
    position++;
    if (position < length && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < length && is_digit(text[position])) begin
      exponent_digits++;
      position++;
    end
    return exponent_digits > 0 && position == length;
  endfunction

  // whitespace-separated words; the simulators disagree on what $sscanf returns at a line's end
  string words [4];
  int    word_count;

  task automatic split(string line);
    int count, first;
    count = 0;
    first = -1;
    for (int position = 0; position <= line.len(); position++) begin
      if (position == line.len() || is_space(line[position])) begin
        if (first >= 0) begin
          if (count < 4)
            words[count] = line.substr(first, position - 1);
          count++;
          first = -1;
        end
      end else if (first < 0) begin
        first = position;
      end
    end
    word_count = count;
  endtask

  task automatic read_parameters(string path);
    int    file, count, index, line_number;
    bit    seen [PARAMETERS];
    bit    noise_seen;
    string line, name, equals, number;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "necstep_model: cannot open the parameter file %0s", path);
    noise_seen = 0;
    for (int index = 0; index < PARAMETERS; index++)
      seen[index] = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split(line);
      count = word_count;
      name = words[0];
      equals = words[1];
      number = words[2];
      if (count == 0 || name[0] == "#")
        continue;
      if (count != 3 || equals != "=" || !is_number(number))
        $fatal(1, "necstep_model: %0s line %0d is not 'name = number': %0s", path, line_number, line);
      void'($sscanf(number, "%f", value));
      index = parameter_index(name);
      if (index == -1)
        $fatal(1, "necstep_model: %0s line %0d has the unknown parameter %0s", path, line_number, name);
      if (index == -2) begin
        if (noise_seen)
          $fatal(1, "necstep_model: %0s gives %0s twice", path, name);
        noise_seen = 1;
        noise_uv_rms = value;
      end else begin
        if (seen[index])
          $fatal(1, "necstep_model: %0s gives %0s twice", path, name);
        seen[index] = 1;
        assign_parameter(index, value);
      end
    end
    $fclose(file);

    if (!noise_seen)
      $fatal(1, "necstep_model: %0s has no noise_uv_rms", path);
    for (int missing = 0; missing < PARAMETERS; missing++)
      if (!seen[missing])
        $fatal(1, "necstep_model: %0s has no %0s", path, parameter_name(missing));
    if (k_ps_mv <= 0.0 || tau_ps <= 0.0 || t_off_ps <= 0.0 || noise_uv_rms < 0.0
        || output_delay_ps <= 0.0 || clear_delay_ps <= 0.0 || over_pos_ps <= over_neg_ps
        || bend_limit_mv <= 0.0)
      $fatal(1, "necstep_model: %0s holds a parameter out of its range", path);
    for (int stage = 2; stage <= STAGES; stage++)
      if (threshold_ps[stage] <= threshold_ps[stage - 1])
        $fatal(1, "necstep_model: %0s has thresholds out of order at %0d", path, stage);
  endtask

  // noise: xorshift64 and Box-Muller, the same sequence in every simulator
  logic [63:0] state;

  function automatic logic [63:0] next_state(logic [63:0] value);
    value = value ^ (value << 13);
    value = value ^ (value >> 7);
    value = value ^ (value << 17);
    return value;
  endfunction

  function automatic real uniform();
    state = next_state(state);
    // 53 bits in (0, 1], built from two integers so that no simulator rounds a wide vector
    return (real'(int'({5'd0, state[63:37]})) * 67108864.0 + real'(int'({6'd0, state[36:11]})) + 1.0)
           / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = TWO_PI * uniform();
    return radius * $cos(angle);
  endfunction

  // transfer
  function automatic real artanh(real x);
    return 0.5 * $ln((1.0 + x) / (1.0 - x));
  endfunction

  function automatic real current_ratio(logic [3:0] code);
    return 1.0 + lsb_current_step * (real'(code) - MIDDLE_LSB_CODE);
  endfunction

  function automatic real trim_skew_ps(logic [4:0] code);
    real skew;
    skew = 0.0;
    for (int b = 0; b < 5; b++)
      skew += trim_step_ps[b] * (real'(code[b]) - (b == 4 ? 1.0 : 0.0));
    return skew;
  endfunction

  function automatic real skew_in_ps(real v_mv, logic [4:0] trim_code, logic [3:0] lsb_code);
    real k, x, bent, shape, slope;
    k = k_ps_mv * current_ratio(lsb_code) ** (-k_exponent);
    x = v_mv - (offset_mv + offset_slope_mv * (real'(lsb_code) - MIDDLE_LSB_CODE));
    bent = x > bend_limit_mv ? bend_limit_mv : (x < -bend_limit_mv ? -bend_limit_mv : x);
    shape = bent * (1.0 + bend2_per_mv * bent + bend3_per_mv2 * bent * bent);
    slope = 1.0 + 2.0 * bend2_per_mv * bent + 3.0 * bend3_per_mv2 * bent * bent;
    return k * (shape + slope * (x - bent)) - trim_skew_ps(trim_code);
  endfunction

  real         dt_in_ps;
  real         dt_out_ps;
  logic [15:1] next_therm;
  logic        next_over_pos;
  logic        next_over_neg;
  int unsigned launched;

  task automatic convert(real v_mv);
    real ratio;
    dt_in_ps = skew_in_ps(v_mv, trim, lsb_trim);
    next_over_pos = dt_in_ps > over_pos_ps;
    next_over_neg = dt_in_ps < over_neg_ps;
    ratio = dt_in_ps / t_off_ps;
    if (ratio >= 1.0)
      dt_out_ps = 1.0e9;
    else if (ratio <= -1.0)
      dt_out_ps = -1.0e9;
    else
      dt_out_ps = amp_offset_ps + 2.0 * tau_ps * artanh(ratio);
    for (int stage = 1; stage <= STAGES; stage++)
      next_therm[stage] = dt_out_ps > threshold_ps[stage];
  endtask

  initial begin
    string path;
    longint seed;
    real override_uv;

    therm = '0;
    over_pos = 1'b0;
    over_neg = 1'b0;
    launched = 0;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "necstep_model: no +model_params=PATH");
    read_parameters(path);
    if ($value$plusargs("model_noise_uv=%f", override_uv)) begin
      if (override_uv < 0.0)
        $fatal(1, "necstep_model: +model_noise_uv is negative");
      noise_uv_rms = override_uv;
    end
    if (!$value$plusargs("model_seed=%d", seed))
      seed = 1;
    // xorshift never leaves zero, so the seed is mixed with a fixed odd word
    state = 64'h9e37_79b9_7f4a_7c15 ^ 64'(seed);
    if (state == 64'd0)
      state = 64'h9e37_79b9_7f4a_7c15;
  end

  // conversion on the rising edge, outputs after the chain's delay while clk is still high
  always @(posedge clk) begin
    int unsigned this_conversion;
    real v_mv;
    launched++;
    this_conversion = launched;
    v_mv = 1000.0 * (cal ? vcal : vin);
    if (noise_uv_rms > 0.0)
      v_mv += 0.001 * noise_uv_rms * gaussian();
    convert(v_mv);
    // verilator lint_off ZERODLY
    #(output_delay_ps);
    // verilator lint_on ZERODLY
    if (clk && launched == this_conversion) begin
      therm = next_therm;
      over_pos = next_over_pos;
      over_neg = next_over_neg;
    end
  end

  // reset phase, the flops clear a little after the falling edge
  always @(negedge clk) begin
    int unsigned this_conversion;
    this_conversion = launched;
    // verilator lint_off ZERODLY
    #(clear_delay_ps);
    // verilator lint_on ZERODLY
    if (!clk && launched == this_conversion) begin
      therm = '0;
      over_pos = 1'b0;
      over_neg = 1'b0;
    end
  end

endmodule
