// 32 to 64 bit gearbox
module gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  output logic [63:0] word64,
  output logic        word_valid
);

  logic        second;
  logic [31:0] older;

  // Pair two words, the older in bits 31:0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      second     <= 1'b0;
      older      <= '0;
      word64     <= '0;
      word_valid <= 1'b0;
    end else begin
      second <= ~second;
      if (second) begin
        word64     <= {word, older};
        word_valid <= 1'b1;
      end else begin
        older      <= word;
        word_valid <= 1'b0;
      end
    end
  end

endmodule
