`timescale 1ps / 1ps

// Tester model for the transition searches. Several bisections share the conversions round
// robin. A level is applied on the falling edge before its conversion and the result is read
// from the code register one conversion later. A trim load lands on the rising edge that
// launches a conversion, so with +settle=1 every step takes two conversions under its own trim
// and only the second is measured. Without it, every search must use one trim code.
module level_search (
  input  logic [4:0]  din,
  output logic [19:0] dout
);

  localparam int MAX_SEARCHES = 4;
  localparam real UNIT_MV = 1.0 / 64.0;

  logic       clk;
  logic [3:0] code;
  logic       trim_load;
  logic [4:0] trim_value;
  logic signed [13:0] level;

  assign clk  = din[4];
  assign code = din[3:0];
  assign dout = {trim_load, trim_value, level};

  int  searches, steps, warmup, slots, settle;
  real low [MAX_SEARCHES];
  real high[MAX_SEARCHES];
  real low_start [MAX_SEARCHES];
  real high_start[MAX_SEARCHES];
  int  threshold[MAX_SEARCHES];
  int  trim_code[MAX_SEARCHES];
  logic [8*32-1:0] name[MAX_SEARCHES];
  int  taken[MAX_SEARCHES];
  localparam int MAX_CONVERSIONS = 256;

  real applied[MAX_CONVERSIONS];
  int  edge_count;
  bit  reported;

  function automatic real middle(int index);
    return UNIT_MV * $rtoi((low[index] + high[index]) / 2.0 / UNIT_MV);
  endfunction

  // the search that conversion n measures, or -1 for a warm-up, settling or idle conversion
  function automatic int search_of(int conversion);
    int k;
    if (conversion <= warmup)
      return -1;
    k = conversion - warmup - 1;
    if (settle)
      return k % 2 == 1 ? (k / 2) % searches : -1;
    return k % slots < searches ? k % slots : -1;
  endfunction

  function automatic int trim_of(int conversion);
    if (settle && conversion > warmup)
      return trim_code[((conversion - warmup - 1) / 2) % searches];
    return trim_code[0];
  endfunction

  initial begin
    string key;
    if (!$value$plusargs("searches=%d", searches)) searches = 1;
    if (!$value$plusargs("steps=%d", steps)) steps = 8;
    if (!$value$plusargs("warmup=%d", warmup)) warmup = 2;
    if (!$value$plusargs("settle=%d", settle)) settle = 0;
    if (searches < 1 || searches > MAX_SEARCHES) begin
      $display("level_search: %0d searches is out of range", searches);
      $fatal(1);
    end
    slots = searches < 2 ? 2 : searches;
    for (int i = 0; i < searches; i++) begin
      real bound;
      int number;
      logic [8*32-1:0] text;
      key = $sformatf("low%0d=%%f", i);
      if (!$value$plusargs(key, bound)) begin $display("level_search: no low%0d", i); $fatal(1); end
      low[i] = bound;
      key = $sformatf("high%0d=%%f", i);
      if (!$value$plusargs(key, bound)) begin $display("level_search: no high%0d", i); $fatal(1); end
      high[i] = bound;
      key = $sformatf("threshold%0d=%%d", i);
      if (!$value$plusargs(key, number)) begin $display("level_search: no threshold%0d", i); $fatal(1); end
      threshold[i] = number;
      key = $sformatf("trim%0d=%%d", i);
      trim_code[i] = $value$plusargs(key, number) ? number : 16;
      key = $sformatf("name%0d_%%s", i);
      if (!$value$plusargs(key, text)) begin $display("level_search: no name%0d", i); $fatal(1); end
      name[i] = text;
      low_start[i] = low[i];
      high_start[i] = high[i];
      taken[i] = 0;
    end
    for (int i = 1; i < searches; i++)
      if (!settle && trim_code[i] != trim_code[0]) begin
        $display("level_search: searches with other trim codes need +settle=1");
        $fatal(1);
      end
    edge_count = 0;
    reported = 0;
    trim_load = 1'b1;
    trim_value = 5'(trim_code[0]);
    level = 14'($rtoi(middle(0) / UNIT_MV));
  end

  always @(posedge clk)
    edge_count <= edge_count + 1;

  always @(negedge clk) begin
    int finished_conversion, next_conversion, index;

    // result of the conversion registered at the last rising edge
    finished_conversion = edge_count - 1;
    index = search_of(finished_conversion);
    if (index >= 0 && taken[index] < steps) begin
      if (int'(code) >= threshold[index])
        high[index] = applied[finished_conversion];
      else
        low[index] = applied[finished_conversion];
      taken[index] = taken[index] + 1;
    end

    // level for the next conversion, and the trim that its rising edge loads
    next_conversion = edge_count + 1;
    if (next_conversion >= MAX_CONVERSIONS) begin
      $display("level_search: more than %0d conversions", MAX_CONVERSIONS);
      $fatal(1);
    end
    index = search_of(next_conversion);
    if (index >= 0 && taken[index] < steps) begin
      applied[next_conversion] = middle(index);
      level <= 14'($rtoi(middle(index) / UNIT_MV));
    end
    trim_value <= 5'(trim_of(next_conversion));

    if (!reported) begin
      bit all_done;
      all_done = 1;
      for (int i = 0; i < searches; i++)
        if (taken[i] < steps) all_done = 0;
      if (all_done) begin
        reported = 1;
        for (int i = 0; i < searches; i++) begin
          real estimate, margin;
          estimate = (low[i] + high[i]) / 2.0;
          margin = 2.0 * (high_start[i] - low_start[i]) / (2.0 ** steps);
          if (estimate - low_start[i] < margin || high_start[i] - estimate < margin)
            $display("level_search: %0s is not bracketed by %.3f to %.3f mV", name[i], low_start[i], high_start[i]);
          else
            $display("%0s = %.4f", name[i], estimate);
        end
        $display("search_conversions = %0d", edge_count);
      end
    end
  end

endmodule
