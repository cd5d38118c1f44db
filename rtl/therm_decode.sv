module therm_decode (
  input  logic [15:1] therm,
  input  logic        over_pos,
  input  logic        over_neg,
  output logic [3:0]  count
);

  logic [16:0] padded;
  logic [15:1] smooth;
  logic [3:0]  ones;

  // bit 0 reads as one and bit 16 as zero, so the end bits vote like their neighbours
  assign padded = {1'b0, therm, 1'b1};

  // bubble suppression, majority of three neighbours
  always_comb begin
    for (int i = 1; i <= 15; i++)
      smooth[i] = (padded[i-1] & padded[i]) | (padded[i] & padded[i+1]) | (padded[i-1] & padded[i+1]);
  end

  always_comb begin
    ones = 4'd0;
    for (int i = 1; i <= 15; i++)
      ones = ones + {3'd0, smooth[i]};
  end

  // over-range forcing
  assign count = over_pos ? 4'd15 : over_neg ? 4'd0 : ones;

endmodule
