`timescale 1ps/1fs

// verilator lint_off ZERODLY
module threshold_tb;
  logic [5:0] trim_a = 6'd32, trim_b = 6'd32, h1 = 6'd0;
  logic       h1_sign = 0, cal_zero = 1, cal_a = 0, cal_b = 0;
  logic [6:0] band = 7'd70;
  logic       vi_enable = 0, pump_up = 0, pump_down = 0, preset = 1, pd = 0;
  logic [1:0] vi_gain = 2'd3, quad = 2'd0;
  logic [4:0] delay = 5'd3;
  logic       clk4, align;
  logic [31:0] bus;
  logic [1:0] gray;
  real        residual_a, residual_b, step;
  int         failures = 0;

  lane_model dut (.trim_a, .trim_b, .h1, .h1_sign, .cal_zero, .cal_a, .cal_b, .band, .vi_enable, .vi_gain,
                  .pump_up, .pump_down, .preset, .quad, .delay, .pd, .clk4, .bus, .gray, .align);

  // successive approximation on the decision, as the logic runs it
  task automatic search(input bit side_b, output logic [5:0] code);
    code = 0;
    for (int position = 5; position >= 0; position--) begin
      code[position] = 1;
      if (side_b) trim_b = code; else trim_a = code;
      #4000;
      if (dut.decided !== 1'b1) code[position] = 0;
    end
    if (side_b) trim_b = code; else trim_a = code;
    #4000;
  endtask

  task automatic judge(string name, real measured_v, real wanted_v);
    $display("%s: %0.4f mV, expected %0.4f mV", name, measured_v * 1e3, wanted_v * 1e3);
    if (measured_v - wanted_v > 1e-9 || wanted_v - measured_v > 1e-9) failures++;
  endtask

  initial begin
    logic [5:0] code;
    #2000;

    // offset calibration with h1 at code 0
    cal_a = 1;
    search(0, code);
    residual_a = dut.threshold_a_v;
    cal_a = 0;
    cal_b = 1;
    search(1, code);
    residual_b = dut.threshold_b_v;
    cal_b = 0;
    cal_zero = 0;
    $display("h1 zero %0.2f mV: trims %0d and %0d, residuals %0.3f and %0.3f mV", lane_params::h1_zero_v * 1e3,
             trim_a, trim_b, residual_a * 1e3, residual_b * 1e3);
    step = lane_params::trim_step_a_v + lane_params::latch_hysteresis_v;
    if (residual_a > step || residual_a < -step || residual_b > step || residual_b < -step) failures++;

    // after trim each threshold is sign times code times step, plus the residual
    h1 = 6'd10;
    #1000;
    judge("A, h1 +10", dut.threshold_a_v, residual_a + 10 * lane_params::h1_step_v);
    judge("B, h1 +10", dut.threshold_b_v, residual_b - 10 * lane_params::h1_step_v);
    h1_sign = 1;
    #1000;
    judge("A, h1 -10", dut.threshold_a_v, residual_a - 10 * lane_params::h1_step_v);
    judge("B, h1 -10", dut.threshold_b_v, residual_b + 10 * lane_params::h1_step_v);

    if (dut.assertion_failures != 0) failures++;
    if (failures != 0) $fatal(1, "threshold: fail");
    $display("threshold: pass");
    $finish;
  end
endmodule
