`timescale 1ps/1fs

module logic_smoke_test;

  localparam real LSB_UV = 2000.0;
  localparam real EYE_CENTRE_PS = 60.0;
  localparam real EYE_HALF_PS = 22.0;
  localparam int  H1_HALF = 14;
  localparam real ALIGN_PS = 27.0;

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

  string       test_case;
  real         band0_hz = 7.01e9;
  real         band_ratio = 1.00582;
  real         offset_a_uv = 10700.0;
  real         offset_b_uv = -6100.0;
  real         filter_hz = 0.0;
  real         ring_hz;
  bit          ring_dead = 0;
  bit          loop_locked = 0;
  int          loop_time = 0;
  int          seed = 11;
  int          h1_ideal = 5;
  real         pump_hz = 4.0e6;
  real         pull_error_hz = 0.0;
  real         pull_start_ns = 0.0;
  real         pull_ns = 0.0;
  bit          order31 = 0;
  logic [6:0]  prbs = 7'h7f;
  logic [30:0] prbs31 = 31'h7fffffff;
  logic [1:0]  state = '0;
  logic        ring8 = 1'b0;
  int          misses = 0;
  logic [15:0] net_pump = '0;

  rx_logic #(.FILTER_HOLD_CYCLES(300)) dut (.*);

  always #3200 ref_clk = !ref_clk;

  function automatic real phase_ps();
    real phase;
    phase = real'(quad) * 25.0 + real'(delay) * 25.0 / 20.0;
    while (phase >= 100.0) phase -= 100.0;
    return phase;
  endfunction

  function automatic real phase_from(real phase, real centre);
    real difference;
    difference = phase - centre;
    while (difference > 50.0) difference -= 100.0;
    while (difference <= -50.0) difference += 100.0;
    return difference;
  endfunction

  // lane stand-in, a ring on band, filter and pump with a loop that closes within reach
  always @(posedge ref_clk) begin
    if (preset) filter_hz = 0.0;
    if (pump_up) filter_hz += pump_hz;
    if (pump_down) filter_hz -= pump_hz;
    ring_hz = band0_hz * (band_ratio ** real'(band)) + filter_hz;
    if (vi_enable && !pd && $abs(ring_hz - 10.0e9) < 50.0e6) begin
      loop_time++;
      if (loop_time > 16) begin
        filter_hz += 10.0e9 - ring_hz;
        loop_locked = 1;
      end
    end else begin
      loop_time = 0;
      loop_locked = 0;
    end
    ring_hz = band0_hz * (band_ratio ** real'(band)) + filter_hz;
    align <= phase_from(phase_ps(), ALIGN_PS) > 0.0;
  end

  // ring/8 and the /4 divider as the deserializer describes them
  initial begin
    forever begin
      if (pd || ring_dead || !rst_n) begin
        @(posedge ref_clk);
      end else begin
        #(4.0e12 / ring_hz);
        ring8 = !ring8;
      end
    end
  end

  always @(posedge ring8) begin
    state <= state + 2'd1;
    case (state + 2'd1)
      2'd0: begin gray <= #30 2'b00; clk4 <= #45 1'b1; end
      2'd1: gray <= #30 2'b01;
      2'd2: begin gray <= #30 2'b11; clk4 <= #45 1'b0; end
      default: gray <= #30 2'b10;
    endcase
  end

  always @(posedge pd) begin
    state <= '0;
    gray  <= '0;
    clk4  <= 1'b1;
  end

  // 32 bits a clk4 period, settled well before its falling edge
  always @(posedge clk4) begin
    logic [31:0] bits;
    bit          open_eye;
    int          signed_h1;
    signed_h1 = h1_sign ? -int'(h1) : int'(h1);
    open_eye = $abs(phase_from(phase_ps(), EYE_CENTRE_PS)) < EYE_HALF_PS
               && signed_h1 >= h1_ideal - H1_HALF && signed_h1 <= h1_ideal + H1_HALF;
    for (int i = 0; i < 32; i++) begin
      real threshold_uv;
      if (cal_zero) begin
        threshold_uv = cal_b ? offset_b_uv + (real'(trim_b) - 32.0) * LSB_UV
                             : offset_a_uv + (real'(trim_a) - 32.0) * LSB_UV;
        bits[i] = $dist_normal(seed, 0, 1000) > int'(threshold_uv);
      end else begin
        prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
        prbs31 = {prbs31[29:0], prbs31[30] ^ prbs31[27]};
        bits[i] = order31 ? prbs31[0] : prbs[0];
        if (!loop_locked && $urandom_range(1) == 0) bits[i] = !bits[i];
        else if (!open_eye && $urandom_range(3) == 0) bits[i] = !bits[i];
      end
    end
    bus <= #200 bits;
  end

  // ring error left by the pull, before the loop closes
  always @(dut.state) begin
    if (dut.state == rx_pkg::SEQ_PULL) pull_start_ns = $realtime / 1000.0;
    if (dut.state == rx_pkg::SEQ_SETTLE) begin
      pull_error_hz = band0_hz * (band_ratio ** real'(band)) + filter_hz - 10.0e9;
      pull_ns = $realtime / 1000.0 - pull_start_ns;
    end
  end

  // step times
  always @(dut.state) if (test_case != "idle_every_step") $display("  %8.1f ns  %s", $realtime / 1000.0, rx_pkg::seq_state_name(dut.state));

  task automatic check(input string name, input bit condition);
    if (!condition) begin
      $display("  %s  MISS", name);
      misses++;
    end else begin
      $display("  %s", name);
    end
  endtask

  task automatic wait_status(input int limit_ns, output int waited_ns);
    waited_ns = 0;
    while (!trained && !train_fail && waited_ns < limit_ns) begin
      #10000;
      waited_ns += 10;
    end
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    @(negedge word_clk);
    reg_addr = address;
    #1;
    value = reg_rdata;
  endtask

  initial begin
    int          waited;
    logic [15:0] value;
    logic [34:0] kept;
    if (!$value$plusargs("case=%s", test_case)) test_case = "normal";
    if (test_case == "offset_a") offset_a_uv = 80000.0;
    if (test_case == "offset_b") offset_b_uv = -80000.0;
    if (test_case == "offset_swap") begin
      offset_a_uv = -6100.0;
      offset_b_uv = 10700.0;
    end
    if (test_case == "fast_band0") band0_hz = 10.2e9;
    if (test_case == "slow_ring") band0_hz = 4.0e9;
    if (test_case == "dead_ring") ring_dead = 1;
    if (test_case == "mid_band") band0_hz = 6.9985e9;
    if (test_case == "weak_pump") begin
      band0_hz = 6.9985e9;
      pump_hz = 2.5e6;
    end
    if (test_case == "strong_pump") begin
      band0_hz = 6.9985e9;
      pump_hz = 20.0e6;
    end
    if (test_case == "prbs31") order31 = 1;
    if (test_case == "negative_h1") h1_ideal = -6;
    if (test_case == "steep_bands") begin
      band0_hz = 6.3e9;
      band_ratio = 1.0075;
    end
    $display("case %s", test_case);
    ring_hz = band0_hz;
    #1000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;

    if (test_case == "ring_stops") begin
      #4000000 ring_dead = 1;
    end
    if (test_case == "idle_in_band") begin
      wait (dut.state == rx_pkg::SEQ_BAND);
      #300000 idle = 1'b1;
      #2000000 idle = 1'b0;
    end
    // idle in the middle of each step, from a fresh reset each time
    if (test_case == "idle_every_step") begin
      for (int step = 1; step <= 9; step++) begin
        wait (dut.state == rx_pkg::seq_state_t'(step));
        #((step == 9) ? 5000 : 150000) idle = 1'b1;
        #1000000 idle = 1'b0;
        wait_status(40000, waited);
        check($sformatf("idle in %s: trained %b fail %b cause %0d, %0d ns after wake, trims %0d %0d, h1 %0d",
                        rx_pkg::seq_state_name(4'(step)), trained, train_fail, fail_cause, waited,
                        trim_a, trim_b, h1),
              trained && !train_fail && trim_a == 6'd27 && trim_b == 6'd35 && h1 == 6'd5);
        if (step < 9) begin
          rst_n = 1'b0;
          #20000 rst_n = 1'b1;
        end
      end
    end

    wait_status(40000, waited);
    $display("  trained %b train_fail %b fail_cause %0d after %0d ns, state %s", trained,
             train_fail, fail_cause, waited, rx_pkg::seq_state_name(dut.state));

    if (test_case == "offset_a") begin
      check("cause 1, trim_a back at 32", train_fail && fail_cause == 4'd1 && trim_a == 6'd32);
    end else if (test_case == "offset_b") begin
      check("cause 2, trim_b back at 32", train_fail && fail_cause == 4'd2 && trim_b == 6'd32);
    end else if (test_case == "fast_band0" || test_case == "slow_ring") begin
      check("cause 3", train_fail && fail_cause == 4'd3);
    end else if (test_case == "dead_ring" || test_case == "ring_stops") begin
      check("cause 9", train_fail && fail_cause == 4'd9);
    end else begin
      check("trained without failure", trained && !train_fail && fail_cause == 4'd0);
      check("trained within 15 us of reset", waited <= 15000);
      check($sformatf("trims %0d and %0d", trim_a, trim_b),
            test_case == "offset_swap" ? trim_a == 6'd35 && trim_b == 6'd27
                                       : trim_a == 6'd27 && trim_b == 6'd35);
      check($sformatf("band %0d, ring %0.4f GHz", band, band0_hz * (band_ratio ** real'(band)) / 1e9),
            $abs(band0_hz * (band_ratio ** real'(band)) - 10.0e9)
            <= band0_hz * (band_ratio ** real'(band)) * (band_ratio - 1.0) / 2.0 + 10.0e6);
      check($sformatf("pull left %0.2f MHz after %0.0f ns", pull_error_hz / 1e6, pull_ns),
            $abs(pull_error_hz) < 2.0 * 10.0e9 / 1024.0);
      check($sformatf("ring %0.4f GHz after the pull and the loop", ring_hz / 1e9),
            $abs(ring_hz - 10.0e9) < 1.0e6);
      check($sformatf("phase %0.2f ps (quad %0d delay %0d) near the eye centre", phase_ps(), quad, delay),
            $abs(phase_from(phase_ps(), EYE_CENTRE_PS)) <= 3.0);
      check($sformatf("h1 %s%0d near %0d", h1_sign ? "-" : "+", h1, h1_ideal),
            (h1_sign ? -int'(h1) : int'(h1)) - h1_ideal <= 1
            && (h1_sign ? -int'(h1) : int'(h1)) - h1_ideal >= -1);
      check($sformatf("checker PRBS%0d serves", dut.use_prbs31 ? 31 : 7), dut.use_prbs31 == order31);
      check("locked", locked);
      read_register(rx_pkg::REG_SPANS, value);
      $display("  spans: delay %0d points, h1 %0d codes", value[6:0], value[14:8]);
      read_register(rx_pkg::REG_PUMP, value);
      net_pump = value;
      $display("  net pump %0d ref_clk cycles", $signed(value));
    end

    // idle and wake with the codes kept, short then long
    if (test_case == "normal" || test_case == "mid_band") begin
      for (int pass = 0; pass < 2; pass++) begin
        time idle_at;
        time vi_off;
        time clock_off;
        time pd_on;
        time wake_at;
        int  presets;
        int  pump_cycles;
        kept = {trim_a, trim_b, h1, h1_sign, band, quad, delay, vi_gain};
        idle_at = $time;
        idle = 1'b1;
        vi_off = 0;
        clock_off = 0;
        pd_on = 0;
        fork
          begin wait (!vi_enable); vi_off = $time; end
          begin
            wait (pd);
            pd_on = $time;
          end
          begin
            time last_edge;
            last_edge = $time;
            while (!pd) begin
              @(word_clk or pd);
              if (!pd) last_edge = $time;
            end
            clock_off = last_edge;
          end
        join
        #((pass == 0) ? 1000000 : 3000000);
        presets = 0;
        pump_cycles = 0;
        idle = 1'b0;
        wake_at = $time;
        fork
          begin
            waited = 0;
            while (!trained && waited < 2000) begin
              #1000;
              waited++;
            end
          end
          begin
            repeat (200) begin
              @(posedge ref_clk);
              if (preset) presets++;
              if (pump_up || pump_down) pump_cycles++;
            end
          end
        join
        $display("  idle %0d: vi_enable off %0d ns, word_clk last edge %0d ns, pd on %0d ns after idle",
                 pass, (vi_off - idle_at) / 1000, (clock_off - idle_at) / 1000, (pd_on - idle_at) / 1000);
        check("  order: vi_enable, word_clk, pd", vi_off <= clock_off && clock_off < pd_on);
        check($sformatf("  trained again %0d ns after wake", waited), trained && waited <= 500);
        check("  codes kept", kept == {trim_a, trim_b, h1, h1_sign, band, quad, delay, vi_gain});
        check($sformatf("  preset %0d cycles, pump replay %0d cycles", presets, pump_cycles),
              pass == 0 ? presets == 0 && pump_cycles == 0
                        : presets > 0 && pump_cycles == ($signed(net_pump) < 0 ? -int'($signed(net_pump))
                                                                               : int'($signed(net_pump))));
      end
    end

    $display("logic_smoke_misses = %0d", misses);
    if (misses != 0) $fatal(1, "logic smoke test failed");
    $finish;
  end

endmodule
