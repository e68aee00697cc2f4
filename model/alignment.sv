`timescale 1ps/1fs

module alignment (
    input  logic tick,
    input  logic clk4,
    input  real  path_ps,
    input  real  period_ps,
    output real  mixer_v,
    output logic align
);
  import lane_params::*;

  localparam real PI = 3.141592653589793;

  initial begin
    mixer_v = 0.0;
    align = 0;
  end

  // product of two square waves: zero at quadrature, falling as the retiming clock lags
  always @(tick) begin
    real phase;
    real product;
    real decay;
    if (loaded) begin
      phase = 2.0 * PI * (path_ps - level_shift_ps + align_offset_ps) / period_ps;
      phase = phase - 2.0 * PI * $floor((phase + PI) / (2.0 * PI));
      product = mixer_gain_v * (1.0 - 2.0 * (phase < 0 ? -phase : phase) / PI);
      decay = $exp(-period_ps / mixer_tau_ps);
      mixer_v <= mixer_v * decay + (1.0 - decay) * product;
    end
  end

  always @(posedge clk4) align <= mixer_v < 0.0;

endmodule
