`timescale 1ps/1fs

// verilator lint_off ZERODLY

module fixed_codes_tb;
  logic [5:0] trim_a = 6'd32, trim_b = 6'd32, h1 = 6'd3;
  logic       h1_sign = 0, cal_zero = 0, cal_a = 0, cal_b = 0;
  logic [6:0] band = 7'd70;
  logic       vi_enable = 0, pump_up = 0, pump_down = 0, preset = 1, pd = 0;
  logic [1:0] vi_gain = 2'd3, quad = 2'd0;
  logic [4:0] delay = 5'd3;
  logic       clk4, align;
  logic [31:0] bus;
  logic [1:0] gray;
  real        settle_ns = 400.0;
  real        check_ns = 2000.0;
  logic [6:0] recent = '0;
  int         bus_bits = 0;
  int         bus_errors = 0;

  lane_model dut (.trim_a, .trim_b, .h1, .h1_sign, .cal_zero, .cal_a, .cal_b, .band, .vi_enable, .vi_gain,
                  .pump_up, .pump_down, .preset, .quad, .delay, .pd, .clk4, .bus, .gray, .align);

  // bus[0] first in time, valid on the falling edge of clk4: x^7 + x^6 + 1 across words
  always @(negedge clk4) if (dut.check_word) begin
    for (int i = 0; i < 32; i++) begin
      if (bus_bits >= 7 && bus[i] !== (recent[5] ^ recent[6])) bus_errors++;
      recent = {recent[5:0], bus[i]};
      bus_bits++;
    end
  end

  initial begin
    void'($value$plusargs("settle_ns=%f", settle_ns));
    void'($value$plusargs("check_ns=%f", check_ns));

    // loop closed at the acquisition code, stepped down to the band's code
    #5000 preset = 0;
    vi_enable = 1;
    #((settle_ns / 2) * 1000) vi_gain = 2'd2;
    #((settle_ns / 2) * 1000 - 5000);
    $display("settled: ring %0.4f GHz, filter %0.2f mV, density %0.3f, sampling phase %0.3f UI",
             dut.ring_hz * 1e-9, dut.filter_v * 1e3, dut.density, dut.phase_ui);

    dut.check_word = 1;
    #(check_ns * 1000);
    dut.check_word = 0;
    $display("checked %0d bits, %0d errors, %0d assertion failures; %0d bus bits, %0d off the PRBS",
             dut.bits_checked, dut.bit_errors, dut.assertion_failures, bus_bits, bus_errors);
    if (dut.bits_checked < longint'(check_ns * 9.5) || dut.bit_errors != 0 || dut.assertion_failures != 0
        || bus_bits < int'(check_ns * 9.0) || bus_errors != 0)
      $fatal(1, "fixed_codes: fail");
    $display("fixed_codes: pass");
    $finish;
  end
endmodule
