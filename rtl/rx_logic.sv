`timescale 1ps/1fs

module rx_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        idle,
    input  logic        clk4,
    input  logic [31:0] bus,
    input  logic [1:0]  gray,
    input  logic        align,
    output logic [5:0]  trim_a,
    output logic [5:0]  trim_b,
    output logic [5:0]  h1,
    output logic        h1_sign,
    output logic        cal_zero,
    output logic        cal_a,
    output logic        cal_b,
    output logic [6:0]  band,
    output logic        vi_enable,
    output logic [1:0]  vi_gain,
    output logic        pump_up,
    output logic        pump_down,
    output logic        preset,
    output logic [1:0]  quad,
    output logic [4:0]  delay,
    output logic        pd,
    output logic [63:0] word,
    output logic        word_clk,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        trained,
    output logic        train_fail,
    output logic [3:0]  fail_cause
);

  import rx_pkg::*;

  assign trim_a = 6'd32;
  assign trim_b = 6'd32;
  assign h1 = '0;
  assign h1_sign = 1'b0;
  assign cal_zero = 1'b0;
  assign cal_a = 1'b0;
  assign cal_b = 1'b0;
  assign band = '0;
  assign vi_enable = 1'b0;
  assign vi_gain = 2'd3;
  assign pump_up = 1'b0;
  assign pump_down = 1'b0;
  assign preset = 1'b1;
  assign quad = '0;
  assign delay = '0;
  assign pd = 1'b0;
  assign word = '0;
  assign word_clk = 1'b0;
  assign reg_rdata = '0;
  assign locked = 1'b0;
  assign trained = 1'b0;
  assign train_fail = 1'b0;
  assign fail_cause = CAUSE_NONE;

endmodule
