`timescale 1ps/1fs

module band_count_test;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        ring8 = 1'b0;
  logic        clk4 = 1'b1;
  logic [1:0]  gray = '0;
  logic [1:0]  state = '0;
  logic        running = 1'b0;
  real         ring8_period_ps = 800.0;
  real         ref_period_ps = 6400.0;
  real         gray_delay_ps = 30.0;
  real         clk4_delay_ps = 45.0;

  logic [11:0] cycles;
  logic        request = 1'b0;
  logic [1:0]  command = '0;
  logic        long_window = 1'b0;
  logic [7:0]  pulse_length = '0;
  logic        pulse_up = 1'b0;
  logic        acknowledge;
  logic [11:0] count;
  logic        abort = 1'b0;
  logic        replay = 1'b0;
  logic        replay_busy;
  logic        pump_up;
  logic        pump_down;

  int          misses = 0;

  rx_rate_counter counter (
    .clk4(clk4), .rst4_n(rst_n), .gray(gray), .ref_clk(ref_clk), .ref_rst_n(rst_n),
    .cycles(cycles)
  );

  rx_freq_unit unit (
    .ref_clk(ref_clk), .rst_n(rst_n), .cycles(cycles), .request(request), .command(command),
    .long_window(long_window), .pulse_length(pulse_length), .pulse_up(pulse_up),
    .acknowledge(acknowledge), .count(count), .abort(abort), .replay(replay),
    .replay_busy(replay_busy), .pump_up(pump_up), .pump_down(pump_down)
  );

  always #(ref_period_ps / 2.0) ref_clk = !ref_clk;

  // ring/8 and the /4 divider: state (a, b) steps 00, 10, 11, 01, gray0 = a, gray1 = b,
  // clk4 = not b; the Gray lines and clk4 leave the divider after delays of their own
  always begin
    #(ring8_period_ps / 2.0);
    if (running) ring8 = !ring8;
  end

  always @(posedge ring8) begin
    state <= state + 2'd1;
    case (state + 2'd1)
      2'd0: begin gray <= #(gray_delay_ps) 2'b00; clk4 <= #(clk4_delay_ps) 1'b1; end
      2'd1: gray <= #(gray_delay_ps) 2'b01;
      2'd2: begin gray <= #(gray_delay_ps) 2'b11; clk4 <= #(clk4_delay_ps) 1'b0; end
      default: gray <= #(gray_delay_ps) 2'b10;
    endcase
  end

  task automatic transact(input logic [1:0] op, input logic long, input logic [7:0] length,
                          input logic up);
    int waited;
    @(negedge ref_clk);
    command = op;
    long_window = long;
    pulse_length = length;
    pulse_up = up;
    request = !request;
    waited = 0;
    while (acknowledge != request && waited < 400) begin
      @(negedge ref_clk);
      waited++;
    end
    if (acknowledge != request) begin
      $display("no acknowledge within 400 ref_clk cycles  MISS");
      misses++;
    end
  endtask

  // every count of a run against the ring's cycles in the window; a count may be off by
  // one from the cycles that fall in the window, so anything two or more away is a miss
  task automatic count_run(input string name, input real period_ps, input logic long,
                           input int repeats);
    real expected;
    real worst;
    ring8_period_ps = period_ps;
    expected = (long ? 128.0 : 64.0) * ref_period_ps / period_ps;
    worst = 0.0;
    for (int i = 0; i < repeats; i++) begin
      transact(2'd0, long, 8'd0, 1'b0);
      if ($abs(real'(count) - expected) > worst) worst = $abs(real'(count) - expected);
      // slide the window against the ring
      #(period_ps * 0.37);
    end
    if (worst >= 2.0) begin
      $display("%-34s expected %8.2f, worst error %5.2f  MISS", name, expected, worst);
      misses++;
    end else begin
      $display("%-34s expected %8.2f, worst error %5.2f", name, expected, worst);
    end
  endtask

  task automatic pulse_check(input string name, input logic [7:0] length, input logic up);
    int high;
    int low_side;
    high = 0;
    low_side = 0;
    fork
      transact(2'd1, 1'b0, length, up);
      begin
        repeat (300) begin
          @(posedge ref_clk);
          #1;
          if (up ? pump_up : pump_down) high++;
          if (up ? pump_down : pump_up) low_side++;
        end
      end
    join
    if (high != int'(length) || low_side != 0) begin
      $display("%-34s %0d ref_clk cycles high, %0d on the other line, expected %0d  MISS", name,
               high, low_side, length);
      misses++;
    end else begin
      $display("%-34s %0d ref_clk cycles high", name, high);
    end
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    running = 1'b1;
    #50000;

    count_run("10 GHz, 64 cycles", 800.0, 1'b0, 24);
    count_run("10 GHz, 128 cycles", 800.0, 1'b1, 12);
    count_run("11.2 GHz, 64 cycles", 714.2857, 1'b0, 24);
    count_run("9.97 GHz, 64 cycles", 802.4, 1'b0, 24);
    count_run("5.33 GHz, 64 cycles", 1500.94, 1'b0, 24);
    count_run("10.02 GHz, 128 cycles", 798.4, 1'b1, 12);

    // skew between the Gray lines and clk4 of 170 ps either way, so that many ref_clk
    // edges fall between the state's change and the count's
    gray_delay_ps = 200.0;
    clk4_delay_ps = 30.0;
    count_run("9.97 GHz, clk4 ahead of gray", 802.4, 1'b0, 32);
    count_run("11.2 GHz, clk4 ahead of gray", 714.2857, 1'b0, 32);
    gray_delay_ps = 30.0;
    clk4_delay_ps = 200.0;
    count_run("9.97 GHz, gray ahead of clk4", 802.4, 1'b0, 32);
    count_run("11.2 GHz, gray ahead of clk4", 714.2857, 1'b0, 32);
    clk4_delay_ps = 45.0;

    // pump pulses and the replay of their net time
    pulse_check("pump up, 5 cycles", 8'd5, 1'b1);
    pulse_check("pump down, 3 cycles", 8'd3, 1'b0);
    begin
      int high;
      high = 0;
      fork
        begin
          @(negedge ref_clk) replay = 1'b1;
          @(negedge ref_clk) replay = 1'b0;
        end
        repeat (40) begin
          @(posedge ref_clk);
          #1;
          if (pump_up) high++;
          if (pump_down) high = high - 100;
        end
      join
      if (high != 2) begin
        $display("replay of a net +2 cycles: %0d cycles up  MISS", high);
        misses++;
      end else begin
        $display("replay of a net +2 cycles: %0d cycles up", high);
      end
    end

    // a stopped ring counts zero, and the unit still answers
    running = 1'b0;
    #20000;
    transact(2'd0, 1'b0, 8'd0, 1'b0);
    if (count != 0) begin
      $display("stopped ring: count %0d  MISS", count);
      misses++;
    end else begin
      $display("stopped ring: count %0d", count);
    end

    $display("band_count_misses = %0d", misses);
    if (misses != 0) $fatal(1, "band count test failed");
    $finish;
  end

endmodule
