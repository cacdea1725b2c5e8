// APB3 register block
module apb_regs
  import lane_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic [15:0] status,
  input  logic [7:0]  dac_code,
  input  logic [6:0]  sense_code,
  input  logic [6:0]  trim0_code,
  input  logic [6:0]  trim1_code,
  input  logic [6:0]  trim2_code,
  input  logic [6:0]  trim3_code,
  input  logic [15:0] prbs_errors,

  output logic        start,
  output logic        loop_enable,
  output logic        force_codes,
  output logic        prbs_clear,
  output logic        dac_write,
  output logic        sense_write,
  output logic [3:0]  trim_write,
  output logic [7:0]  write_data,
  output logic [7:0]  settle,
  output logic [15:0] bias_wait,
  output logic [23:0] timeout_bias,
  output logic [23:0] timeout_sense,
  output logic [23:0] timeout_slice,
  output logic [23:0] timeout_dc,
  output logic [6:0]  dead_band
);

  logic        setup;
  logic        access_write;
  logic [31:0] read_value;
  logic        mapped;
  logic        writable;
  logic        unused_bits;

  // The widest register holds 24 bits
  assign unused_bits = ^pwdata[31:24];

  assign pready       = 1'b1;
  assign setup        = psel && !penable;
  assign access_write = psel && penable && pwrite;

  // Decode the address
  always_comb begin
    read_value = '0;
    mapped     = 1'b1;
    writable   = 1'b1;
    case (paddr)
      ADDR_CONTROL:       read_value = {29'd0, force_codes, loop_enable, 1'b0};
      ADDR_STATUS: begin
        read_value = {16'd0, status};
        writable   = 1'b0;
      end
      ADDR_DAC:           read_value = {24'd0, dac_code};
      ADDR_SENSE_TRIM:    read_value = {25'd0, sense_code};
      ADDR_TRIM0:         read_value = {25'd0, trim0_code};
      ADDR_TRIM1:         read_value = {25'd0, trim1_code};
      ADDR_TRIM2:         read_value = {25'd0, trim2_code};
      ADDR_TRIM3:         read_value = {25'd0, trim3_code};
      ADDR_PRBS_ERRORS:   read_value = {16'd0, prbs_errors};
      ADDR_SETTLE:        read_value = {24'd0, settle};
      ADDR_BIAS_WAIT:     read_value = {16'd0, bias_wait};
      ADDR_TIMEOUT_BIAS:  read_value = {8'd0, timeout_bias};
      ADDR_TIMEOUT_SENSE: read_value = {8'd0, timeout_sense};
      ADDR_TIMEOUT_SLICE: read_value = {8'd0, timeout_slice};
      ADDR_TIMEOUT_DC:    read_value = {8'd0, timeout_dc};
      ADDR_DEAD_BAND:     read_value = {25'd0, dead_band};
      default: begin
        mapped   = 1'b0;
        writable = 1'b0;
      end
    endcase
  end

  // Answer in the access phase from a register loaded in the setup phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      prdata  <= pwrite ? 32'd0 : read_value;
      pslverr <= pwrite ? !writable : !mapped;
    end
  end

  // Pass writes of codes and commands on in the access phase, so they land on its edge
  assign write_data  = pwdata[7:0];
  // A write that sets force_codes drops its start, because force takes effect one edge later
  assign start       = access_write && paddr == ADDR_CONTROL && pwdata[0] && !pwdata[2];
  assign prbs_clear  = access_write
                     && ((paddr == ADDR_CONTROL && pwdata[3]) || paddr == ADDR_PRBS_ERRORS);
  assign dac_write   = access_write && paddr == ADDR_DAC;
  assign sense_write = access_write && paddr == ADDR_SENSE_TRIM;
  assign trim_write  = {4{access_write}} & {paddr == ADDR_TRIM3, paddr == ADDR_TRIM2,
                                             paddr == ADDR_TRIM1, paddr == ADDR_TRIM0};

  // Write the configuration registers in the access phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loop_enable   <= 1'b0;
      force_codes   <= 1'b0;
      settle        <= SETTLE_RESET;
      bias_wait     <= BIAS_WAIT_RESET;
      timeout_bias  <= TIMEOUT_BIAS_RESET;
      timeout_sense <= TIMEOUT_SENSE_RESET;
      timeout_slice <= TIMEOUT_SLICE_RESET;
      timeout_dc    <= TIMEOUT_DC_RESET;
      dead_band     <= DEAD_BAND_RESET;
    end else if (access_write) begin
      case (paddr)
        ADDR_CONTROL: begin
          loop_enable <= pwdata[1];
          force_codes <= pwdata[2];
        end
        ADDR_SETTLE:        settle        <= pwdata[7:0];
        ADDR_BIAS_WAIT:     bias_wait     <= pwdata[15:0];
        ADDR_TIMEOUT_BIAS:  timeout_bias  <= pwdata[23:0];
        ADDR_TIMEOUT_SENSE: timeout_sense <= pwdata[23:0];
        ADDR_TIMEOUT_SLICE: timeout_slice <= pwdata[23:0];
        ADDR_TIMEOUT_DC:    timeout_dc    <= pwdata[23:0];
        ADDR_DEAD_BAND:     dead_band     <= pwdata[6:0];
        default: ;
      endcase
    end
  end

endmodule
