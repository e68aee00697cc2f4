`timescale 1ps/1fs

module offset_cal_test;

  localparam int LSB_UV = 2000;
  localparam int NOISE_UV = 1000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        abort = 1'b0;
  logic [63:0] word = '0;
  logic [5:0]  code;
  logic        done;
  logic        good;

  int          offset_uv;
  int          seed = 7;
  int          misses = 0;
  logic [5:0]  applied [2];

  rx_offset_cal dut (.*);

  always #3200 clk = !clk;

  // latch with its offset under a zero input: each bit is the sign of noise against
  // the threshold, which the trim code moves up by one LSB a code; the bits reach the
  // search three words after their code, as the bus and the 1:2 bring them
  always @(posedge clk) begin
    int threshold_uv;
    applied[1] <= applied[0];
    applied[0] <= code;
    threshold_uv = offset_uv + (int'(applied[1]) - 32) * LSB_UV;
    for (int i = 0; i < 64; i++) word[i] <= $dist_normal(seed, 0, NOISE_UV) > threshold_uv;
  end

  task automatic run_case(input string name, input int offset, input bit expect_good,
                          input int expect_code);
    int cycles;
    offset_uv = offset;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < 400) begin
      @(negedge clk);
      cycles++;
    end
    if (!done) begin
      $display("%-28s offset %7d uV: no done within 400 words  MISS", name, offset);
      misses++;
    end else if (good !== expect_good || (expect_good && code !== 6'(expect_code))
                 || (!expect_good && code !== 6'd32)) begin
      $display("%-28s offset %7d uV: good %b code %0d after %0d words, expected good %b code %0d  MISS",
               name, offset, good, code, cycles, expect_good, expect_good ? expect_code : 32);
      misses++;
    end else begin
      $display("%-28s offset %7d uV: good %b code %0d after %0d words", name, offset, good, code,
               cycles);
    end
  endtask

  initial begin
    applied = '{6'd32, 6'd32};
    offset_uv = 0;
    #1000 rst_n = 1'b0;
    #10000 rst_n = 1'b1;

    // the nearest code to offset / LSB below 32, both signs
    run_case("positive offset", 10700, 1'b1, 27);
    run_case("negative offset", -20300, 1'b1, 42);
    run_case("on a code, positive", 8000, 1'b1, 28);
    run_case("on a code, negative", -8000, 1'b1, 36);
    run_case("near the low end", 62300, 1'b1, 1);
    run_case("near the high end", -61700, 1'b1, 63);

    // beyond the DAC's reach the decision never flips
    run_case("beyond reach, positive", 80000, 1'b0, 32);
    run_case("beyond reach, negative", -80000, 1'b0, 32);
    run_case("just beyond the high end", -63900, 1'b0, 32);

    $display("offset_cal_misses = %0d", misses);
    if (misses != 0) $fatal(1, "offset calibration test failed");
    $finish;
  end

endmodule
