`timescale 1ps / 1ps

// Stand-in for the channel model with a known transfer, for the linearity tests. Transition k
// of the ideal converter lies at (k - 8 + shift_k) LSB above the offset, the offset trim moves
// it by trim_step_mv a code and the LSB trim scales both the LSB and the trim step by
// lsb_step a code. The parameter file holds "name value" lines.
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

  real lsb_mv, lsb_step, trim_step_mv, offset_mv, noise_uv;
  real shift[1:15];
  integer seed;

  task automatic read_parameters();
    string path;
    integer handle, count;
    logic [8*32-1:0] name;
    real value;
    lsb_mv = 7.5;
    lsb_step = 0.015;
    trim_step_mv = 1.5;
    offset_mv = 0.0;
    for (int k = 1; k <= 15; k++)
      shift[k] = 0.0;
    if (!$value$plusargs("model_params=%s", path)) begin
      $display("necstep_model: no +model_params");
      $fatal(1);
    end
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("necstep_model: cannot open %0s", path);
      $fatal(1);
    end
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count != 2) begin
        $display("necstep_model: unreadable line in %0s", path);
        $fatal(1);
      end
      if (name == "lsb_mv") lsb_mv = value;
      else if (name == "lsb_step") lsb_step = value;
      else if (name == "trim_step_mv") trim_step_mv = value;
      else if (name == "offset_mv") offset_mv = value;
      else begin
        int k;
        if ($sscanf(name, "shift%d", k) == 1 && k >= 1 && k <= 15)
          shift[k] = value;
        else begin
          $display("necstep_model: unknown parameter %0s", name);
          $fatal(1);
        end
      end
    end
    $fclose(handle);
  endtask

  initial begin
    read_parameters();
    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
    if (!$value$plusargs("model_noise_uv=%f", noise_uv)) noise_uv = 0.0;
    therm = '0;
    over_pos = 1'b0;
    over_neg = 1'b0;
  end

  always @(posedge clk) begin
    real scale, input_mv, position;
    scale = 1.0 + lsb_step * (real'(lsb_trim) - 8.0);
    input_mv = 1000.0 * (cal ? vcal : vin);
    if (noise_uv > 0.0)
      input_mv += $dist_normal(seed, 0, $rtoi(noise_uv * 1000.0)) * 1e-6;
    position = (input_mv - offset_mv - (real'(trim) - 16.0) * trim_step_mv * scale) / (lsb_mv * scale);
    #3000;
    for (int k = 1; k <= 15; k++)
      therm[k] = position >= real'(k) - 8.0 + shift[k];
    over_pos = position > 9.0;
    over_neg = position < -9.0;
  end

  always @(negedge clk) begin
    therm <= '0;
    over_pos <= 1'b0;
    over_neg <= 1'b0;
  end

endmodule
