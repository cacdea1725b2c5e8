// Bring-up sequencer
module sequencer
  import lane_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic        force_codes,
  input  logic        loop_enable,
  input  logic        bias_ready,
  input  logic [15:0] bias_wait,
  input  logic [23:0] timeout_bias,
  input  logic [23:0] timeout_sense,
  input  logic [23:0] timeout_slice,
  input  logic [23:0] timeout_dc,

  output logic        cal_start,
  output logic        cal_abort,
  output logic [2:0]  cal_unit,
  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic        cal_end_stop,
  input  logic        cal_sign,
  input  logic [5:0]  cal_mag,

  output logic        dc_run,
  output logic        dc_clear,
  input  logic        dc_settled,

  input  logic        sense_write,
  input  logic [3:0]  trim_write,
  input  logic [6:0]  write_data,

  output logic [2:0]  state,
  output logic [2:0]  unit,
  output logic        done,
  output logic        fail,
  output logic [1:0]  cause,
  output logic        timed_out,
  output logic        sense_sign,
  output logic [5:0]  sense_mag,
  output logic [3:0]  trim_sign,
  output logic [23:0] trim_mag
);

  logic [23:0] timer;
  logic        timer_carry;
  logic [1:0]  primed;
  logic [15:0] bias_count;
  logic        bias_carry;
  logic        bias_met;
  logic [23:0] limit;
  logic [23:0] limit_q;
  logic        upper_above;
  logic        upper_equal;
  logic        lower_reached;
  logic        expired;

  // Pick the time-out of the waiting state
  always_comb begin
    case (state)
      ST_BIAS_WAIT:  limit = timeout_bias;
      ST_SENSE_TRIM: limit = timeout_sense;
      ST_SLICE_TRIM: limit = timeout_slice;
      ST_DC_ACQUIRE: limit = timeout_dc;
      default:       limit = '1;
    endcase
  end

  // Compare the timer with its limit in two halves, a cycle behind
  // The compare still holds the previous state's limit for two cycles after an entry, so primed
  // masks it until then.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      limit_q       <= '1;
      upper_above   <= 1'b0;
      upper_equal   <= 1'b0;
      lower_reached <= 1'b0;
    end else begin
      limit_q       <= limit;
      upper_above   <= timer[23:12] > limit_q[23:12];
      upper_equal   <= timer[23:12] == limit_q[23:12];
      lower_reached <= timer[11:0] >= limit_q[11:0];
    end
  end

  // Count the high bias_ready samples in a row, and leave once bias_wait + 1 were high
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_count <= '0;
      bias_carry <= 1'b0;
      bias_met   <= 1'b0;
    end else if (state != ST_BIAS_WAIT || start || force_codes) begin
      bias_count <= '0;
      bias_carry <= 1'b0;
      bias_met   <= 1'b0;
    end else begin
      bias_met <= bias_ready && bias_count >= bias_wait;
      if (bias_ready) begin
        bias_count[7:0]  <= bias_count[7:0] + 8'd1;
        bias_count[15:8] <= bias_count[15:8] + {7'd0, bias_carry};
        bias_carry       <= (bias_count[7:0] == 8'hFE);
      end else begin
        bias_count <= '0;
        bias_carry <= 1'b0;
      end
    end
  end

  assign expired  = primed[1] && (upper_above || (upper_equal && lower_reached));
  assign cal_unit = unit;
  assign dc_run   = loop_enable && (state == ST_DC_ACQUIRE || state == ST_DC_TRACK);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= ST_IDLE;
      unit       <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
      cause      <= CAUSE_NONE;
      timed_out  <= 1'b0;
      {timer, timer_carry, primed} <= '0;
      cal_start  <= 1'b0;
      cal_abort  <= 1'b0;
      dc_clear   <= 1'b0;
      sense_sign <= 1'b0;
      sense_mag  <= '0;
      trim_sign  <= '0;
      trim_mag   <= '0;
    end else begin
      cal_start <= 1'b0;
      cal_abort <= 1'b0;
      dc_clear  <= 1'b0;

      // Count in two halves with a carry registered a cycle ahead
      primed       <= {primed[0], 1'b1};
      timer[11:0]  <= timer[11:0] + 12'd1;
      timer[23:12] <= timer[23:12] + {11'd0, timer_carry};
      timer_carry  <= (timer[11:0] == 12'hFFE);

      // Take code writes from the bus
      if (sense_write) begin
        sense_sign <= write_data[6];
        sense_mag  <= write_data[5:0];
      end
      for (int k = 0; k < 4; k++) begin
        if (trim_write[k]) begin
          trim_sign[k]         <= write_data[6];
          trim_mag[6 * k +: 6] <= write_data[5:0];
        end
      end

      if (force_codes) begin
        // Hold every code for the bus
        if (state != ST_IDLE) cal_abort <= 1'b1;
        state <= ST_IDLE;
      end else if (start) begin
        // Clear the codes and begin a bring-up
        state      <= ST_BIAS_WAIT;
        unit       <= UNIT_BIAS;
        done       <= 1'b0;
        fail       <= 1'b0;
        cause      <= CAUSE_NONE;
        timed_out  <= 1'b0;
        {timer, timer_carry, primed} <= '0;
        cal_abort  <= 1'b1;
        dc_clear   <= 1'b1;
        sense_sign <= 1'b0;
        sense_mag  <= '0;
        trim_sign  <= '0;
        trim_mag   <= '0;
      end else begin
        case (state)
          ST_BIAS_WAIT: begin
            if (bias_met) begin
              state     <= ST_SENSE_TRIM;
              unit      <= UNIT_SENSE;
              {timer, timer_carry, primed} <= '0;
              cal_start <= 1'b1;
            end else if (expired) begin
              state     <= ST_FAIL;
              fail      <= 1'b1;
              cause     <= CAUSE_TIMEOUT;
              timed_out <= 1'b1;
            end
          end

          ST_SENSE_TRIM: begin
            if (cal_busy || cal_done) begin
              sense_sign <= cal_sign;
              sense_mag  <= cal_mag;
            end
            if (cal_done && cal_end_stop) begin
              state <= ST_FAIL;
              fail  <= 1'b1;
              cause <= CAUSE_END_STOP;
            end else if (cal_done) begin
              state     <= ST_SLICE_TRIM;
              unit      <= 3'd0;
              {timer, timer_carry, primed} <= '0;
              cal_start <= 1'b1;
            end else if (expired) begin
              state     <= ST_FAIL;
              fail      <= 1'b1;
              cause     <= CAUSE_TIMEOUT;
              timed_out <= 1'b1;
              cal_abort <= 1'b1;
            end
          end

          ST_SLICE_TRIM: begin
            if (cal_busy || cal_done) begin
              trim_sign[unit[1:0]]         <= cal_sign;
              trim_mag[6 * unit[1:0] +: 6] <= cal_mag;
            end
            if (cal_done && cal_end_stop) begin
              state <= ST_FAIL;
              fail  <= 1'b1;
              cause <= CAUSE_END_STOP;
            end else if (cal_done && unit == 3'd3) begin
              state  <= ST_DC_ACQUIRE;
              unit   <= UNIT_DC;
              {timer, timer_carry, primed} <= '0;
            end else if (cal_done) begin
              unit      <= unit + 3'd1;
              {timer, timer_carry, primed} <= '0;
              cal_start <= 1'b1;
            end else if (expired) begin
              state     <= ST_FAIL;
              fail      <= 1'b1;
              cause     <= CAUSE_TIMEOUT;
              timed_out <= 1'b1;
              cal_abort <= 1'b1;
            end
          end

          ST_DC_ACQUIRE: begin
            // An acquisition time-out is flagged and tracking goes on
            if (!loop_enable || dc_settled) begin
              state <= ST_DC_TRACK;
              done  <= 1'b1;
            end else if (expired) begin
              state     <= ST_DC_TRACK;
              done      <= 1'b1;
              timed_out <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
