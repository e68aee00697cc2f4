`timescale 1ps/1fs

module band_search_test;

  localparam real TABLE_RATIO = 16479.0 / 16384.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        abort = 1'b0;
  logic [6:0]  band;
  logic        count_request;
  logic        count_done = 1'b0;
  logic [11:0] count = '0;
  logic [11:0] band_count;
  logic        done;
  logic        good;

  real         first_rate;
  real         ratio;
  int          counts;
  int          highest_tried;
  int          misses = 0;

  rx_band_search dut (.*);

  always #3200 clk = !clk;

  function automatic int distance(int count);
    return (count > 512) ? count - 512 : 512 - count;
  endfunction

  function automatic int ring_count(int code);
    return int'(first_rate * (ratio ** code));
  endfunction

  // a count answers 64 words after its request, as a 64-cycle ref_clk window would
  always @(posedge clk) begin
    count_done <= 1'b0;
    if (count_request) begin
      counts++;
      if (int'(band) > highest_tried) highest_tried = int'(band);
      repeat (64) @(posedge clk);
      count      <= 12'(ring_count(int'(band)));
      count_done <= 1'b1;
    end
  end

  task automatic run_case(input string name, input real first, input real step_ratio);
    int best;
    int bound_band;
    bit reachable;
    int cycles;
    first_rate = first;
    ratio = step_ratio;
    counts = 0;
    highest_tried = 0;

    // the answer from every band whose predicted count stays within the bound
    bound_band = 0;
    while (bound_band < 127 && first * (TABLE_RATIO ** (bound_band + 1)) <= 573.44) bound_band++;
    best = 0;
    reachable = 0;
    for (int b = 0; b <= bound_band; b++) begin
      if (ring_count(b) >= 512) reachable = 1;
      if (distance(ring_count(b)) < distance(ring_count(best))) best = b;
    end
    if (ring_count(0) > 512) reachable = 0;
    if (ring_count(0) == 512) reachable = 1;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < 2000) begin
      @(negedge clk);
      cycles++;
    end
    if (!done || good !== reachable || (reachable && int'(band) != best) || counts > 9
        || highest_tried > bound_band) begin
      $display("%-30s band %3d good %b counts %0d highest %3d, expected band %3d good %b bound %3d  MISS",
               name, band, good, counts, highest_tried, best, reachable, bound_band);
      misses++;
    end else begin
      $display("%-30s band %3d good %b count %4d after %0d counts, highest tried %3d of %3d",
               name, band, good, band_count, counts, highest_tried, bound_band);
    end
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #10000 rst_n = 1'b1;

    // ring tables of the four corners, band 0 and span
    run_case("tt", 358.9, 2.09 ** (1.0 / 127.0));
    run_case("slow", 272.9, 2.06 ** (1.0 / 127.0));
    run_case("fast", 478.2, 2.05 ** (1.0 / 127.0));
    run_case("cold", 299.0, 2.17 ** (1.0 / 127.0));
    run_case("steeper than the table", 300.0, 1.0075);
    run_case("flatter than the table", 300.0, 1.0045);
    run_case("band 0 on the target", 512.0, 1.0058);
    run_case("top band the nearest", 245.23, 2.09 ** (1.0 / 127.0));

    // band 0 too fast, and a ring that never reaches the target under the bound
    run_case("band 0 above the target", 520.0, 1.0058);
    run_case("target out of reach", 200.0, 1.0058);
    run_case("steep ring from a slow band 0", 250.0, 1.0070);

    $display("band_search_misses = %0d", misses);
    if (misses != 0) $fatal(1, "band search test failed");
    $finish;
  end

endmodule
