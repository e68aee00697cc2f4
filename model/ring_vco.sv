`timescale 1ps/1fs

module ring_vco (
    input  logic [6:0] band,
    input  logic       pd,
    input  real        filter_v,
    output logic       tick,
    output logic       publish,
    output real        edge_ps,
    output real        period_ps,
    output real        ring_hz
);
  import lane_params::*;

  localparam real PUBLISH_PS = 0.001;

  logic tick_state = 0;
  logic publish_state = 0;
  real  edge_state = 0.0;
  real  period_state = 100.0;
  real  frequency = 0.0;
  real  next_frequency;
  int   pd_rises = 0;
  int   rises_before;

  assign tick = tick_state;
  assign publish = publish_state;
  assign edge_ps = edge_state;
  assign period_ps = period_state;
  assign ring_hz = frequency;

  always @(posedge pd) pd_rises++;

  function automatic bit stopped();
    return ring_dead != 0 || (ring_stop_ps > 0 && $realtime >= ring_stop_ps);
  endfunction

  // verilator lint_off WAITCONST
  // verilator lint_off ZERODLY
  initial begin
    wait (loaded);
    forever begin
      wait (pd === 1'b0);

      // start delay, taken again after it when pd pulsed inside it
      rises_before = pd_rises;
      #(ring_start_ps);
      if (pd === 1'b0 && pd_rises == rises_before && !stopped()) begin
        while (pd === 1'b0 && !stopped()) begin
          next_frequency = band_hz[band] + vco_gain_hz_per_v * filter_v;
          if (next_frequency < 1e9) next_frequency = 1e9;
          tick_state = ~tick_state;
          #(PUBLISH_PS);
          frequency = next_frequency;
          edge_state = $realtime - PUBLISH_PS;
          period_state = 1e12 / next_frequency;
          publish_state = ~publish_state;
          #(period_state - PUBLISH_PS);
        end
        frequency = 0.0;
      end

      // a dead or stopped ring waits for nothing but pd
      if (stopped()) @(pd);
    end
  end
  // verilator lint_on ZERODLY
  // verilator lint_on WAITCONST

endmodule
