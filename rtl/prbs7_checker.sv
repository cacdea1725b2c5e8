// PRBS7 checker
module prbs7_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        clear,
  output logic        lock,
  output logic [15:0] errors
);

  // Bit b of the word is stream bit n, bit 0 the oldest, and PRBS7 holds b[n] = b[n-6] ^ b[n-7]
  localparam logic [7:0] LOSS_LIMIT = 8'd8;

  logic [6:0]  previous;
  logic [31:0] word_d;
  logic        clean;
  logic [6:0]  state;
  logic [31:0] miss;
  logic        miss_valid;
  logic [3:0]  part [4];
  logic        part_valid;
  logic [5:0]  count;
  logic        count_valid;
  logic [5:0]  count_last;
  logic [6:0]  pair;
  logic [6:0]  pair_delay [2];
  logic        loss;

  logic [38:0] history;
  logic [31:0] suspect;
  logic [31:0] expected;
  logic [6:0]  state_next;
  logic [38:0] generated;
  logic        drained;
  logic [3:0]  part_next [4];
  logic [7:0]  block_errors;
  logic [16:0] errors_sum;

  // Predict every bit from the stream itself
  // A run of seven zeros never occurs in PRBS7 but satisfies the recursion, so it is a fault too
  // and a dead stream can never lock.
  assign history = {word, previous};

  always_comb begin
    for (int b = 0; b < 32; b++) begin
      suspect[b] = (history[b + 7] ^ history[b + 1] ^ history[b]) | ~|history[b + 1 +: 7];
    end
  end

  // Run the checker's own generator, in stream order like the word
  assign generated[6:0] = state;
  for (genvar b = 0; b < 32; b++) begin : g_generator
    assign generated[b + 7] = generated[b + 1] ^ generated[b];
  end
  assign expected   = generated[38:7];
  assign state_next = generated[38:32];

  // Count each word's mismatches in four bytes, then in one sum
  always_comb begin
    for (int g = 0; g < 4; g++) begin
      part_next[g] = '0;
      for (int b = 0; b < 8; b++) begin
        part_next[g] = part_next[g] + {3'd0, miss[8 * g + b]};
      end
    end
  end

  // Hunt again only once every word compared in the last lock has been counted
  assign drained      = !miss_valid && !part_valid && !count_valid;
  assign block_errors = {1'b0, pair} + {1'b0, pair_delay[1]};
  assign errors_sum   = {1'b0, errors} + {11'd0, count};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous    <= '0;
      word_d      <= '0;
      clean       <= 1'b0;
      state       <= '0;
      lock        <= 1'b0;
      miss        <= '0;
      miss_valid  <= 1'b0;
      part_valid  <= 1'b0;
      count       <= '0;
      count_valid <= 1'b0;
      count_last  <= '0;
      pair        <= '0;
      loss        <= 1'b0;
      errors      <= '0;
      for (int g = 0; g < 4; g++) part[g] <= '0;
      for (int i = 0; i < 2; i++) pair_delay[i] <= '0;
    end else begin
      previous <= word[31:25];
      word_d   <= word;
      clean    <= (suspect == '0);

      // Compare with the generator while locked
      miss       <= lock ? (word_d ^ expected) : '0;
      miss_valid <= lock;
      if (lock) state <= state_next;

      // Count the mismatches over two cycles
      for (int g = 0; g < 4; g++) part[g] <= part_next[g];
      part_valid  <= miss_valid;
      count       <= {2'b00, part[0]} + {2'b00, part[1]} + {2'b00, part[2]} + {2'b00, part[3]};
      count_valid <= part_valid;

      // Sum the last four words as two pairs
      count_last    <= count;
      pair          <= {1'b0, count} + {1'b0, count_last};
      pair_delay[0] <= pair;
      pair_delay[1] <= pair_delay[0];
      loss          <= (block_errors >= LOSS_LIMIT);

      if (!lock) begin
        // Lock on 32 clean bits that end a word, with the block sums cleared
        if (clean && drained) begin
          lock          <= 1'b1;
          state         <= word_d[31:25];
          count_last    <= '0;
          pair          <= '0;
          pair_delay[0] <= '0;
          pair_delay[1] <= '0;
          loss          <= 1'b0;
        end
      end else if (loss) begin
        // Drop lock on 8 errors in four consecutive words
        lock <= 1'b0;
      end

      if (clear) errors <= '0;
      else if (count_valid) errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
    end
  end

endmodule
