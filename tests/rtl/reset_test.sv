`timescale 1ps/1fs

module reset_test;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        idle = 1'b0;
  logic        clk4 = 1'b1;
  logic [31:0] bus = '0;
  logic [1:0]  gray = '0;
  logic        align = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;

  logic [5:0]  trim_a;
  logic [5:0]  trim_b;
  logic [5:0]  h1;
  logic        h1_sign;
  logic        cal_zero;
  logic        cal_a;
  logic        cal_b;
  logic [6:0]  band;
  logic        vi_enable;
  logic [1:0]  vi_gain;
  logic        pump_up;
  logic        pump_down;
  logic        preset;
  logic [1:0]  quad;
  logic [4:0]  delay;
  logic        pd;
  logic [63:0] word;
  logic        word_clk;
  logic [15:0] reg_rdata;
  logic        locked;
  logic        trained;
  logic        train_fail;
  logic [3:0]  fail_cause;

  logic [199:0] outputs;
  int           unknown;
  int           worst;

  rx_logic dut (.*);

  always #3200 ref_clk = !ref_clk;

  assign outputs = {trim_a, trim_b, h1, h1_sign, cal_zero, cal_a, cal_b, band, vi_enable,
                    vi_gain, pump_up, pump_down, preset, quad, delay, pd, word, word_clk,
                    reg_rdata, locked, trained, train_fail, fail_cause};

  function automatic int count_unknown(logic [199:0] value);
    int count = 0;
    for (int i = 0; i < 200; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // the count itself against a known answer before it judges the logic
  initial begin
    logic [199:0] probe;
    probe = '0;
    probe[0] = 1'bx;
    probe[77] = 1'bz;
    probe[199] = 1'bx;
    if (count_unknown(probe) != 3) $fatal(1, "unknown-bit count gives %0d for 3", count_unknown(probe));
  end

  // outputs sampled in reset, after it, and after the watchdog has run out
  initial begin
    worst = 0;
    #1000 rst_n = 1'b0;
    repeat (4) @(negedge ref_clk);
    unknown = count_unknown(outputs);
    if (unknown > worst) worst = unknown;
    $display("in reset: %0d unknown output bits", unknown);

    rst_n = 1'b1;
    repeat (8) @(negedge ref_clk);
    unknown = count_unknown(outputs);
    if (unknown > worst) worst = unknown;
    $display("8 ref_clk cycles after reset: %0d unknown output bits", unknown);

    repeat (200) @(negedge ref_clk);
    for (int address = 0; address < 64; address++) begin
      reg_addr = 6'(address);
      #1;
      unknown = count_unknown(outputs);
      if (unknown > worst) worst = unknown;
    end
    reg_addr = '0;
    $display("208 ref_clk cycles after reset: train_fail %b, fail_cause %0d", train_fail, fail_cause);

    $display("reset_unknown_outputs = %0d", worst);
    if (worst != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
