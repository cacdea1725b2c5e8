// Receive lane logic
module lane_logic
  import lane_pkg::*;
(
  input  logic        wclk,
  input  logic        rst_n,

  input  logic [31:0] word,
  input  logic        dc_sense,
  input  logic        bias_ready,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [7:0]  dac_code,
  output logic        sense_sign,
  output logic [5:0]  sense_mag,
  output logic [3:0]  trim_sign,
  output logic [23:0] trim_mag,

  output logic [63:0] word64,
  output logic        word_valid,
  output logic        prbs_lock,
  output logic        cal_done,
  output logic        cal_fail
);

  logic        rst_n_sync;
  logic [31:0] word_q;
  logic        sense_sync;
  logic        bias_sync;

  logic        start;
  logic        loop_enable;
  logic        force_codes;
  logic        prbs_clear;
  logic        dac_write;
  logic        sense_write;
  logic [3:0]  trim_write;
  logic [7:0]  write_data;
  logic [7:0]  settle;
  logic [15:0] bias_wait;
  logic [23:0] timeout_bias;
  logic [23:0] timeout_sense;
  logic [23:0] timeout_slice;
  logic [23:0] timeout_dc;
  logic [6:0]  dead_band;

  logic        cal_start;
  logic        cal_abort;
  logic [2:0]  cal_unit;
  logic        cal_busy;
  logic        cal_end;
  logic        cal_end_stop;
  logic        cal_sign;
  logic [5:0]  cal_mag;

  logic        dc_run;
  logic        dc_clear;
  logic        dc_settled;
  logic        dac_low_stop;
  logic        dac_high_stop;

  logic [2:0]  state;
  logic [2:0]  unit;
  logic [1:0]  cause;
  logic        timed_out;
  logic [15:0] prbs_errors;
  logic [15:0] status;

  reset_sync u_reset_sync (
    .clk        (wclk),
    .rst_n      (rst_n),
    .rst_n_sync (rst_n_sync)
  );

  // Register the lane word
  always_ff @(posedge wclk or negedge rst_n_sync) begin
    if (!rst_n_sync) word_q <= '0;
    else             word_q <= word;
  end

  // Synchronise the analog flags
  // dc_sense evaluates while W is high, so its decision can change near the W edge. The DC loop
  // holds it at its threshold, where that is most likely.
  sync2 u_sense_sync (
    .clk        (wclk),
    .rst_n      (rst_n_sync),
    .level      (dc_sense),
    .level_sync (sense_sync)
  );

  sync2 u_bias_sync (
    .clk        (wclk),
    .rst_n      (rst_n_sync),
    .level      (bias_ready),
    .level_sync (bias_sync)
  );

  apb_regs u_regs (
    .clk           (wclk),
    .rst_n         (rst_n_sync),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .status        (status),
    .dac_code      (dac_code),
    .sense_code    ({sense_sign, sense_mag}),
    .trim0_code    ({trim_sign[0], trim_mag[5:0]}),
    .trim1_code    ({trim_sign[1], trim_mag[11:6]}),
    .trim2_code    ({trim_sign[2], trim_mag[17:12]}),
    .trim3_code    ({trim_sign[3], trim_mag[23:18]}),
    .prbs_errors   (prbs_errors),
    .start         (start),
    .loop_enable   (loop_enable),
    .force_codes   (force_codes),
    .prbs_clear    (prbs_clear),
    .dac_write     (dac_write),
    .sense_write   (sense_write),
    .trim_write    (trim_write),
    .write_data    (write_data),
    .settle        (settle),
    .bias_wait     (bias_wait),
    .timeout_bias  (timeout_bias),
    .timeout_sense (timeout_sense),
    .timeout_slice (timeout_slice),
    .timeout_dc    (timeout_dc),
    .dead_band     (dead_band)
  );

  sequencer u_sequencer (
    .clk           (wclk),
    .rst_n         (rst_n_sync),
    .start         (start),
    .force_codes   (force_codes),
    .loop_enable   (loop_enable),
    .bias_ready    (bias_sync),
    .bias_wait     (bias_wait),
    .timeout_bias  (timeout_bias),
    .timeout_sense (timeout_sense),
    .timeout_slice (timeout_slice),
    .timeout_dc    (timeout_dc),
    .cal_start     (cal_start),
    .cal_abort     (cal_abort),
    .cal_unit      (cal_unit),
    .cal_busy      (cal_busy),
    .cal_done      (cal_end),
    .cal_end_stop  (cal_end_stop),
    .cal_sign      (cal_sign),
    .cal_mag       (cal_mag),
    .dc_run        (dc_run),
    .dc_clear      (dc_clear),
    .dc_settled    (dc_settled),
    .sense_write   (sense_write),
    .trim_write    (trim_write),
    .write_data    (write_data[6:0]),
    .state         (state),
    .unit          (unit),
    .done          (cal_done),
    .fail          (cal_fail),
    .cause         (cause),
    .timed_out     (timed_out),
    .sense_sign    (sense_sign),
    .sense_mag     (sense_mag),
    .trim_sign     (trim_sign),
    .trim_mag      (trim_mag)
  );

  offset_cal u_offset_cal (
    .clk       (wclk),
    .rst_n     (rst_n_sync),
    .start     (cal_start),
    .abort     (cal_abort),
    .unit      (cal_unit),
    .settle    (settle),
    .word      (word_q),
    .sense     (sense_sync),
    .busy      (cal_busy),
    .done      (cal_end),
    .end_stop  (cal_end_stop),
    .code_sign (cal_sign),
    .code_mag  (cal_mag)
  );

  dc_loop u_dc_loop (
    .clk       (wclk),
    .rst_n     (rst_n_sync),
    .run       (dc_run),
    .clear     (dc_clear),
    .load      (dac_write),
    .load_code (write_data),
    .sense     (sense_sync),
    .dead_band (dead_band),
    .code      (dac_code),
    .settled   (dc_settled),
    .low_stop  (dac_low_stop),
    .high_stop (dac_high_stop)
  );

  prbs7_checker u_prbs (
    .clk    (wclk),
    .rst_n  (rst_n_sync),
    .word   (word_q),
    .clear  (prbs_clear),
    .lock   (prbs_lock),
    .errors (prbs_errors)
  );

  gearbox u_gearbox (
    .clk        (wclk),
    .rst_n      (rst_n_sync),
    .word       (word_q),
    .word64     (word64),
    .word_valid (word_valid)
  );

  // Pack the status for the bus
  assign status = {prbs_lock, dac_high_stop, dac_low_stop, timed_out, cause, cal_fail, cal_done,
                   1'b0, unit, 1'b0, state};

endmodule
