`timescale 1ps/1fs

// verilator lint_off ZERODLY
module pump_tb;
  logic [5:0] trim_a = 6'd32, trim_b = 6'd32, h1 = 6'd0;
  logic       h1_sign = 0, cal_zero = 0, cal_a = 0, cal_b = 0;
  logic [6:0] band = 7'd70;
  logic       vi_enable = 0, pump_up = 0, pump_down = 0, preset = 1, pd = 0;
  logic [1:0] vi_gain = 2'd3, quad = 2'd0;
  logic [4:0] delay = 5'd3;
  logic       clk4, align;
  logic [31:0] bus;
  logic [1:0] gray;
  real        before_hz, up_hz, down_hz, expected_hz;
  int         failures = 0;

  lane_model dut (.trim_a, .trim_b, .h1, .h1_sign, .cal_zero, .cal_a, .cal_b, .band, .vi_enable, .vi_gain,
                  .pump_up, .pump_down, .preset, .quad, .delay, .pd, .clk4, .bus, .gray, .align);

  // charge on both halves of the filter, read through K_VCO
  function automatic real moved_hz(real pump_ps);
    return lane_params::vco_gain_hz_per_v * 2.0 * lane_params::pump_current_a * pump_ps * 1e-12
           / (lane_params::filter_c1_f + lane_params::filter_c2_f);
  endfunction

  task automatic judge(string name, real measured_hz, real wanted_hz);
    $display("%s: %0.3f MHz, expected %0.3f MHz", name, measured_hz * 1e-6, wanted_hz * 1e-6);
    if (measured_hz - wanted_hz > 0.01 * (wanted_hz < 0 ? -wanted_hz : wanted_hz)
        || wanted_hz - measured_hz > 0.01 * (wanted_hz < 0 ? -wanted_hz : wanted_hz)) failures++;
  endtask

  initial begin
    #5000 preset = 0;
    #20000 before_hz = dut.ring_hz;

    pump_up = 1;
    #6400 pump_up = 0;
    #20000 up_hz = dut.ring_hz;

    // pumped while the ring is stopped, so the filter must follow the pump on its own
    pd = 1;
    #1000 pump_down = 1;
    #12800 pump_down = 0;
    #1000 pd = 0;
    #20000 down_hz = dut.ring_hz;

    expected_hz = moved_hz(6400.0);
    judge("pump up 6.4 ns", up_hz - before_hz, expected_hz);
    judge("pump down 12.8 ns, ring stopped", down_hz - up_hz, -2.0 * expected_hz);
    if (dut.assertion_failures != 0) failures++;
    if (failures != 0) $fatal(1, "pump: fail");
    $display("pump: pass");
    $finish;
  end
endmodule
