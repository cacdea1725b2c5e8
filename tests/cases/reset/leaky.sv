// Reset test case with one register left out of the reset
module leaky (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic [3:0] d,
  output logic [3:0] kept,
  output logic [7:0] lost
);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) kept <= '0;
    else kept <= kept;
  end

  always_ff @(posedge wclk) begin
    lost <= {d, d};
  end

endmodule
