// Offset calibration
module offset_cal
  import lane_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [2:0]  unit,
  input  logic [7:0]  settle,
  input  logic [31:0] word,
  input  logic        sense,
  output logic        busy,
  output logic        done,
  output logic        end_stop,
  output logic        code_sign,
  output logic [5:0]  code_mag
);

  // Every trial is judged on exactly 256 samples. The first trial, at magnitude 0, picks the sign
  // that lowers the density if more than 128 of them are ones and the other sign if not. Each
  // magnitude bit, MSB first, is then kept while the count stays on the same side of 128 as at
  // magnitude 0. The offset bench replays this rule, so keep both in step.
  localparam logic [8:0] WINDOW = 9'd256;
  localparam logic [8:0] HALF   = 9'd128;

  logic [2:0] unit_q;
  logic       counting;
  logic       sign_trial;
  logic [5:0] trial_bit;
  logic       above_first;
  logic [7:0] timer;
  logic [8:0] samples;
  logic [8:0] ones;

  logic       is_sense;
  logic [1:0] slice;
  logic [3:0] hits;
  logic [8:0] samples_next;
  logic [8:0] ones_next;
  logic       above;
  logic       keep;
  logic [5:0] mag_kept;
  logic [5:0] trial_next;

  // Count the unit's ones this cycle
  assign is_sense = (unit_q == UNIT_SENSE);
  assign slice    = unit_q[1:0];

  always_comb begin
    hits = '0;
    if (is_sense) begin
      hits = {3'b000, sense};
    end else begin
      for (int p = 0; p < 8; p++) begin
        hits = hits + {3'b000, word[4 * p + int'(slice)]};
      end
    end
  end

  assign samples_next = samples + (is_sense ? 9'd1 : 9'd8);
  assign ones_next    = ones + {5'b00000, hits};

  // Judge a finished window
  assign above      = (ones_next > HALF);
  assign keep       = (above == above_first);
  assign mag_kept   = keep ? code_mag : (code_mag & ~trial_bit);
  assign trial_next = trial_bit >> 1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      unit_q      <= '0;
      busy        <= 1'b0;
      done        <= 1'b0;
      end_stop    <= 1'b0;
      code_sign   <= 1'b0;
      code_mag    <= '0;
      counting    <= 1'b0;
      sign_trial  <= 1'b0;
      trial_bit   <= '0;
      above_first <= 1'b0;
      timer       <= '0;
      samples     <= '0;
      ones        <= '0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        busy     <= 1'b0;
        counting <= 1'b0;
      end else if (start) begin
        unit_q     <= unit;
        busy       <= 1'b1;
        end_stop   <= 1'b0;
        code_sign  <= 1'b0;
        code_mag   <= '0;
        counting   <= 1'b0;
        sign_trial <= 1'b1;
        trial_bit  <= 6'b100000;
        timer      <= '0;
      end else if (busy && !counting) begin
        // Wait for the trial code to settle
        if (timer == settle) begin
          counting <= 1'b1;
          samples  <= '0;
          ones     <= '0;
        end else begin
          timer <= timer + 8'd1;
        end
      end else if (busy) begin
        if (samples_next != WINDOW) begin
          samples <= samples_next;
          ones    <= ones_next;
        end else begin
          counting <= 1'b0;
          timer    <= '0;

          if (sign_trial) begin
            // Choose the sign from magnitude 0
            sign_trial  <= 1'b0;
            above_first <= above;
            code_sign   <= above ? (is_sense ? SENSE_SIGN_LOWERS : SLICE_SIGN_LOWERS)
                                 : (is_sense ? ~SENSE_SIGN_LOWERS : ~SLICE_SIGN_LOWERS);
            code_mag    <= trial_bit;
          end else begin
            // Keep or drop the bit on trial, then try the next
            code_mag  <= mag_kept | trial_next;
            trial_bit <= trial_next;
            if (trial_next == '0) begin
              busy     <= 1'b0;
              done     <= 1'b1;
              end_stop <= (mag_kept == 6'd63);
            end
          end
        end
      end
    end
  end

endmodule
