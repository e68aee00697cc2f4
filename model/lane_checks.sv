`timescale 1ps/1fs

module lane_checks (
    input  logic       tick,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    input  logic [5:0] h1,
    input  logic       h1_sign,
    input  logic       cal_zero,
    input  logic       cal_a,
    input  logic       cal_b,
    input  logic [6:0] band,
    input  logic       vi_enable,
    input  logic [1:0] vi_gain,
    input  logic       pump_up,
    input  logic       pump_down,
    input  logic       preset,
    input  logic [1:0] quad,
    input  logic [4:0] delay,
    input  logic       pd,
    input  real        ring_hz,
    input  logic       check_word,
    input  logic       decided,
    input  logic       sent,
    output integer     failures,
    output longint     bits_checked,
    output longint     bit_errors
);
  import lane_params::*;

  localparam int SHOWN = 10;

  int unknown_codes = 0;
  int both_cals = 0;
  int fast_ring = 0;
  int wrong_bits = 0;

  initial begin
    failures = 0;
    bits_checked = 0;
    bit_errors = 0;
  end

  logic [42:0] inputs;
  assign inputs = {trim_a, trim_b, h1, h1_sign, cal_zero, cal_a, cal_b, band, vi_enable, vi_gain,
                   pump_up, pump_down, preset, quad, delay, pd};

  // a reduction rather than $isunknown, which Icarus 13 reports true for a concatenation
  // with no x in it once a part has changed
  task automatic codes();
    if ($realtime < codes_known_after_ps) return;
    if ((^inputs) === 1'bx) begin
      failures++;
      if (++unknown_codes <= SHOWN) $error("lane_model: a code from the logic is x or z at %0.1f ps (%b)", $realtime, inputs);
    end
    if (cal_a === 1'b1 && cal_b === 1'b1) begin
      failures++;
      if (++both_cals <= SHOWN) $error("lane_model: cal_a and cal_b both high at %0.1f ps", $realtime);
    end
  endtask

  initial begin
    wait (loaded);
    forever begin
      codes();
      #1000;
    end
  end

  always @(tick) begin
    if (loaded) begin
      codes();
      if (ring_hz > converter_max_hz) begin
        failures++;
        if (++fast_ring <= SHOWN)
          $error("lane_model: ring at %0.4f GHz above the converter's verified %0.4f GHz at %0.1f ps",
                 ring_hz * 1e-9, converter_max_hz * 1e-9, $realtime);
      end
      if (check_word === 1'b1) begin
        bits_checked++;
        if (decided !== sent) begin
          bit_errors++;
          failures++;
          if (++wrong_bits <= SHOWN)
            $error("lane_model: decided %b against %b sent at %0.1f ps", decided, sent, $realtime);
        end
      end
    end
  end

endmodule
