`timescale 1ps/1fs

// verilator lint_off ZERODLY
module bank_tb;
  logic [5:0] trim_a = 6'd32, trim_b = 6'd32, h1 = 6'd0;
  logic       h1_sign = 0, cal_zero = 0, cal_a = 0, cal_b = 0;
  logic [6:0] band = 7'd70;
  logic       vi_enable = 0, pump_up = 0, pump_down = 0, preset = 1, pd = 1;
  logic [1:0] vi_gain = 2'd3, quad = 2'd0;
  logic [4:0] delay = 5'd3;
  logic       clk4, align;
  logic [31:0] bus;
  logic [1:0] gray;
  int         ticks = 0;
  int         first_rise = -1;
  int         rises = 0;
  int         rise_ticks [$];
  int         wrong_steps = 0;
  int         failures = 0;
  logic [1:0] last_gray = 2'b10;

  lane_model dut (.trim_a, .trim_b, .h1, .h1_sign, .cal_zero, .cal_a, .cal_b, .band, .vi_enable, .vi_gain,
                  .pump_up, .pump_down, .preset, .quad, .delay, .pd, .clk4, .bus, .gray, .align);

  always @(dut.tick) if (!pd) ticks++;

  // gray runs 00, 01, 11, 10; clk4 high in the first two
  always @(gray) begin
    if (!pd && gray != {last_gray[0], ~last_gray[1]}) wrong_steps++;
    last_gray = gray;
  end

  always @(posedge clk4) begin
    if (first_rise < 0) first_rise = ticks;
    rise_ticks.push_back(ticks);
    if (clk4 !== (gray == 2'b00 || gray == 2'b01)) wrong_steps++;
  end

  initial begin
    #2000 pd = 0;
    #100000;
    $display("first bit %0d: clk4 first rose on ring edge %0d, %0d rises, %0d wrong divider steps",
             lane_params::bank_first_bit, first_rise, rise_ticks.size(), wrong_steps);
    if (first_rise != lane_params::bank_first_bit + 1) failures++;
    for (int i = 1; i < rise_ticks.size(); i++) if (rise_ticks[i] - rise_ticks[i-1] != 32) failures++;
    if (rise_ticks.size() < 20 || wrong_steps != 0) failures++;

    // parked while pd is high
    pd = 1;
    #5000;
    $display("parked: clk4 %b, gray %b", clk4, gray);
    if (clk4 !== 1'b0 || gray !== 2'b10) failures++;

    if (dut.assertion_failures != 0) failures++;
    if (failures != 0) $fatal(1, "bank: fail");
    $display("bank: pass");
    $finish;
  end
endmodule
