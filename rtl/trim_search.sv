module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] load_value,
  input  logic       positive,
  output logic [4:0] trim,
  output logic       done
);

  localparam logic [4:0] MIDDLE = 5'd16;

  logic       start_seen;
  logic       busy;
  logic       waited;
  logic [2:0] bit_index;

  // The trim moves on the falling edge, so the load has settled for the whole reset phase
  // before the next conversion. A trial set on one falling edge is converted at the next
  // rising edge and registered at the one after, so each bit takes two cycles.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim       <= MIDDLE;
      done       <= 1'b0;
      busy       <= 1'b0;
      start_seen <= 1'b0;
      waited     <= 1'b0;
      bit_index  <= 3'd4;
    end else begin
      start_seen <= start;

      if (load) begin
        trim <= load_value;
        busy <= 1'b0;
        done <= 1'b0;
      end else if (start && !start_seen) begin
        trim      <= MIDDLE;
        busy      <= 1'b1;
        done      <= 1'b0;
        waited    <= 1'b0;
        bit_index <= 3'd4;
      end else if (busy) begin
        waited <= !waited;
        if (waited) begin
          // a positive reading means line P is early, so its load is kept
          if (!positive)
            trim[bit_index] <= 1'b0;

          if (bit_index == 3'd0) begin
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            trim[bit_index - 3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
          end
        end
      end
    end
  end

endmodule
