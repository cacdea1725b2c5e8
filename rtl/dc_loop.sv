// DC photocurrent loop
module dc_loop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       clear,
  input  logic       load,
  input  logic [7:0] load_code,
  input  logic       sense,
  input  logic [6:0] dead_band,
  output logic [7:0] code,
  output logic       settled,
  output logic       low_stop,
  output logic       high_stop
);

  localparam logic [8:0] HALF = 9'd128;

  logic [7:0] cycle;
  logic       stepped;
  logic       last_up;
  logic [8:0] ones;
  logic [8:0] ones_next;
  logic       too_many;
  logic       too_few;

  // Judge a window of 256 decisions against the dead band
  assign ones_next = ones + {8'd0, sense};
  assign too_many  = (ones_next > HALF + {2'b00, dead_band});
  assign too_few   = (ones_next + {2'b00, dead_band} < HALF);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= '0;
      settled   <= 1'b0;
      low_stop  <= 1'b0;
      high_stop <= 1'b0;
      cycle     <= '0;
      ones      <= '0;
      stepped   <= 1'b0;
      last_up   <= 1'b0;
    end else begin
      settled <= 1'b0;

      if (clear) begin
        code      <= '0;
        low_stop  <= 1'b0;
        high_stop <= 1'b0;
        cycle     <= '0;
        ones      <= '0;
        stepped   <= 1'b0;
      end else if (load) begin
        code      <= load_code;
        low_stop  <= 1'b0;
        high_stop <= 1'b0;
        cycle     <= '0;
        ones      <= '0;
      end else if (!run) begin
        cycle <= '0;
        ones  <= '0;
      end else if (cycle != 8'd255) begin
        cycle <= cycle + 8'd1;
        ones  <= ones_next;
      end else begin
        cycle <= '0;
        ones  <= '0;

        // Step one LSB toward 50% ones; an end stop is only flagged
        // A reversal or an end stop also counts as settled, because a quiet comparator in the
        // dark can swing from all zeros to all ones within one code and never land in the band.
        if (too_many) begin
          low_stop <= 1'b0;
          settled  <= (stepped && !last_up) || code == 8'd255;
          stepped  <= 1'b1;
          last_up  <= 1'b1;
          if (code == 8'd255) high_stop <= 1'b1;
          else code <= code + 8'd1;
        end else if (too_few) begin
          high_stop <= 1'b0;
          settled   <= (stepped && last_up) || code == 8'd0;
          stepped   <= 1'b1;
          last_up   <= 1'b0;
          if (code == 8'd0) low_stop <= 1'b1;
          else code <= code - 8'd1;
        end else begin
          settled   <= 1'b1;
          low_stop  <= 1'b0;
          high_stop <= 1'b0;
        end
      end
    end
  end

endmodule
