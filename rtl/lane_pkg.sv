// Lane logic constants
package lane_pkg;

  // Code conventions
  // A slice trim with its sign high sinks from the slice's p node, so it lowers that slice's ones
  // density. The dc_sense trim with its sign high sinks from the inn side of the low-pass, so it
  // raises the dc_sense ones density. dc_sense decides one while the photocurrent less the DAC
  // current lies above its threshold. Every DAC code sinks 1 uA more from the signal input, so a
  // higher code lowers the dc_sense ones density.
  localparam logic SLICE_SIGN_LOWERS = 1'b1;
  localparam logic SENSE_SIGN_LOWERS = 1'b0;

  // Sequencer states
  localparam logic [2:0] ST_IDLE       = 3'd0;
  localparam logic [2:0] ST_BIAS_WAIT  = 3'd1;
  localparam logic [2:0] ST_SENSE_TRIM = 3'd2;
  localparam logic [2:0] ST_SLICE_TRIM = 3'd3;
  localparam logic [2:0] ST_DC_ACQUIRE = 3'd4;
  localparam logic [2:0] ST_DC_TRACK   = 3'd5;
  localparam logic [2:0] ST_FAIL       = 3'd6;

  // Units named by the status (0 to 3 are the slices)
  localparam logic [2:0] UNIT_SENSE = 3'd4;
  localparam logic [2:0] UNIT_BIAS  = 3'd5;
  localparam logic [2:0] UNIT_DC    = 3'd6;

  // Failure causes
  localparam logic [1:0] CAUSE_NONE     = 2'd0;
  localparam logic [1:0] CAUSE_END_STOP = 2'd1;
  localparam logic [1:0] CAUSE_TIMEOUT  = 2'd2;

  // Register addresses
  localparam logic [7:0] ADDR_CONTROL       = 8'h00;
  localparam logic [7:0] ADDR_STATUS        = 8'h04;
  localparam logic [7:0] ADDR_DAC           = 8'h08;
  localparam logic [7:0] ADDR_SENSE_TRIM    = 8'h0C;
  localparam logic [7:0] ADDR_TRIM0         = 8'h10;
  localparam logic [7:0] ADDR_TRIM1         = 8'h14;
  localparam logic [7:0] ADDR_TRIM2         = 8'h18;
  localparam logic [7:0] ADDR_TRIM3         = 8'h1C;
  localparam logic [7:0] ADDR_PRBS_ERRORS   = 8'h20;
  localparam logic [7:0] ADDR_SETTLE        = 8'h24;
  localparam logic [7:0] ADDR_BIAS_WAIT     = 8'h28;
  localparam logic [7:0] ADDR_TIMEOUT_BIAS  = 8'h2C;
  localparam logic [7:0] ADDR_TIMEOUT_SENSE = 8'h30;
  localparam logic [7:0] ADDR_TIMEOUT_SLICE = 8'h34;
  localparam logic [7:0] ADDR_TIMEOUT_DC    = 8'h38;
  localparam logic [7:0] ADDR_DEAD_BAND     = 8'h3C;

  // Register reset values
  localparam logic [7:0]  SETTLE_RESET        = 8'd32;
  localparam logic [15:0] BIAS_WAIT_RESET     = 16'd256;
  localparam logic [23:0] TIMEOUT_BIAS_RESET  = 24'd4096;
  localparam logic [23:0] TIMEOUT_SENSE_RESET = 24'd4096;
  localparam logic [23:0] TIMEOUT_SLICE_RESET = 24'd4096;
  localparam logic [23:0] TIMEOUT_DC_RESET    = 24'h020000;
  localparam logic [6:0]  DEAD_BAND_RESET     = 7'd4;

endpackage
