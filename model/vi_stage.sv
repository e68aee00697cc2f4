`timescale 1ps/1fs

module vi_stage (
    input  real        pd_v,
    input  logic       vi_enable,
    input  logic [1:0] vi_gain,
    input  logic       pump_up,
    input  logic       pump_down,
    output real        current_a
);
  import lane_params::*;

  function automatic real tanh(real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  // current into one filter half. the pumps work whatever vi_enable, and both together
  // exchange the sources, which inverts Gm
  always @* begin
    real linear;
    linear = 0.0;
    if (loaded && (^vi_gain) !== 1'bx)
      linear = vi_full_scale_a * tanh(vi_gm_s[vi_gain] * (pd_v + vi_offset_v[vi_gain]) / vi_full_scale_a);
    if (pump_up === 1'b1 && pump_down === 1'b1) current_a = -linear;
    else if (pump_up === 1'b1) current_a = pump_current_a;
    else if (pump_down === 1'b1) current_a = -pump_current_a;
    else if (vi_enable === 1'b1) current_a = linear;
    else current_a = 0.0;
  end

endmodule
