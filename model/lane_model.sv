`timescale 1ps/1fs

module lane_model #(parameter string PARAMS = "") (
    input  logic [5:0]  trim_a, input logic [5:0] trim_b, input logic [5:0] h1, input logic h1_sign,
    input  logic        cal_zero, input logic cal_a, input logic cal_b,
    input  logic [6:0]  band, input logic vi_enable, input logic [1:0] vi_gain,
    input  logic        pump_up, input logic pump_down, input logic preset,
    input  logic [1:0]  quad, input logic [4:0] delay, input logic pd,
    output logic        clk4, output logic [31:0] bus, output logic [1:0] gray, output logic align
);
  import lane_params::*;

  localparam int HISTORY = 32;

  // read by benches through the hierarchy
  real    ring_hz;
  real    filter_v;
  integer assertion_failures;
  logic   sent;
  logic   decided;
  logic   check_word = 0;
  longint bits_checked;
  longint bit_errors;
  real    sample_v;
  real    phase_ui;
  real    threshold_a_v;
  real    threshold_b_v;
  real    pd_v;
  real    density;
  real    mixer_v;

  logic                  tick;
  logic                  publish;
  real                   edge_ps;
  real                   period_ps;
  real                   path_ps;
  real                   sample_ps;
  real                   current_a;
  logic [HISTORY-1:0]    tx_bits;
  logic [HISTORY*64-1:0] tx_edges;
  longint                tx_newest;
  logic                  sampled_bit;
  logic                  q_a;
  logic                  q_b;

  initial begin
    string path;
    path = PARAMS;
    if (path == "" && !$value$plusargs("params=%s", path))
      $fatal(1, "lane_model: no parameter file (PARAMS or +params=FILE)");
    load(path);
  end

  // every block reads the others on the ring's tick and shows its own results on publish,
  // 1 fs later, so the order in which a simulator runs the blocks never matters
  ring_vco ring (.band(band), .pd(pd), .filter_v(filter_v), .tick(tick), .publish(publish),
                 .edge_ps(edge_ps), .period_ps(period_ps), .ring_hz(ring_hz));

  transmitter #(.HISTORY(HISTORY)) source (.publish(publish), .bits(tx_bits), .edges(tx_edges), .newest(tx_newest));

  retiming clock_path (.edge_ps(edge_ps), .quad(quad), .delay(delay), .path_ps(path_ps), .sample_ps(sample_ps));

  front_end #(.HISTORY(HISTORY)) input_stage (.tick(tick), .publish(publish), .cal_zero(cal_zero), .sample_ps(sample_ps),
                                             .bits(tx_bits), .edges(tx_edges), .newest(tx_newest),
                                             .sample_v(sample_v), .phase_ui(phase_ui), .sent(sampled_bit));

  dfe_latch #(.SIDE_B(0)) latch_a (.tick(tick), .publish(publish), .sample_v(sample_v), .trim(trim_a), .h1(h1), .h1_sign(h1_sign),
                                   .threshold_v(threshold_a_v), .q(q_a));
  dfe_latch #(.SIDE_B(1)) latch_b (.tick(tick), .publish(publish), .sample_v(sample_v), .trim(trim_b), .h1(h1), .h1_sign(h1_sign),
                                   .threshold_v(threshold_b_v), .q(q_b));

  dfe_mux mux (.tick(tick), .publish(publish), .q_a(q_a), .q_b(q_b), .cal_a(cal_a), .cal_b(cal_b), .sent_in(sampled_bit),
               .decided(decided), .sent(sent));

  bank deserializer (.tick(tick), .publish(publish), .pd(pd), .period_ps(period_ps), .decided(decided), .clk4(clk4), .gray(gray), .bus(bus));

  phase_detector #(.HISTORY(HISTORY)) detector (.tick(tick), .publish(publish), .edge_ps(edge_ps), .period_ps(period_ps),
                                                .bits(tx_bits), .edges(tx_edges), .newest(tx_newest),
                                                .pd_v(pd_v), .density(density));

  vi_stage transconductor (.pd_v(pd_v), .vi_enable(vi_enable), .vi_gain(vi_gain), .pump_up(pump_up),
                           .pump_down(pump_down), .current_a(current_a));

  loop_filter filter (.publish(publish), .current_a(current_a), .preset(preset), .filter_v(filter_v));

  alignment mixer (.tick(tick), .publish(publish), .clk4(clk4), .path_ps(path_ps), .period_ps(period_ps), .mixer_v(mixer_v), .align(align));

  lane_checks checks (.tick(tick), .trim_a(trim_a), .trim_b(trim_b), .h1(h1), .h1_sign(h1_sign), .cal_zero(cal_zero),
                      .cal_a(cal_a), .cal_b(cal_b), .band(band), .vi_enable(vi_enable), .vi_gain(vi_gain),
                      .pump_up(pump_up), .pump_down(pump_down), .preset(preset), .quad(quad), .delay(delay), .pd(pd),
                      .ring_hz(ring_hz), .check_word(check_word), .decided(decided), .sent(sent),
                      .failures(assertion_failures), .bits_checked(bits_checked), .bit_errors(bit_errors));

endmodule
