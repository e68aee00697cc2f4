`timescale 1ps/1fs

module dfe_latch #(parameter bit SIDE_B = 0) (
    input  logic       tick,
    input  logic       publish,
    input  real        sample_v,
    input  logic [5:0] trim,
    input  logic [5:0] h1,
    input  logic       h1_sign,
    output real        threshold_v,
    output logic       q
);
  import lane_params::*;

  real  offset_v;
  real  trim_v;
  real  h1_v;
  real  polarity;
  logic q_state = 0;
  logic next_q = 0;

  assign q = q_state;

  // trim zero lies between codes 31 and 32. the h1 DAC's zero stays with its latch and
  // only its code is swapped by h1_sign, so the trims cancel the zero along with the offset
  always @* begin
    offset_v = SIDE_B ? latch_offset_b_v : latch_offset_a_v;
    trim_v = (trim - 31.5) * (SIDE_B ? trim_step_b_v : trim_step_a_v)
             + (SIDE_B ? trim_dnl_b_v[trim] : trim_dnl_a_v[trim]);
    polarity = (SIDE_B ^ h1_sign) ? -1.0 : 1.0;
    h1_v = polarity * h1 * h1_step_v + (SIDE_B ? -h1_zero_v : h1_zero_v);
    threshold_v = offset_v + trim_v + h1_v;
  end

  always @(tick) next_q = sample_v > threshold_v + (q_state ? -latch_hysteresis_v : latch_hysteresis_v);

  always @(publish) q_state = next_q;

endmodule
