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
  localparam logic [1:0] SETTLING = 2'd0;
  localparam logic [1:0] PRIMING  = 2'd1;
  localparam logic [1:0] COUNTING = 2'd2;
  localparam logic [1:0] JUDGING  = 2'd3;

  logic [1:0] slice_q;
  logic       is_sense;
  logic [1:0] phase;
  logic       sign_trial;
  logic [5:0] trial_bit;
  logic       above_first;
  logic [7:0] timer;
  logic [7:0] cycle;
  logic       primed;
  logic [7:0] picked;
  logic [3:0] hits;
  logic [8:0] ones;

  logic [7:0] picked_next;
  logic [3:0] hits_next;
  logic       last_cycle;
  logic       above;
  logic       keep;
  logic [5:0] mag_kept;
  logic [5:0] trial_next;

  // Pick the unit's samples, then count their ones, two cycles ahead of the window
  always_comb begin
    picked_next = {7'd0, sense};
    if (!is_sense) begin
      for (int p = 0; p < 8; p++) picked_next[p] = word[4 * p + int'(slice_q)];
    end
    hits_next = '0;
    for (int p = 0; p < 8; p++) hits_next = hits_next + {3'b000, picked[p]};
  end

  // A slice gives 8 samples a cycle and dc_sense one
  assign last_cycle = is_sense ? (cycle == 8'd255) : (cycle[4:0] == 5'd31);

  // Judge a finished window
  assign above      = ones[8] || (ones[7] && ones[6:0] != '0);
  assign keep       = (above == above_first);
  assign mag_kept   = keep ? code_mag : (code_mag & ~trial_bit);
  assign trial_next = trial_bit >> 1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slice_q     <= '0;
      is_sense    <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      end_stop    <= 1'b0;
      code_sign   <= 1'b0;
      code_mag    <= '0;
      phase       <= SETTLING;
      sign_trial  <= 1'b0;
      trial_bit   <= '0;
      above_first <= 1'b0;
      timer       <= '0;
      cycle       <= '0;
      primed      <= 1'b0;
      picked      <= '0;
      hits        <= '0;
      ones        <= '0;
    end else begin
      done   <= 1'b0;
      picked <= picked_next;
      hits   <= hits_next;

      if (abort) begin
        busy   <= 1'b0;
        phase  <= SETTLING;
        primed <= 1'b0;
      end else if (start) begin
        slice_q    <= unit[1:0];
        is_sense   <= (unit == UNIT_SENSE);
        busy       <= 1'b1;
        end_stop   <= 1'b0;
        code_sign  <= 1'b0;
        code_mag   <= '0;
        phase      <= SETTLING;
        primed     <= 1'b0;
        sign_trial <= 1'b1;
        trial_bit  <= 6'b100000;
        timer      <= settle;
      end else if (busy) begin
        case (phase)
          SETTLING: begin
            // Wait for the trial code to settle
            if (timer == '0) phase <= PRIMING;
            else             timer <= timer - 8'd1;
          end

          PRIMING: begin
            // Start the window on the samples that hits holds a cycle later
            primed <= !primed;
            if (primed) phase <= COUNTING;
            cycle <= '0;
            ones  <= '0;
          end

          COUNTING: begin
            ones  <= ones + {5'b00000, hits};
            cycle <= cycle + 8'd1;
            if (last_cycle) phase <= JUDGING;
          end

          default: begin
            phase <= SETTLING;
            timer <= settle;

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
        endcase
      end
    end
  end

endmodule
