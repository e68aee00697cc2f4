`timescale 1ps/1fs

module rx_registers (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [5:0]         reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    // only the slip is held here, the other registers take the data in the sequencer
    input  logic [15:0]        reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               reg_write,
    output logic [15:0]        reg_rdata,
    // writes
    output logic               write_trim,
    output logic               write_h1,
    output logic               write_band,
    output logic               write_phase,
    output logic               clear7,
    output logic               clear31,
    output logic [5:0]         slip,
    // reads
    input  logic               locked,
    input  logic               trained,
    input  logic               failed,
    input  logic [3:0]         cause,
    input  logic [3:0]         state,
    input  logic               locked7,
    input  logic               locked31,
    input  logic               use_prbs31,
    input  logic [5:0]         trim_a,
    input  logic [5:0]         trim_b,
    input  logic [5:0]         h1,
    input  logic               h1_sign,
    input  logic [6:0]         band,
    input  logic [1:0]         vi_gain,
    input  logic [1:0]         quad,
    input  logic [4:0]         delay,
    input  logic [15:0]        errors7,
    input  logic [15:0]        errors31,
    input  logic [6:0]         delay_span,
    input  logic [6:0]         h1_span,
    input  logic signed [15:0] net_pump,
    input  logic [11:0]        band_count,
    input  logic [11:0]        pull_count
);

  import rx_pkg::*;

  assign write_trim  = reg_write && reg_addr == REG_TRIM;
  assign write_h1    = reg_write && reg_addr == REG_H1;
  assign write_band  = reg_write && reg_addr == REG_BAND;
  assign write_phase = reg_write && reg_addr == REG_PHASE;
  assign clear7      = reg_write && reg_addr == REG_ERRORS7;
  assign clear31     = reg_write && reg_addr == REG_ERRORS31;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) slip <= '0;
    else if (reg_write && reg_addr == REG_SLIP) slip <= reg_wdata[5:0];
  end

  always_comb begin
    case (reg_addr)
      REG_STATUS:     reg_rdata = {2'b0, use_prbs31, locked31, locked7, state, cause,
                                   failed, trained, locked};
      REG_TRIM:       reg_rdata = {2'b0, trim_b, 2'b0, trim_a};
      REG_H1:         reg_rdata = {7'b0, h1_sign, 2'b0, h1};
      REG_BAND:       reg_rdata = {6'b0, vi_gain, 1'b0, band};
      REG_PHASE:      reg_rdata = {6'b0, quad, 3'b0, delay};
      REG_SLIP:       reg_rdata = {10'b0, slip};
      REG_ERRORS7:    reg_rdata = errors7;
      REG_ERRORS31:   reg_rdata = errors31;
      REG_SPANS:      reg_rdata = {1'b0, h1_span, 1'b0, delay_span};
      REG_PUMP:       reg_rdata = net_pump;
      REG_BAND_COUNT: reg_rdata = {4'b0, band_count};
      REG_PULL_COUNT: reg_rdata = {4'b0, pull_count};
      default:        reg_rdata = '0;
    endcase
  end

endmodule
