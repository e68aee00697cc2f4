`timescale 1ps/1fs

module loop_filter (
    input  logic publish,
    input  real  current_a,
    input  logic preset,
    output real  filter_v
);
  import lane_params::*;

  real filter_state = 0.0;
  real node_v = 0.0;
  real plate_v = 0.0;
  real held_a = 0.0;
  bit  held_preset = 1;
  real last_ps = 0.0;

  assign filter_v = filter_state;

  // one half (R in series with C1, C2 across) under a constant current since the last
  // event, solved exactly so that a long hold or pump costs one step
  task automatic advance();
    real seconds;
    real total_f;
    real series_f;
    real current;
    real charge;
    real across;
    real settled;
    real limit;
    seconds = ($realtime - last_ps) * 1e-12;
    last_ps = $realtime;
    if (held_preset) begin
      node_v = 0.0;
      plate_v = 0.0;
      return;
    end
    total_f = filter_c1_f + filter_c2_f;
    series_f = filter_c1_f * filter_c2_f / total_f;
    current = held_a + 0.5 * filter_leak_v_per_s * total_f;
    charge = filter_c2_f * node_v + filter_c1_f * plate_v + current * seconds;
    settled = current * filter_r_ohm * filter_c1_f / total_f;
    across = settled + (node_v - plate_v - settled) * $exp(-seconds / (filter_r_ohm * series_f));
    node_v = (charge + filter_c1_f * across) / total_f;
    plate_v = node_v - across;
    limit = 0.5 * filter_range_v;
    if (node_v > limit) node_v = limit;
    if (node_v < -limit) node_v = -limit;
    if (plate_v > limit) plate_v = limit;
    if (plate_v < -limit) plate_v = -limit;
  endtask

  // the current changes only on publish or on the logic's codes
  always @(publish or current_a or preset) begin
    if (loaded) begin
      advance();
      held_a = current_a;
      held_preset = preset !== 1'b0;
      if (held_preset) begin
        node_v = 0.0;
        plate_v = 0.0;
      end
      filter_state = 2.0 * node_v;
    end
  end

endmodule
