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

  logic [7:0] cycle;
  logic [8:0] ones;
  logic [8:0] total;
  logic       judging;
  logic       stepping;
  logic       too_many;
  logic       too_few;
  logic       stepped;
  logic       last_up;
  logic [8:0] total_low;

  // Judge a window of 256 decisions against the dead band, a cycle after it ends
  assign total_low = total + {2'b00, dead_band};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= '0;
      settled   <= 1'b0;
      low_stop  <= 1'b0;
      high_stop <= 1'b0;
      cycle     <= '0;
      ones      <= '0;
      total     <= '0;
      judging   <= 1'b0;
      stepping  <= 1'b0;
      too_many  <= 1'b0;
      too_few   <= 1'b0;
      stepped   <= 1'b0;
      last_up   <= 1'b0;
    end else begin
      settled  <= 1'b0;
      too_many <= total > {2'b01, dead_band};
      too_few  <= total_low < 9'd128;

      // A load starts afresh, so that its first step is never taken for a reversal
      if (clear || load) begin
        code      <= clear ? 8'd0 : load_code;
        low_stop  <= 1'b0;
        high_stop <= 1'b0;
        cycle     <= '0;
        ones      <= '0;
        judging   <= 1'b0;
        stepping  <= 1'b0;
        stepped   <= 1'b0;
        last_up   <= 1'b0;
      end else if (!run) begin
        cycle    <= '0;
        ones     <= '0;
        judging  <= 1'b0;
        stepping <= 1'b0;
      end else begin
        // Count the window
        cycle    <= cycle + 8'd1;
        judging  <= (cycle == 8'd255);
        stepping <= judging;
        if (cycle == 8'd255) begin
          total <= ones + {8'd0, sense};
          ones  <= '0;
        end else begin
          ones <= ones + {8'd0, sense};
        end

        // Step one LSB toward 50% ones; an end stop is only flagged
        // A reversal or an end stop also counts as settled, because a quiet comparator in the
        // dark can swing from all zeros to all ones within one code and never land in the band.
        if (stepping) begin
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
  end

endmodule
