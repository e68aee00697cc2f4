`timescale 1ps/1fs

module rx_logic #(
    parameter int unsigned BAND_RATIO         = 16479,
    parameter int unsigned PULL_GAIN          = 16,
    parameter int unsigned QUADRANT_CODES     = 20,
    parameter int unsigned WATCHDOG_CYCLES    = 32,
    parameter int unsigned OVERALL_CYCLES     = 3125,
    parameter int unsigned FILTER_HOLD_CYCLES = 15625
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        idle,
    input  logic        clk4,
    input  logic [31:0] bus,
    input  logic [1:0]  gray,
    input  logic        align,
    output logic [5:0]  trim_a,
    output logic [5:0]  trim_b,
    output logic [5:0]  h1,
    output logic        h1_sign,
    output logic        cal_zero,
    output logic        cal_a,
    output logic        cal_b,
    output logic [6:0]  band,
    output logic        vi_enable,
    output logic [1:0]  vi_gain,
    output logic        pump_up,
    output logic        pump_down,
    output logic        preset,
    output logic [1:0]  quad,
    output logic [4:0]  delay,
    output logic        pd,
    output logic [63:0] word,
    output logic        word_clk,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        trained,
    output logic        train_fail,
    output logic [3:0]  fail_cause
);

  logic               ref_rst_n;
  logic               rst4_n;
  logic               word_rst_n;
  logic               gate_enable;
  logic               gate_closed;
  logic               word_toggle;
  logic               align_sync;
  logic [5:0]         slip;
  logic [63:0]        pair;
  logic [11:0]        cycles;

  logic [6:0]         errors7;
  logic [6:0]         errors31;
  logic               locked7;
  logic               locked31;
  logic [15:0]        count7;
  logic [15:0]        count31;
  logic               clear7;
  logic               clear31;

  logic               link_start;
  logic [1:0]         link_command;
  logic               link_long_window;
  logic [7:0]         link_pulse_length;
  logic               link_pulse_up;
  logic               link_done;
  logic [11:0]        link_count;
  logic               link_busy;
  logic               request;
  logic [1:0]         command;
  logic               long_window;
  logic [7:0]         pulse_length;
  logic               pulse_up;
  logic               acknowledge;
  logic [11:0]        ref_count;

  logic               idle_request;
  logic               idle_acknowledge;
  logic               wake_preset;
  logic               vi_hold;
  logic               replay;
  logic               replay_busy;
  logic               halt;

  logic [3:0]         state;
  logic               sequencer_vi_enable;
  logic               sequencer_preset;
  logic               sequencer_trained;
  logic               sequencer_locked;
  logic               sequencer_failed;
  logic [3:0]         sequencer_cause;
  logic               use_prbs31;
  logic [6:0]         delay_span;
  logic [6:0]         h1_span;
  logic signed [15:0] net_pump;
  logic [11:0]        band_count;
  logic [11:0]        pull_count;
  logic               write_trim;
  logic               write_h1;
  logic               write_band;
  logic               write_phase;

  // resets, released in each clock domain
  rx_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .out_n(ref_rst_n));
  rx_reset_sync clk4_reset (.clk(clk4), .rst_n(rst_n), .out_n(rst4_n));
  rx_reset_sync word_reset (.clk(word_clk), .rst_n(rst_n), .out_n(word_rst_n));

  // clocks and word
  rx_word_clock word_clock (
    .clk4(clk4), .rst4_n(rst4_n), .enable(gate_enable), .word_clk(word_clk), .closed(gate_closed)
  );

  rx_deserializer deserializer (
    .clk4(clk4), .rst4_n(rst4_n), .bus(bus), .word_clk(word_clk), .word_rst_n(word_rst_n),
    .slip(slip), .word(word), .pair(pair)
  );

  rx_rate_counter rate_counter (
    .clk4(clk4), .rst4_n(rst4_n), .gray(gray), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .cycles(cycles)
  );

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) word_toggle <= 1'b0;
    else             word_toggle <= !word_toggle;
  end

  rx_sync align_flops (.clk(word_clk), .rst_n(word_rst_n), .in(align), .out(align_sync));

  // checkers
  rx_prbs_checker #(.ORDER(7), .TAP(6)) prbs7 (
    .clk(word_clk), .rst_n(word_rst_n), .word(word), .clear(clear7),
    .word_errors(errors7), .locked(locked7), .error_count(count7)
  );

  rx_prbs_checker #(.ORDER(31), .TAP(28)) prbs31 (
    .clk(word_clk), .rst_n(word_rst_n), .word(word), .clear(clear31),
    .word_errors(errors31), .locked(locked31), .error_count(count31)
  );

  // training on word_clk
  rx_sequencer #(
    .BAND_RATIO(BAND_RATIO), .PULL_GAIN(PULL_GAIN), .QUADRANT_CODES(QUADRANT_CODES)
  ) sequencer (
    .clk(word_clk), .rst_n(word_rst_n), .idle_request(idle_request), .ref_failed(train_fail),
    .ref_cause(fail_cause), .pair(pair), .align(align_sync),
    .errors7(errors7), .errors31(errors31), .locked7(locked7), .locked31(locked31),
    .write_trim(write_trim), .write_h1(write_h1), .write_band(write_band),
    .write_phase(write_phase), .write_data(reg_wdata),
    .link_start(link_start), .link_command(link_command), .link_long_window(link_long_window),
    .link_pulse_length(link_pulse_length), .link_pulse_up(link_pulse_up),
    .link_done(link_done), .link_count(link_count), .link_busy(link_busy),
    .trim_a(trim_a), .trim_b(trim_b), .h1(h1), .h1_sign(h1_sign), .cal_zero(cal_zero),
    .cal_a(cal_a), .cal_b(cal_b), .band(band), .vi_enable(sequencer_vi_enable),
    .vi_gain(vi_gain), .preset(sequencer_preset), .quad(quad), .delay(delay),
    .state(state), .idle_acknowledge(idle_acknowledge), .trained(sequencer_trained),
    .locked(sequencer_locked), .failed(sequencer_failed), .cause(sequencer_cause),
    .use_prbs31(use_prbs31), .delay_span(delay_span), .h1_span(h1_span),
    .net_pump(net_pump), .band_count(band_count), .pull_count(pull_count)
  );

  rx_freq_link freq_link (
    .clk(word_clk), .rst_n(word_rst_n), .start(link_start), .start_command(link_command),
    .start_long_window(link_long_window), .start_pulse_length(link_pulse_length),
    .start_pulse_up(link_pulse_up), .done(link_done), .count(link_count), .busy(link_busy),
    .request(request), .command(command), .long_window(long_window),
    .pulse_length(pulse_length), .pulse_up(pulse_up), .acknowledge(acknowledge),
    .ref_count(ref_count)
  );

  rx_registers registers (
    .clk(word_clk), .rst_n(word_rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_write(reg_write), .reg_rdata(reg_rdata), .write_trim(write_trim),
    .write_h1(write_h1), .write_band(write_band), .write_phase(write_phase),
    .clear7(clear7), .clear31(clear31), .slip(slip),
    .locked(sequencer_locked), .trained(sequencer_trained), .failed(sequencer_failed),
    .cause(sequencer_cause), .state(state), .locked7(locked7), .locked31(locked31),
    .use_prbs31(use_prbs31), .trim_a(trim_a), .trim_b(trim_b), .h1(h1), .h1_sign(h1_sign),
    .band(band), .vi_gain(vi_gain), .quad(quad), .delay(delay), .errors7(count7),
    .errors31(count31), .delay_span(delay_span), .h1_span(h1_span), .net_pump(net_pump),
    .band_count(band_count), .pull_count(pull_count)
  );

  // counts, pump, idle and status on ref_clk
  rx_freq_unit freq_unit (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .cycles(cycles), .request(request),
    .command(command), .long_window(long_window), .pulse_length(pulse_length),
    .pulse_up(pulse_up), .acknowledge(acknowledge), .count(ref_count), .abort(halt),
    .replay(replay), .replay_busy(replay_busy),
    .pump_up(pump_up), .pump_down(pump_down)
  );

  rx_ref_control #(
    .WATCHDOG_CYCLES(WATCHDOG_CYCLES), .OVERALL_CYCLES(OVERALL_CYCLES),
    .FILTER_HOLD_CYCLES(FILTER_HOLD_CYCLES)
  ) ref_control (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .idle(idle), .idle_acknowledge(idle_acknowledge),
    .word_toggle(word_toggle), .gate_closed(gate_closed),
    .sequencer_trained(sequencer_trained), .sequencer_locked(sequencer_locked),
    .sequencer_failed(sequencer_failed), .sequencer_cause(sequencer_cause),
    .replay_busy(replay_busy), .idle_request(idle_request), .gate_enable(gate_enable),
    .pd(pd), .preset(wake_preset), .vi_hold(vi_hold), .replay(replay), .halt(halt),
    .locked(locked), .trained(trained), .train_fail(train_fail), .fail_cause(fail_cause)
  );

  // the idle controller can hold the filter even when word_clk has died
  assign vi_enable = sequencer_vi_enable && !vi_hold;
  assign preset    = sequencer_preset || wake_preset;

endmodule
