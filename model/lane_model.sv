`timescale 1ps/1fs

module lane_model #(parameter string PARAMS = "") (
    input  logic [5:0]  trim_a, input logic [5:0] trim_b, input logic [5:0] h1, input logic h1_sign,
    input  logic        cal_zero, input logic cal_a, input logic cal_b,
    input  logic [6:0]  band, input logic vi_enable, input logic [1:0] vi_gain,
    input  logic        pump_up, input logic pump_down, input logic preset,
    input  logic [1:0]  quad, input logic [4:0] delay, input logic pd,
    output logic        clk4, output logic [31:0] bus, output logic [1:0] gray, output logic align
);
  import lane_params::*;

  real    ring_hz = 0.0;
  real    filter_v = 0.0;
  integer assertion_failures = 0;
  logic   sent = 0;
  logic   decided = 0;
  logic   check_word = 0;

  initial begin
    string path;
    path = PARAMS;
    if (path == "" && !$value$plusargs("params=%s", path))
      $fatal(1, "lane_model: no parameter file (PARAMS or +params=FILE)");
    load(path);
  end

  assign clk4 = 1'b0;
  assign bus = '0;
  assign gray = 2'b00;
  assign align = 1'b0;

endmodule
