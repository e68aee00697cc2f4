`timescale 1ps/1fs

module alignment (
    input  logic tick,
    input  logic publish,
    input  logic clk4,
    input  real  path_ps,
    input  real  period_ps,
    output real  mixer_v,
    output logic align
);
  import lane_params::*;

  localparam real PI = 3.141592653589793;

  real  mixer_state = 0.0;
  logic align_state = 0;
  real  next_mixer = 0.0;
  logic next_align = 0;
  logic last_clk4 = 0;

  assign mixer_v = mixer_state;
  assign align = align_state;

  // product of two square waves, zero at quadrature and falling as the retiming clock
  // lags, and the comparator decides on each rising edge of clk4
  always @(tick) if (loaded) begin
    real phase;
    real product;
    real decay;
    phase = 2.0 * PI * (path_ps - level_shift_ps + align_offset_ps) / period_ps;
    phase = phase - 2.0 * PI * $floor((phase + PI) / (2.0 * PI));
    product = mixer_gain_v * (1.0 - 2.0 * (phase < 0 ? -phase : phase) / PI);
    decay = $exp(-period_ps / mixer_tau_ps);
    next_mixer = mixer_state * decay + (1.0 - decay) * product;
    next_align = (clk4 === 1'b1 && last_clk4 !== 1'b1) ? mixer_state < 0.0 : align_state;
    last_clk4 = clk4;
  end

  always @(publish) begin
    mixer_state = next_mixer;
    align_state = next_align;
  end

endmodule
