// Two-flop synchroniser
module sync2 (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic level_sync
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta       <= 1'b0;
      level_sync <= 1'b0;
    end else begin
      meta       <= level;
      level_sync <= meta;
    end
  end

endmodule
