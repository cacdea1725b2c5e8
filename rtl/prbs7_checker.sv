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
  localparam int LOSS_LIMIT = 8;

  logic [6:0]  previous;
  logic [6:0]  state;
  logic [5:0]  recent [3];

  logic [38:0] history;
  logic [31:0] suspect;
  logic [31:0] expected;
  logic [6:0]  state_next;
  logic [38:0] generated;
  logic [5:0]  mismatches;
  logic [7:0]  window_errors;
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

  // Count mismatches against the generator
  always_comb begin
    mismatches = '0;
    for (int b = 0; b < 32; b++) begin
      mismatches = mismatches + {5'd0, word[b] ^ expected[b]};
    end
  end

  assign window_errors = {2'b00, mismatches} + {2'b00, recent[0]} + {2'b00, recent[1]}
                       + {2'b00, recent[2]};
  assign errors_sum    = {1'b0, errors} + {11'd0, mismatches};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      state    <= '0;
      lock     <= 1'b0;
      errors   <= '0;
      for (int i = 0; i < 3; i++) recent[i] <= '0;
    end else begin
      previous <= word[31:25];

      if (!lock) begin
        // Lock on 32 clean bits that end a word
        if (suspect == '0) begin
          lock  <= 1'b1;
          state <= word[31:25];
          for (int i = 0; i < 3; i++) recent[i] <= '0;
        end
      end else begin
        // Drop lock on 8 errors in the last 128 bits
        state     <= state_next;
        recent[0] <= mismatches;
        recent[1] <= recent[0];
        recent[2] <= recent[1];
        if (window_errors >= 8'(LOSS_LIMIT)) lock <= 1'b0;
      end

      if (clear) errors <= '0;
      else if (lock) errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
    end
  end

endmodule
